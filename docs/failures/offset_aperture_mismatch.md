# Bench offset: one mismatch sample stopped in the aperture run

**Seen.** The CI run at commit d600fdf (bench offset at tt): sample 6 of the row sampling_offset stopped with
"aperture: the cycles' lateness lands off their plan by unequal amounts", so the row had 9 of its 10 values.
Run again (`make offset`, tt, schematic) with the aperture run left out and the near cycles put about the gain
set's zero, the same sample stopped in code_gains: its near cycles landed at -85 and -65 ps, 33 ps off their plan,
where the sample (244 mV) lies past the pump's linear stretch.

**Cause.** The ring-like edge that drives the sampler in these decks is made of kit cells, and each deck has
instances of its own: under mismatch their delay differs from the edge run's, from -33 to +26 ps over the 10
samples at tt. The aperture run planned its phases from the edge run's delay and required its cycles to land
alike (within 5 ps); the detector's cycles land off their plan by the deck's own amount. Neither is a property of
the blocks under test: the offset is read against each cycle's measured lateness.

**Fix.** The offset bench no longer runs the aperture (benches/channel30.py, the sequence that bench loop shares):
a first detector run puts its near cycles about the gain set's zero-charge point (q0 / kpd at the trim) with the
gain set's sampler memory; a second straddles that run's zero, planned by how far the first run's cycles landed,
and must land within 5 ps of its aim. All 10 samples then give a value (tt: -33.5 .. -49.5 ps). The second run
matters: a line through near cycles 17 ps off the zero moved the zero by up to 3.7 ps. Each sample runs in
about 50 s with ten at once on 8 cores, against 75 to 125 s with the aperture run.
