# DRILL datasheet (first cut)

DRILL is a divider-less sub-sampling ring PLL for SKY130 at 1.8 V +-5 %, -40..105 C: a per-tile clock of
640..1200 MHz in 40 MHz channels (N = 16..30) off a 40 MHz reference. This page is the datasheet of the first
cut: every analog block as a hand-written transistor netlist, the whole loop closed and locked in ngspice at
channel 30. Nothing is drawn yet; every figure here comes from the **schematic** (kit devices, junction areas
and estimated wire loads), and each names the run that made it. The control logic, the loop model, the noise
estimate and the drawn oscillator are not built yet: their rows stand open in `signoff/pending`.

## Ports of drill_core

| port | dir | meaning |
|---|---|---|
| ref_in | in | 40 MHz square reference (CMOS levels) |
| clk_out | out | tile clock, held low until clk_en |
| ref_clk | out | buffered reference, for the control logic |
| div_out | out | the divider's output (ck / N), for the FLL and the logic |
| up, dn | out | PFD outputs (also read by the logic after handover) |
| band0..3 | in | band code 0..15; a higher code is faster |
| trim0..3 | in | pulser width code 0..15 (tau_pul about 0.5 + 0.25 code ns at tt), sets the loop gain |
| nsel0..3 | in | divider modulus N = 16 + nsel |
| fll_en | in | frequency-locked helper's pump on |
| ss_en | in | sub-sampling pulser and pump on |
| clk_en | in | tile clock gate (glitch-free) |
| vc_mid | in | presets vctrl and the filter to vmid |
| en | in | bias, divider and PFD on |
| vctrl | out | control voltage, brought out to observe only |
| vdd, vss | supply | 1.71..1.89 V, 0 V |

The block contract (levels, the loop gain equation, conventions) is in docs/architecture.md.

## Results

<!-- results:begin -->
From `signoff run signoff/drill.toml`, run folder `build/signoff/drill`, table of 2026-12-19 03:51 UTC, commit c2ed029; every figure from the schematic (no block is drawn yet). Written by tools/results_table.py from sign-off's spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channels 16..30 that no band reaches with vctrl within 0.4..1.4 V | at most 0 | 0 | channels | tt temp=-40 | 0 | 0 | met on the schematic |
| lowest frequency of the band bank with vctrl within 0.4..1.4 V | at most 640 | 547.58 | MHz | ff_cold temp=105 | 132.69 | 547.58 | met on the schematic |
| highest frequency of the band bank with vctrl within 0.4..1.4 V | at least 1200 | 1226.6 | MHz | ss_hot temp=-40 | 1226.6 | 2534 | met on the schematic |
| least overlap of adjacent bands with vctrl within 0.4..1.4 V | at least 40 | 166.77 | MHz | ss_hot temp=-40 | 166.77 | 335.97 | met on the schematic |
| worst hop between any two channels: within 0.1 % in frequency with sub-sampling lock regained (model) | at most 5 |  | us |  |  |  | not measured |
| least closed-loop bandwidth over channels 16..30 after trim (model) | at least 1.4 |  | MHz |  |  |  | not measured |
| greatest closed-loop bandwidth over channels 16..30 after trim (model) | at most 2.8 |  | MHz |  |  |  | not measured |
| greatest closed-loop peaking over channels 16..30 after trim (model) | at most 2 |  | dB |  |  |  | not measured |
| rms jitter at 1200 MHz, 10 kHz..20 MHz: estimate from .noise and the impulse sensitivity function through the model | at most 12 |  | ps |  |  |  | not measured |
| reference spur at 1200 MHz in the closed-loop transistor run | at most -32 | -29.403 | dBc | ss_hot | -33.043 | -29.403 | missed on the schematic |
| supply power at 1200 MHz in the closed-loop transistor run | at most 20 | 3.1705 | mW | tt | 3.1705 | 3.1705 | met on the schematic |
| stretch: rms jitter at 1200 MHz, 10 kHz..20 MHz (estimate) | at most 10 |  | ps |  |  |  | not measured (stretch) |
| stretch: reference spur at 1200 MHz | at most -35 | -29.403 | dBc | ss_hot | -33.043 | -29.403 | missed on the schematic (stretch) |
| settled output frequency error, transistor loop, typical corner | at most 100 | 2.7077 | ppm | tt | 2.7077 | 2.7077 | met on the schematic |
| settled output frequency error, transistor loop, every corner | at most 100 | 6.5639 | ppm | ss_hot | 2.7077 | 6.5639 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, typical corner | at most 10 | 0.57256 | ps | tt | 0.57256 | 0.57256 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, every corner | at most 10 | 2.5363 | ps | ss_hot | 0.48643 | 2.5363 | met on the schematic |
| reported: jitter-power figure of merit 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) at 1200 MHz (estimate) | no limit |  | dB |  |  |  | not measured (stretch) |
| reported: reset to lock flag, with bias settle, band search of every channel, FLL acquisition and handover (model) | no limit |  | us |  |  |  | not measured (stretch) |
| reported: duty cycle of the buffered tile clock at 1200 MHz in the closed-loop transistor run | at least 40, at most 60 | 41.65 | % | ff_cold | 41.65 | 45.207 | met on the schematic (stretch) |
| model against transistors: worst error of the response to a reference phase step, as a share of the step | at most 20 |  | % |  |  |  | not measured |
| assertions on the model's handover and hop timing that fired | at most 0 |  | failures |  |  |  | not measured |
| sampling-point offset from sampler and pump mismatch, untrimmed, after gain trim (mean +- 3 sigma) | at least -50, at most 50 |  | ps |  |  |  | not measured |
| failed checks of the self-checking logic bench closed around the loop model | at most 0 |  | failures |  |  |  | not measured |
| reference cycles in which the lock flag stands while the frequency error exceeds 0.1 % | at most 0 |  | cycles |  |  |  | not measured |
| tile clock edges let through before lock | at most 0 |  | edges |  |  |  | not measured |
| band searches started by a hop between channels | at most 0 |  | searches |  |  |  | not measured |
| channels left without a band after band search | at most 0 |  | channels |  |  |  | not measured |
| output bits unknown after reset, in Icarus | at most 0 |  | bits |  |  |  | not measured |
| worst setup slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate, early and late, that the flow's timing applied | at least 5 |  | % |  |  |  | not measured |
| detailed-route DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
<!-- results:end -->

## Tuning

Bench `tuning` (benches/tuning.py): drill_vco loaded as in the loop (drill_sampler with its dummy on osc,
drill_div and drill_clkbuf with its tile load on ck), every band over vctrl 0.4..1.4 V in 0.1 V steps, at each
corner at -40 and 105 C. Schematic; run `signoff sim signoff/drill.toml tuning --corner tt,ss_hot,ff_cold`,
wall time 226..280 s per corner and temperature on one core pair:

| corner, temperature | channels missed | lowest (MHz) | highest (MHz) | least overlap (MHz) | K_vco at 1200 MHz (MHz/V) | I_vco at 1200 MHz (mA) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0 | 231.0 | 1716.4 | 251.8 | 1194 | 0.553 |
| tt, 105 C | 0 | 344.7 | 2076.4 | 260.7 | 954 | 0.797 |
| ss 1.71 V, -40 C | 0 | 132.7 | 1226.6 | 166.8 | 391 | 0.592 |
| ss 1.71 V, 105 C | 0 | 216.4 | 1601.2 | 187.5 | 976 | 0.548 |
| ff 1.89 V, -40 C | 0 | 410.6 | 2303.5 | 336.0 | 1083 | 0.736 |
| ff 1.89 V, 105 C | 0 | 547.6 | 2534.0 | 307.6 | 762 | 1.034 |

![tuning curves at tt](plots/tuning_tt.png)

Below about 0.65 V the V-I device is off and the curves are flat (K_vco near zero): the loop must not settle
there, and the band search keeps 1200 MHz above 0.9 V.

## Closed loop at channel 30

Bench `loop` (benches/loop.py): all of drill_core as transistors at channel 30 (1200 MHz), the codes held by kit
tie cells as the logic holds them after handover (ss_en = 1, fll_en = 0 with the FLL pump present, en = 1 with the
divider and PFD running, clk_en = 1), the reference a 40 MHz square through 50 ohm with 0.5 ns edges, the tile
clock loaded by a clkbuf_16 and 200 fF. The bench finds the band (open loop, the bank's law), presets vctrl from
the measured oscillator gain (open loop, secant and parabola), puts the first sample an eighth of a VCO period
(104 ps) after osc's falling crossing of vtrip, and runs the closed loop for 1.5 us at trim 3. Schematic. tt and
ss_hot: `signoff run signoff/drill.toml` of the CI run on a clean clone at commit c2ed029; ff_cold: a design run
of the same bench and blocks at ff_cold, not kept (the CI run gave ff_cold 4.21 ppm, 0.49 ps, -33.0 dBc).

| figure | tt (1.80 V, 27 C) | ss_hot (1.71 V, 105 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| band | 13 | 14 | 11 |
| frequency error, last 1 us (ppm) | 2.71 | 6.56 | 2.79 |
| sampling-point wander, last 20 cycles (ps) | 0.57 | 2.54 | 0.51 |
| reference spur (dBc) | -29.9 | -29.4 | -33.0 |
| power (mW) | 3.17 | 2.74 | 3.68 |
| lock time (us, within 5 ps) | 0.26 | 0.63 | 0.21 |

![lock transient at tt](plots/lock_tt.png)

The lock rows (frequency error at most 100 ppm, wander at most 10 ps) hold at all three corners. The spur misses
-32 dBc at tt and ss_hot. Power is DRILL's supply alone (the tie cells, the tile load and the logic's stand-in
inputs draw from another source).

## What is not built, and known risks

- **Spur.** The reference spur misses -32 dBc at tt and ss_hot (row spur, pending with its best figures). Folding
  the ring's timing error by the reference phase in a locked tt run (150 ns, a design run, not kept)
  shows its source: the sampler. The ring runs about 550 ppm slower while the main switch tracks than while the
  dummy holds (their loads on osc differ), and the smp edges exchange charge with osc (about +6 ps at the
  rising edge, -16 ps at the falling one). The filter's ripple at f_ref is small (about 0.09 mV, under 1 ps).
- **Headroom of the band bank.** At ss -40 C the top of band 15 is 1226.6 MHz, 2 % above 1200 MHz. An extracted
  ring runs at 0.45 to 0.8 of its schematic's speed, so the drawn oscillator needs a faster ring (or a lower
  fixed node capacitance) before it can meet tuning_high: the first cut is sized for the schematic rows only.
- **Flat bottom of every band.** Below about 0.65 V the V-I device is off and K_vco is near zero; a third of the
  control range does no tuning.
- **Sampling offset.** The loop settles with the sample a few ps (tt) to tens of ps (ss_hot, ff_cold) off osc's
  crossing through vtrip: the sampler's tracking delay (R_on C_sam) and its pedestal, and the pump's zero-input
  charge. The row sampling_offset (mismatch, bench offset) is not built yet.
- **res_xhigh_po in ngspice.** The kit's res_xhigh_po model shows no temperature dependence in ngspice (15.7 kOhm
  for 0.69 x 5 um at -40, 27 and 105 C, a design run, not kept), though its model card gives a body coefficient of
  about -2.5e-3/K. The filter's R and the pulser's R are res_xhigh_po: their drift over temperature is not in these
  runs.
- **Not built yet** (each a row or key of signoff/pending): the control logic drill_ctrl and its benches and flow,
  the real-number model and the linear loop model (bandwidth, peaking, hop time, cold start, model agreement),
  the noise estimate (jitter), the mismatch bench (sampling offset), the drawn oscillator, and the four faults.

## Register map

drill_ctrl (rtl/, top `drill_ctrl`) runs on ref_clk. The register port is synchronous to it: a write takes
effect on the rising ref_clk edge that samples `reg_we` = 1 with `reg_addr` and `reg_wdata`; a read gives on
`reg_rdata` the register that `reg_addr` named at the previous rising edge (one cycle of latency). rst_n resets
every register at once, whatever ref_clk does; its release is synchronised to ref_clk, so the first write
must come on the third rising edge after rst_n rises or later. Values are hexadecimal; bits not listed read 0
and are ignored on a write.

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | R/W | [0] start (write 1; reads 0) | 0 | calibrate from the beginning, then acquire the channel of CHAN |
| | | | [1] mode | 0 | 0: normal (FLL, then handover to the sampler); 1: FLL-only. A change re-acquires |
| | | | [2] trim_ovr | 0 | 1: the pulser trim is TRIM, not the calibrated one |
| 0x1 | CHAN | R/W | [4:0] channel N | 0x10 (16) | output N x f_ref; a write of 16..30 other than the present value is a hop; other values are ignored |
| 0x2 | TRIM | R/W | [3:0] trim | 0 | the trim used while CTRL.trim_ovr = 1 |
| 0x3 | STATUS | R | [0] lock | 0 | the lock flag (as the `lock` output) |
| | | | [1] lol | 0 | loss of lock since the last clear (as `lol_irq`) |
| | | | [2] cal_done | 0 | calibration finished (the tables hold) |
| | | | [3] cal_busy | 0 | calibration running |
| | | | [4] cal_fail | 0 | a channel has no band (see BANDTAB) |
| | | | [5] trim_fail | 0 | a band's trim measurement did not settle: it has the default trim (see TRIMTAB) |
| | | | [6] fll_only | 0 | FLL-only mode in force: CTRL.mode, or the fallback after repeated failed sub-sampling locks |
| | | | [7] chan_fault | 0 | the channel of CHAN can't be locked: it has no band, or its acquisition failed |
| 0x4 | CODES | R | [3:0] band, [7:4] trim | band 0, trim 4 | the codes on drill_core's band and trim inputs now |
| 0x5 | STATE | R | [4:0] | 0 | the sequencer's state (drill_seq.sv, state_t), for debug |
| 0x6 | IRQ | W, R | [0] | 0 | write 1: clear lol (STATUS[1], `lol_irq`); read: lol |
| 0x7 | INDEX | R/W | [4:0] | 0 | the entry that BANDTAB (a channel, 16..30) and TRIMTAB, BANDCNT, TRIMCNT (a band, INDEX[3:0]) read |
| 0x8 | BANDTAB | R | [3:0] band, [7] valid | 0 | the band of channel INDEX; valid = 0: no band reaches it |
| 0x9 | TRIMTAB | R | [3:0] trim, [6] measured, [7] default | trim 4 | the trim of band INDEX[3:0]; measured: a kick measured it; default: its measurement failed and the default trim stands |
| 0xA | BANDCNT | R | [7:0] | 0 | band search count of band INDEX[3:0]: div_out edges at N = 31 in 128 reference cycles, vctrl at vmid (f = count x 31 x f_ref / 128, 9.7 MHz a count; 255: 2.47 GHz or more) |
| 0xB | TRIMCNT | R | [7:0] | 0 | the kick count that gave the trim of band INDEX[3:0] |
| 0xC | LOLCNT | R | [7:0] | 0 | losses of lock since reset (saturates at 255) |
| 0xD | FAILS | R | [3:0] channels without a band, [7:4] bands with the default trim | 0 | |
| 0xE, 0xF | | R | | 0 | reserved |

Outputs in reset (rst_n low): en = vc_mid = fll_en = ss_en = clk_en = 0, lock = lol_irq = 0, band = 0, nsel = 0,
trim = 4 (the default trim), reg_rdata = 0. The tile clock is gated (clk_en = 0) from reset, through
calibration and through every acquisition, until the lock flag rises; clk_en rises and falls with it, from
flip-flops, and drops at once (with lock, and lol_irq rises) when the reference stops.

Programming sequences:

- **Start.** After reset (and the two-edge wait), write CHAN = N (16..30), then CTRL = 0x01 (or 0x03 for
  FLL-only). The sequencer settles the bias (128 cycles), searches the 16 bands (144 cycles each), fills the band
  table, then acquires every channel 16..30 once with the FLL (preset to vmid when the band changes) and measures
  the trim of each band in use, and then acquires channel N. Poll STATUS until lock (bit 0), or wait for the
  `lock` output. STATUS.cal_done = 1 with cal_fail = 0 and trim_fail = 0 means every channel has a band and every
  band in use a measured trim; cal_fail = 1: read BANDTAB for each channel (INDEX = N) to see which have none;
  a channel without a band is never locked (STATUS.chan_fault, the tile clock stays gated) and the others work.
- **Hop.** Write CHAN = the new N. On that edge lock and clk_en fall; the band and trim come from the tables
  (no band search), vctrl is preset to vmid if the band changes, the FLL acquires, and after 40 quiet PFD
  cycles (80 at N = 16) the divider's phase is stepped towards the edge of the dead zone that the FLL last
  pulsed from, to prove the frequency error below f_ref / 40 = 1 MHz (the sampler's capture range is 1.2 to
  1.4 MHz); the divider is walked back into the zone, the sampler takes over, and lock and clk_en rise after
  256 more cycles that show the loop holding phase on channel N. Writing the present channel does nothing.
- **FLL-only.** Write CTRL = 0x02 (mode = 1, start = 0) at any time after calibration: the channel is
  re-acquired and held by the FLL alone (STATUS.fll_only = 1); CTRL = 0x00 goes back to normal mode. The logic
  takes FLL-only mode by itself for the present channel after three failed sub-sampling locks or losses in a
  row; a hop or a start tries the sampler again.
- **Loss of lock.** lol_irq rises, lock and clk_en fall, and the logic re-acquires in the stored band by
  itself. lol_irq stays high until IRQ = 0x01 is written; LOLCNT counts the losses.
- **Trim override.** Write TRIM = t, then CTRL = 0x04 (with the mode bit as it stands): the pulser runs at
  trim t from the next edge; CTRL = 0x00 returns to the calibrated trim. CODES reads the trim in use.
- **Reading the tables.** For each channel N write INDEX = N and read BANDTAB; for each band b write INDEX = b
  and read TRIMTAB, BANDCNT and TRIMCNT (each read gives the value one cycle after its address is presented).
