// Test bench of tests/test_model_sv.py (drill_core_model): the ring open loop at the preset, the divider and
// the clock gate. The bias settles with vc_mid = 1, so vctrl relaxes onto vmid_v of the parameter file; the
// bench then logs the rising div_out edges, f_vco and vctrl, and every clk_out edge.
// Plusargs: +band=B +nsel=S; +clk_on=NS +clk_off=NS (clk_en high between them; default never);
// +t_log=NS (start of the div_out log, default 3000); +ndiv=K (div_out edges logged, default 40).
`timescale 1ps/1fs
module model_tb_open;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn; real vctrl;
  reg [3:0] band = 0, trim = 3, nsel = 0;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 1, en = 1;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .vctrl(vctrl));
  always #12500 ref_in = ~ref_in;
  integer b, s, ndiv, seen;
  real t_log, clk_on, clk_off;
  initial begin
    if (!$value$plusargs("band=%d", b)) $fatal(1, "+band= is due");
    if (!$value$plusargs("nsel=%d", s)) $fatal(1, "+nsel= is due");
    if (!$value$plusargs("t_log=%f", t_log)) t_log = 3000.0;
    if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = 40;
    if (!$value$plusargs("clk_on=%f", clk_on)) clk_on = -1.0;
    if (!$value$plusargs("clk_off=%f", clk_off)) clk_off = -1.0;
    band = b; nsel = s;
    if (clk_on >= 0.0) begin #(clk_on * 1000.0); clk_en = 1; $display("clk_en_rise %.15e", $realtime * 1e-12); end
    if (clk_off >= 0.0) begin #(clk_off * 1000.0 - $realtime); clk_en = 0; $display("clk_en_fall %.15e", $realtime * 1e-12); end
  end
  initial begin
    #1 dut.report_gain();          // the model's gain at its lock point over kpd, each trim code (MODELGAIN lines)
  end
  initial begin
    seen = 0;
    #(t_log * 1000.0);
    dut.observe();
    $display("vctrl %.12e", dut.vc);
    $display("fvco %.12e", dut.f_vco);
    while (seen < ndiv) begin
      @(posedge div_out);
      $display("div %.15e", $realtime * 1e-12);
      seen = seen + 1;
    end
    #20000;
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
  always @(clk_out) $display("clk %0d %.15e", clk_out, $realtime * 1e-12);
endmodule
