# The lock detector's unit bench took the step's late decision for a threshold

**Seen.** The first runs of benches/unit/drill_lockdet_tb.sp on the wider window (commit e765f55): at ff_cold the
run stopped ("no output edge after strobe 9"), and the first two mismatch seeds at tt gave win_lo at -369.5 and
-367.2 mV where the nominal run gave -338.9 mV. At ss_hot the run stopped with no flip in its last segment.

**Cause.** Each segment's threshold was the first change of the flip-flop's Q after a fixed cycle, in either
sense. With the LO threshold near -0.34 V the held value, which keeps part of its old value, reached it only in
the second cycle after the step out of the window; that cycle's decision came late and Q rose a cycle after the
fixed start, so the step's own decision was taken as win_lo's threshold (a design ramp at ff_cold held -344 and then
-394 mV in those two cycles; the seeds' -369 mV is about their mean). At
ss_hot the held value follows a high level over about ten cycles, so the falling segment ended before win_hi fell.

**Fix.** Each segment takes the first change in its own sense (LO falls, HI rises, HI falls); the step's latency
is taken from the strobe that made the decision, the one before Q's cycle if the decision came after the
flip-flop's edge; the falling segment has 12 cycles more at its end; the ramps are set per side (commit
ae0d319). Every figure in drill_lockdet's header comes from runs after the fix.
