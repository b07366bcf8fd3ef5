# Hops of 7 to 9 us when the trim boost ended at the first sample in the window

**Seen.** A design run of the rebuilt acquisition (bench model's hop walk, development gain sets): with the
handover's trim boost ended at the first held sample inside drill_lockdet's window, 19 hops at tt and 7 at
ff_cold took more than 5 us (9.2 us at worst), where ending it at capture (16 samples in a row in the window)
left none over 4.4 us.

**Cause.** The first in-window sample comes while the pull-in is still under way: the phase crosses the window
at speed. Dropping the loop gain then (8 trim codes, about 2.5 times less kpd) left the ring's frequency offset
to a slower loop, which overshot out of the window and sometimes slipped a cycle: the capture failed after its
96-cycle wait and the geared FLL had to run again.

**Fix.** The boost stays until capture is declared (drill_acq, state CAP).
