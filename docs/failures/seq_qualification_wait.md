# A capture that never qualified held the sequencer for good

**Seen.** Bench logic's deadpump run (the typical gain set with the detector-and-pump a thousandth as strong,
against a 0.5 nA leak), on the rebuilt acquisition at commit 4724909: after the hop to channel 16 the handover
held drill_lockdet's window for 16 samples in a row, so drill_acq declared capture, and the loop then drifted
off (to 0.25 % from the channel in 400 us). STATUS never showed fll_only, and the run stopped at its 400 us
limit (two failed checks).

**Cause.** Once drill_acq holds (capture declared), drill_seq waited for drill_lockmon's qualification with no
limit: drill_lockmon's loss of lock acts only while lock stands, and drill_acq's capture time-out only before
capture. A loop that passes through the window slowly enough to be captured and then drifts away was never
judged again.

**Fix.** drill_seq: QUAL_WAIT = 256 cycles (four count windows) from capture to qualification; none within it
counts as a failed sub-sampling lock and starts drill_acq again, so that SS_TRIES of them take the channel to
FLL-only mode (in FLL-only mode it only starts the FLL hold again). The deadpump run then reaches fll_only
after the hop at 197.2 us (from 169.5 us on the start channel) and holds its locks.
