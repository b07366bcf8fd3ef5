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
No sign-off run has filled this table yet.
<!-- results:end -->

## Tuning

TUNING_SECTION

## Closed loop at channel 30

LOOP_SECTION

## What is not built, and known risks

RISKS_SECTION
