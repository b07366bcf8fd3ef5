// tb_step: the real-number model's response to a reference phase step, started as bench loop starts its
// transistor run: the codes as the logic holds them after handover (ss_en = 1, fll_en = 0, en = 1 with the bias
// settled, vc_mid = 0), the filter preset at vctrl = vc0 and vc1, the ring at the frequency that the bench
// measured open loop at that preset, and the reference placed so that the first sampling edge falls
// first_error_s from osc's nearest locking crossing. It writes one row for every reference cycle.
//
// Plusargs (numbers in SI units):
//   +params=FILE   the parameter file (DRILL model parameters), read by the model
//   +band=B +trim=T           codes 0..15
//   +nsel=S                   divider code (default: round(f0 / f_ref) - 16, clipped to 0..15)
//   +vc0=V [+vc1=V]           the preset of vctrl and of C1's node (vc1 defaults to vc0)
//   +f0=HZ                    the ring's frequency at the preset (the model's table is scaled to it)
//   +err0=S                   the first sampling error: osc's locking crossing minus the smp edge (negative:
//                             the sample is late), the sign of bench loop's sampling errors
//   +cycles=N                 reference cycles to run
//   +out=FILE                 the CSV: time_s,vctrl_v,sampling_error_s,f_mean_hz,ss_locked; time_s is the smp
//                             edge, vctrl_v and f_mean_hz (the mean over the cycle that the edge ends; 0 in
//                             the first row) are taken there, as bench loop takes its rows
//   +t_ref0=S                 the first rising reference edge (default 5e-9)
// It prints, at the preset, the model's capture range (capture_range_hz), omega_c / 2 pi (loop_wc) and K_vco.
// The handover assertion is off here: the run starts from a preset state, not from a handover.

`timescale 1ps/1fs

module tb_step;
  reg        ref_in = 1'b0;
  wire       clk_out, ref_clk, div_out, up, dn;
  real       vctrl;
  reg  [3:0] band = 4'd0, trim = 4'd0, nsel = 4'd0;
  reg        fll_en = 1'b0, ss_en = 1'b1, clk_en = 1'b0, vc_mid = 1'b0, en = 1'b1;

  drill_core_model dut (.ref_in(ref_in), .clk_out(clk_out), .ref_clk(ref_clk), .div_out(div_out), .up(up),
                        .dn(dn), .band(band), .trim(trim), .nsel(nsel), .fll_en(fll_en), .ss_en(ss_en),
                        .clk_en(clk_en), .vc_mid(vc_mid), .en(en), .vctrl(vctrl));

  integer b, t, s, cycles, fd, rows;
  real    vc0, vc1, f0, err0, t_ref0, t_half;
  string  out;

  task need_real(input string name, output real x);
    string fmt;
    fmt = {name, "=%f"};
    if (!$value$plusargs(fmt, x)) $fatal(1, "tb_step: +%s= is due", name);
  endtask

  task need_int(input string name, output integer x);
    string fmt;
    fmt = {name, "=%d"};
    if (!$value$plusargs(fmt, x)) $fatal(1, "tb_step: +%s= is due", name);
  endtask

  initial begin
    dut.handover_check_en = 0;
    need_int("band", b);
    need_int("trim", t);
    need_real("vc0", vc0);
    need_real("f0", f0);
    need_real("err0", err0);
    need_int("cycles", cycles);
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_step: +out= is due");
    if (!$value$plusargs("vc1=%f", vc1)) vc1 = vc0;
    if (!$value$plusargs("t_ref0=%f", t_ref0)) t_ref0 = 5e-9;
    if (b < 0 || b > 15 || t < 0 || t > 15) $fatal(1, "tb_step: band and trim are codes 0..15");
    if (cycles < 1) $fatal(1, "tb_step: +cycles= must be at least 1");
    if (!(f0 > 0.0)) $fatal(1, "tb_step: +f0= must be positive");
    wait (dut.loaded);
    if (!$value$plusargs("nsel=%d", s)) begin
      s = $rtoi(f0 / dut.p_fref + 0.5) - 16;
      if (s < 0) s = 0;
      if (s > 15) s = 15;
    end
    if (s < 0 || s > 15) $fatal(1, "tb_step: nsel is a code 0..15");
    band = b; trim = t; nsel = s;
    #0.001;
    dut.preset_loop(vc0, vc1, f0, err0, t_ref0);
    // the model's figures at the preset: the sampler's capture range and omega_c / 2 pi of the linear loop
    $display("tb_step: capture_hz %.9e fc_hz %.9e kvco_hz_per_v %.9e", dut.capture_range_hz(t, b, vc0),
             dut.loop_wc(t, b, vc0) / (2.0 * 3.14159265358979323846), dut.kvco_at(b, vc0));
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_step: can't write '%s'", out);
    $fdisplay(fd, "time_s,vctrl_v,sampling_error_s,f_mean_hz,ss_locked");
    rows = 0;
    // the reference: rising edges at t_ref0 + k T_ref, half a period high
    t_half = 0.5e12 / dut.p_fref;
    #(t_ref0 * 1e12 - $realtime);
    forever begin
      ref_in = 1'b1;
      #(t_half);
      ref_in = 1'b0;
      #(t_half);
    end
  end

  always @(dut.sampled) begin
    $fdisplay(fd, "%.12e,%.9f,%.6e,%.9e,%0d", $realtime * 1e-12, dut.vc, dut.samp_err_s, rows ? dut.f_mean_hz : 0.0,
              dut.ss_locked);
    rows = rows + 1;
    if (rows >= cycles) begin
      $fclose(fd);
      $display("tb_step: %0d rows written to %s, assertions fired: %0d", rows, out, dut.assertion_failures);
      $finish;
    end
  end
endmodule
