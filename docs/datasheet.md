# DRILL datasheet

DRILL is a divider-less sub-sampling ring PLL for SKY130 at 1.8 V +-5 %, -40..105 C: a per-tile clock of
640..1200 MHz in 40 MHz channels (N = 16..30) off a 40 MHz reference. Every analog block is a hand-written
transistor netlist; the control logic drill_ctrl is synthesisable SystemVerilog; a real-number SystemVerilog
model of drill_core, a linear loop model and a noise budget give the rows that the specification takes from the
model. One block is drawn, the ring oscillator drill_vco with its band bank (layout/drill_vco.py): every bench
of signoff/drill.toml simulates it extracted from its layout and every other block from its **schematic** (kit
devices, junction areas and estimated wire loads), so a transistor figure here comes from the schematic with the
ring extracted unless it says otherwise, every figure marked (model) from the model on gains that bench model
measures on those netlists at the corner, and each names the run that made it. What is not met or not built
stands in `signoff/pending` with its reason.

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
| en | in | bias, divider, PFD and window detector (drill_lockdet) on |
| vctrl | out | control voltage, brought out to observe only |
| vdd, vss | supply | 1.71..1.89 V, 0 V |

The block contract (levels, the loop gain equation, conventions) is in docs/architecture.md.

## Results

<!-- results:begin -->
From `signoff run signoff/drill.toml`, run folder `build/signoff/drill of another checkout`, table of 2026-12-23 07:04 UTC, commit 00f1dd3; every transistor figure from the schematic, with drill_vco extracted from its layout (as signoff/drill.toml names the netlists), and the rows marked (model) from the loop model fed by the block benches of the same run. Written by tools/results_table.py from sign-off's spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference spur at 1200 MHz in the closed-loop transistor run | at most -32 | -47.492 | dBc | ff_cold | -56.133 | -47.492 | met on the schematic |
| supply power at 1200 MHz in the closed-loop transistor run | at most 20 | 4.6438 | mW | tt | 4.6438 | 4.6438 | met on the schematic |
| channels 16..30 that no band reaches with vctrl within 0.4..1.4 V | at most 0 | 0 | channels | tt temp=-40 | 0 | 0 | met on the schematic |
| lowest frequency of the band bank with vctrl within 0.4..1.4 V | at most 640 | 406.77 | MHz | ff_cold temp=105 | 174.79 | 406.77 | met on the schematic |
| highest frequency of the band bank with vctrl within 0.4..1.4 V | at least 1200 | 1340.8 | MHz | ss_hot temp=-40 | 1340.8 | 2435.3 | met on the schematic |
| least overlap of adjacent bands with vctrl within 0.4..1.4 V | at least 40 | 133.83 | MHz | ss_hot temp=-40 | 133.83 | 318.43 | met on the schematic |
| worst hop between any two channels: within 0.1 % in frequency with sub-sampling lock regained (model) | at most 5 | 4.55 | us | ss_hot | 4.05 | 4.55 | met on the schematic |
| least closed-loop bandwidth over channels 16..30 after trim (model) | at least 1.4 | 1.4862 | MHz | ff_cold | 1.4862 | 2.3195 | met on the schematic |
| greatest closed-loop bandwidth over channels 16..30 after trim (model) | at most 2.8 | 3.1929 | MHz | ss_hot | 2.1742 | 3.1929 | missed on the schematic |
| greatest closed-loop peaking over channels 16..30 after trim (model) | at most 2 | 1.7496 | dB | ff_cold | 0.91307 | 1.7496 | met on the schematic |
| rms jitter at 1200 MHz, 10 kHz..20 MHz: estimate from .noise and the impulse sensitivity function through the model | at most 12 | 6.977 | ps | tt | 6.7257 | 6.977 | met on the schematic |
| stretch: rms jitter at 1200 MHz, 10 kHz..20 MHz (estimate) | at most 10 | 6.977 | ps | tt | 6.7257 | 6.977 | met on the schematic (stretch) |
| stretch: reference spur at 1200 MHz | at most -35 | -47.492 | dBc | ff_cold | -56.133 | -47.492 | met on the schematic (stretch) |
| settled output frequency error, transistor loop, typical corner | at most 100 | 2.0366 | ppm | tt | 2.0366 | 2.0366 | met on the schematic |
| settled output frequency error, transistor loop, every corner | at most 100 | 2.0912 | ppm | ss_hot | 0.21363 | 2.0912 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, typical corner | at most 10 | 0.80048 | ps | tt | 0.80048 | 0.80048 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, every corner | at most 10 | 2.6163 | ps | ff_cold | 0.80048 | 2.6163 | met on the schematic |
| reported: jitter-power figure of merit 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) at 1200 MHz (estimate) | no limit | -216.46 | dB | tt | -217.43 | -215.44 | measured on the schematic (stretch) |
| reported: reset to lock flag, with bias settle, band search of every channel, FLL acquisition and handover (model) | no limit | 164.8 | us | tt | 141.87 | 165.82 | measured on the schematic (stretch) |
| reported: duty cycle of the buffered tile clock at 1200 MHz in the closed-loop transistor run | at least 40, at most 60 | 44.897 | % | ff_cold | 44.897 | 46.741 | met on the schematic (stretch) |
| model against transistors: worst error of the response to a reference phase step, as a share of the step | at most 20 | 21.851 | % | ss_hot | 13.512 | 21.851 | missed on the schematic |
| assertions on the model's handover and hop timing that fired | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| sampling-point offset from sampler and pump mismatch, untrimmed, after gain trim (mean +- 3 sigma) | at least -50, at most 50 | -56.399 | ps | tt, 3sigma of 10 samples | -56.399 | -27.499 | missed on the schematic |
| failed checks of the self-checking logic bench closed around the loop model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| reference cycles in which the lock flag stands while the frequency error exceeds 0.1 % | at most 0 | 81 | cycles | tt | 81 | 81 | missed |
| tile clock edges let through before lock | at most 0 | 0 | edges | tt | 0 | 0 | met |
| band searches started by a hop between channels | at most 0 | 0 | searches | tt | 0 | 0 | met |
| channels left without a band after band search | at most 0 | 0 | channels | tt | 0 | 0 | met |
| output bits unknown after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5 % derate | at least 0 | 0.0771 | ns | tt | 0.0771 | 0.0771 | met |
| worst hold slack, slow corner, 5 % derate | at least 0 | 0.339 | ns | tt | 0.339 | 0.339 | met |
| worst setup slack, fast corner, 5 % derate | at least 0 | 1.1221 | ns | tt | 1.1221 | 1.1221 | met |
| worst hold slack, fast corner, 5 % derate | at least 0 | 0.1583 | ns | tt | 0.1583 | 0.1583 | met |
| on-chip variation derate, early and late, that the flow's timing applied | at least 5 | 5 | % | tt | 5 | 5 | met |
| detailed-route DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| window reads in the 72 after each of two handovers that do not give the held sample's side (drill_lockdet as drill_core wires it) | at most 0 | 72 | reads | ss_hot temp=-40 | 0 | 72 | missed on the schematic |
<!-- results:end -->

## Tuning

Bench `tuning` (benches/tuning.py): drill_vco loaded as in the loop (drill_sampler with its dummy on osc,
drill_div's first cell, drill_tspc23, with its outputs on kit inverters as the next cell and the logic load them,
and drill_clkbuf with its tile load on ck), every band at vctrl 0.4, 0.9 and 1.4 V (the points that
the rows need), at each corner at -40 and 105 C, one ngspice a run, the ring extracted from its layout (the rest
schematic). The rows' figures, by corner and temperature (`signoff sim signoff/drill.toml tuning --corner
CORNER`, or sign-off's whole run):

<!-- corners:tuning:begin -->
Sign-off's rows of signoff/drill.toml: the band bank's rows, bench tuning (the ring loaded as in the loop, every band at vctrl 0.4, 0.9 and 1.4 V, at both ends of the temperature range). From sign-off's spec/values.csv of run folder `build/signoff/drill of another checkout` (values of 2026-12-23 07:04 UTC), commit 00f1dd3, made by signoff run signoff/drill.toml (the CI run); figures from the schematic, with drill_vco extracted from its layout. Written by tools/corner_tables.py.

| corner | channels missed | lowest (MHz) | highest (MHz) | least overlap (MHz) |
|---|---|---|---|---|
| tt 1.80 V, -40 C | 0 | 262.74 | 1806.2 | 207.88 |
| tt 1.80 V, 105 C | 0 | 279.52 | 1912.9 | 222.53 |
| ss 1.71 V, -40 C | 0 | 174.79 | 1340.8 | 133.83 |
| ss 1.71 V, 105 C | 0 | 193.7 | 1476.1 | 150.45 |
| ff 1.89 V, -40 C | 0 | 397.61 | 2409.2 | 314.37 |
| ff 1.89 V, 105 C | 0 | 406.77 | 2435.3 | 318.43 |
<!-- corners:tuning:end -->

pushing_mhz_per_v is the frequency's change per volt of vdd (+- 50 mV) at the band and vctrl of 1200 MHz (a
reported figure, no row): bench tuning at commit 6a02a14 (the off plates biased by a pfet; `signoff sim
signoff/drill.toml tuning --corner tt,ss_hot,ff_cold -j 2`, 1220 s on two cores, every band passed in its first
run), in brackets the same bench at commit 84fa409 (the bias nfet):

| corner, temperature | pushing (MHz/V) |
|---|---|
| tt, -40 C | 746.2 (787.9) |
| tt, 105 C | 501.0 (526.0) |
| ss 1.71 V, -40 C | 1070.9 (1097.6) |
| ss 1.71 V, 105 C | 732.8 (754.7) |
| ff 1.89 V, -40 C | 513.8 (522.5) |
| ff 1.89 V, 105 C | 233.3 (248.0) |

**Supply tones.** The ring is not regulated: a tone on vdd frequency-modulates it by the pushing above, and at
10 MHz (above the loop's 1.8..3.3 MHz bandwidth, so the loop takes little of it out) a 1 mV tone gives a phase
deviation of pushing x 1 mV / 10 MHz: 0.075 rad at tt -40 C and 0.107 rad at ss -40 C, that is 7.0 and 10.0 ps
rms of periodic jitter at 1200 MHz (peak / sqrt 2, from the extracted figures above; an estimate, not a
simulated tone). A tile supply for DRILL should keep tones near 10 MHz well under 0.3 mV (3 ps), or feed it
from a regulator; none is part of this IP.

### The drawn ring

layout/drill_vco.py draws drill_vco (`make layout`; picture docs/plots/layout_drill_vco.png): 84.97 x 108.77 um
(9242 um^2). signoff/ring.toml signs it off alone (kind analog): DRC in KLayout and Magic, LVS, extraction and
the row ring_top (band 15 at vctrl 1.4 V, its ports loaded as in the loop, bench ring). Extracted (Magic, C
only, commit 6a02a14): 15.4 / 18.1 / 18.4 fF of wire on osc / r2 / r3 and 11.6 fF from each node to its own bank's bottom
plates. Band 15 at vctrl 1.4 V, the row ring_top (bench ring, `signoff sim signoff/ring.toml ring --corner
tt,ss_hot,ff_cold`, or sign-off's whole run of signoff/ring.toml):

<!-- corners:ring:begin -->
Sign-off's rows of signoff/ring.toml: the drawn ring alone, bench ring (band 15 at vctrl 1.4 V, its ports loaded as in the loop). From sign-off's spec/values.csv of run folder `build/signoff/ring of another checkout` (values of 2026-12-23 06:38 UTC), commit 00f1dd3, made by signoff run signoff/ring.toml (the CI run); figures from the extracted layout. Written by tools/corner_tables.py.

| corner | band 15 at vctrl 1.4 V (MHz) |
|---|---|
| tt 1.80 V, -40 C | 1806.9 |
| tt 1.80 V, 105 C | 1913 |
| ss 1.71 V, -40 C | 1342.3 |
| ss 1.71 V, 105 C | 1477.1 |
| ff 1.89 V, -40 C | 2405 |
| ff 1.89 V, 105 C | 2430.6 |
<!-- corners:ring:end -->

Band 15 at vctrl 1.4 V (MHz), the extracted ring at commit 6a02a14 (the off plates biased by a pfet; bench ring,
`signoff run -j 1 signoff/ring.toml`: SIGNOFF PASS, 345 s, 299 s of CPU) and at commit b6404a0 (by an nfet)
against the schematic with the estimated wire loads it held until drawn (commit 4eda267):

| corner, temperature | extracted, 6a02a14 | extracted, b6404a0 | schematic with estimates | ratio (6a02a14) |
|---|---|---|---|---|
| tt, -40 C | 1806.9 | 1787.1 | 2016.5 | 0.90 |
| tt, 105 C | 1913.0 | 1893.1 | 2144.2 | 0.89 |
| ss 1.71 V, -40 C | 1342.3 | 1330.4 | 1481.6 | 0.91 |
| ss 1.71 V, 105 C | 1477.1 | 1465.5 | 1636.0 | 0.90 |
| ff 1.89 V, -40 C | 2405.0 | 2375.8 | 2715.0 | 0.89 |
| ff 1.89 V, 105 C | 2430.6 | 2397.9 | 2751.8 | 0.88 |

Two planted faults belong to the drawn block: a band capacitor's plate left unconnected in the script (LVS
catches it) and the n starving devices drawn and netlisted with half their units (ring_top catches it, 865.6 MHz
at ss -40 C in the run above).

The full curves (every band at vctrl 0.4, 0.5 .. 1.4 V, with K_vco and the ring's current) are `make
tuning-curves` (benches/tuning.py --curves). The plot and the table below are its run at tt on the drawn ring
(extracted; `make tuning-curves CURVE_CORNERS=tt` at commit 9442670, the plot's title naming the commit that drew
it); bench model in the CI run at commit 431c383 measures K_vco 836 MHz/V at channel 30, tt, band 14 at 27 C:

| tt, temperature | K_vco at 1200 MHz (MHz/V) | ring current at 1200 MHz (mA) |
|---|---|---|
| -40 C | 822 | 1.597 |
| 105 C | 680 | 1.788 |

![tuning curves at tt](plots/tuning_tt.png)

On the earlier ring the curves were flat below about 0.65 V (its V-I device off); the drawn ring's V-I is off
below about 0.45 V and linear above (drill_vco's header).

## Closed loop at channel 30

Bench `loop` (benches/loop.py): all of drill_core as transistors at channel 30 (1200 MHz), the codes held by kit
tie cells as the logic holds them after handover (ss_en = 1, fll_en = 0 with the FLL pump present, en = 1 with the
divider and PFD running, clk_en = 1), the reference a 40 MHz square through 50 ohm with 0.5 ns edges, the tile
clock loaded by a clkbuf_16 and 200 fF. The band and trim are those that the control logic picks at the corner
(the RTL around the model, from an FLL-only cold start, on the bench's own block measurements: the calibration
stages of bench model, every band's curve, the filter, the FLL pump, the PFD and the settling times; the runs
quoted below took every stage that bench model runs); the bench measures the ring's edge, the sampler's
memory and aperture and the detector-and-pump at that band and trim in its own run,
presets vctrl and checks it open loop, and starts the closed loop with its first sample 41.7 ps (a twentieth
of a VCO period) before the lock point that the model predicts: a reference phase step. The run goes on until
it is locked and settled (its last 20 cycles' halves within 1 ps), judged first after the model's lock time and the
20 cycles, then every 12 cycles more. The table below is the earlier ring's schematic; the CI run (commit cc899a4, `signoff run signoff/drill.toml` in `.ci/run` on a clean clone):

| figure | tt (1.80 V, 27 C) | ss_hot (1.71 V, 105 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| band at channel 30 | 14 | 15 | 11 |
| trim at channel 30 | 5 | 5 | 5 |
| vctrl preset (V) | 0.8289 | 0.8643 | 0.9607 |
| K_vco at lock (MHz/V) | 1294 | 792 | 1225 |
| start: frequency error (ppm) | 86 | -103 | -17 |
| phase step (ps) | -44.1 | -39.0 | -50.7 |
| lock time (us, within 5 ps) | 0.081 | 0.156 | 0.156 |
| model lock time (us) | 0.100 | 0.200 | 0.250 |
| frequency error, last 1 us (ppm) | 1.32 | 0.40 | 4.91 |
| wander, last 20 cycles (ps) | 1.36 | 0.35 | 4.19 |
| reference spur (dBc) | - | - | -48.1 |
| spur bound, not resolved (dBc) | -54.5 | -54.5 | - |
| power (mW) | 3.12 | 2.73 | 3.88 |
| duty (%) | 44.6 | 43.4 | 42.1 |
| vctrl ripple (mV p-p) | 0.32 | 0.29 | 0.27 |
| model against transistors (% of the step) | 10.3 | 55.3 | 29.8 |

The two plots are the drawn ring's (extracted): bench loop at tt in the CI run at commit 00f1dd3 (its run folder
spec/loop/tt; benches/loop.py --plot and --plot-step), their titles naming that commit: lock 0.156 us after the
first sample, freq_error 2.04 ppm, wander 0.80 ps, 4.64 mW, duty 46.7 %, spur -56.1 dBc, and the model within
13.5 % of the step (at ss_hot in the same run 21.9 %, over the row's 20). In the CI run at commit 7fccbc1: 1.84
ppm, 0.745 ps, 4.63 mW, 14.1 %. Before it, `make loop` at commit 9442670:
the model ended 7.4 ps below the transistors (46.3 against 38.9 ps of sampling error at the run's end), 19.4 % of
the 48.8 ps step.

![lock transient at tt](plots/lock_tt.png)

![the phase step, transistors against the model, tt](plots/step_tt.png)

The lock rows (frequency error at most 100 ppm, wander at most 10 ps) hold at all three corners. The reference
spur is resolved at ff_cold, -48.1 dBc (the row's -32 and the stretch's -35 met there); at tt and ss_hot it lies
below what the bench's time step (16.6 ps, 50 a VCO period) resolves, and the bench prints its bound, -54.5 dBc
(loop.spur_bound_dbc), never loop.spur_dbc: so the row spur stays open. The model's response to the same phase
step (plotted at tt) follows the transistors within 10.3 % of the step at tt, but not at the other corners
(row model_agreement, pending): at ff_cold the model settles 9 ps from the transistors' lock point (29.8 %), at
ss_hot the transistors answer about twice as fast as the model in the first cycles (55.3 %), so the model's
detector-and-pump gain at ss_hot, measured on the ring-like edge, is low against the ring's, and its bandwidth
figures there are low too. One locked run at tt at a
quarter of the time step (`make loop-fine` at commit 6a856e1, schematic, band 14 at trim 5): from
a locked state at 0.23 us, the normal step (16.6 ps) and a quarter of it (4.15 ps, 200 steps a VCO period) each
ran on, 12 reference cycles at a time, until the two halves of their last 20 cycles differed by at most 1 ps on
the mean (the pump's zero moves with the step and the loop settles onto it with the filter's R C1): 45 cycles at
the normal step, 117 at the quarter step. Over the last 20 cycles of each: wander 1.03 ps against 1.70 ps (moved
0.67 ps), frequency error 0.22 against 1.28 ppm, the lock point 36.42 against 36.06 ps (moved 0.36 ps), power
moved 0.09 %. The reference tone's phasor moved by 0.078 ps between the two steps (a -70.7 dBc tone of its
own): at the quarter step the spur is resolved, -60.1 dBc (tone 0.263 ps), and at the normal step the tone
(0.341 ps, -57.8 dBc if it were taken as resolved) lies under the bound that the bench holds it to (0.5 ps of
the step's own error, from the first record, whose quarter-step run had not settled: lock point moved 14.7 ps,
wander 31.3 ps in 12 cycles), so the loop bench prints the bound. The jitter-class figures hold at a quarter of
the step within 0.7 ps of wander and 0.36 ps of lock point; the step's own tone error measured here (0.078 ps)
would let the bench resolve tt's tone, which is the next change to the bench's bound. Power is DRILL's supply alone (the tie cells,
the tile load and the logic's stand-in inputs draw from another source).

### On the drawn ring

The rows of bench loop by corner (the ring extracted, the rest schematic; `signoff sim signoff/drill.toml loop
--corner CORNER`, or sign-off's whole run; the row power is judged at tt alone):

<!-- corners:loop:begin -->
Sign-off's rows of signoff/drill.toml: the closed transistor loop at channel 30, bench loop (the band and trim that the logic chooses at the corner; the model's step response on the same run's block measurements). From sign-off's spec/values.csv of run folder `build/signoff/drill of another checkout` (values of 2026-12-23 07:04 UTC), commit 00f1dd3, made by signoff run signoff/drill.toml (the CI run); figures from the schematic, with drill_vco extracted from its layout. '-': a row not judged at that point. Written by tools/corner_tables.py.

| corner | frequency error (ppm) | wander, last 20 cycles (ps) | reference spur (dBc) | power (mW) | duty (%) | model against transistors (% of the step) |
|---|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 2.0366 | 0.80048 | -56.133 | 4.6438 | 46.741 | 13.512 |
| ss 1.71 V, 105 C | 2.0912 | 1.9507 | -53.79 | - | 46.504 | 21.851 |
| ff 1.89 V, -40 C | 0.21363 | 2.6163 | -47.492 | - | 44.897 | 18.345 |
<!-- corners:loop:end -->

With the figures that are no row, the CI run at commit 37d32f2 (bench loop, drill_vco extracted from its layout,
the rest schematic; the band and trim the logic chose on the bench's own block measurements, every stage that bench model runs; the preset checked
open loop until within 50 ppm; every run judged settled at its first judgement, its last 20 cycles' halves within
1 ps; K_vco is bench model's at channel 30 in the same run, from the band's measured curve; the run at commit
431c383, with the other trim codes' detector figures from the corner's gain set, gave the same figures):

| corner | band, trim | K_vco (MHz/V) | lock (us) | freq. error (ppm) | wander (ps) | halves moved (ps) | spur (dBc) | power (mW) | duty (%) | step error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 3 | 836 | 0.156 | 4.48 | 1.24 | -0.59 | -54.3 | 4.62 | 46.8 | 19.4 |
| ss_hot | 15, 2 | 679 | 0.156 | 1.65 | 1.10 | +0.51 | -50.6 | 3.98 | 46.5 | 9.9 |
| ff_cold | 11, 3 | 774 | 0.256 | 3.64 | 2.84 | -0.92 | -47.4 | 6.07 | 44.9 | 20.7 |

With the off plates biased by a pfet (commit 6a02a14), the preset read from the running ring (the operating
point's ring 80 ns after its start: docs/failures/loop_preset_ring_start.md), design runs of bench loop at commit
0ca80c9 (`signoff sim signoff/drill.toml loop --corner CORNER`, drill_vco extracted from its layout, the rest
schematic, one core each beside other simulators):

| corner | band, trim | preset checks (ppm) | lock (us) | freq. error (ppm) | wander (ps) | halves moved (ps) | spur (dBc) | power (mW) | duty (%) | step error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 3 | -554, +55, -16 | 0.156 | 2.71 | 0.30 | -0.01 | -55.9 | 4.59 | 46.7 | 15.6 |

tt was done at its first judgement (725.8 ns; 68 minutes of wall time, 51 CPU-minutes, the lock run 2205 s). At
ff_cold (band 11, trim 3) the checks read -260, -53 and -1 ppm, and sign-off's 75 minutes ran out in the lock run
(27 CPU-minutes in them: the machine was loaded). At ss_hot this tree stops in the calibration's check (its
reading of the ring's first 35 ns after a start lies more than 3000 ppm from the curve).

The figures above this heading are the earlier ring's schematic (CI run at commit cc899a4).

## Loop dynamics, hops and calibration (model)

Bench `model` (benches/loop.py model): benches/gains.py measures every block at the corner through sign-off's
netlist (f(band, vctrl) of all 16 bands, the locking edge's slope and shape, the sampler's memory, the
detector-and-pump's charge per reference cycle with the sampler tracking a ring-like edge, the FLL pump at each of
its currents, the PFD's dead zone, the filter and its gear switch, the bias and preset settling, drill_lockdet's
window) and writes the model's parameter file (model/PARAMS.md). The detector and pump are measured at the trim
codes that the model samples at: each channel's trim and that trim with the handover's boost, from the logic's
choice on the calibration stages (an FLL-only cold start around the model, which gives the same band table and
trims); the other codes stay not measured in the file, and the model ends any run that would sample at one of
them. The gain-set record (`make gain-set`) measures every code, for bench logic's gain sets. The control logic
(rtl/) runs around the real-number model (model/drill_core_model.sv) from a cold start and through a hop between
every two channels, each way (210 hops); the linear model (model/loop_linear.py) gives the closed-loop -3 dB
bandwidth and peaking of every channel 16..30 at the band and trim that the logic chose; the noise budget gives
the jitter estimate. The rows of bench model by corner (model, on the blocks' schematics with the drawn ring's
extracted netlist; `signoff sim signoff/drill.toml model --corner CORNER`, or sign-off's whole run):

<!-- corners:model:begin -->
Sign-off's rows of signoff/drill.toml: the model's rows, bench model (the logic around the real-number model, the linear model and the noise estimate, on the block benches' gains of the same run at the corner). From sign-off's spec/values.csv of run folder `build/signoff/drill of another checkout` (values of 2026-12-23 07:04 UTC), commit 00f1dd3, made by signoff run signoff/drill.toml (the CI run); figures from the schematic, with drill_vco extracted from its layout. Written by tools/corner_tables.py.

| figure | tt (1.80 V, 27 C) | ss 1.71 V, 105 C | ff 1.89 V, -40 C |
|---|---|---|---|
| worst hop, settled (us) | 4.25 | 4.55 | 4.05 |
| least bandwidth, channels 16..30 (MHz) | 1.5754 | 2.3195 | 1.4862 |
| greatest bandwidth (MHz) | 2.498 | 3.1929 | 2.1742 |
| greatest peaking (dB) | 1.2853 | 0.91307 | 1.7496 |
| rms jitter at 1200 MHz, 10 kHz..20 MHz (ps, estimate) | 6.977 | 6.7257 | 6.8644 |
| FoM (dB, estimate) | -216.46 | -217.43 | -215.44 |
| cold start to lock (us) | 164.8 | 141.87 | 165.82 |
| assertions fired | 0 | 0 | 0 |
<!-- corners:model:end -->

With the figures that are no row (and the rows again, as that run gave them): `signoff sim signoff/drill.toml
model --corner CORNER` at commit ae0d319, one run a corner (about 24 minutes each):

| figure | tt (1.80 V, 27 C) | ss_hot (1.71 V, 105 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| PFD dead zone, up / dn (ns) | 0.223 / 0.178 | 0.277 / 0.216 | 0.176 / 0.147 |
| sampler capture range at channel 30, its trim (MHz) | 1.07 | 0.82 | 0.80 |
| the same at the handover's trim (8 codes up, MHz) | 2.26 | 2.00 | 1.61 |
| model's detector gain at its lock point over kpd (channel 30) | 1.009 | 1.044 | 1.003 |
| drill_lockdet's window either side of the held value's zero (ps) | 30.9 / 36.2 | 30.6 / 31.2 | 28.1 / 32.1 |
| cold start to lock (us) | 158.0 | 145.2 | 168.6 |
| worst hop, settled (us; any two channels, each way) | 3.98 (20 to 22) | 4.48 (22 to 17) | 3.80 (17 to 30) |
| median hop, settled (us) | 3.25 | 3.14 | 3.08 |
| lock flag and clk_en after the write: worst / median (us) | 3.65 / 2.78 | 3.73 / 3.36 | 3.48 / 3.08 |
| assertions fired | 0 | 0 | 0 |
| least bandwidth, channels 16..30 (MHz) | 1.87 | 2.32 | 1.60 |
| greatest bandwidth (MHz) | 2.98 | 3.33 | 2.28 |
| greatest peaking (dB) | 1.16 | 1.00 | 1.67 |
| rms jitter at 1200 MHz, 10 kHz..20 MHz (ps, estimate) | 7.16 | 7.45 | 6.63 |
| FoM (dB, estimate) | -216.3 | -216.6 | -215.7 |

A hop is settled at the end of the last reference cycle in which the model's sub-sampling lock was off or the
cycle's mean frequency more than 0.1 % from N f_ref, judged until 2 us after the lock flag; the lock flag can
rise before that (a cycle's mean frequency moves 0.1 % for 25 ps of phase in one cycle, inside the window).

Hop times by class of hop (model):

<!-- hops:begin -->
The model's hop times (bench model's hop runs at commit 00f1dd3: the logic closed around the real-number model on each corner's own block measurements, 210 hops at tt, 210 hops at ss_hot, 210 hops at ff_cold; settled: from the channel write until the sub-sampling lock has settled, the row hop_time's figure, worst 4.55 us at ss_hot). Written by tools/hop_table.py from the runs' hop logs.

| hop | hops (tt / ss_hot / ff_cold) | settled tt: median / worst (us) | settled ss_hot: median / worst (us) | settled ff_cold: median / worst (us) | worst settled (us), its pair and corner | worst to the lock flag (us) |
|---|---|---|---|---|---|---|
| 1 channel up, same band | 8 / 10 / 5 | 3.23 / 4.03 | 2.83 / 3.42 | 3.45 / 3.58 | 4.03 (22 -> 23, tt) | 3.38 |
| 1 channel up, band change | 6 / 4 / 9 | 3.26 / 3.45 | 2.98 / 3.62 | 2.65 / 3.38 | 3.62 (17 -> 18, ss_hot) | 3.48 |
| 1 channel down, same band | 8 / 10 / 5 | 2.81 / 3.58 | 2.84 / 3.88 | 3.02 / 3.38 | 3.88 (17 -> 16, ss_hot) | 3.50 |
| 1 channel down, band change | 6 / 4 / 9 | 2.27 / 3.95 | 3.15 / 3.25 | 3.10 / 3.65 | 3.95 (24 -> 23, tt) | 3.30 |
| 2..4 channels up, same band | 3 / 8 / 0 | 2.52 / 4.25 | 2.62 / 3.35 | none | 4.25 (21 -> 23, tt) | 3.55 |
| 2..4 channels up, band change | 33 / 28 / 36 | 3.23 / 4.17 | 2.71 / 3.40 | 3.04 / 3.85 | 4.17 (17 -> 20, tt) | 3.52 |
| 2..4 channels down, same band | 3 / 8 / 0 | 3.50 / 3.55 | 2.67 / 2.90 | none | 3.55 (23 -> 21, tt) | 3.52 |
| 2..4 channels down, band change | 33 / 28 / 36 | 3.25 / 4.05 | 3.01 / 3.95 | 2.92 / 3.38 | 4.05 (27 -> 23, tt) | 3.48 |
| 5..9 channels up, band change | 40 / 40 / 40 | 3.31 / 4.20 | 2.54 / 3.50 | 3.19 / 4.05 | 4.20 (17 -> 22, tt) | 3.52 |
| 5..9 channels down, band change | 40 / 40 / 40 | 3.40 / 4.05 | 2.95 / 4.20 | 2.75 / 3.58 | 4.20 (25 -> 17, ss_hot) | 3.67 |
| 10..14 channels up, band change | 15 / 15 / 15 | 2.95 / 3.30 | 2.42 / 2.98 | 3.27 / 3.88 | 3.88 (16 -> 26, ff_cold) | 3.62 |
| 10..14 channels down, band change | 15 / 15 / 15 | 3.35 / 3.70 | 4.03 / 4.55 | 3.25 / 3.48 | 4.55 (30 -> 17, ss_hot) | 3.62 |
<!-- hops:end -->

The bands and trims that the logic chose, and each channel's -3 dB bandwidth (MHz), from the runs at commit ae0d319:

| corner | channel: band / trim, bandwidth |
|---|---|
| tt | 16: 8 / 5, 2.09; 17: 9 / 4, 1.94; 18: 9 / 4, 1.87; 19: 10 / 4, 2.13; 20: 11 / 4, 2.38; 21: 11 / 4, 2.32; 22: 11 / 4, 2.25; 23: 12 / 3, 2.19; 24: 12 / 3, 2.16; 25: 12 / 3, 2.09; 26: 13 / 4, 2.98; 27: 13 / 4, 2.91; 28: 13 / 4, 2.85; 29: 13 / 4, 2.75; 30: 14 / 3, 2.78 |
| ss_hot | 16: 11 / 4, 2.55; 17: 12 / 3, 2.49; 18: 12 / 3, 2.44; 19: 12 / 3, 2.32; 20: 13 / 4, 3.33; 21: 13 / 4, 3.23; 22: 13 / 4, 3.11; 23: 14 / 2, 2.59; 24: 14 / 2, 2.54; 25: 14 / 2, 2.46; 26: 14 / 2, 2.35; 27: 15 / 2, 2.89; 28: 15 / 2, 2.84; 29: 15 / 2, 2.76; 30: 15 / 2, 2.67 |
| ff_cold | 16: 3 / 5, 1.60; 17: 4 / 5, 1.71; 18: 4 / 5, 1.66; 19: 5 / 5, 1.75; 20: 6 / 5, 1.90; 21: 7 / 4, 1.77; 22: 7 / 4, 1.72; 23: 8 / 4, 1.93; 24: 9 / 4, 2.09; 25: 9 / 4, 2.04; 26: 10 / 4, 2.28; 27: 10 / 4, 2.24; 28: 10 / 4, 2.19; 29: 11 / 3, 2.05; 30: 11 / 3, 2.01 |

The trim: the logic measures each band's loop gain with a kick of the FLL (the divider's phase stepped by about a
third of a reference period, the FLL's pulse run counted), and drill_trim_map maps the count and the band's
first channel to the pulser code that aims at 1.9 MHz (N / 16)^0.5. The kick sees K_vco R I_cp but not the
detector-and-pump's own corner spread, so at ss_hot the bandwidth sits above the row (bandwidth_high, pending;
2.98 MHz at tt, channel 26, is over it too).

![cold start to channel 30, model, typical gain set](plots/model_lock_tt.png)

The cold start above is the model's (`make model-lock` at commit 18d10c2, drawn by `make model-lock-plots`: rtl/
around model/drill_core_model.sv in bench logic's testbench, gain set tt of bench model at commit 4e4a0e0; one
Icarus run, 5.7 s on one core): bias 3.20 us, band search 57.60 us, the channels' FLLs and the bands' trim kicks
101.15 us, then at channel 30 the FLL 1.05 us, the handover 0.45 us and captured (lock qualification) 1.20 us, the
lock flag and clk_en 164.80 us after reset release.

The hop (docs/architecture.md, "Acquisition and lock detection"): on the write, lock and clk_en fall, the band and
trim come from the tables, and the geared FLL (the filter's R at a quarter, the FLL pump at four times its
current) acquires from wherever vctrl stands, with no preset (nothing is stored for a channel but its band and
that band's trim), until its PFD is quiet for 12 cycles; then the sampler takes over with the trim boosted by 8
codes and drill_lockdet judges capture (16 samples in a row in its window) and lock (32 in the window and a 64-cycle count of div_out within one edge). The capture
range at the handover's trim (1.6..2.3 MHz, 0.13..0.19 % at 1200 MHz) is about the frequency bound that 12 quiet
cycles of the PFD's 0.15..0.28 ns zone give (2 t_dz / (n T_ref), 0.1..0.18 %). The capture range stands far
short of the specification's plus or minus 20 MHz at the channel's own trim (0.80..1.07 MHz; capture-range on
the pending list): the FLL brings the loop into it, so acquisition does not rest on it. One transistor run at tt
(`make pullin` at commit 5c40b0d; schematic blocks, the drawn ring extracted; the FLL off, band 14 at the handover's
trim 11, +0.966 MHz from 1200 MHz, about 43 % of the model's 2.26 MHz there) pulled in with no cycle slip: the
sampling error went from -104 ps to +50 ps and settled at +38 ps by 0.53 us, 17 ppm over the run's last 0.25 us.
The bench's captured rule, which asks the error to come back 20 ps from its extreme, printed captured = 0 (it came
back 17 ps).

![hops 30 -> 16 -> 30, model, typical gain set](plots/model_hop_tt.png)

The hops above are the model's, from the same run (`make model-lock` at commit 18d10c2, gain set tt of bench model
at commit 4e4a0e0): 30 -> 16 lock flag and clk_en 2.800 us after the channel write, settled 3.000 us; 16 -> 30 lock
flag and clk_en 3.050 us, settled 2.950 us.

## Lock detection (drill_lockdet and the logic)

drill_lockdet decides once a reference cycle, at the falling edge of smp, whether the held sample (vsam - vtrip as
the pump saw it) lies above its window (win_hi), below it (win_lo) or in it. Unit bench
benches/unit/drill_lockdet_tb.sp (`tools/devsim CORNER benches/unit/drill_lockdet_tb.sp`, commit ae0d319;
schematic; 17, 14 and 18 minutes), and `make lockdet-mc` (ten mismatch seeds at tt, about 10 minutes a seed):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| win_hi above (mV) | +347.2 | +328.3 | +363.3 |
| win_lo below (mV) | -244.9 | -254.7 | -241.7 |
| window on the held slope, hi / lo side (ps) | 36.0 / 25.4 | 37.6 / 29.2 | 32.7 / 21.7 |
| window in bench model's run, either side of the held value's zero (ps) | 30.9 / 36.2 | 30.6 / 31.2 | 28.1 / 32.1 |
| latency, smp's fall to the output, at most (ns) | 7.8 | 9.6 | 6.5 |
| kickback on vsam, in the window / out of it (mV) | 1.95 / 8.30 | 2.30 / 7.81 | 2.31 / 4.36 |
| supply current (uA) | 12.0 | 12.5 | 14.6 |

Mismatch at tt (ten seeds): win_hi sigma 16.6 mV, win_lo sigma 18.8 mV, the window's centre 15.3 mV; at 3 sigma the
window still spans +286.7 / -197.3 mV (about 30 / 20 ps). The logic reads the two bits at the next rising ref_clk.

drill_lockdet runs on drill_core's en, biased with the core, and decides every held sample through the FLL's
phases too: from its own enable it needs 29..67 reference cycles (more than 72 at ss -40 C) before it decides
(its string charges its tails' gates), far longer than the logic waits after a handover. Bench handover
(benches/handover.py; the project's own row handover_window in signoff/drill.toml, at -40 and 105 C at every
corner) runs the blocks on vsam's path from drill_core's own lines, ss_en low for a hop's FLL phase and high
again, twice, with the held sample 0.5 V above and then below vtrip, and reads the bits with kit flip-flops on
ref_clk as drill_acq does; read 0 reports the sample of the handover's own edge. At commit 4e4a0e0 (design runs,
schematic with the ring extracted) every read was right from the first at five of the six points; at ss -40 C
win_lo never rose (known risks, below). With the block on ss_en (commit b3540fc) the first right read came 29..67
samples after the handover and 58..139 of the 144 reads misreported; the model, carrying that start-up, gave hops
of 5.95..11.65 us (docs/failures/lockdet_handover_startup.md). The model keeps the measured start-up as
win_blind_samples: 0 at every corner in the gain-set records at commit 4e4a0e0.

<!-- corners:handover:begin -->
Sign-off's rows of signoff/drill.toml: the window detector after a handover, bench handover (drill_lockdet as drill_core wires it, ss_en low for a hop's FLL phase and high again, twice, 72 reads after each handover). From sign-off's spec/values.csv of run folder `build/signoff/drill of another checkout` (values of 2026-12-23 07:04 UTC), commit 00f1dd3, made by signoff run signoff/drill.toml (the CI run); figures from the schematic, with drill_vco extracted from its layout. Written by tools/corner_tables.py.

| corner | reads that misreport the held sample, of 144 |
|---|---|
| tt 1.80 V, -40 C | 0 |
| tt 1.80 V, 105 C | 0 |
| ss 1.71 V, -40 C | 72 |
| ss 1.71 V, 105 C | 0 |
| ff 1.89 V, -40 C | 0 |
| ff 1.89 V, 105 C | 0 |
<!-- corners:handover:end -->

Bench logic (`make logic`: `signoff sim signoff/drill.toml logic --corner tt` at commit 8cb3bdc, a design run;
the three gain sets of commit 4e4a0e0 and the bench's two derived rings; model): every check passes
(logic.failures 0); over the gain sets' 231 hops the lock flag and clk_en rise 3.65 us after a channel write at
the latest (logic.clk_en_after_write_us) and 1.25 us after the hop has settled (logic.clk_en_after_settle_us); the
ring that can't reach channel 30, whose hop-time checks are off, takes 5.73 us from 30 to 29 (its hops are noted,
not in those figures). On abrupt disturbances (vctrl stepped by -2 or +4 mV, the reference stepped by +1500, -3000
or +5000 ppm) the lock flag falls 3..5 reference cycles after the first cycle more than 0.1 % off, leaving such
cycles with the flag up (81 in all, 28 / 25 / 28 on the tt / ss_hot / ff_cold gain sets: logic_false_lock,
pending); on slow ones (a 2000 ppm reference drift, FLL-only hold with a leak and a random walk of the ring's
phase, the ring drifting +5000 ppm and then to -5000 ppm of its calibration, with the hop plan after each) it
holds with no such cycle, and the +1 mV step of vctrl gives none; a +200 ppm reference step keeps the lock at
every corner. FLL-only mode's worst cycle while locked: 298 ppm (logic.fll_only_worst_ppm, 298.4).

## Jitter (estimate)

model/noise_budget.py: the ring's phase noise from its impulse sensitivity function (50 small charge kicks in
one transient at the channel-30 operating point) and the device noise of `.noise` at the cycle's bias points,
the sampler's kT/C on its sampling node with the transfer's share, the pump's noise at its duty, the filter's
resistor and the reference (the phase noise that the datasheet of Texas Instruments' CC3120 Wi-Fi network
processor asks of its external 40 MHz TCXO: -125 dBc/Hz at 1 kHz, -138.5 at 10 kHz, -143 at 100 kHz, held
at -143 above, an assumption of the budget), each shaped by the linear model's transfers at the corner
and integrated from 10 kHz to 20 MHz at 1200 MHz. These are estimates from simulated sensitivities and device
noise, not a measured random jitter; no noiseless transient's jitter is random jitter. On the drawn ring
(extracted; bench model at commit ff7e018, `signoff sim signoff/drill.toml model --corner CORNER`), rms, each
source alone:

| corner | in all | ring | filter R | reference | pump | sampler kT/C | ring free running, L(1 MHz) |
|---|---|---|---|---|---|---|---|
| tt | 6.87 ps | 6.50 | 2.09 | 0.74 | 0.32 | 0.08 | -89.9 dBc/Hz |
| ss_hot | 7.21 ps | 6.86 | 2.08 | 0.71 | 0.32 | 0.07 | -90.0 dBc/Hz |
| ff_cold | 6.39 ps | 6.09 | 1.82 | 0.65 | 0.25 | 0.06 | -91.7 dBc/Hz |

Its largest sources at ss_hot, free running at 1 MHz: the n starving device MSN0 -95.7, the n diode MND -96.4,
the p diode MPD -97.5 and the mirror MPN -99.0 dBc/Hz. The earlier ring's schematic (CI run at commit cc899a4)
gave 11.11 ps at tt, 10.67 ps of it the ring, free running -85.8 dBc/Hz. The device noise is taken from
drill_vco's schematic devices at the extracted ring's bias points (the extracted netlist renumbers its devices).

![phase noise by source at tt](plots/phase_noise_tt.png)

(The plot is the earlier ring's, from `make model` on its schematic at commit cc899a4; it is not yet drawn again
for the drawn ring.)

The ring's own noise still dominates (its starving devices and bias mirrors); the loop removes it only inside
its bandwidth, which is why the trim aims higher at N = 30.

## Sampling offset

Bench `offset` (benches/offset.py): the sampler, pulser and pump (with the refbuf, bias and ring that clock and
load them) at the channel-30 operating point and the logic's trim there, the kit's mismatch on, at the 10
fixed-seed samples of the row sampling_offset (sign-off runs them at tt); each sample measures its own ring at
1200 MHz and a ring-like edge matched to its falling slope, then the zero of its detector-and-pump charge against
the sampling lateness in two detector runs, the second straddling the first one's zero (benches/channel30.py).
The CI run (commit cc899a4, bench offset at tt, the logic's band 14 and trim 5): the ten samples give -34.3 ..
-49.6 ps, mean -40.9 ps, sigma 5.9 ps, so mean - 3 sigma is -58.6 ps against the row's -50 (missed, pending).
Most of the offset is the sampler's aperture: the sample was taken about 41 ps after smp's crossing in that run (the
delay of its gate pair to the switches; 44..48 ps at tt / ss_hot / ff_cold in bench model at commit 84fa409), a fixed delay that no trim takes out; the mismatch adds 5.9 ps rms. The same
bench at the other corners (`signoff sim signoff/drill.toml offset --corner ss_hot`, and ff_cold, on the blocks
of this run, schematic; no row binds them there): mean - 3 sigma -48.8 ps at ss_hot, -57.4 ps at ff_cold.

## Using the model

**What it is.** model/drill_core_model.sv is drill_core as a real-number SystemVerilog module (Icarus 13,
`iverilog -g2012`; `timescale 1ps/1fs`) with drill_core's digital ports (buses as vectors) and vctrl as a real.
Every gain, level and delay comes from a parameter file given as `+params=FILE` (its keys: model/PARAMS.md); a
missing, unknown or repeated key, or a token that is no number where one is due, stops the run ($fatal).
Parameter files:

- bench model's own, at its corner: `drill_params.txt` in the run folder (`make model`:
  build/runs/model/spec/model/tt/drill_params.txt; sign-off's run: build/signoff/drill/spec/model/CORNER/). It
  measures the detector and pump only at the trim codes that the logic's choice uses (with the handover's
  boost) and writes '-' for the others: the model ends a run ($fatal) that samples at a code it does not hold;
- the gain sets, every code measured: benches/logic/gain_sets/params_tt.txt, params_ss_hot.txt and
  params_ff_cold.txt (tools/gain_set.py from `make gain-set CORNER=...`; each names its run and commit in its
  first line, commit 4e4a0e0 today), which bench logic runs on.

**How to run it.**

- With the control logic, as bench logic and bench model do: `python3 benches/rtl_model.py PARAMS OUTDIR`
  compiles benches/logic/tb_logic.sv, the model and rtl/*.sv, runs a cold start to channel 30 and prints
  cold_start_us (with `--hops`, also a hop between every two channels, each way, and hop_us); `make logic`
  (bench logic: every case on the three gain sets) and `make logic-quick` (its main and hop runs at the typical
  gain set) run the self-checking cases. tb_logic.sv's header lists the commands of a case script.
- From a preset state, as bench loop starts its transistor run: `python3 model/run_step.py --params FILE --band
  B --trim T --vc0 V --f0 HZ --err0=S --cycles N --out CSV` writes one row a reference cycle (time, vctrl,
  sampling error, the cycle's mean frequency, ss_locked) of the response to a first sampling error S.
- In a bench of one's own: compile the module with the bench (`iverilog -g2012 -o sim.vvp BENCH.sv
  model/drill_core_model.sv`, with rtl/*.sv where drill_ctrl drives it) and run `vvp sim.vvp +params=FILE`.
  The module's header lists what a bench may read (f_vco, phi, f_mean_hz, samp_err_s, ss_locked, capture_hz,
  the hop times) and write at time 0 (hop_limit_s, hop_check_en, handover_check_en), and its tasks
  (preset_loop, report_gain, and the disturbances filter_step, ring_drift, set_leak, set_walk).
- The linear model: `python3 model/loop_linear.py PARAMS CHOICES` (CHOICES: lines `CHANNEL BAND TRIM`, written
  by bench model's logic run) prints bw_min_mhz, bw_max_mhz and peaking_db; `python3 model/noise_budget.py
  PARAMS CHOICES`, in sign-off's environment (its header and netlists: bench model runs it), simulates the
  ring's sensitivity and the devices' noise and prints the jitter estimate, and `python3 model/noise_budget.py
  --plot NOISE_CSV PNG` draws a run's phase noise by source.

**What it holds.** The ring as phase integrated from the measured f(band, vctrl) of every band (the osc
crossing at integer phase, ck a stage later); the divider (N = 16 + nsel, the new modulus from the next output
period); the 3-state PFD with its dead zone and its narrowest pulse; the FLL pump at its three currents (normal,
gear, fine); the sampler, pulser and pump as charge per reference cycle at the trim code of that edge, with the
sampler's aperture and memory (a pole at z = sam_memory), the pump's offset and its saturation; drill_lockdet's
window (its thresholds carried onto the sampled value, decided win_strobe_s after the sampling edge, on every
sample while en is high, with the measured start-up after a handover, win_blind_samples); the filter's
exact state update with the gear switch and the preset to vmid; the bias settling; the reference buffer's delays;
and the tile clock's gate (whole pulses, from the third falling ck edge after clk_en).

**What it leaves out.** Noise (a bench may add a seeded random walk of the ring's phase, set_walk), the supply
(its level is the corner's, fixed; no pushing), temperature drift within a run, mismatch (the files are nominal:
bench offset gives the sampling offset from mismatch), the ring's waveform beyond the sampled value (one
locking-edge shape, measured at channel 30, taken as the same in phase at every band), any cycle-to-cycle
coupling but the sampler's memory, and the analog gates' own delays and glitches (the PFD's pulses and the
window bits reach the logic as clean digital edges: see the known risks).

**Its assertions** (immediate, counted in assertion_failures and printed, never fatal): a handover (ss_en rising,
or fll_en falling with ss_en high) with the bias unsettled, the preset on, or the last cycles' mean frequency
outside the sampler's capture range of N f_ref; band or nsel changed with ss_en high; a hop (the first nsel
change after a lock) that does not reach sub-sampling lock within 0.1 % of N f_ref within 5 us. A bench that
runs a case whose fallback is expected switches the last two kinds off at time 0 (bench logic's derived rings
do, through tb_logic.sv's plusargs no_hop_check and no_handover_check).

**Its agreement with the transistors.** Bench loop starts the model as it starts its transistor run at channel
30 (the same band and trim, preset and first sampling error, on the block measurements of the same run) and
compares the two responses to the phase step: loop.step_error_pct is their worst difference over the run as a
share of the step, and the row model_agreement asks at most 20 %. In the CI run at commit bd55f1e (the results
table above; the ring extracted, the rest schematic) it is 12.0..22.6 % over the three corners, worst 22.6 % at
ss_hot: missed, and pending with its attempts (signoff/pending, model_agreement). The plot above ("the phase
step, transistors against the model", `make loop` at commit 9442670) shows the comparison at tt: 19.4 % of the
48.8 ps step. The model's detector gain at its own lock point is within 0.3..4.4 % of the kpd it is given
(bench model at commit ae0d319, table above). The model's figures (hops, bandwidth, cold start, jitter) are
therefore the loop's as the model has it, on measured block gains; where they and the transistors differ, the
transistor rows hold.

## Verification runs and their times

`make check` (CI: `.ci/run`) builds the ring's GDS, runs the measurement tests and then `signoff run` whole on
signoff/drill.toml (every bench at the corners that its rows name, then its planted faults, each in a copy of
the project) and on signoff/ring.toml (the drawn ring's DRC, LVS, extraction, bench ring and its two faults).
Times are run-folder times (first to last file of each run; `python3 tools/run_times.py build/signoff/drill
build/signoff/ring` after a run), which grow with the number of simulators at once on this machine's eight
cores (bench model's block measurements took 13.4 minutes at tt with six at a time, 16.8 with seven or eight).
The CI run at commit 00f1dd3 (a clean clone on 8 cores, empty HOME, nothing else running; ring.toml on one core
beside drill.toml on six) took 43 minutes, rc 0: drill.toml's spec check 26.7 minutes (OPEN: every failing row
pending) and its faults 14.8 (both caught), ring.toml SIGNOFF PASS beside them; its benches took 197.8
core-minutes by their run folders (bench loop 20.3 / 18.0 / 23.3 minutes at tt / ss_hot / ff_cold, bench model
14.8 / 12.3 / 15.1, the pump fault's bench model 14.6 / 12.1 / 14.8, bench handover 15.4 for its six points, tuning
11.0, offset 10.9, flow 6.4 with 10.5 CPU-minutes by its own count, logic 2.7, the logic fault 1.3). The same
decks ran faster than in the CI run at commit bd55f1e on this kind of machine (bench model 14.8 against 18.8
minutes at tt), and bench loop's lock run at tt ended at its first judgement (0.726 us of simulated time).
The two-core run at commit 1bbf2ef (`taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME, drill.toml with -j 4)
ended in 103.3 minutes, rc 0: drill.toml's spec check 77.5 minutes, its faults 23.6, every figure as in the run at
commit 00f1dd3 (bench loop 41.4 / 35.6 / 48.7 minutes of run folder at tt / ss_hot / ff_cold with four benches on
the two cores, bench model 28.8 / 23.9 / 29.4, the pump fault's 13.7 / 10.5 / 13.0, bench flow 15.7).
The two-core run at commit 46f004f (`taskset -c 0,1 .ci/run` on a clean clone, drill.toml with -j 4: four benches
on the two cores) did not end inside CI's 120 minutes: bench loop took 70.5 / 64.0 minutes at tt / ss_hot and was
stopped by its 75-minute time-out at ff_cold, bench model took 43.1 at ss_hot and was stopped by its 45-minute
time-out at tt and ff_cold, tuning 50.8 for its six points, offset 4.6..6.1 a sample (docs/failures/ci_over_budget.md).
The CI run at commit bd55f1e (a clean clone on 8 cores, empty HOME, the ring extracted in every bench; ring.toml
on one core beside drill.toml on six, nothing else running) took 58.2 minutes, rc 0: drill.toml's spec check
36.0 minutes (OPEN: every failing row pending) and its faults 20.8 (both caught), ring.toml SIGNOFF PASS beside
them. Its benches took about 253 core-minutes: drill.toml's spec 186.6 (bench loop 28.7 / 30.8 / 35.9 minutes at
tt / ss_hot / ff_cold, bench model 18.8 / 17.0 / 20.0, tuning 2.5..3.4 a corner and temperature, offset 1.3..1.9 a
sample, logic 3.2), its faults 59.2 (the pump fault's bench model 19.1 / 17.8 / 20.8, the logic fault's `make
logic-quick` 1.2 with its clean run 0.3), ring.toml 7.3. The machine ran the same decks about 14 % slower than in
the CI run at commit 98ad2dd, the one before it (52.1 minutes, 231.3 core-minutes, nothing else running): bench
loop's lock run at tt took 986 s against 846 s for the same 44,077 time points and 186,398 Newton iterations,
and its calibration stages 246 s against 225. Bench model's sampler stages there measure the detector and pump
at six trim codes (463 s at tt in this run; 505 s for every code at commit 98ad2dd). The CI run at commit 781901a
(nothing else running): 51.8 minutes (spec 32.1, faults 18.7), about 230 core-minutes (bench loop 26.1 / 27.7 /
32.1, bench model 17.2 / 16.8 / 18.6, the pump fault 17.0 / 15.5 / 18.6, tuning 2.2..3.2, offset 1.1..1.5 a
sample, logic 3.1, ring.toml 6.2). Both are inside the 60 minutes on 8 cores of CI's budget, but over its 200
core-minutes; a two-core run at commit 98ad2dd took 101 minutes to the end of its spec phase, before its faults
(docs/failures/ci_over_budget.md). The CI run
at commit ed53c32, with drill.toml on seven cores (and one more simulator of a design run beside it for about
35 of its minutes): 63.1 minutes, 293 core-minutes (bench loop 32.7 / 34.4 / 39.0, bench model 23.5 / 22.3 /
24.7: every run about a quarter slower with seven or eight simulators at once). The CI run at commit 9fb54a6,
with every stage of the block measurements in bench loop and six simulators at a time (and two or three more
of design runs beside it for its last 43 minutes): 69.3 minutes, 286 core-minutes (bench loop 37.6 / 39.5 /
44.4, bench model 18.8 / 18.7 / 20.9, the pump fault 65.3, the logic fault 1.7, ring.toml 4.7). The earlier
runs: commit fafa4bf 72.9 minutes (about 380 core-minutes), commit d36a8d2 38.0 (215), commit 37d32f2 28.1
(155), commit 431c383 41.2 (194), commit 7a45e94 34.4 (196). docs/failures/ci_over_budget.md gives what each
cut saved and what is left. The table below is the run at commit bd55f1e, with the rows of bench handover and
bench flow from the run at commit 00f1dd3:

| bench | what it runs | time at one corner |
|---|---|---|
| loop | the calibration stages, the logic's choice, the sampler, detector and pump at it, preset checks, the lock run | 28.7 min (tt), 30.8 (ss_hot), 35.9 (ff_cold) |
| model | the calibration stages, the logic's choice, the sampler, detector (at the six codes the model samples at), window and handover, the logic around the model (a cold start and 210 hops), bandwidth, the noise estimate | 18.8 min (tt), 17.0 (ss_hot), 20.0 (ff_cold); 14.8 / 12.3 / 15.1 with the handover run at commit 00f1dd3 |
| handover | drill_lockdet as drill_core wires it: two handovers, 72 reads after each | 2.3..2.8 min a corner and temperature |
| flow | drill_ctrl through the stock OpenROAD flow, its timing at both Liberty corners, the gate-level check | 6.4 min (no corner), 10.5 CPU-minutes |
| tuning | every band at 0.4, 0.9 and 1.4 V | 2.5..3.4 min a corner and temperature |
| offset | one mismatch sample (of ten, at tt) | 1.3..1.9 min a sample |
| logic | the RTL around the model on the three gain sets (11 runs) | 3.2 min (no corner) |
| logic-quick | bench logic's main and hop runs at the typical gain set (the logic fault's test; not a bench) | 0.3 min clean, 1.2 under the fault |
| reset | every output known after reset (Icarus) | under a second |
| ring (ring.toml) | band 15 of the drawn ring at 1.4 V | 0.3..0.6 min a corner and temperature |
| make loop on a fresh clone | venv, layout and bench loop at tt, empty HOME (commit 1bbf2ef, one core beside a two-core CI run) | 16 min, the CI run's figures |
| unit: drill_lockdet | `tools/devsim CORNER benches/unit/drill_lockdet_tb.sp` (not in CI) | 17 min (tt), 14 (ss_hot), 18 (ff_cold) |
| make lockdet-mc | ten mismatch seeds of the lockdet unit bench at tt (not in CI) | about 10 min a seed |
| make pullin | one transistor pull-in run at tt, the FLL off (not in CI) | about 55 min with its block measurements |
| make model-lock | the logic around the model at the typical gain set: a cold start to channel 30, then 30 -> 16 -> 30, traced for the datasheet's model plots (not in CI; commit f254ce5) | 10.1 s wall, 10.0 s CPU |

## What is not built, and known risks

- **Not built yet** (keys of signoff/pending): a capture range of plus or minus 20 MHz (capture-range: the sampler pulls in 0.80..1.07 MHz at the channel's trim, 1.6..2.3 MHz at the
  handover's; the FLL brings every start and hop inside it).
- **Rows measured and not met** (signoff/pending, each with its attempts): bandwidth_high at ss_hot (and at tt,
  channel 26), logic_false_lock (abrupt disturbances: the lock flag falls 3..4 reference cycles after a step,
  and the row counts the cycles before), sampling_offset, model_agreement, handover_window (ss -40 C, below).
- **drill_lockdet's win_lo at ss -40 C.** There win_lo never rises, whatever the held sample: at LO's threshold
  vsam sits near 0.45..0.55 V, where the comparator's lvt nfet pairs carry a few nA, so both pairs are steered
  fully and the taps' common mode (a vdd divider, 60 mV over vtrip there) holds the decision off. A late slip at
  that corner reads as in the window until win_hi or the div_out count sees it. LO's threshold also moves with
  vtrip (about -0.4 V per volt, DC sweeps of the block), and the taps were set for an earlier ring's vtrip of
  0.83 V at tt (0.78 V now). A pfet first stage decided there but had four times the offset and was not kept
  (docs/failures/lockdet_lo_cold.md).
- **FLL-only mode.** The FLL holds at a quarter of its current (fine = 1), so that its narrowest pulse moves a
  cycle's mean frequency a quarter as much; bench logic's worst cycle while the FLL-only lock flag stood is
  298 ppm (bench logic at commit 8cb3bdc on the gain sets of commit 4e4a0e0), inside the row's 0.1 %.
- **drill_lockdet near a threshold.** A sample within a few mV of a threshold can take a latch's resolution time
  past the next rising smp edge (seen once at ff_cold in a run of the unit bench). The logic reads the two bits
  at the next rising ref_clk with no register or synchroniser between (drill_ctrl's input ports go straight to
  drill_acq's capture count and drill_lockmon's in-window run, several flip-flops each), so such a decision is
  read a cycle late, and a bit that moves at the edge can leave those flip-flops metastable or taking it
  differently (a count whose bits disagree jumps). Either value is right for such a sample; a jumped count is
  not, and RTL simulation can't show it.
- **The PFD's pulses as clocks.** drill_pulse_catch's toggle flip-flops are clocked by drill_pfd's stretched
  pulses (upl, dnl: at least 1.46 ns over the PFD's unit bench's five runs, tt, ss_hot, ss -40 C, ff_cold and
  ff 105 C, schematic, benches/unit/drill_pfd_tb.sp), declared as clocks up_clk and dn_clk in flow/drill_ctrl.sdc,
  so that the flow's minimum-pulse-width check covers them. At ss -40 C, pump pulses from phase errors within
  1.3 ps (up) and 0.6 ps (dn) past the dead zone's edge reach the logic as none (5 of the 51 runs there;
  docs/failures/pfd_pulse_min_width.md).
- **Headroom of the band bank.** The drawn ring reaches 1340.8 MHz at ss -40 C (extracted, bench tuning at
  commit 6a02a14), 12 % above 1200 MHz.
- **The off plates' bias.** An off slice's plate is biased through a large resistor (res_xhigh_po, 35..180
  kohm by bit) and a pfet from vbp; after a start or a band change its mean settles with an R C of 2.1..4.2 ns.
  With the first, weaker vbp divider the ring crept 0.22 % over 200 ns (docs/failures/vco_plate_bias_divider.md),
  and with a bias nfet in subthreshold at ss -40 C -1652 ppm between 100 ns and 1 us after a start
  (docs/failures/vco_plate_bias_subthreshold.md); now -3.4 ppm there (extracted, benches/unit/drill_vco_settle_tb.sp
  at commit 6a02a14). In the first tens of ns after a start from its operating point the ring runs fast (the
  start kicks vbp 42 / 54 / 25 mV at tt / ss_hot / ff_cold, relaxing in about 10 / 13 / 7 ns: +4500 ppm over the
  first 6 ns at ss_hot, within 25 ppm of its settled frequency from 66 ns on; docs/failures/
  loop_preset_ring_start.md, docs/failures/gains_check_startup.md): the benches read the ring after that.
- **Resistors.** Every loop-gain resistor (the filter's R, the pulser's delay resistors, the pump's RD) is
  res_high_po, whose body drift ngspice applies (tc1 = +0.514e-3/K): the runs carry it. res_xhigh_po, whose drift
  ngspice does not show, remains only in drill_bias's vmid divider, a ratio of two equal resistors
  (docs/architecture.md, "Resistors").

## Control logic through the stock OpenROAD flow

`make flow` runs the stock OpenROAD flow as installed ($FLOW_HOME) on drill_ctrl for sky130hd, with flow/config.mk
(both Liberty corners in the repair steps: slow ss 100 C 1.60 V, fast ff -40 C 1.95 V; hold repaired with 0.1 ns of
margin; a 25 % core, placement density 0.45, a site of padding each side of every cell; pin access once, at
global route; detailed route's iterations on the schedule of flow/drt_steps.tcl; antenna margin of 40 % at global
route; two threads) and flow/drill_ctrl.sdc (ref_clk at 25 ns;
div_out a clock of its own, asynchronous to it; the register port 5 ns each way; win_hi and win_lo 6.0 .. 9.98 ns
after the falling ref_clk edge, drill_lockdet's strobe; a derate of 5 % early and late). Bench flow
(benches/flow.py, `make flow-bench`) times the routed block at each corner with one Liberty loaded and the flow's
extracted parasitics (flow/report.tcl). In `signoff sim signoff/drill.toml flow --corner tt` at commit d1dac38 (a
design run; the routed block, the flow's own extraction):

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.077 | 1.122 |
| worst hold slack (ns) | 0.339 | 0.158 |
| derate read back (%) | 5.0 | 5.0 |
| minimum-pulse-width checks (ref_clk / div_clk / up_clk / dn_clk), violated | 1,498 in all, 0 | 1,498 in all, 0 |

The slow corner's worst setup path is nsel's: it leaves on the rising div_out edge and is timed on div_clk at two
ck periods of 1200 MHz (1.667 ns, of which div_clk's clock tree takes 0.58 ns and the flip-flop and its port
buffer 1.01 ns in the flow's final timing report of that run; at 1.6 GHz, the ring's top in a band search, it
missed by 0.25 ns at the slow corner: bench flow at commit b188f86). The window bits win_hi and win_lo reach
drill_acq's state with 0.46 ns to spare at the slow corner in that report (3 ps at commit eec5e1c, before a loss
of lock restarted drill_acq from a flip-flop: docs/failures/flow_window_setup.md). Detailed routing ended with no
violation, check_antennas found none, and every register clock
pin is reached by a clock of the SDC (the PFD's stretched pulses are clocks up_clk and dn_clk; in the run at
commit dc36b15, before they were, drill_pulse_catch's two toggles were not). The block holds 4,402 standard cells
(tap cells aside; 749 flip-flops) on a die of 0.173 mm^2; the flow's own power
estimate, at its default activities and not a simulation of the logic's activity, is 6.66 mW. The run took 12.4
minutes on two threads and 20.1 CPU-minutes (the flow and its two timing reports), the machine loaded by other
runs; by the stage logs (CPU-minutes): synthesis 0.6, floorplan 0.4, placement 1.7, clock tree 0.4, global route
5.6 (its pin access 3.9), detailed route 10.0 (its iterations 5.1: iteration 0 2.8 leaving 1,856 violations, then
427, 158, 20 and none; one net over the antenna rule, whose round took a pin access of 2.95 and a route of 1.25),
the rest 0.5; 19.3 in all. make flow-bench at commit eec5e1c took 26.3 CPU-minutes on the same machine before it
(global route 4.65 with its pin access of 2.73, detailed route 17.3 of which its default iterations 11.75 and an
antenna round's pin access 3.2). That is still over the 15 CPU-minutes that CI can give it
(docs/failures/flow_cpu_time.md).

`make logic-gates` (benches/logic_gates.py) simulates the flow's netlist (6_final.v under build/flow, written by
`make flow` or bench flow; without it, or with one older than the RTL, the target fails and says so) in Icarus
on the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL and UNIT_DELAY=#1: each
flip-flop changes 1 ns after its clock, gates and clock buffers take no time; the power views and the top's
supply ports tied when the netlist carries them), closed around the model by bench logic's own testbench
(DRILL_GATES: drill_ctrl's outputs read 5 ns after a ref_clk edge, no signal inside drill_ctrl looked at): bench
logic's cold start to channel 30 with the tables read back and the hop 30 -> 16 at the typical gain set, every
output bit checked for x or z from the reset on. It exits with status 1 on a failed self-check, an unknown
output bit, a false-lock cycle, an ungated tile clock edge, a band search after lock, or a run that does not
reach its end. Bench flow runs the same check on the netlist of its own run as its last step (a check with no
row: a failure ends the bench with exit status 1), so CI runs it; in the design run above it passed, the lock flag
157.77 us after reset and 2.826 us after the hop's write, the hop settled in 2.925 us. At commit 4fb65e6, on the netlist that `make flow` wrote
from that commit's RTL (model, typical gain set): every check passed and no output bit was unknown; the lock flag
came 160.47 us after reset and 2.826 us after the hop's write, the hop settled in 2.925 us; 15.5 s on one core
(1 s of it to compile), the machine loaded by other runs. The same netlist written again by OpenROAD's
write_verilog with its supply pins, and with its fill, tap and antenna-diode cells, gave the same figures. The
RTL on the same testbench and script (`python3 benches/logic_gates.py --rtl`, 10.4 s beside it): 158.02 us,
2.800 us and 2.925 us, the same band table. The times differ because an edge of an asynchronous input (div_out's
count, the PFD's pulses) that falls less than 1 ns before a ref_clk edge is taken a cycle later by the gates
than by the RTL's zero-delay flip-flops; the runs part at 0.3 us (div_out's Gray count) and go on from there.
In design runs beside it: with a unit delay of 1 ps the gates gave the RTL's tables and hop exactly and the lock
flag at 158.17 us (the first difference at 72.93 us, a dn pulse rising 0.68 ps before a ref_clk edge), and the
RTL with its outputs delayed by 1 ns gave 160.25 us and the RTL's trims. At 1 ns the gates also gave bands 9, 10
and 12 the trims 2, 2 and 2 from kick counts of 16, where the RTL gave 4, 4 and 3 from counts of 20: in that run
ten reference cycles (54..164 us) each held two dn pulses within one sample of drill_pulse_catch's toggle, whose
two flips cancel, so that the logic saw no dn event in either cycle; the RTL run held none. Which of those
moved the counts was not traced. Both outcomes are ones that silicon can give, so the kick's count, and with it
a band's trim, can hang on where the PFD's pulse falls against the reference edge.

## Register map

drill_ctrl (rtl/, top `drill_ctrl`; the register block is rtl/drill_regs.sv) runs on ref_clk. The register port
is synchronous to it: a write takes effect on the rising ref_clk edge that samples `reg_we` = 1 with `reg_addr`
and `reg_wdata`, and so does the sequencer's action that the write starts (a start, a hop, a mode change, a
clear); a read gives on `reg_rdata` the register that `reg_addr` named at the previous rising edge (one cycle of
latency; `reg_rdata` is 0x00 in reset). rst_n resets every register and table at once, whatever ref_clk does;
its release is synchronised to ref_clk (two flip-flops), so a write is taken from the third rising edge after
rst_n rises. Values are hexadecimal; bits not listed read 0 and are ignored on a write; the reset column gives
each field's value after reset, and each register's as it reads (the fields together).

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | R/W | [0] start (write 1; reads 0) | 0 | calibrate from the beginning (the band table's valid bits and the trim table reset), then acquire the channel of CHAN |
| | | | [1] mode | 0 | 0: normal (FLL, then handover to the sampler); 1: FLL-only. Written with every write of CTRL; a change (with start = 0) re-acquires |
| | | | [2] trim_ovr | 0 | 1: the pulser trim is TRIM, not the calibrated one (from the next edge). Written with every write of CTRL |
| | | | register | 0x00 | |
| 0x1 | CHAN | R/W | [4:0] channel N | 0x10 (16) | output N x f_ref. After calibration a write of 16..30 other than the present value is a hop, and a write of the present value does nothing; before calibration has ended, the written channel is the one that it acquires when it ends. A write of any other value is refused (CHAN keeps its value, the loop is not disturbed) and sets IRQ.chan_err |
| 0x2 | TRIM | R/W | [3:0] trim | 0x0 | the trim used while CTRL.trim_ovr = 1 |
| 0x3 | STATUS | R | [0] lock | 0 | the lock flag (as the `lock` output) |
| | | | [1] lol | 0 | loss of lock since the last clear (as `lol_irq`) |
| | | | [2] cal_done | 0 | calibration finished (the tables hold) |
| | | | [3] cal_busy | 0 | calibration running |
| | | | [4] cal_fail | 0 | a channel has no band (see BANDTAB) |
| | | | [5] trim_fail | 0 | a band's trim measurement did not settle: it has the default trim (see TRIMTAB) |
| | | | [6] fll_only | 0 | FLL-only mode in force: CTRL.mode, or the fallback after repeated failed sub-sampling locks |
| | | | [7] chan_fault | 0 | the channel of CHAN can't be locked: it has no band, or its FLL found no quiet run in two time-outs of 512 cycles in a row |
| | | | register | 0x00 | |
| 0x4 | CODES | R | [3:0] band, [7:4] trim | band 0, trim 4: 0x40 | the codes on drill_core's band and trim inputs now (the trim with the handover's boost while a handover pulls in, or TRIM under trim_ovr) |
| 0x5 | STATE | R | [7:5] sequencer, [4:0] job | 0x00 (IDLE, 0) | for debug: drill_seq's state (seq_t: IDLE 0, CAL 1, ACQ 2, LOCK 3, NOBAND 4, FAIL 5, LOLREF 6) and the state of the job it runs (drill_cal's cal_t in calibration, else drill_acq's acq_t: OFF 0, FLL 1, CAP 2, HOLD 3) |
| 0x6 | IRQ | W, R | [0] lol | 0 | read: lol (STATUS[1]); write 1: clear it (and `lol_irq`) |
| | | | [1] chan_err | 0 | read: a write to CHAN outside 16..30 since the last clear; write 1: clear it |
| | | | register | 0x00 | |
| 0x7 | INDEX | R/W | [4:0] | 0x00 | the entry that BANDTAB (a channel, 16..30) and TRIMTAB, BANDCNT, TRIMCNT (a band, INDEX[3:0]) read |
| 0x8 | BANDTAB | R | [3:0] band, [7] valid | 0x00 | the band of channel INDEX (0x00 for INDEX outside 16..30); valid = 0: no band reaches it, or calibration has not given it one yet |
| 0x9 | TRIMTAB | R | [3:0] trim, [6] measured, [7] default | trim 4, measured 0, default 0: 0x04 | the trim of band INDEX[3:0]; measured: the band's kick measurement has run (set also when it did not settle); default: it did not settle, and the default trim 4 stands |
| 0xA | BANDCNT | R | [7:0] | 0x00 | band search count of band INDEX[3:0]: div_out edges at N = 31 in 128 reference cycles, vctrl at vmid (f = count x 31 x f_ref / 128, 9.7 MHz a count; 255: 2.47 GHz or more) |
| 0xB | TRIMCNT | R | [7:0] | 0x00 | the kick count that gave the trim of band INDEX[3:0] |
| 0xC | LOLCNT | R | [7:0] | 0x00 | losses of lock since reset (saturates at 255; a start does not clear it) |
| 0xD | FAILS | R | [3:0] channels without a band (0 until calibration has ended), [7:4] bands with the default trim | 0x00 | |
| 0xE, 0xF | | R | | 0x00 | reserved |

Outputs in reset (rst_n low): en = vc_mid = fll_en = ss_en = gear = fine = clk_en = 0, lock = lol_irq = 0, band = 0,
nsel = 0, trim = 4 (the default trim), reg_rdata = 0x00 (drill_ctrl's header). The tile clock is gated (clk_en =
0) from reset, through calibration and through every acquisition, until the lock flag rises; clk_en rises and
falls with it, from flip-flops, and drops at once (with lock, and lol_irq rises) when the reference stops.

### Programming sequences

Each sequence below is one that bench logic runs, the logic closed around the real-number model on the three
corners' gain sets and on its two derived rings (benches/logic.py: its scripts MAIN, UNREACHABLE and DEADPUMP,
and the hop runs); the register values named are those that its checks ask for.

- **Start.** After reset (writes are taken from the third rising ref_clk edge after rst_n rises), write CHAN = N
  (16..30), then CTRL = 0x01 (0x03 for FLL-only). The sequencer settles the bias (128 cycles), searches the 16
  bands (144 cycles each), fills the band table, then acquires every channel 16..30 once with the geared FLL,
  measures the trim of each band in use (a kick of the FLL at its normal current, at the first channel that
  reaches the band), and then acquires channel N: 145..169 us from the start to the lock flag over the three
  corners (the row cold_start, model, in the CI run at commit bd55f1e). Poll STATUS until lock (bit 0), or wait
  for the `lock` output. STATUS & 0x3C = 0x04 (cal_done, with cal_busy, cal_fail and trim_fail 0) means every
  channel has a band and every band in use a measured trim (bench logic's main run checks it). cal_fail = 1:
  write INDEX = N and read BANDTAB for each channel to see which have none (valid = 0); a channel without a band
  is never locked (STATUS.chan_fault, the tile clock stays gated) and the others work: bench logic's ring that
  can't reach channel 30 reads STATUS & 0x9D = 0x94 (cal_done, cal_fail, chan_fault, no lock) after a start at
  30, locks at 29, stays unlocked with STATUS & 0x81 = 0x80 when sent back to 30, and locks at 16.
- **Hop.** Write CHAN = the new N. On that edge lock and clk_en fall and the sampler stops (bench logic checks
  both half a cycle after the edge, on every hop); the band and trim come from the tables (no band search); the
  geared FLL (gear = 1: the filter's R at a quarter, the FLL pump at four times its current) acquires from
  wherever vctrl stands, until its PFD has been quiet for 12 cycles (the frequency error then under 2 t_dz /
  (12 T_ref), about 0.1 %); the sampler takes over with the pulser trim raised by 8 codes; 16 held samples in a
  row inside drill_lockdet's window mean captured (the boost ends), and lock and clk_en rise once 32 samples in a
  row lie in the window and a 64-cycle count of div_out edges is within one of 64. No capture within 96 cycles:
  the FLL runs again. Writing the present channel does nothing; a channel outside 16..30 is refused: bench
  logic writes 0x1F, reads CHAN = 0x1E and IRQ.chan_err = 1, the lock standing, and clears it with IRQ = 0x02.
- **FLL-only.** Write CTRL = 0x02 (mode = 1, start = 0) at any time after calibration: the channel is
  re-acquired by the geared FLL and then held by the FLL alone at a quarter of its current (fine = 1;
  STATUS.fll_only = 1); lock and clk_en rise after a 64-cycle count within one edge with no PFD pulses in three
  cycles in a row (bench logic: STATUS & 0x41 = 0x41); CTRL = 0x00 goes back to normal mode (STATUS & 0x41 =
  0x01 once locked). The logic takes FLL-only mode by itself for the present channel after three failed
  sub-sampling locks (handovers not captured, or losses of lock) in a row; a hop, a mode write or a start tries
  the sampler again (bench logic's ring whose detector-and-pump can't hold the loop: STATUS & 0x41 = 0x41 after
  a start and again after a hop).
- **Loss of lock and interrupt clear.** Two held samples in a row outside drill_lockdet's window, or a 64-cycle
  count of div_out edges off by more than one (FLL-only mode: PFD pulses in three cycles in a row, or the count):
  lock and clk_en fall on the rising ref_clk edge that reads the second sample out of the window (or ends the
  count), and one edge later lol_irq rises and the logic re-acquires in the stored band by itself (the restart
  and the flag leave a flip-flop, so that the window bits, which drill_lockdet decides late in the cycle, reach
  only the few flip-flops that act on the first edge: drill_seq's header). The reference
  stopping does the same at once (bench logic: within 300 ns of the last reference edge, with ref_clk stopped),
  and the logic re-acquires when it comes back. lol_irq and STATUS.lol stay high until IRQ = 0x01 is written
  (bench logic: STATUS & 0x03 = 0x03 once locked again, then 0x00 under mask 0x02 after the clear); IRQ = 0x02
  clears chan_err, IRQ = 0x03 both. LOLCNT counts the losses.
- **Trim override.** Write TRIM = t, then CTRL = 0x04 (with the mode bit as it stands): the pulser runs at
  trim t from the next edge (bench logic: TRIM = 0x05, CTRL = 0x04, CODES & 0xF0 = 0x50); CTRL = 0x00 returns to
  the calibrated trim. CODES reads the trim in use.
- **Reading the tables.** For each channel N write INDEX = N and read BANDTAB; for each band b write INDEX = b
  and read TRIMTAB, BANDCNT and TRIMCNT (each read gives the value one cycle after its address is presented).
