# Lock qualification: 128 cycles were too short for a sampler that cannot hold (drill_seq)

**Seen.** Bench logic with a 128-cycle qualification window: a loop that did not hold phase could pass
qualification, the lock flag then standing while its frequency ran off (logic.false_lock_cycles).

**Cause.** A loop that does not hold lets the frequency ramp slowly; the divided phase then crosses the dead zone
without a pulse for as long as the ramp is slow, and a short window does not see it leave.

**Fix.** QUAL_WIN = 256 cycles (6.4 us): with about 7 us from handover to the end of the window, any ramp that
would reach 0.1 % before the phase leaves the zone (a rate below 1e-6 / (4 t_dz), 180 ppm a millisecond at
t_dz = 1.4 ns) cannot have crossed it in the window, and a faster one leaves it inside the window (drill_seq's
header).
