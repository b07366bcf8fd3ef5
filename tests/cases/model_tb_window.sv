// Test bench of tests/test_model_sv.py (drill_core_model): the window detector's outputs. The ring runs open
// loop on vmid (vc_mid = 1 after the bias has settled; the pumps off) in a band a little off N f_ref, so the
// sampled phase rotates through the whole waveform; ss_en = 1 from 3 us to 5 us (the window detector's enable).
// At each sampling edge the bench logs the pump's input u (after the transfer), and win_strobe_s later plus 10 ps
// the two outputs; ss_en's fall is logged with the outputs 10 ps after it. The model's handover check is off.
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
    #3_000_000; ss_en = 1;
    #2_000_000; ss_en = 0;
    #10; $display("off %0d %0d", win_hi, win_lo);
    #1_000_000;
    $display("fails %0d", dut.assertion_failures);
    $finish;
  end
  always @(dut.sampled) if ($realtime > 3_000_000 && $realtime < 5_000_000 - strobe - 1000.0) begin
    real u;
    u = dut.u_sam;
    fork
      begin
        #(strobe + 10.0);
        $display("w %.12e %0d %0d %0d", u, win_hi, win_lo, ss_en);
      end
    join_none
  end
endmodule
