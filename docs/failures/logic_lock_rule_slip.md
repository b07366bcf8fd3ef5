# Lock detection: "no PFD pulse in a cycle" accepted a slow slip (drill_seq)

**Seen.** Bench logic, an early loss-of-lock rule (loss of lock only when the PFD gave a pulse in every cycle):
a ring about 0.15 % off its channel kept the lock flag, counted by logic.false_lock_cycles.

**Cause.** The PFD's dead zone (1.4..2.0 ns over the corners) is wide against the phase that a small frequency
error moves in a few cycles: a ring 0.1 % off moves the divided edge by only 25 ps a reference cycle, so the
divided phase can cross the whole zone without a pulse for tens of cycles. Quiet cycles alone do not prove that
the loop holds phase on harmonic N.

**Fix.** Qualification (drill_seq's header, QUAL): after handover the divider's phase is first moved into the
middle of the dead zone (ALIGN), then QUAL_WIN cycles must pass with at most QUAL_SLACK cycles with a pulse,
never of both signs, and with exactly QUAL_WIN div_out edges (+-1 for the counting), so that a neighbouring
harmonic or a drift of 0.044 % or more fails it. Locked, a 128-cycle frequency count runs alongside the pulse
watch.
