// Reset test of drill_ctrl in Icarus (bench reset, benches/reset.py). Every output bit is looked at for an
// unknown value (x or z) at each check below; a bit found unknown once counts once. It prints
//   UNKNOWN <check> <output>[<bit>]      an output bit unknown at a check
//   VALUE <output> <value>               each output's value in reset (for the datasheet's reset values)
//   RESET checks=<n> unknown_bits=<n>    then DONE
// Checks:
//   1. power-up: every input unknown, no clock; rst_n falls: 1 ns later (reset asserts asynchronously)
//   2. reset held while clk runs and every other input is unknown: after each of 10 rising clk edges
//   3. inputs known (0), reset released half way between clk edges: after each of 64 clk edges
//   4. running: div_out toggling, up and dn pulsing, win_hi and win_lo changing, a register write of CHAN and
//      CTRL.start: after each of
//      400 clk edges (the sequencer starts: bias, band search)
//   5. reset asserted again between clk edges while running: 1 ns later, and after 4 clk edges
`timescale 1ps/1fs
module tb_reset;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       div_out, up, dn, win_hi, win_lo;
    wire  [7:0] reg_rdata;
    wire  [3:0] band, trim, nsel;
    wire        fll_en, ss_en, gear, fine, clk_en, vc_mid, en, lock, lol_irq;

    drill_ctrl dut (
        .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .div_out(div_out), .up(up), .dn(dn), .win_hi(win_hi), .win_lo(win_lo), .band(band),
        .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .gear(gear), .fine(fine), .clk_en(clk_en),
        .vc_mid(vc_mid), .en(en), .lock(lock), .lol_irq(lol_irq)
    );

    localparam int NBITS = 29;
    wire [NBITS-1:0] outs = {reg_rdata, band, trim, nsel, gear, fine, fll_en, ss_en, clk_en, vc_mid, en, lock, lol_irq};
    logic [NBITS-1:0] bad = '0;
    integer checks = 0;

    function automatic string bit_name(input integer i);
        if (i >= 21) return $sformatf("reg_rdata[%0d]", i - 21);
        if (i >= 17) return $sformatf("band[%0d]", i - 17);
        if (i >= 13) return $sformatf("trim[%0d]", i - 13);
        if (i >= 9)  return $sformatf("nsel[%0d]", i - 9);
        case (i)
            8: return "gear";
            7: return "fine";
            6: return "fll_en";
            5: return "ss_en";
            4: return "clk_en";
            3: return "vc_mid";
            2: return "en";
            1: return "lock";
            default: return "lol_irq";
        endcase
    endfunction

    task automatic check(input string when);
        checks = checks + 1;
        for (int i = 0; i < NBITS; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                if (!bad[i]) $display("UNKNOWN %s %s", when, bit_name(i));
                bad[i] = 1'b1;
            end
    endtask

    always #12500 clk = ~clk;    // 40 MHz, once started below

    initial begin
        // 1. power-up
        force clk = 1'b0;
        rst_n = 1'bx; reg_addr = 'x; reg_wdata = 'x; reg_we = 1'bx; div_out = 1'bx; up = 1'bx; dn = 1'bx;
        win_hi = 1'bx; win_lo = 1'bx;
        #5000;
        rst_n = 1'b0;
        #1000;
        check("power_up");
        $display("VALUE reg_rdata %0d", reg_rdata);
        $display("VALUE band %0d", band);
        $display("VALUE trim %0d", trim);
        $display("VALUE nsel %0d", nsel);
        $display("VALUE enables fll_en=%b ss_en=%b gear=%b fine=%b clk_en=%b vc_mid=%b en=%b lock=%b lol_irq=%b",
                 fll_en, ss_en, gear, fine, clk_en, vc_mid, en, lock, lol_irq);
        // 2. reset held, clock running, inputs unknown
        release clk;
        repeat (10) begin @(posedge clk); #1000; check("reset_held"); end
        // 3. inputs known, reset released between edges
        reg_addr = 4'h0; reg_wdata = 8'h00; reg_we = 1'b0; div_out = 1'b0; up = 1'b0; dn = 1'b0;
        win_hi = 1'b0; win_lo = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (64) begin @(posedge clk); #1000; check("released"); end
        // 4. running
        fork
            begin : divider
                forever begin #11000 div_out = 1'b1; #12000 div_out = 1'b0; end
            end
            begin : pulses
                forever begin #37000 up = 1'b1; #900 up = 1'b0; #41000 dn = 1'b1; #700 dn = 1'b0; end
            end
            begin : window
                // changed half a cycle from the clk edges that read them, as drill_lockdet decides them
                forever begin @(negedge clk); #3000 win_hi = ($random & 3) == 0; win_lo = !win_hi && ($random & 1); end
            end
            begin : port
                @(negedge clk); reg_addr = 4'h1; reg_wdata = 8'd24; reg_we = 1'b1;
                @(negedge clk); reg_addr = 4'h0; reg_wdata = 8'h01;
                @(negedge clk); reg_we = 1'b0; reg_addr = 4'h3;
            end
        join_none
        repeat (400) begin @(posedge clk); #1000; check("running"); end
        // 5. reset again, between edges
        @(negedge clk);
        #3000;
        rst_n = 1'b0;
        #1000;
        check("reset_again");
        repeat (4) begin @(posedge clk); #1000; check("reset_again_held"); end
        $display("RESET checks=%0d unknown_bits=%0d", checks, $countones(bad));
        $display("DONE");
        $finish;
    end
endmodule
