// Test bench of tests/test_model_sv.py (drill_core_model): the FLL pump's gear and fine settings and the filter's
// gear switch. ref_in stays low, so the PFD's div_out flip-flop stays set and dn stays high: with fll_en = 1 a
// constant dn current flows into vctrl. The bias settles with vc_mid = 1 (vctrl and vc1 at vmid_v); at T0 = 3 us
// the preset opens, gear = 1 and fll_en = 1 (icp_gear_dn_a into R = r_gear_ohm); at T1 = 3.1 us gear falls and
// fine rises (the switch's step gear_step_v, then icp_fine_dn_a into R = r_ohm); at T2 = 3.4 us fine falls (icp_dn_a).
// The bench logs (time, vctrl, vc1) every 5 ns from T0 - 10 ns to 3.6 us.
`timescale 1ps/1fs
module model_tb_gear;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn, win_hi, win_lo; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 14;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 1, en = 1, gear = 0, fine = 0;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .gear(gear), .fine(fine), .win_hi(win_hi), .win_lo(win_lo),
                       .vctrl(vctrl));
  initial begin
    #3_000_000; vc_mid = 0; gear = 1; fll_en = 1;
    #100_000;   gear = 0; fine = 1;
    #300_000;   fine = 0;
  end
  initial begin
    #2_990_000;
    repeat (123) begin
      dut.observe();
      $display("pt %.15e %.12e %.12e %0d", $realtime * 1e-12, dut.vc, dut.vc1, dn);
      #5_000;
    end
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
endmodule
