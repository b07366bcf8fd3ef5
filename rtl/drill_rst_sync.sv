// drill_rst_sync: reset synchroniser of drill_ctrl. rst_n asserts rst_n_s at once (asynchronously) and its
// release reaches rst_n_s on the second rising clk edge after it, so that every flip-flop of the clk domain
// leaves reset on the same edge.
module drill_rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_s
);
    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage   <= 1'b0;
            rst_n_s <= 1'b0;
        end else begin
            stage   <= 1'b1;
            rst_n_s <= stage;
        end
    end
endmodule
