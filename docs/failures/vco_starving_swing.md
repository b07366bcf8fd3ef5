# Oscillator: wide long n starving fingers cost the top band its swing at the floor current (drill_vco)

Seen in: the low-noise resizing of drill_vco's n mirror (nfet_01v8_lvt, 0.3 um long), bench tuning at ss_hot
-40 C, schematic, design runs (not kept). With MSN in four 6/0.3 fingers a stage
(variant G) band 15 at vctrl 0.4 V oscillated with a swing of 0.81 V on osc, under the bench's half of vdd
(0.855 V): "the oscillator does not run there", and the bench failed. With 8/0.3 fingers it swung 1.0..1.1 V
at about 1 GHz (variants B, F2), and with the floor resistor ROFF lengthened from 26 to 36 um as well (F4)
0.76 V, failing the bench again (and 0.82 V at ff 105 C, under its 0.945 V). The first cut (nfet_01v8
4 x 4/0.15) swung 1.25 V at 630 MHz there.

Cause, as the design runs show it (the mechanism not analysed further): at the floor current the top band's
node capacitance is small and each stage's n side is starved hard, and with the wide fingers' larger drain
area on the starving node sn the ring no longer slews rail to rail: it runs at a smaller swing and a higher
frequency for about the same current (variant B: 1009 MHz against 623 MHz with 18 % more supply current in
the noise budget's ring deck; sn0 peaks at 0.46..0.52 V against 0.65 V). Less floor current shrinks the swing
further. The noise budget's operating point (channel 30, near vctrl 0.9 V) did not show it; only the range's
corner at 0.4 V did.

Fix: MSN in 2/0.3 units (seven a stage, 14 um: less drain area on sn than the first cut's 16 um at 0.15 um),
MND in four of the same units, ROFF kept at 26 um. Band 15 at 0.4 V and ss -40 C then swings 1.38 V at 620
MHz (a design deck, not kept), and bench tuning passes at ss -40 C with band 15 reaching 1273 MHz at 1.4 V
(signoff sim signoff/drill.toml tuning --corner ss_hot).
