# Oscillator: the band bank's span did not cover its spread over temperature (drill_vco)

Seen in: the first-cut sweeps of drill_vco (bands 0 and 15 at vctrl 0.4, 0.9 and 1.4 V, the ring loaded by
drill_sampler and 20 fF on ck), schematic, design runs (not kept). With a
unit band capacitor of 1.4 um and the V-I on res_xhigh_po with an nfet_01v8_lvt, ss at -40 C reached only
1146 MHz at band 15 and 1.4 V, while ff at 105 C did not come down below 657 MHz at band 0 and 0.4 V: both
ends of the rows tuning_high and tuning_low missed at once.

Cause: the ring ran about 1.5 times faster at ff 105 C than at ff -40 C for the same codes. Two parts of the
V-I grow with temperature: the floor current (vdd - V_sg) / R_OFF, as V_sg of the p diode falls, and the lvt V-I
device, which was off at 0.4 V at -40 C but conducted there at 105 C. The bank's span, f(15) / f(0) of about
3, was narrower than that spread. (The first reading blamed res_xhigh_po's temperature coefficient; a later
check, a design run not kept, showed that the kit's res_xhigh_po model has none in ngspice: 15.7 kOhm at -40, 27 and
105 C, so that was not the cause.)

Fix: the V-I device an nfet_01v8 1 um long, off at 0.4 V at every corner and temperature, so that the floor
resistor alone sets each band's bottom; the unit capacitor from 1.4 to 1.9 um so that the bank's span (about
4.5 to 1) covers the spread; both V-I resistors on res_high_po (a few kOhm in a short device, and a
temperature coefficient that the model applies). A design run (not kept) then gave 582 MHz at ff 105 C band 0 and 1337 MHz
at ss -40 C band 15.
