# Oscillator: a strong n side makes the locking edge too fast for bench model (drill_vco)

Seen in: the redesign of drill_vco for speed, with the n starving devices the stronger side (MSN 18 of MND's
units, 2.25 I_d, against MSP 14 units, 1.75 I_d), bench model at tt and ss_hot, schematic. The ring's falling
edge through vtrip at channel 30 was -7.29 V/ns at tt (the earlier ring: 3.3..3.9 V/ns). At ss_hot the stand-in
edge that the bench builds for its detector runs (a kit nand2 with 5..120 fF) reached at most 5.75 V/ns (at
5 fF) against the ring's 7.35 V/ns: "the ring-like edge reaches the ring's falling slope at no load in 5..35 fF";
at tt the detector's nearest samples fell off the linear stretch about zero ("code 0: the near cycles are not on
the linear stretch"), the aperture being about 2.2 times narrower in time.

Cause: the falling slope at channel 30 is set by the share of the period that the n side takes to discharge a
node, that is by the ratio of the two starving currents; raising the n side for the top band's speed made the
locking edge, at the same frequency, twice as steep.

Fix: the n side the weaker again (MSN 10 units, 1.25 I_d; MSP 22 units, 2.75 I_d): bench model then measures
-4.50 V/ns falling and 6.75 V/ns rising at channel 30 at tt and passes its oscillator, edge and detector stages.
The top band gives up some speed for it: band 15 at 1.4 V, ss -40 C, 1487 MHz against 1762 MHz (bench tuning,
ss_hot, the two netlists).
