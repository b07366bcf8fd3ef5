# Hops still over the row after four patches: the acquisition rebuilt around the sampler

**Seen.** The CI run at commit d36a8d2: hop_time 31.98 / 6.0 / 6.15 us at tt / ss_hot / ff_cold against 5 us,
model_assertions 37 / 4 / 25. The 32 us hop is 29 -> 21 at tt: the preset left band 11 on vmid 65 ppm low, the
channel's stored injection was 0, the seek stepped the divider by N - 1 with the FLL pump on, six dn pulses left
the ring 1.15 MHz low, the probe read only the last 4 of its 8 cycles and pushed the phase across the zone, about
35 more seeks followed until the FLL's 1,024-cycle time-out and a new preset. 23 -> 24 (28.4 us) was the mirror
case. Three more patches in a copy (the seek with the pump off, the probe reading its whole window, a seek every
8 quiet cycles) brought the worst tt hop to 15.8 us with 31 hops still over 5 us: each showed the next case.

**Cause.** The scheme leaned on the PFD for what it can't give. With a dead zone of 1.2..2.0 ns (1.4..2.4 VCO
periods at 1200 MHz) a quiet PFD bounds the frequency error only to 2 t_dz / (n T_ref), 0.43 % after 28 cycles,
where the sampler captured 0.07..0.09 %; so each hop needed a stored divider-phase injection, a seek for the
zone's edge, a probe of the drift against one VCO period and alignment steps, each a heuristic with its own
corner cases. The lock flag read PFD pulses that reach the logic three cycles late, from a divided edge that sat
0.4..1.6 ns inside the zone: a 0.1 % error showed after 16..62 cycles.

**Fix.** The acquisition rebuilt (rtl/drill_acq.sv, drill_cal.sv, drill_lockmon.sv, drill_seq.sv; their headers
give the reasons): a geared FLL (drill_lpf's R at a quarter and drill_fllcp at four times its current during
acquisition, the same kick I R, about four times faster) from wherever vctrl stands, with no preset; a dead zone
narrowed to about 0.2 ns (drill_pfd), so that 12 quiet cycles bound the error to about 0.1 %, inside the
sampler's capture range at the handover's trim boost of 8 codes (0.16 % at least over the channels, the model's
capture_range_hz in bench model's gains); the handover judged by the sampler itself through a window detector on
the held sample (drill_lockdet: 16 samples in a row in the window mean captured, none in 96 cycles mean it
rotates and the FLL takes over again); the lock flag on 32 in-window samples and a div_out count within one
edge over 64 cycles, lost on two samples in a row out of the window. The injection and its calibration search,
the seek, the probe and the alignment steps are gone, and the cold start with them (about 170 us where it was
about 400).

**Result.** See signoff/pending and the datasheet for the figures of the run that made them; in design runs of
bench model's hop walk (210 hops a corner, the model on development gain sets with the earlier blocks' figures
and estimates for the new ones) the worst hop was 3.7 / 4.4 / 4.0 us with no assertion.
