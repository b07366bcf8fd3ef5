# Sampler: the handover overlapped at one smp edge and gapped at the other, and track and hold loaded the ring differently (drill_sampler)

Seen in: the transistor loop at channel 30 (1200 MHz), locked, schematic: reference spur -29.9 / -29.4 / -33.0 dBc
at tt / ss_hot / ff_cold against the row's -32 dBc (bench loop as committed at c2ed029, the datasheet's loop
table). The spur bench of drill_sampler (benches/unit/drill_sampler_spur_tb.sp: the ring as drill_core loads it,
with the real refbuf on smp and the real pump on vsam) reproduced it on the first cut (schematic, tt; a run
not kept): the ring 553 ppm slower while the sampler tracked than while it held, and
phase jumps of +5.8..+7.2 ps at the rising (sampling) smp edge and -11.4..-13.7 ps at the falling (tracking)
edge. Only the difference of the two jumps reaches f_ref (the common part goes to 2 f_ref): about 18.5 ps of it.

Causes (schematic, tt):

- Edge timing. The main switch's nfet took smpb from a local inverter, the dummy's nfet took smp itself, and
  the pfets barely conduct at osc's crossing level. With osc at 0.83 V, where an lvt nfet conducts only with
  its gate near 1.5 V, both nfets were on for 1.4 ps at the rising edge and neither for 56.6 ps at the
  falling one (a design run, not kept): the ring carried two C_sam for a moment at one edge and
  none for a long moment at the other.
- Load. The pump's input gate sat on the tracked node. Its capacitance moves with osc's swing (the input device
  peak-detects it on its source), and the dummy's copy of it, a MOS capacitor to vss, behaves otherwise: so the
  load on osc differed between track and hold.
- Charge. 10 fF of C_sam with a 2 um nfet and a 1 um pfet, switched from gates that did not mirror each other:
  -0.62 fC into a still osc at the rising edge and +0.80 fC at the falling one (the unit bench as committed,
  tt; a design run, not kept).

Fix (drill_sampler; its header gives the runs and figures):

- Both switches' gates come from one complementary pair: smp drives an inverter (to x) and an always-on
  transmission gate (to y) sized for the same delay, and two identical inverters make gd from x (the dummy's
  nfet and the main's pfet) and gm from y (the main's nfet and the dummy's pfet). Each gate net carries the
  same devices, so the handover at the rising edge (main opens, dummy closes) is the mirror of the one at the
  falling edge: 90.1 and 86.6 ps after smp, neither nfet on for 18.6 and 17.1 ps (tt). The pair is ratioed so
  that the closing gate crosses vdd/2 about 20 ps before the opening one.
- The pump's gate is off the tracked node: C_sam alone tracks osc, and a small transfer switch, closed only
  while the sampler holds, moves the sample onto vsam (its gate driver opens it before the main switch closes
  and closes it after the main switch opens). The dummy has the same transfer switch onto a MIM copy of vsam's
  outer load. Both halves are then the same devices at every corner: a rail-to-rail osc edge carries the same
  charge in track and hold (0 fF of difference, against 14.7 fF without the dummy: unit bench, tt), and on the
  ring -2.1 / -12.4 / 0 ppm (spur runs, tt / ss_hot / ff_cold). The transfer costs a memory: vsam keeps
  0.32..0.40 of its old value at each sample (a pole at z = m in the loop's discrete-time model of the sampler;
  the model's sam_memory, measured by bench model).
- Less switched charge: 8 fF of C_sam (eq. 15 of Sub-Sampling PLL Techniques, section IV, asks for only about
  1 fF here; the memory sets 8 fF), 1.5 um switches, and 0.42 um cancellers on both held nodes (a half-size
  one over-cancelled, since the pfet's and the transfer switch's gate overlaps already push the held node up):
  -0.09 / +0.08 fC into a still osc at the two edges (tt), a pedestal of +7..+17 mV on vsam (osc 0.8..1.0 V, tt).
- Result: on the ring the rising and the falling jumps differ by 0.2 / 0.8 / 2.5 ps (spur runs). In the closed
  transistor loop (bench loop, tt, with the pump and filter of that time) the timing modulation of clk_out at
  f_ref is 0.44 ps, under the 0.5 ps that the bench's time step resolves: the spur is no longer resolved, and
  the bench gives its bound, loop.spur_bound_dbc = -54.5 dBc, against the first cut's -29.9 dBc. The datasheet
  gives the bound at every corner from the CI run and the quarter-step record (make loop-fine).
