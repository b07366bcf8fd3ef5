# Sequencer: 64 quiet PFD cycles do not keep the handover inside the sampler's capture range (drill_seq)

Seen in: the control logic closed around the model (benches/rtl_model.py, the hop list of bench model) on
the gains of bench model, ff_cold (`signoff sim signoff/drill.toml model --corner ff_cold`), with the
sequencer as it was (64 quiet cycles before handover, SS_SETTLE = 12). Hop 16 to 30 was handed over 1.753 MHz below
1200 MHz while the sampler's capture range there (the model's capture_range_hz, band 14) is 1.311 MHz: the
model's handover assertion fired, the sampler slipped cycles, two more handovers failed qualification, and
the hop settled only after 14.7 us. The run has 7 model assertions (4 handovers outside the capture range,
3 hops over 5 us). On the tt gains of bench model the worst handover is at half the capture range; on a
ring with the planned lower loop gain (the tt gains with kpd, q0 and the pump's saturation charges x0.15,
R x2, C2 x0.5: a derived test input, not a measurement) the capture range is 1.10..1.35 MHz and the worst
handover at 0.78 of it.

Cause: the quiet count is the only frequency check before handover, and it bounds the error by the dead
zone's width: 2 t_dz / (64 T_ref) = 1.5e-3 at ff_cold (t_dz = 1.18 ns), 1.78 MHz at 1200 MHz; at tt
(t_dz = 1.5 ns) 1.9e-3, 2.3 MHz. The FLL left its slew on the dn edge of the zone with -0.146 % still in
hand; the error carried the divided phase across the zone at 36 ps a cycle, and 64 cycles used 2.3 ns of the
2.37 ns zone without a pulse: the check passed at its own bound, above the capture range. The bound only
holds when the capture range is wider than 2 t_dz N f_ref^2 / 64 for every channel, which fails at the top
channels at ff_cold and everywhere at the planned lower loop gain. A second, smaller effect: the alignment
after handover starts SS_SETTLE = 12 cycles after it, while the sampler's pull-in to a steady phase takes
1..1.5 us at tt and up to 2.8 us at the lower loop gain; an alignment made during the pull-in hands over
again (ss_en rising) in the middle of it, and QUAL sees the phase still moving and fails the handover.

Fix: the handover check in drill_seq (state PRB). The quiet run now starts from a known place next to an
edge E of the zone (just inside it after E's last pulse, or one period off it after an alignment, two after
the extra step), and after FLL_QUIET = 40 quiet cycles the divider's phase is stepped toward E one VCO period
at a time with the FLL pump off: E's pulses at the expected step, and not before, prove that the phase moved
less than one VCO period in the run, so the error is below f_ref / 40 = 1.0 MHz at every channel (the zone
alone would allow 3.6 MHz at 1200 MHz after 40 cycles). Then the divider is walked back into the zone and the
sampler takes over. A phase that is still inside at that step drifts away from E too fast: it is stepped a
period or two across the zone so that the FLL meets the far edge at once, and the FLL goes on. N = 16, whose
divided edge cannot be moved earlier, has no probe and waits FLL_QUIET_16 = 80 quiet cycles (the zone's
bound, 0.96 MHz at t_dz = 1.5 ns). And QUAL, when pulses of one sign only come early in the sampler's pull-in,
sends the divider back to alignment once before it counts the handover as failed. On the same hop list
(bench model's gains, tt, ss_hot, ff_cold) no handover is outside the capture range: the worst handover error
is 0.20 (tt), 0.51 (ss_hot) and 0.53 (ff_cold) of the capture range, and the worst hop at ff_cold settles in
7.2 us instead of 14.7 us. On the lower-gain test ring the worst is 0.63 of its 1.10 MHz capture range.
