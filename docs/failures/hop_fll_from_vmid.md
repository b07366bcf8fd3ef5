# Hops took twice the hop_time row: the FLL's slow tail from vmid

**Seen.** Bench model in the CI runs at commits d600fdf and 90e7b5a: hop_us 9.65 / 9.95 / 8.30 us at tt /
ss_hot / ff_cold against 5 us, over the hop plan of bench logic (both ends of the range and every neighbouring
pair that changes band, each way); one of the model's hop-time assertions fired at ss_hot. The hop 16 -> 30 at
tt, traced in the model: preset 0.4 us, the FLL from vmid 3.3 us, a failed handover check and 2.6 us more of the
FLL crawling at its zone's edge, alignment and quiet runs 1.5 us twice, the sampler's pull-in 1.1..2.4 us.

**Cause.** After a hop the preset puts vctrl on vmid, where the new channel's ring runs up to 8 % off N f_ref.
The FLL takes that out at the pace of its filter's R C1 (0.6..1.1 us over the corners): four to five time
constants before its residual error is inside the handover check's bound; and at the calibrated trim the
sampler's capture range (1.2..1.8 MHz) is narrow, so a residual near the bound fails the check and costs a second
FLL run, and the pull-in after handover is slow.

**Fix.** rtl/drill_seq.sv (its header gives the reasons and numbers): calibration stores for every channel an
injection, the number of VCO periods by which the divider's phase is stepped right after the preset with the FLL
pump on (each period that the FLL takes out moves the ring by about 1 / (R C1)), found bit by bit with the hop's
own sequence; the preset runs with the FLL pump on and lasts 40 cycles, so that the phase at its end is the
channel's own; the pulser trim is raised by 8 codes for 96 cycles from handover and stepped down one code every 8
cycles (capture range 2.1..3.3 MHz, a faster pull-in); the quiet runs before the check are 28 cycles (56 at N =
16), inside the boosted capture range; channel 16 takes the nearest band below it (its divided edge can only be
moved later). Over the same plan: 4.6 / 3.9 / 4.7 us, no assertion. The cold start grows from about 200 to about
400 us (the injection search).

**Still open.** Bench model now hops between every two channels, each way (210 hops a corner), so that hop_us is
the row's "worst hop between any two channels": 6.7 / 7.9 / 5.6 us. The slow hops end on one channel (25 at tt,
from 16 and 23 only; 26 at ss_hot, from most channels, 4.8..7.9 us; 25 at ff_cold). Traced at ss_hot: channel
26's stored injection is 0, and neither 0 nor 1 fits it (band 14 on vmid runs 0.8..2.2 MHz below 1040 MHz; the
trial of 1 landed 3 MHz fast, since the single steps that look for the injection's edge run about three
periods past it while the PFD's pulses reach the logic three cycles late); and the preset's end depends on the
channel before by the sign of its last pulses, so from a faster setting the phase starts at the zone's far
edge, crawls across it, fails the first handover check and takes a second FLL run. The model's hop-time
assertion, which restarted at every nsel change (the injection's and alignment's steps among them), now times
a hop from its first change: it fires 2 / 12 / 3 times. A longer preset (64 cycles) made those hops slower
(8.4 and 10.7 us). Next: a seek that does not overshoot (the FLL pump off while it looks for the edge, or a step
back for each step taken after the pulses were seen), or two injections a channel, one for each sign of the
preset's last pulses.
