// drill_lockmon: lock qualification and loss-of-lock detection. Clocked by clk (= ref_clk).
//
// arm (one cycle, at the handover or at the start of an FLL-only hold) starts it afresh; run = 0 clears it.
// Frequency count: from arm on, windows of CNT_WIN reference cycles, each the div_out edges counted in it
// (drill_div_count, within one edge); a window is good with CNT_WIN - 1 .. CNT_WIN + 1 edges: the loop runs on
// harmonic N (a neighbouring harmonic gives CNT_WIN (1 +- 1/N), two edges or more away at N <= 30, and a
// frequency error of 0.1 % for a whole window gives more than a tenth of an edge only: the count is the
// harmonic's check; the window bits below are the frequency's).
// Normal mode (the sub-sampling loop): drill_lockdet's bits of each sample (win_hi, win_lo: drill_ctrl's input
// ports, read here with no register between, at the clk edge one cycle after the sample and half a cycle
// after drill_lockdet decided it; see drill_seq). qual_ok: LOCK_RUN samples in a row in the window and the
// last whole count window good. lost (while locked): two samples in a row out of the window, which spans about
// 30 ps each side of the lock point at 1200 MHz (drill_lockdet's header: 30 ps in one reference cycle is a
// frequency error of 0.12 %; or a slip), or a count window that is not good.
// FLL-only mode: the FLL holds the phase inside its dead zone, correcting it with narrow pulses now and then.
// qual_ok: the last whole count window good, with no pulses in FQ_RUN cycles in a row in it. lost: pulses
// in FQ_RUN cycles in a row (the phase runs away from the zone faster than the FLL holds it), or a count
// window that is not good.
module drill_lockmon #(
    parameter int CNT_WIN  = 64,
    parameter int LOCK_RUN = 32,
    parameter int FQ_RUN   = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       arm,
    input  logic       run,
    input  logic       mode_fll,
    input  logic       locked,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic       up_ev,
    input  logic       dn_ev,
    input  logic [9:0] div_cnt,
    output logic       qual_ok,
    output logic       lost
);
    logic [6:0] tmr;          // cycles into the count window
    logic [9:0] cnt_start;
    logic [9:0] edges;
    logic       cnt_good;     // the last whole window was good
    logic       win_end;
    logic [5:0] in_run;       // samples in a row in the window (saturates)
    logic       out_prev;     // the sample before was out of the window
    logic       out_now;
    logic [1:0] p_run;        // cycles in a row with a pulse (saturates at 3)
    logic       fq_clean;     // no run of FQ_RUN pulse cycles in this count window so far
    logic       fq_good;      // nor in the last whole one
    logic       pulse;
    logic [1:0] skip;         // reads after arm that are not counted: as drill_acq's CAP_SKIP, the samples of
                              // the handover's own edge and the next, which the sub-sampling pump has moved by
                              // one pulse at most (drill_lockdet decides every sample: drill_core feeds it en)

    assign pulse   = up_ev | dn_ev;
    assign out_now = win_hi | win_lo;
    assign edges   = div_cnt - cnt_start;
    assign win_end = (tmr == 7'(CNT_WIN - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tmr <= '0; cnt_start <= '0; cnt_good <= 1'b0; in_run <= '0; out_prev <= 1'b0;
            p_run <= '0; fq_clean <= 1'b0; fq_good <= 1'b0; skip <= '0;
        end else if (arm || !run) begin
            tmr <= '0; cnt_start <= div_cnt; cnt_good <= 1'b0; in_run <= '0; out_prev <= 1'b0;
            p_run <= '0; fq_clean <= 1'b1; fq_good <= 1'b0; skip <= 2'd2;
        end else begin
            tmr <= win_end ? 7'd0 : tmr + 1'b1;
            if (win_end) begin
                cnt_start <= div_cnt;
                cnt_good  <= (edges >= 10'(CNT_WIN - 1)) && (edges <= 10'(CNT_WIN + 1));
                fq_good   <= fq_clean && !(pulse && p_run == 2'(FQ_RUN - 1));
                fq_clean  <= 1'b1;
            end
            if (skip != 0) skip <= skip - 1'b1;
            else begin
                in_run   <= out_now ? 6'd0 : (in_run == 6'h3f) ? in_run : in_run + 1'b1;
                out_prev <= out_now;
            end
            p_run    <= pulse ? ((p_run == 2'd3) ? p_run : p_run + 1'b1) : 2'd0;
            if (!win_end && pulse && p_run == 2'(FQ_RUN - 1)) fq_clean <= 1'b0;
        end
    end

    logic cnt_bad_now;
    assign cnt_bad_now = run && win_end && !((edges >= 10'(CNT_WIN - 1)) && (edges <= 10'(CNT_WIN + 1)));
    assign qual_ok = run && cnt_good && (mode_fll ? fq_good : (in_run >= 6'(LOCK_RUN)));
    assign lost    = locked && run && (cnt_bad_now ||
                     (mode_fll ? (pulse && p_run == 2'(FQ_RUN - 1)) : (skip == 0 && out_now && out_prev)));
endmodule
