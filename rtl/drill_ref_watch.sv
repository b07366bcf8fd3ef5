// drill_ref_watch: notices a lost reference. When the reference stops, clk (= ref_clk) stops with it and the
// clk domain can do nothing; the VCO and div_out keep running. So this watchdog runs on div_out: a 2-bit Gray
// counter that clk advances every cycle is synchronised into the div_out domain, and when it has not moved for
// MISS_MAX div_out edges in a row, ref_lost rises. div_out runs at about the reference rate once acquired (and
// at most about 1.4 times it in band search), so no reference in MISS_MAX div_out periods means none at all.
// ref_lost, a flip-flop of the div_out domain, stays high until the clk domain, running again, has seen it and
// answered with ack (four-phase handshake: ack rises, ref_lost falls, ack falls).
module drill_ref_watch #(
    parameter int MISS_MAX = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic div_out,
    input  logic ack,        // clk domain: it has seen ref_lost
    output logic ref_lost    // div_out domain
);
    logic [1:0] ref_gray;    // clk domain
    logic [1:0] ref_gray_s;  // div_out domain, synchronised
    logic [1:0] ref_gray_last;
    logic       ack_s;
    logic [2:0] miss;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_gray <= 2'b00;
        else        ref_gray <= {ref_gray[0], ~ref_gray[1]};   // 00 01 11 10 00 ...
    end

    drill_sync #(.W(2)) u_ref_sync (.clk(div_out), .rst_n(rst_n), .d(ref_gray), .q(ref_gray_s));
    drill_sync #(.W(1)) u_ack_sync (.clk(div_out), .rst_n(rst_n), .d(ack), .q(ack_s));

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            ref_gray_last <= 2'b00;
            miss          <= '0;
            ref_lost      <= 1'b0;
        end else begin
            ref_gray_last <= ref_gray_s;
            if (ref_gray_s != ref_gray_last) miss <= '0;
            else if (miss != 3'(MISS_MAX)) miss <= miss + 1'b1;
            if (miss == 3'(MISS_MAX) && !ack_s) ref_lost <= 1'b1;
            else if (ack_s) ref_lost <= 1'b0;
        end
    end
endmodule
