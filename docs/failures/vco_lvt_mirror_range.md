# Oscillator: an accurate n mirror raised the bottom of the range to the row's bound (drill_vco)

Seen in: the low-noise resizing of drill_vco's n mirror, bench tuning at ff_cold 105 C, schematic, a design run
of variant F2 (not kept). With MND nfet_01v8_lvt 16/0.3 fed 2 I_d and MSN four
8/0.3 fingers a stage (a nominal 4 I_d, as in the first cut), the lowest frequency (band 0 at 0.4 V) came out
at 639.1 MHz against the row tuning_low's 640 MHz; the first cut gave 547.9 MHz. Band 15 at 1.4 V and ss -40 C
rose from 1228 to 1522 MHz at the same time.

Cause: the first cut's n mirror (nfet_01v8 4/0.15) delivered only 0.54..0.78 of its nominal ratio, because a
0.15 um device at a few hundred mV of V_ds carries much less than its diode at V_gs, and by how much
followed the corner (0.54 at ff -40 C, 0.78 at ss 105 C; a design deck, not kept). At 0.3 um
the mirror delivers 0.88 of its ratio at every corner, so the same
nominal ratio gave 30 % (ss -40 C) to 52 % (ff 105 C) more n-side current, most at the corner that sets the
bottom of the range.

Fix: the n side in units of one size (2/0.3) on both sides of the mirror, seven against MND's four (a nominal
3.5 I_d a stage), so that the current is about the first cut's at the range's corners: band 0 at 0.4 V and
ff 105 C then 529.9 MHz, band 15 at 1.4 V and ss -40 C 1273.4 MHz (bench tuning, ff_cold and
ss_hot: signoff sim signoff/drill.toml tuning --corner ff_cold,ss_hot).
Raising ROFF to bring the bottom down instead cost the top band its swing (the note "Oscillator: wide long n starving fingers cost the top band its swing at the floor current").
