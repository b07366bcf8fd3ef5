# Calibration: a count over a channel step did not follow the band's gain (drill_seq)

**Seen.** Bench logic's first calibration (the RTL around the real-number model, the typical gains and rings of
the bench's own with K_vco scaled): the sequencer stepped the channel by one and counted the FLL's pulses until
it was quiet again, and took the pulser trim from that count. The count hardly moved when K_vco was scaled by
0.6 or 1.6, so every ring got nearly the same trim, and the sub-sampling bandwidth followed K_vco instead of
being held.

**Cause.** A one-channel step is a frequency step of 40 MHz: the FLL's work on it is set by its pump current
into C1 (the slew of vctrl) and by how long the divided phase takes to come inside the dead zone, neither of
which depends much on K_vco. The count measured the FLL's slew, not the loop gain that the trim must hold.

**Fix.** A kick (drill_seq's header, KICK): with the FLL locked and quiet, the divider's phase is stepped by
about a third of a reference period (nsel's lowest bit flipped for (N + 1) / 3 cycles, the FLL pump off), and
the FLL takes it out again. Each pulse moves the divided edge back by K_vco I_cp R w / f_vco, so the first run
of cycles with a pulse lasts about ln(step / narrowest pulse) / g with g = K_vco I_cp R / (N f_ref): it grows
as N / (K_vco R I_cp), the quantity whose inverse the trim must follow. drill_trim_map maps the count and N to
the trim (constants fitted at the typical corner by benches/logic/trim_constants.py).
