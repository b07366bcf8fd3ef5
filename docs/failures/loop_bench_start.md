# Loop bench: the lock run started from another frequency than the one measured

**Seen.** Bench loop at tt (schematic), channel 30 at the logic's band 14 and trim 1: the transistor run's
sampling error first grew from -104 ps to -130 ps over nine reference cycles and then crept back, locking
(within 5 ps) only after 1.4 us, while the model, started from the same preset, frequency and first error,
locked in 0.75 us; loop.step_error_pct was 128 %.

**Cause.** Two errors in what the bench called the start's frequency, both in the open-loop check that
measured it:
- the check ran with no reference edge, so the sampler tracked osc all the time; in the loop it tracks half
  a reference cycle and holds the other half, and the ring's load differs between the two (the track/hold
  load step of the first-cut sampler), so the ring's mean frequency in the loop was about 250 ppm above the
  check's;
- the ring started from an operating point with osc held at 0 V, and its frequency was still rising 10..30 ns
  after the start (an open-loop run at the preset: +201 ppm over the first reference cycle, +350 ppm over the
  third, then +275 ppm after 300 ns), while the lock run's first sample came at 5 ns.

**Fix.** The check runs with ss_en = 0 (the pump off) and the reference running, so the sampler samples as
in the loop; it runs four reference cycles from the presets and takes the ring's mean frequency over the
last whole one. A corrected preset continues from that check's state (vctrl and C1 set anew) for two more
cycles. The lock run then continues from the last check's state (every node voltage), with ss_en = 1 from
its first instant: a handover of a running ring, its first sample placed by moving the reference's next edge
(a reference phase step of less than a VCO period). The start's frequency error is printed
(loop.start_freq_error_ppm).
