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

**Fix.** The window widened about 1.65 times (about 33 ps): a trial in a copy of the model with win_hi_v and
win_lo_v times 1.65 passed every bench logic case (false-lock cycles on the abrupt disturbance cases 1..9 each,
latency 3..5 cycles). A single string cannot give it: LO's lower tap would sit below the tails' diode. The block
now has two strings (HI and the bias from the old one, LO a divider of vdd whose top tap sits at vtrip) and the
pairs' degeneration at 160 um instead of 62 um, so that they still have gain at about +-0.35 V. A quick ramp
of the unit bench's part B (design runs) gave thresholds of -335 / +344 mV at tt, -338 / +330 at ss_hot and
about -357 / +362 at ff_cold; the unit bench's figures are in the block's header.
