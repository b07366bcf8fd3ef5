# Loop-gain resistors: a resistor whose drift the simulator does not show (drill_lpf, drill_pulser, drill_pump)

Seen in: a review of the first cut's netlists and the resistor runs of
`benches/unit/drill_resistors_tb.sp` (schematic; tt, ss_hot and ff_cold, each of a
corner's resistor models at -40, 27 and 105 C). The three resistors that set the
sub-sampling loop's gain were res_xhigh_po: the filter's R (drill_lpf, 1 x 4.70 um), the pulser's two delay
resistors (drill_pulser, 0.69 x 5.22 um) and the pump's degeneration RD (drill_pump, 0.35 x 5.8 um). In
ngspice each kept its value at all three temperatures (tt: 9.98 / 9.99 / 9.97 kOhm, 16.45 / 16.46 / 16.43
kOhm, 42.54 / 42.55 / 42.52 kOhm at -40 / 27 / 105 C), so every run showed the loop gain's process spread
and none of its temperature drift.

Cause: the kit's model card gives res_xhigh_po a body tc1 of -1.47e-3 - 5e-7 x 2000 = -2.47e-3/K and tc2 =
2.7e-6/K^2 (from 25 C): about +18 % at -40 C and -18 % at 105 C against 27 C. The kit writes the body as a
resistance that depends on the voltage across it (its voltage coefficient); in ngspice 45 that element keeps
one value at every temperature, so the card's temperature coefficients do not reach the simulation. The loop
gain is proportional to R tau_pul g_m (docs/architecture.md), and R and tau_pul both follow the resistor, so
by the card the first cut's loop gain drifted by about x1.26 at -40 C and x0.75 at 105 C from the
resistors alone (R and tau_pul each x1.18 / x0.82, g_m x0.91 / x1.11 through RD, which carries about 55 %
of 1/g_m) while the runs showed none of it.

Fix: every loop-gain-setting resistor is now res_high_po, whose body temperature coefficient (tc1 =
+0.514e-3/K from 30 C; its heads have none) ngspice applies, each at the kit's fixed widths and at the first
cut's resistance at tt, 27 C, so that the loop at tt does not move: the filter's R 0.69 x 20.09 um (9.99
kOhm), the pulser's RA = RB 0.69 x 33.83 um (16.46 kOhm), RD 0.35 x 41.80 um (42.55 kOhm) (the filter's R and RD
were later resized for the loop's bandwidth: the note "Loop gain too high for the pulser's trim range"). At tt they now
run 2.7 % low at -40 C and 4.5 % high at 105 C. The longer res_high_po carries more poly-to-substrate
capacitance (about 1.3 fF at each end of the pulser's resistors against 0.25 fF): the pulse widths at tt
moved by less than 6 ps but the pulse started 34 ps later (design runs at tt on a copy of the blocks,
against the first cut; not kept), so CA went from 7.6 to 5.6 fF and CB0 from
33.5 to 31.2 fF, which put the start back to 0.640 ns and the widths within 1 ps at codes 0..3 and 9 ps at
code 15 (`benches/unit/drill_pulser_tb.sp`, tt). The vmid divider of
drill_bias stays res_xhigh_po (its ratio, not its value, sets vmid; its file states the real drift), now at
the kit's fixed width 0.69 um.
