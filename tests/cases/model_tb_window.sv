// Test bench of tests/test_model_sv.py (drill_core_model): the window detector's outputs, and its start-up after
// a handover (win_blind_samples). The ring runs open loop on vmid (vc_mid = 1 after the bias has settled; the pumps
// off) in a band a little off N f_ref, so the sampled phase rotates through the whole waveform; en (the window
// detector's enable) is high from the start until 5.5 us; ss_en rises on a ref_clk edge after 3 us, falls on one
// after 4 us and rises again on one after 4.5 us (each change on the edge, as the logic makes it). The bench logs
// each sampling edge's time and the pump's input u there (after the transfer), and win_strobe_s later plus 10 ps
// the two outputs, ss_en and en ("w t u hi lo ss_en en"); each change of ss_en ("rise t", "fall t"); the outputs
// 10 ps after en falls ("off hi lo"). The model's handover check is off.
`timescale 1ps/1fs
module model_tb_window;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn, win_hi, win_lo; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 14;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 1, en = 1, gear = 0, fine = 0;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .gear(gear), .fine(fine), .win_hi(win_hi), .win_lo(win_lo),
                       .vctrl(vctrl));
  always #12500 ref_in = ~ref_in;
  real strobe;
  initial begin
    if (!$value$plusargs("strobe=%f", strobe)) $fatal(1, "+strobe= is due (win_strobe_s in ps)");
    dut.handover_check_en = 0;     // ss_en rises on a ring far off N f_ref: no handover is meant
    #3_000_000; @(posedge ref_clk); ss_en <= 1; #1 $display("rise %.6e", $realtime * 1e-12);
    #1_000_000; @(posedge ref_clk); ss_en <= 0; #1 $display("fall %.6e", $realtime * 1e-12);
    #500_000; @(posedge ref_clk); ss_en <= 1; #1 $display("rise %.6e", $realtime * 1e-12);
    #1_000_000; en = 0;
    #10; $display("off %0d %0d", win_hi, win_lo);
    #300_000;
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
  always @(dut.sampled) begin
    real u, t;
    u = dut.u_sam;
    t = $realtime * 1e-12;
    fork
      begin
        #(strobe + 10.0);
        $display("w %.9e %.12e %0d %0d %0d %0d", t, u, win_hi, win_lo, ss_en, en);
      end
    join_none
  end
endmodule
