// Test bench of tests/test_model_sv.py (drill_core_model): the filter's step response. ref_in stays low, so
// the PFD's div_out flip-flop stays set and dn stays high: with fll_en = 1 a constant icp_dn_a flows into vctrl.
// The bias settles with vc_mid = 1 (vctrl and vc1 at vmid_v); at T0 = 3 us the preset opens and fll_en = 1
// (the current step); at T1 = 3.3 us fll_en = 0 and vc_mid = 1 (the preset's relaxation). The bench logs
// (time, vctrl, vc1) every 10 ns from T0 - 20 ns to 3.6 us, and dn.
`timescale 1ps/1fs
module model_tb_filter;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 14;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 1, en = 1;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .vctrl(vctrl));
  initial begin
    #3_000_000; vc_mid = 0; fll_en = 1;
    #300_000;   fll_en = 0; vc_mid = 1;
  end
  initial begin
    #2_980_000;
    repeat (63) begin
      dut.observe();
      $display("pt %.15e %.12e %.12e %0d %0d", $realtime * 1e-12, dut.vc, dut.vc1, dn, up);
      #10_000;
    end
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
endmodule
