// Test bench of tests/test_model_sv.py (drill_core_model): the divider. The ring is preset (task preset_loop)
// to +f_hz with both pumps off; nsel starts at +n1= and changes to +n2= at +t_change=NS; every rising div_out
// edge is logged.
`timescale 1ps/1fs
module model_tb_div;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 0;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 0, en = 1;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .vctrl(vctrl));
  real f_hz, t_change; integer n1, n2;
  initial begin
    if (!$value$plusargs("f_hz=%f", f_hz)) $fatal(1, "+f_hz= is due");
    if (!$value$plusargs("n1=%d", n1)) $fatal(1, "+n1= is due");
    if (!$value$plusargs("n2=%d", n2)) $fatal(1, "+n2= is due");
    if (!$value$plusargs("t_change=%f", t_change)) $fatal(1, "+t_change= is due");
    nsel = n1;
    dut.preset_loop(1.05, 1.05, f_hz, 0.0, 1.0);
    #(t_change * 1000.0);
    nsel = n2;
    $display("change %.15e", $realtime * 1e-12);
    #500_000;
    $finish;
  end
  always @(posedge div_out) $display("div %.15e", $realtime * 1e-12);
endmodule
