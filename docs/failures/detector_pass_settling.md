# The detector run's first codes after a phase jump: kpd too high

**Seen.** Bench model measured the detector and pump at trim codes 3, 4, 5, 11, 12 and 13 alone (the codes that
the model samples at, tt, a design run of `signoff sim signoff/drill.toml model --corner tt` on the tree after
commit 98ad2dd). Each pass of the detector run then starts at code 3 where the full run (codes 0..15) starts at
code 0. kpd at code 3 came out 3.44e-5 C/s against 2.01e-5 in the full run of the CI run at commit 98ad2dd, code
4 2.88e-5 against 2.43e-5, code 5 2.99e-5 against 2.83e-5, while codes 11..13 agreed within 1.5 %. The bandwidth
of channel 30 (trim 3) in the linear model went from 2.80 to 4.41 MHz.

**Cause.** Each pass holds its sampling phase for all of its codes after two settling cycles at that phase. The
settled sample corrects the held value for the sampler's memory m (about 0.455 a cycle), but the pump's charge
settles more slowly after a phase jump: kpd over the pulse width, which is about constant over the codes, came
out 1.65, 1.16, 1.04 and 1.00 times its mean from code 4 on at codes 0..3 of the full run (the 3rd..6th cycles at
the phase), and 1.72, 1.17 and 1.05 times it at the subset run's first three codes. The full run's codes 0..2
carried the same error, unseen, since the logic uses them at no corner but ss_hot (trim 2 at channel 30).

**Fix.** Six settling cycles before each pass (gains.DET_LEAD), so that a pass's first code is the seventh cycle
at its phase. The subset run then gave 1.99, 2.45, 2.83, 5.29, 5.78, 6.23e-5 C/s against 2.01, 2.43, 2.83, 5.33,
5.79, 6.18e-5 in the full run (within 1.1 %), q0 within 2 %, the saturating charges within 0.5 %, the window
within 0.2 mV, and the bench's figures at tt: hop 3.975 us (4.0 in CI), bandwidth 1.88..2.99 MHz (1.87..2.97),
peaking 1.16 dB (1.16).

**Still open.** The same first-cycles effect is in every one-code detector run of benches/channel30.py, which
keeps its two settling cycles (its used cycle is the third at its phase): bench loop's kpd at its trim (3.67e-5
C/s at trim 3, tt, CI run at commit 98ad2dd, against 2.01e-5 settled) and each sample of bench offset. The
zero of the charge moves with it: at code 3 the unsettled cycle put it at q0 / kpd = -45.2 ps, the settled one
at -49.9 ps (-49.7 in the full run); code 4 (the fourth cycle at its phase) -47.8 against -49.8, code 5 (the
fifth) -48.8 against -49.4. Bench offset's samples are therefore about 4.7 ps less negative than the settled
zero (nominal, tt), and bench loop's model (the step response against the transistors, row model_agreement, and
the plan of the lock run) runs on a detector gain about 1.8 times the settled one at tt. Six settling cycles in
those runs would cost about 40 s a detector run (two in each of bench offset's ten samples). Design runs with
them (channel30's detector runs at gains.DET_LEAD, on the tree at commit 7eae1d1):
- bench offset at tt: the ten samples' zeros moved by -7.1..+3.4 ps (eight of them by -3.5..-7.1), mean -46.6 ps,
  sigma 6.11 ps, mean - 3 sigma -64.9 ps (against -54.3 with two settling cycles, and -50 the bar).
- bench loop at tt: kpd 2.369e-5 C/s at trim 3 (3.668e-5 with two), q0 -1.166 fC (zero -49.2 ps against -44.8),
  the model's lock time 0.275 us (0.250), the transistors' lock 0.131 us, step_error_pct 9.2 % (12.0 with two),
  wander 1.42 ps, frequency error 5.3 ppm, spur -53.9 dBc.
- bench loop at ss_hot: kpd 1.94e-5 C/s at trim 2 (2.805e-5 with two), the model's lock time 0.475 us (0.325),
  the lock run settled at 900.6 ns (775.6 with two), and then the bench failed: the run started only -30.6 ps
  from its own lock point, under MIN_STEP (0.04 of a period): the model's lock point, from which the start is
  planned 41.7 ps away, lay about 11 ps from the transistors'. With settled cycles bench loop needs its start
  planned from something other than the model's lock point (or the model's lock point brought onto the
  transistors').
- bench loop at ff_cold: kpd 1.81e-5 C/s at trim 3 (3.649e-5 with two), the model's lock time 0.750 us (0.375);
  the lock run was not settled at 1.125 us nor at 1.450 us (its judged cycles' halves 3.12 and 1.77 ps apart,
  the lock time moving from 0.206 to 0.731 us: a slow drift of the lock point) and was stopped there.
