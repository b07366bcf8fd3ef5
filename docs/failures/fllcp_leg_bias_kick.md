# The FLL pump's gear leg kicked the bias lines by 10 to 20 mV

**Seen.** drill_fllcp's unit bench on a first netlist of the three legs (tt, schematic; a run not kept): at the
gear's rising edge leg C (12 units) pulled pbias 19.8 mV down and pushed nbias 10.2 mV up, and drill_bias took
0.68..0.75 us to bring every leg back within 1 % (legs A and B 14 % off at first), about thirty reference
cycles of a wrong FLL current at the start of every acquisition.

**Cause.** A leg that turns on goes from Vds = 0 (its copies in triode, drains at the rails) to saturation, its
drains swing to the park levels, and the gate charge of its copies moves: twelve units at once is a charge that
drill_bias's 2 pF of filter capacitance on each line does not absorb quickly.

**Fix.** A MIM from each leg's enable (rising as the leg turns on) to pbias, and one from its inverted enable to
nbias, give back that charge: 2.63 fF and 1.45 fF a unit, sized from that run and from a second with 20.0 / 16.8
fF on leg C (drill_fllcp's header). What is left is a spike of about 1 ns while the leg's drains slew.
