# The off plates' bias divider too weak: the ring crept for hundreds of nanoseconds

**Seen.** On the extracted ring (tt, band 14 at 1200 MHz, every load of the loop), bench model's check run found
the ring 0.32 % below the curve of its own oscillator stage (CK_TOL 0.3 %), and doubling the oscillator's ramps
(30 to 60 ns each way) changed nothing. A 200 ns run of the check deck showed why: the frequency rose from
1195.9 to 1198.6 MHz over 200 ns and was still rising, while vbp (the off plates' bias, a res_xhigh_po divider of
0.35 x 14 over 0.35 x 17 um with 0.4 pF) fell from 1.030 to 1.004 V and the largest off plate's mean came down
from 1.575 V (where the start's kick through the MIM left it) towards vbp. The oscillator stage's curve, taken
after each group's first band had run for over 100 ns, saw the settled ring; a short run from a start did not.
The same creep follows every start and every band change in the loop.

**Cause.** The off plates' rectified currents flow into vbp through their bias resistors; a divider of some
44 kohm (source resistance) lets them move it, and with it every off plate's mean and junction capacitance.
A ten times smaller plate resistor (res_xhigh_po 0.35 x 2.4 um in place of 24 um) made it worse (1242 falling to
1224 MHz over 200 ns): it couples the plates harder to the weak node.

**Fix.** The divider ten times stiffer (0.35 x 1.4 over 0.35 x 1.7 um, about a tenth of a milliampere): the same
run settles within 0.03 % by 30 ns (1199.3..1199.7 MHz from 15 to 200 ns), with vbp within 10 mV. Design runs on
a copy of the extracted netlist at tt, not kept.
