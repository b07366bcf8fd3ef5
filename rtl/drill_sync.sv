// drill_sync: two-flip-flop synchroniser of a W-bit signal into the clk domain. Each bit is synchronised on
// its own, so a bus must change one bit at a time (a Gray code) to be read whole. Resets to zero.
module drill_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
