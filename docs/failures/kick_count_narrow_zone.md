# The trim's kick count ran on for 150 cycles once the dead zone was narrow

**Seen.** The first cold start of the rebuilt sequencer on a development gain set whose PFD dead zone was
0.2 ns (tt): bands 8, 13 and 14 gave kick counts of 150..154 and the trim map's highest codes; the others 20.

**Cause.** drill_cal counts the cycles of the FLL's first run of pulses after a phase step of about T_ref / 3:
the proportional path's recovery, which grows as N / (K_vco R I_cp). The charge that takes the step out also
lands on C1 and leaves the ring off by about step / (R C1), here about 1 %, 250 ps of drift a cycle. With the
1.5 ns zone the phase entered the zone and the run ended before that drift brought pulses of the other sign;
with a 0.2 ns zone the drift crosses the zone within a cycle, so the integral path's overshoot (pulses of the
other sign) followed with no quiet cycle between, and the count ran on through the overshoot's whole recovery.

**Fix.** The run ends at a quiet cycle or at the first pulse of the other sign (drill_cal, state KMEAS): the
count is the proportional recovery again, 20..22 at the typical corner, and the trim map was fitted again on it
(benches/logic/trim_constants.py).
