// Test bench of tests/test_model_sv.py (drill_core_model): the handover and hop-timing assertions.
// The ring is preset (task preset_loop) near channel 30 (N = 30, band 13) with ss_en = 0 and fll_en = 0.
//   +case=handover  +df=HZ: the ring at 30 f_ref + df; ss_en rises at 0.3 us; runs 4 us more
//   +case=band      handover at lock (df = 0); at 3 us the band changes with ss_en = 1
//   +case=band_open the same, but ss_en falls on the same edge as the band changes
//   +case=hop_ok    lock (df = 0); at 3 us ss_en = 0, nsel to 13 and back to 14 at 3.2 us, ss_en = 1 at 3.4 us
//   +case=hop_late  lock (df = 0); at 3 us ss_en = 0 and nsel to 13; ss_en = 1 at 3.2 us (no FLL: no relock)
//   +case=hop_steps lock (df = 0); at 3 us ss_en = 0 and nsel stepped 13, 14, 13 .. every 1 us, back on 14 at
//                   8 us, ss_en = 1 at 9.2 us: relock on 14 soon after, but 6 us and more after the hop's first change
//   +case=refloss   lock (df = 0); at 3 us the reference stops (ref_in low)
// It prints the assertion count, capture_hz, ss_locked, hop_count and last_hop_s at the end.
`timescale 1ps/1fs
module model_tb_assert;
  reg ref_in = 0; wire clk_out, ref_clk, div_out, up, dn; real vctrl;
  reg [3:0] band = 13, trim = 3, nsel = 14;
  reg fll_en = 0, ss_en = 0, clk_en = 0, vc_mid = 0, en = 1;
  drill_core_model dut(.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up), .dn(dn),
                       .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en), .clk_en(clk_en),
                       .vc_mid(vc_mid), .en(en), .vctrl(vctrl));
  reg ref_run = 1;
  always #12500 ref_in = ref_run ? ~ref_in : 1'b0;
  string c; real df;
  initial begin
    if (!$value$plusargs("case=%s", c)) $fatal(1, "+case= is due");
    if (!$value$plusargs("df=%f", df)) df = 0.0;
    dut.preset_loop(1.02, 1.02, 30 * 40e6 + df, 0.0, 0.0);
    #300_000; ss_en = 1;
    if (c == "handover") #4_000_000;
    else begin
      #2_700_000;
      $display("locked %0d at 3 us", dut.ss_locked);
      if (c == "band") begin band = 12; #1_000_000; end
      else if (c == "band_open") begin band = 12; ss_en = 0; #1_000_000; end
      else if (c == "hop_ok") begin
        ss_en = 0; nsel = 13; #200_000; nsel = 14; #200_000; ss_en = 1; #4_000_000;
      end else if (c == "hop_steps") begin
        ss_en = 0;
        repeat (3) begin nsel = 13; #1_000_000; nsel = 14; #1_000_000; end
        #200_000; ss_en = 1; #4_000_000;
      end else if (c == "hop_late") begin
        ss_en = 0; nsel = 13; #200_000; ss_en = 1; #6_000_000;
      end else if (c == "refloss") begin
        ref_run = 0; #100_000; $display("locked %0d after the reference stopped", dut.ss_locked);
      end else $fatal(1, "unknown +case=%s", c);
    end
    $display("end fails %0d capture_hz %.6e locked %0d hops %0d last_hop_s %.6e", dut.assertion_failures,
             dut.capture_hz, dut.ss_locked, dut.hop_count, dut.last_hop_s);
    $finish;
  end
endmodule
