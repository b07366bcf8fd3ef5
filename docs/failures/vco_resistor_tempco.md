# Oscillator: the V-I resistors' temperature coefficient spread the band bank over temperature (drill_vco)

Seen in: the first-cut sweeps of drill_vco (bands 0 and 15 at vctrl 0.4, 0.9 and 1.4 V, the ring loaded by
drill_sampler and 20 fF on ck), schematic, design runs under `build/dev/vco/` (v3c, v3h and v6c, v6h, not
kept). With the V-I's degeneration and floor resistors of res_xhigh_po, ss at -40 C reached only 1146 MHz at
band 15 and 1.4 V, while ff at 105 C did not come down below 657 MHz at band 0 and 0.4 V: both ends of
the rows tuning_high and tuning_low missed at once.

Cause: res_xhigh_po's body coefficient in the kit is about -2.5e-3/K, so the V-I's current, and with it the
ring's frequency, rose by about a third from -40 to 105 C. An nfet_01v8_lvt as the V-I device made it worse:
at 0.4 V it was off at -40 C and conducting at 105 C.

Fix: both resistors in res_high_po (325 Ohm/sq, small coefficient), and the V-I device an nfet_01v8 1 um long,
off at 0.4 V at every corner, so that the floor resistor alone sets each band's bottom. The unit capacitor went
from 1.4 to 1.9 um so that the bank's span (about 4.5 to 1) covers what temperature still moves (the ring's
own devices). Run v10 then gave 582 MHz at ff 105 C band 0 and 1337 MHz at ss -40 C band 15.
