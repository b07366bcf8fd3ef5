// drill_acq: acquisition of a channel whose band and trim are known (after calibration, a hop, a loss of lock).
// Clocked by clk (= ref_clk, T_ref = 25 ns). drill_seq starts it with go and reads held, cap_fail and fail.
//
// 1. FLL, geared (fll_en = 1, gear = 1): drill_lpf's series R at a quarter and drill_fllcp at four times its
//    current, so that the FLL's proportional kick (I R) stays and its loop is about four times faster (damping
//    about 0.8; R (C1 + C2) about 0.2 us). It starts from wherever vctrl stands, with no preset: the 3-state PFD
//    takes any start inside the control range, and the FLL's own slew (about 2 V/us geared) is faster than a
//    preset through vmid's buffer (0.5..1.1 us to 1 mV, drill_lpf's unit bench).
//    FLL_QUIET quiet PFD cycles in a row end it. The run begins next to an edge of the dead zone (the last
//    pulse's), and the phase has not crossed the zone (2 t_dz wide) in FLL_QUIET reference cycles, so the
//    frequency error is below 2 t_dz / (FLL_QUIET T_ref) whatever the channel: with the zone's widest corner
//    (drill_pfd's unit bench) that bound lies inside the sampler's capture range at the boosted trim (the
//    model's capture_range_hz at every channel, bench model). No pulse in ACQ_TIMEOUT cycles' time of a quiet
//    run: fail (one cycle), and the FLL goes on (drill_seq decides).
// 2. Handover (CAP): gear = 0, fll_en = 0, ss_en = 1 on one edge, with the pulser trim TRIM_BOOST codes above
//    the band's (boost = 1: a wider pulse saturates at a larger charge, so the sampler pulls in faster).
//    drill_lockdet's window bits say where each held sample lies; CAP_RUN samples in a row inside the window
//    mean captured: boost = 0, held = 1. None such within CAP_WAIT cycles means the phase still rotates: the
//    handover failed (cap_fail, one cycle), and the geared FLL takes over again where the loop stands.
// 3. FLL-only mode (mode_fll: CTRL.mode, or drill_seq's fallback): after the quiet run the FLL holds the lock
//    itself with gear = 0 and fine = 1 (drill_fllcp at a quarter of its current, so that its narrowest pulse
//    moves a cycle's mean frequency a quarter as much), and held = 1 at once.
// stop turns everything off. The window bits (win_hi, win_lo) are drill_ctrl's input ports, read here with no
// register between, at the clk edge one cycle after the sample they judge (see drill_seq). drill_lockdet runs
// whenever the core does (drill_core feeds it en), so the bits give every held sample from the first read after
// the handover (bench handover, at -40 and 105 C at every corner: every read right from the first, but win_lo at
// ss -40 C, which never rises there: drill_lockdet's header); the first CAP_SKIP reads are not counted all the
// same: they judge the sample of the handover's own edge, taken before the pump was on, and the next, after one
// pulse at most, so that the capture run counts only samples that the sub-sampling loop has moved.
// Timing: the window bits come late in the cycle (drill_lockdet decides up to about 10 ns after the falling clk
// edge, flow/drill_ctrl.sdc), so here they feed the capture run and A_CAP's handover to held alone: go does not
// depend on them (drill_seq restarts this block one edge after a loss of lock, from a flip-flop), and the
// capture run counts in A_CAP whatever go and stop do (it is read only in A_CAP and cleared on the way in);
// quiet counts in A_FLL whatever stop does and is cleared everywhere else and by go (it is read only in A_FLL,
// which go or a failed handover enters).
module drill_acq #(
    parameter int FLL_QUIET   = 12,   // quiet cycles before the handover (see 1)
    parameter int ACQ_TIMEOUT = 512,  // 12.8 us without a quiet run: fail
    parameter int CAP_SKIP    = 2,    // reads after the handover that the capture run does not count (see 2)
    parameter int CAP_RUN     = 16,   // in-window samples in a row: captured
    parameter int CAP_WAIT    = 96    // cycles of the handover before it is judged failed
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,         // start from the FLL (one cycle)
    input  logic       stop,       // everything off
    input  logic       mode_fll,
    input  logic       up_ev,
    input  logic       dn_ev,
    input  logic       win_hi,
    input  logic       win_lo,
    output logic       fll_en,
    output logic       gear,
    output logic       fine,
    output logic       ss_en,
    output logic       boost,
    output logic       held,       // captured, or held by the FLL in FLL-only mode
    output logic       cap_fail,   // one cycle: a handover not captured within CAP_WAIT
    output logic       fail,       // one cycle: no quiet run within ACQ_TIMEOUT
    output logic [1:0] state
);
    typedef enum logic [1:0] {A_OFF = 2'd0, A_FLL = 2'd1, A_CAP = 2'd2, A_HOLD = 2'd3} acq_t;
    acq_t       st;
    logic [9:0] tmr;
    logic [5:0] quiet;
    logic [4:0] run;
    logic       pulse, in_win;

    assign pulse  = up_ev | dn_ev;
    assign in_win = !win_hi && !win_lo;
    assign state  = st;

    task automatic to_fll();
        st     <= A_FLL;
        fll_en <= 1'b1;
        gear   <= 1'b1;
        fine   <= 1'b0;
        ss_en  <= 1'b0;
        boost  <= 1'b0;
        held   <= 1'b0;
        tmr    <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= A_OFF;
            {fll_en, gear, fine, ss_en, boost, held, cap_fail, fail} <= '0;
            tmr   <= '0;
            quiet <= '0;
            run   <= '0;
        end else begin
            cap_fail <= 1'b0;
            fail     <= 1'b0;
            tmr      <= tmr + 1'b1;
            if (st == A_CAP && tmr >= 10'(CAP_SKIP)) run <= in_win ? run + 1'b1 : 5'd0;
            quiet <= (!go && st == A_FLL && !pulse) ? quiet + 1'b1 : 6'd0;
            if (stop) begin
                st <= A_OFF;
                {fll_en, gear, fine, ss_en, boost, held} <= '0;
            end else if (go) begin
                to_fll();
            end else begin
                case (st)
                A_FLL: begin
                    if (!pulse && quiet == 6'(FLL_QUIET - 1)) begin
                        gear <= 1'b0;
                        tmr  <= '0;
                        if (mode_fll) begin
                            st   <= A_HOLD;
                            fine <= 1'b1;
                            held <= 1'b1;
                        end else begin
                            st     <= A_CAP;
                            fll_en <= 1'b0;
                            ss_en  <= 1'b1;
                            boost  <= 1'b1;
                            run    <= '0;
                        end
                    end else if (tmr == 10'(ACQ_TIMEOUT - 1)) begin
                        fail <= 1'b1;
                        tmr  <= '0;
                    end
                end
                A_CAP: begin
                    if (tmr >= 10'(CAP_SKIP) && in_win && run == 5'(CAP_RUN - 1)) begin
                        st    <= A_HOLD;
                        boost <= 1'b0;
                        held  <= 1'b1;
                    end else if (tmr == 10'(CAP_WAIT - 1)) begin
                        cap_fail <= 1'b1;
                        to_fll();
                    end
                end
                default: ;   // A_OFF, A_HOLD: the outputs hold
                endcase
            end
        end
    end
endmodule
