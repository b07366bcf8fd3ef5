// drill_div_count: counts rising edges of div_out (asynchronous to clk) for frequency counts in the clk
// domain. A W-bit counter clocked by div_out keeps its value in a Gray-coded register (one bit changes an
// edge), which is synchronised into the clk domain and turned back into binary there. The difference of two
// readings taken W_window clk cycles apart is the number of div_out edges in the window, within one edge
// (an edge close to either sampling instant may fall on either side).
module drill_div_count #(
    parameter int W = 10
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         div_out,
    output logic [W-1:0] count
);
    logic [W-1:0] bin_d;
    logic [W-1:0] gray_d;
    logic [W-1:0] gray_s;
    logic [W-1:0] bin_next;

    assign bin_next = bin_d + 1'b1;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) begin
            bin_d  <= '0;
            gray_d <= '0;
        end else begin
            bin_d  <= bin_next;
            gray_d <= bin_next ^ (bin_next >> 1);
        end
    end

    drill_sync #(.W(W)) u_sync (.clk(clk), .rst_n(rst_n), .d(gray_d), .q(gray_s));

    // Gray to binary: bit k is the XOR of the Gray bits k and above.
    always_comb begin
        for (int k = 0; k < W; k++) count[k] = ^(gray_s >> k);
    end
endmodule
