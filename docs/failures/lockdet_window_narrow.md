# The lock detector's window was narrower than the loop's own tracking

**Seen.** Bench logic on the gain sets of commit 8313eaa with drill_lockdet's first netlist (one reference
string, V_w 203.8 / 212.5 / 215.8 mV, a window of 21.3 / 24.4 / 19.4 ps at tt / ss_hot / ff_cold, unit bench
benches/unit/drill_lockdet_tb.sp): the ss_hot_main and ff_cold_main runs failed their hold_locked check on the
200 ppm reference step. The loop tracks that step with a phase excursion of about 18 ps; at ss_hot the held
value went from +24 mV to 0.125 V against win_hi's 0.109 V, 8 cycles outside the window, and lock fell as
drill_lockmon's rule asks (two consecutive samples outside).

**Cause.** A window of "the sampled slope times about 20 ps" leaves almost nothing between the loop's
excursion on a legitimate disturbance and a slip. Counting more consecutive cycles before loss of lock would
need 9 or more, which would let a real slip stand for 9 cycles, against the two that the lock flag is for.

**Fix.** The window widened on the side that the step pushes: a trial in a copy of the model with win_hi_v and
win_lo_v times 1.65 passed every bench logic case (false-lock cycles on the abrupt disturbance cases 1..9 each,
latency 3..5 cycles). A single string cannot give it: the taps would leave the tails' diode no room. The block
now has two strings (HI and the bias from the old one, LO a divider of vdd whose top tap sits at vtrip) and the
pairs' degeneration at 160 um instead of 62 um.

**Then.** The first cut of the two strings set both thresholds about 1.65 times wider in volts (-339 / +347 mV
at tt, unit bench): bench model's window run found the LO side 67 ps after the held value's zero at tt and out
of its reach (85 ps) at ss_hot and ff_cold, since the held value flattens toward its saturation (about -0.45 V
at tt) on the late side; its noise-budget supply run also printed a resistor-model range error during gmin
stepping at tt. LO came back to about -0.25 V (RML 119 um, R3B 300 um): unit bench -244.9 / -254.7 / -241.7 mV
and +347.2 / +328.3 / +363.3 mV at tt / ss_hot / ff_cold; bench model's window run (commit ae0d319) 30.9 / 36.2,
30.6 / 31.2 and 28.1 / 32.1 ps either side of the held value's zero, +155 / -145, +178 / -135 and +152 / -162 mV
in the model's sample, and the supply run without the error.
