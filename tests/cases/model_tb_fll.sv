// Test bench of tests/test_model_sv.py (drill_core_model): FLL acquisition. The bias settles with vc_mid = 1
// at +band= (nsel 14, N = 30); at 3 us the preset opens and fll_en = 1. At every rising ref_clk the bench logs
// the mean ring frequency of the last reference cycle and whether up or dn rose in it; it stops 3 us after
// the PFD has first been quiet for 64 cycles, or at 20 us.
`timescale 1ps/1fs
module model_tb_fll;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 14;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 1, en = 1;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .vctrl(vctrl));
  always #12500 ref_in = ~ref_in;
  integer b, quiet = 0; bit pulsed = 0; real t_quiet = -1.0;
  always @(posedge up or posedge dn) pulsed = 1;
  always @(posedge ref_clk) begin
    $display("cyc %.15e %.12e %0d", $realtime * 1e-12, dut.f_mean_hz, pulsed);
    if (pulsed) quiet = 0; else quiet = quiet + 1;
    pulsed = 0;
    if (quiet == 64 && t_quiet < 0.0) begin t_quiet = $realtime * 1e-12; $display("quiet %.15e", t_quiet); end
  end
  initial begin
    if (!$value$plusargs("band=%d", b)) $fatal(1, "+band= is due");
    band = b;
    #3_000_000; vc_mid = 0; fll_en = 1;
    wait (t_quiet > 0.0);
    #3_000_000;
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
  initial begin #23_000_000; $display("fails %0d", dut.assertion_failures); $finish; end
endmodule
