# Alignment: re-phasing the divider the long way round lost the PFD's state (drill_seq, drill_ctrl)

**Seen.** Bench logic, the first alignment of the divider's phase into the dead zone: the divided edge was moved
by many VCO periods in one go (a changed modulus held for several cycles, the "long way round"), and the FLL
then read the move as a frequency error and pulled the ring away instead of going quiet.

**Cause.** A 3-state PFD remembers which edge came first across cycles (its +-2 pi range): a phase move of more
than the gap between edges swaps their order for a cycle, and the PFD reads it as a frequency error. A modulus
changed on the same edge on which the divider counts was also read by the divider for one period of the wrong
modulus now and then.

**Fix.** Every move is a sequence of single steps of one VCO period (nsel's lowest bit flipped for one cycle),
or for the other sign one step of 2^k periods and single steps back, with the divided phase observed after each
(ALIGN_OBS cycles); nsel leaves drill_ctrl half a reference cycle after the decision (on the falling edge), so
that each cycle of a changed modulus is read by exactly one period of the divider.
