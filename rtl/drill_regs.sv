// drill_regs: drill_ctrl's register block (the map is in the datasheet, section "Register map").
// Writes take effect on the clk edge where reg_we is high: the registers change on that edge, and so do the
// sequencer's actions that a write starts (start, reacquire, lol_clr are decoded from the write itself and
// taken by the sequencer on the same edge, so that lock falls on the edge where a new channel is written).
// Reads are registered: reg_rdata gives the register addressed on the previous edge. Every register resets
// to a stated value.
module drill_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    // control
    output logic       start,        // the write of CTRL.start, this cycle
    output logic       reacquire,    // a write that changes the channel or the mode, this cycle
    output logic       lol_clr,      // the write of IRQ bit 0, this cycle
    output logic [4:0] chan,
    output logic [4:0] chan_next,    // the channel after this edge
    output logic       mode_fll,
    output logic       trim_ovr,
    output logic [3:0] trim_ovr_val,
    output logic [4:0] tab_idx,
    // status
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_done,
    input  logic       cal_busy,
    input  logic       cal_fail,
    input  logic       trim_fail,
    input  logic       fll_only,
    input  logic       chan_fault,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [7:0] state_code,
    input  logic [7:0] lol_count,
    input  logic [3:0] unbanded,
    input  logic [3:0] trim_fails,
    input  logic [7:0] rd_band,
    input  logic [7:0] rd_trim,
    input  logic [7:0] rd_cnt,
    input  logic [7:0] rd_tcnt
);
    localparam logic [3:0] A_CTRL = 4'h0, A_CHAN = 4'h1, A_TRIM = 4'h2, A_STATUS = 4'h3, A_CODES = 4'h4,
                           A_STATE = 4'h5, A_IRQ = 4'h6, A_INDEX = 4'h7, A_BANDTAB = 4'h8, A_TRIMTAB = 4'h9,
                           A_BANDCNT = 4'hA, A_TRIMCNT = 4'hB, A_LOLCNT = 4'hC, A_FAILS = 4'hD;
    localparam logic [4:0] CHAN_RESET = 5'd16;

    logic       wr_ok_chan, wr_chan, wr_ctrl;
    logic       chan_err;            // a write to CHAN outside 16..30 since the last clear (IRQ bit 1)
    assign wr_ok_chan = (reg_wdata[4:0] >= 5'd16) && (reg_wdata[4:0] <= 5'd30);
    assign wr_chan    = reg_we && (reg_addr == A_CHAN) && wr_ok_chan;
    assign wr_ctrl    = reg_we && (reg_addr == A_CTRL);
    assign start      = wr_ctrl && reg_wdata[0];
    assign reacquire  = (wr_chan && (reg_wdata[4:0] != chan)) || (wr_ctrl && !reg_wdata[0] && (reg_wdata[1] != mode_fll));
    assign lol_clr    = reg_we && (reg_addr == A_IRQ) && reg_wdata[0];
    assign chan_next  = wr_chan ? reg_wdata[4:0] : chan;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chan         <= CHAN_RESET;
            mode_fll     <= 1'b0;
            trim_ovr     <= 1'b0;
            trim_ovr_val <= 4'd0;
            tab_idx      <= 5'd0;
            chan_err     <= 1'b0;
        end else begin
            // an out-of-range channel is refused (CHAN keeps its value) and flagged until IRQ bit 1 is written
            if (reg_we && reg_addr == A_CHAN && !wr_ok_chan) chan_err <= 1'b1;
            else if (reg_we && reg_addr == A_IRQ && reg_wdata[1]) chan_err <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                A_CTRL: begin
                    mode_fll <= reg_wdata[1];
                    trim_ovr <= reg_wdata[2];
                end
                A_CHAN:  if (wr_ok_chan) chan <= reg_wdata[4:0];
                A_TRIM:  trim_ovr_val <= reg_wdata[3:0];
                A_INDEX: tab_idx <= reg_wdata[4:0];
                default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= 8'h00;
        else begin
            case (reg_addr)
            A_CTRL:    reg_rdata <= {5'b00000, trim_ovr, mode_fll, 1'b0};
            A_CHAN:    reg_rdata <= {3'b000, chan};
            A_TRIM:    reg_rdata <= {4'b0000, trim_ovr_val};
            A_STATUS:  reg_rdata <= {chan_fault, fll_only, trim_fail, cal_fail, cal_busy, cal_done, lol, lock};
            A_CODES:   reg_rdata <= {trim, band};
            A_STATE:   reg_rdata <= state_code;
            A_IRQ:     reg_rdata <= {6'b000000, chan_err, lol};
            A_INDEX:   reg_rdata <= {3'b000, tab_idx};
            A_BANDTAB: reg_rdata <= rd_band;
            A_TRIMTAB: reg_rdata <= rd_trim;
            A_BANDCNT: reg_rdata <= rd_cnt;
            A_TRIMCNT: reg_rdata <= rd_tcnt;
            A_LOLCNT:  reg_rdata <= lol_count;
            A_FAILS:   reg_rdata <= {trim_fails, unbanded};
            default:   reg_rdata <= 8'h00;
            endcase
        end
    end
endmodule
