# CI over its time budget: the block measurements run again in every bench that uses them

**Seen.** The clean-clone CI run at commit fafa4bf (8 cores, empty HOME) passed, rc 0, but took 72.9 minutes and
about 380 core-minutes by its run folders' times, where CI's budget is 60 minutes on 8 cores and 200
core-minutes (a two-core machine inside CI's 120-minute limit). Its costs, by run folder: bench loop 44.8 / 46.0 /
52.2 minutes at tt / ss_hot / ff_cold, bench model 24.4 / 23.2 / 25.9, the pump fault's bench model at three
corners 55.1, the logic fault's bench logic 13.2, bench ring 20.3 and its fault 28.9; ten simulators or more on
eight cores at the start.

**Cause.** Every stage of benches/gains.py (every band's curve, the aperture, the detector at all 16 trim codes,
the PFD, the window run: 13..15 minutes a corner) ran in bench loop, in bench model and in the pump fault's bench
model at every corner; bench ring simulated all 16 bands where its row reads band 15; the logic fault reran the
whole of bench logic; and the start put drill.toml on every core with ring.toml beside it.

**Fix, in steps** (run-folder times, tools/run_times.py):
- commit 9fb54a6: bench ring simulates band 15 alone (the row's band; bench tuning runs every band on the same
  extracted ring): 1.8 minutes for its six corner-temperatures, from 20.3; the logic fault is caught by `make
  logic-quick` (bench logic's main and hop runs at the typical gain set: lock_falls_on_write on every channel
  write), 1.7 minutes with its clean run, from 13.2; no more simulators than cores (drill.toml on six, ring.toml
  on two). CI at that commit: rc 0, 69.3 minutes, 286 core-minutes (drill.toml's spec 214.3, its faults 67.0,
  ring.toml 4.7), with two or three more simulators of design runs beside it for its last 43 minutes.
- commit ed53c32: bench loop measures only what it uses (the calibration stages, 3.7..5.1 minutes beside a CI
  run against 13.6..15.3 for every stage in it, for the logic's FLL-only cold start; then the sampler, detector and pump at
  the chosen band and trim), with the same band, trim and figures at every corner; ring.toml on one core beside
  drill.toml on seven. CI at that commit: rc 0, 63.1 minutes (spec 39.0, faults 22.7), 293 core-minutes (bench
  loop 106.1 from 121.5; bench model 70.5 from 58.4, tuning 22.1 from 16.0 and offset 17.6 from 14.7, each run
  longer with seven or eight simulators at once than with six), with one more simulator of a design run beside it
  for about 35 of its minutes.

- commit 781901a: the window run's late sweep to 61 ps past the held value's zero (the same window at every
  corner, 163..202 s against 225..293), drill.toml on six cores beside the ring's on one. CI at that commit
  (nothing else running): rc 0, 51.8 minutes (spec 32.1, faults 18.7), 230 core-minutes (bench loop 85.8, bench
  model 52.7, the pump fault 51.1, tuning 16.3, offset 13.0, logic 3.1, ring.toml 6.2): inside the 60 minutes.

- commit 0844744: bench model measures the detector and pump at the codes that the model samples at (the
  logic's FLL-only choice on the calibration stages: six codes of sixteen at tt), with six settling cycles
  before each pass (docs/failures/detector_pass_settling.md: two left the first codes' kpd up to 1.7 times high),
  and the window run's sweeps narrowed (33 cycles from 39). The sampler's stages took 447 s at tt (a design run
  with three to five other simulators on the machine) against 505 s for every stage of the CI run at commit
  98ad2dd; the whole bench 16.8 minutes at tt, its figures those of the CI run within 1 % (hop 3.975 us,
  bandwidth 1.88..2.99 MHz, jitter 7.18 ps).

- commit c8dc195: the window run (benches/gains.py, drill_lockdet's window): each edge where the settled
  value that drill_lockdet decides on (vsam at its strobe, through the sampler's memory) meets that comparator's
  threshold, bracketed by the cycles' own decisions, so that the cycles need not settle: 20 cycles in two regions
  of 3 ps steps against the sweep's 33 (a second run over the sweep's regions where an edge falls outside). Its
  deck and the sweep's, side by side at tt (design runs on the tree at commit 7c0b405, one ngspice each, the
  machine's load about 9 on 8 cores): 226 s against 356 s (194 against 320 s CPU). The window either side of the
  held value's zero: 29.6 / 36.0 ps at tt, 31.0 / 31.1 at ss_hot, 27.0 / 31.3 at ff_cold, against the sweep's 30.8
  / 36.2, 30.5 / 30.9 and 28.2 / 32.2 in the same trees (bench model, schematic with the ring extracted); the
  sweep's own cycles read this way give 30.1 / 36.0, 29.9 / 30.8 and 27.4 / 32.0: the sweep took its lag off as
  planned 3 ps steps where its early cycles land 2.2 ps apart, 0.65..0.8 ps early, and each way reads an edge to
  about half a step (1.3 ps).
- commit ac0b86f: the PFD's second transient at the shares 0.15..0.45 of ref_clk's delay (15 cycles against 21; the
  pulses cross vdd/2 between the shares 0.25 and 0.35 at every corner): 71 s against 89 s at tt and 57 against 78 s
  at ss_hot (bench model side by side, the machine's load 6 to 9 on 8 cores), the dead zone within 1.1 ps (0.2223 /
  0.1782 against 0.2234 / 0.1781 ns at tt, 0.2781 / 0.2150 against 0.2770 / 0.2157 at ss_hot, where the runs'
  ref_clk delays spread over 4.6..9.2 ps), the reported cold start 157.80 / 145.52 us against 158.02 / 145.20.
  Bench loop's calibration stages carry it too.
- commit 1f640ba: the noise budget's ring runs without drill_lockdet (as the oscillator runs of
  benches/gains.py since the time-out of the CI run at commit 5c40b0d: it hangs on vsam, which the sampler's open
  transfer switch keeps off osc, and on vtrip with two gates): the whole budget 251 s against 473 s at tt and 295
  against 527 s at ss_hot side by side (its ring runs 146 against 348 s and 213 against 434 s), the jitter estimate
  7.17756 ps at tt to every printed digit, 7.54494 against 7.54645 ps at ss_hot (the ISF's means and the ring's
  period the same).
- after commit 1f640ba, the oscillator run's ramps without drill_pump and drill_bias (benches/gains.py, ramp_loads:
  the pump's input pair hangs on vsam, which the sampler's open transfer switch keeps off osc while it tracks, and
  on vtrip with one gate against the replica's 2 pF; its idle output sits on vctrl, which the run drives through 1
  kohm; drill_bias biases only the pump; the check run at channel 30 keeps every load of the loop). The run of
  bands 15 and 14 (bench model's oscillator deck of the tree at commit 7c0b405 and the same deck with ramp_loads,
  one ngspice each): 61 s of CPU against 84 s at tt side by side (85 against 106 s wall; the same 16,146 time
  points, 49,813 against 49,754 Newton iterations), 37 against 61 s at ss_hot one after the other; the two bands'
  curves within 59 ppm at tt and 35 ppm at ss_hot, the falling slope at 1200 MHz within 0.13 %.
- whole runs of bench model on commit 9b1fe53 (the four steps above) against the tree at commit 7c0b405 (`signoff
  sim` of bench model from a copy of signoff/drill.toml whose patience is raised, so that the loaded machine's run
  is not stopped at 45 minutes; schematic with the ring extracted). At ss_hot side by side (one simulator each, the
  machine's load 9..10 on 8 cores): 36.5 minutes against 46.7 (CPU 32.0 against 40.5 minutes), the decks 33.7
  minutes against 43.2: the oscillator run 311 s against 478, the PFD's second transient 77 against 88, the window
  run 286 against 464, the noise budget's ring runs 276 against 498, the unchanged decks alike (detector 609 / 594
  s, aperture 240 / 245). At tt the run on commit 9b1fe53 took 23.2 minutes (23.2 CPU; load 7..10), a run on the
  tree at commit 7c0b405 earlier on this machine 35.4 (30.5 CPU; load about 9, its unchanged detector and
  aperture decks 15..20 % slower) and the CI run at commit 7c0b405 15.8: the oscillator run 194 s against 441,
  the window run 198 against 338, the PFD's second transient 37 against 89, the noise budget's ring runs 156
  against 347. The rows, tt then ss_hot, against the runs at commit 7c0b405: hop_time 4.000 against 3.975 us
  (one reference cycle; commit ac0b86f's runs gave 4.000 too) and 4.475 against 4.475; bandwidth_low 1.8840
  against 1.8818 and 2.2728 against 2.2731 MHz; bandwidth_high 2.9924 against 2.9927 and 3.3103 against 3.3068;
  peaking 1.1595 against 1.1592 and 0.9879 against 0.9855 dB; jitter (estimate) 7.1191 against 7.1776 and 7.5817
  against 7.5465 ps; model_assertions 0 and 0; reset to lock 158.47 against 158.02 and 144.92 against 145.20 us;
  the capture range 1.082 / 2.263 against 1.082 / 2.261 MHz at tt and 0.816 / 1.992 against 0.817 / 1.994 at
  ss_hot. The jitter estimate follows channel 30's loop bandwidth (2.818 against 2.768 MHz at tt, 2.570 against
  2.594 at ss_hot), which follows kpd at its trim code (+1.76 % at code 3 at tt, -0.82 % at code 2 at ss_hot, within
  the detector figures' floor of 1.9 %); the ISF, the ring's period and L(1 MHz) came out the same.
  At ff_cold the run on commit 9b1fe53 took 36.0 minutes (36.0 CPU; load 5..10), a run at commit 7c0b405 earlier
  40.5 (36.1 CPU): hop_time 3.825 against 3.825 us, bandwidth 1.6043..2.2909 against 1.6142..2.2684 MHz, peaking
  1.6698 against 1.6614 dB, jitter 6.7531 against 6.7714 ps, no assertion, reset to lock 167.2 against 168.82 us
  (kpd within -0.97..+0.90 % at the six codes).

- the merged tree (commits 605ba1c to 7fccbc1): the oscillator's check reads the ring from 50 ns after its start
  (docs/failures/gains_check_startup.md; it had stopped bench model and bench loop at ss_hot on the pfet-biased
  ring, and with them the pump fault), bench loop's preset from the settled ring (docs/failures/
  loop_preset_ring_start.md: in the CI run at commit 801bded two checks at ss_hot, -407 / +13 ppm, and in the
  one at commit 7fccbc1 two at tt, -510 / +54 ppm), the PFD's stretched events (drill_pfd's stretchers, one more
  ngspice failure mode: check 0 at ss_hot found no operating point by ngspice's own search, and is run again with
  spice3 gmin stepping, benches/loop.py run_deck), and bench flow in signoff/drill.toml with the gate-level
  check as its last step. Bench flow alone, a design run of its inputs at commit 7fccbc1 (`signoff sim
  signoff/drill.toml flow --corner tt`, two threads, the machine loaded by other runs): 17.8 minutes, 29.7
  CPU-minutes (global route 5.7 with its pin access 3.3, detailed route 19.0 with a pin access of 3.2, the rest
  5.0), over the 15 CPU-minutes asked of it (docs/failures/flow_cpu_time.md).
  Whole CI runs: the two-core run (taskset -c 0,1 on a clean clone, empty HOME) on commit 8ba2127, started with
  three to five design runs pinned to the other six cores, was stopped after about 25 minutes, in its spec
  phase, when a design run of bench loop at ss_hot on the same tree stopped on check 0's operating point; the
  eight-core run on commit 801bded (the search aids on every deck) was stopped after 31 minutes when bench loop
  failed at tt (check 0 read 941 MHz, -21.6 %, with 23 time points rejected; the same deck run again alone read
  1199.39 MHz with none rejected, with the aids and without: not explained); the eight-core run on commit
  7fccbc1 had, 55 minutes in, bench loop done at tt and ss_hot (two checks each, lock runs 1265 / 1378 s), bench
  model at its three corners, tuning and offset, with bench flow and logic running (sign-off starts them after
  bench loop and bench model, so that bench flow's 18 minutes come late on the critical path) and bench loop's
  check 0 at ff_cold running for 40 minutes on a transient operating point
  (docs/failures/loop_check_operating_point.md), when this was written: it can't end inside 60 minutes. No two-core run with bench flow in it has ended, so the two-core
  figure is still to be measured.

- commit 2134f48: the window run's second run covers only the wide region of the edge that the first run did not
  bracket, the other edge staying the first run's (docs/failures/window_first_region_start.md: on the tree at
  commit eec5e1c the first run misses win_hi at tt, whose early region starts the deck): 18 cycles at tt against
  the 33 of both wide regions. The second run's decks side by side at tt (bench model's window_wide decks of the
  two trees, one ngspice each, the machine's load 3..4 on 8 cores): 109 s (108 s CPU) against 186 s (185 s CPU).
  Whole runs of bench model (design runs, `signoff sim` from a copy of signoff/drill.toml whose patience is
  raised; schematic with the ring extracted): at tt on commit 2134f48 33.4 minutes (32.4 CPU) against 32.2 (31.3
  CPU) on the tree at commit eec5e1c started 6 minutes after it, beside it, with the machine's load 10..14 on 8
  cores, which moved the unchanged stages by more than the cut (aperture 213 against 194 s, detector 525 against
  495 s; the window runs 251 + 162 s against 209 + 223 s; a run of the old tree an hour earlier: 203 + 362 s, 33.4
  minutes, 32.9 CPU); started together later with the load at 3..7, 21.5 minutes (21.4 CPU) against 23.0 (22.9
  CPU): calibration 267 against 266 s, the sampler's stages 752 against 838 s (window 148 + 185 s against 150 +
  272). Every printed figure at tt the same to the printed digit (pfd_dz 0.224821 / 0.181449 ns,
  cold start 164.797 us, hop 4.25 us, no assertion, capture 1.06507 / 2.23062 MHz, model gain ratio 1.02107,
  bandwidth 1.57538..2.49803 MHz, peaking 1.28533 dB); of the parameter file only win_lo_v (-0.149867 against
  -0.149937 V) and win_strobe_s (21.555 against 21.916 ns: the latest output change, which the wide run found in
  its late cycles past the first run's region) moved. At ss_hot the first run brackets both edges, so the bench
  runs the same decks: every printed figure and parameter the same (hop 4.55 us, bandwidth 2.31946..3.19294 MHz,
  peaking 0.913065 dB, cold start 141.873 us, capture 0.973319 / 2.07843 MHz, gain ratio 1.03874) and the same
  ISF. Neither tree gave jitter_ps or fom_db at tt or ss_hot: the noise budget's power run (the whole drill_core)
  found no operating point by stepping (singular matrix at xcore.vmid), at tt failing its transient operating
  point after 82 s, at ss_hot still in it after 15 CPU-minutes when it was stopped. Where a run of bench model at
  tt went on the tree at commit eec5e1c (the run an hour earlier, load about 11): calibration 426 s (oscillator
  194, its check 58, the PFD's two transients 50 + 93, the rest 31), the sampler's stages 1153 s (aperture 156,
  detector 421, window 203 + 362), the logic's choice and its 210 hops about 120 s, the noise budget's pilot 35
  s, kicked ring 160 s and .noise 19 s before the power run. The cut is 15 cycles at tt, in the spec phase and in
  the pump fault, and nothing at ss_hot or ff_cold, whose first runs bracketed both edges (bench model at ff_cold
  on commit 2134f48: window 146 s, win_hi -74.3 ps, win_lo -10.4 ps): bench model's aim of 2 minutes less at every
  corner is not met by it.

Trials not kept (design runs on the tree after commit 0844744, each beside other simulators):
- a time-step pacer (a gated sine on a node of its own, so that the detector decks take about 17 ps steps
  where a cycle is busy and up to 100 ps between): 34 % fewer time points, but run beside the unpaced deck under
  the same load only 7 % less time (151 s against 163 s): the steps between the busy windows were cheap ones
  already, and the longer steps need more Newton iterations. Against a run at 5 ps steps everywhere, the
  detector deck at 20 ps (the present one) was within 1.9 % in the charge's slope between the passes, 0.070 fC in
  its mean and 10.8 mV in the held value at tt (2.1 %, 0.064 fC, 7.1 mV at ss_hot): the numerical floor of
  every detector figure. A largest step of 50 ps alone gave 2.7 %; trtol = 1 gave no fewer points.
- bench loop's lock run judged first at half the model's lock time (LOCK_FIRST 0.5): tt stopped 50 ns earlier
  and ss_hot 100 ns, but ff_cold was not settled at its first judgement and ran 12 cycles more, and ss_hot's
  shorter run moved step_error_pct from 22.6 to 25.7 %. The rule that a settled run with a known lock time runs
  on only to that time and its judged cycles (next_stop_ns) was kept, with LOCK_FIRST at 0.8.
- the preset's first guess from the operating point's ring read like the check (the ring with the sampler's
  loads at v30 from its start, over the fourth reference cycle: +1913 / +1385 / -720 ppm at tt / ss_hot /
  ff_cold, where the check of the whole loop reads +1491 / +936 / -735 ppm): the first check then missed by -474 /
  -418 ppm at tt / ss_hot, and ss_hot's second by -353 ppm as the ring went on drifting, so no check was saved.
- bench loop's lock run judged at every reference cycle after its first judgement (before and since, 12 cycles
  at a time), by the same rule, in ngspice's shared library (the vectors read from memory at each stop, with a
  stop clock on a node of its own so that a stop sets no breakpoint). Design runs (`signoff sim` at tt and
  ff_cold, the extracted ring, beside other simulators) on the tree of commit 7c0b405 with and without it: both
  corners were done at their first judgement either way (725.7 / 825.1 ns), with the same time points (44,077
  against 44,076 at tt, 50,655 against 50,654 at ff_cold) and every printed figure equal but power at ff_cold
  (6.07535 against 6.07536 mW), so it saved nothing there; it would save only where a corner is not done at its
  first judgement (up to 12 cycles). Judged at every cycle from the first at which the rule can hold (no first
  judgement from the model's lock time), each corner stopped 2 cycles earlier (675.7 / 775.1 ns, 6.9 / 6.1 %
  fewer time points) but its judged cycles held more of the lock's tail (phase_wander_ps 4.13 against 3.17 at
  ff_cold, step_error_pct 10.8 / 20.3 % against 12.0 / 21.5). Stops on ngspice's `stop when time > t` at every
  cycle moved the sampling errors by up to 0.19 ps against an unstopped run (six stops in 150 ns of the deck at
  tt), the stop clock 0.010 ps.

Trials not kept (design runs on the tree at commit 7c0b405, beside other simulators):
- the noise budget's unkicked pilot folded into its kicked run (the kicks planned on the channel's period from 20
  ns, the period, the settling check and the bias points from the stretch before the first kick;
  model/noise_budget.py on bench model's tt parameter file of the tree at commit 7c0b405, side by side with the
  budget as it stands, the machine's load about 9 on 8 cores): 489 s against 549 s for the whole budget (359
  against 418 s CPU), but the jitter estimate 7.024 ps against 7.178: the kicks land at other phases of the period
  and in another order within each node's group (sp0's kicks at phases 0.03..0.18 read h = 0.54..0.67e12 rad/C as
  the last of their group and 2.7..3.0e12 as its first), where the present plan's kicks moved by a quarter and a
  half of their spacing, in the same order, gave 7.194 and 7.220 ps. The fold moves the estimate 2.1 % where the
  plan's own phases move it 0.6 %; ngspice 45 sets no breakpoint for a source altered during a paused run (a PWL or
  pulse source altered at a stop is stepped over, a test deck), so the kicks can't be placed from the run's own
  first 20 ns in one process.
- the detector's saturating cycles in runs of one phase (the first cycle at each extreme not used, then each
  saturating code once: 32 cycles against 36; bench model's detector stage at tt on the tree at commit 7c0b405, its
  other stages as bench model ran them): the saturating charges moved by -2.0..+9.9 % against the stage as it
  stands (codes 3, 5 and 13 measured: qsat_neg -2.0, +7.5 and +8.5 %, qsat_pos 0, +6.5 and +5.3 %; the codes
  between with them), kpd and q0 not at all (their cycles come first, the same): a saturating cycle's charge
  depends on the code of the cycle before it.
- the oscillator run with one band a transient, each at its own time step (its band's shortest period over
  PLAN_STEPS), against two bands a transient at the faster one's (bench model's oscillator deck at tt with
  ramp_loads, the pilot's periods of the tree at commit 7c0b405, both decks side by side): 249 s against 248 s
  (213 against 214 s CPU). Adjacent bands differ by a few per cent in period (the bank's law: 1/f linear in the
  code), so the slower band of a pair gains little: 70,718 time points against 72,253 (2.1 % fewer), where the
  sixteen starts simulate 1,252 ns against 1,220.

A two-core run of `.ci/run` at commit 98ad2dd (taskset to two cores, so that nproc and sign-off's -j give 2;
for most of it, design runs of this work held up to six simulators on the other six cores, which slowed it):
ring.toml first, 3 minutes; drill.toml's spec phase ended 101 minutes after the start (bench loop 24.2 / 27.4 /
39.2 minutes at tt / ss_hot / ff_cold, bench model 21.4 / 19.5 / 21.1, tuning 20.4, offset 15.3, logic 3.9);
it was stopped in the fault phase at 111 minutes, the pump fault's bench model at three corners (about 50
core-minutes) still to run: a two-core machine does not hold CI inside 120 minutes.

The CI run at commit bd55f1e (this work's cuts; nothing else running): rc 0, 58.2 minutes (spec 36.0, faults
20.8), 253 core-minutes (bench loop 95.5, bench model 55.8, the pump fault 57.7, tuning 16.8, offset 15.3,
logic 3.2, the logic fault 1.5, ring.toml 7.3). The machine ran the same decks about 14 % slower than at commit
98ad2dd (bench loop's lock run at tt: 986 s against 846 s for the same 44,077 time points and 186,398 Newton
iterations; its calibration stages 246 s against 225), which hides bench model's cut in the sum: its sampler
stages took 463 s at tt against 505 s at commit 98ad2dd.

**What is left** (200 core-minutes not met yet, and the 60 minutes on 8 cores held with little to spare): bench
model runs at three corners in the spec and again in the pump fault, about 55 core-minutes each time: the
specification asks for a fault that moves a row of the model, every model row is bench model's own figure (its
limits name model.NAME), and a fault's run simulates its row's bench at every corner of the row. Of a bench
model run (16.8 minutes at tt beside three to five other simulators), the calibration stages take about 4 (every
band's curve 3), the sampler's stages about 7.5 (aperture 1.5, detector 3.2, window 2.6: 84 detector cycles of
25 ns at about 5 s each, the time spent where each cycle is busy), the logic's cold start and 210 hops 1.4 and
the noise budget 3.8 (the ring's kicked run 2.4). Bench loop's lock run takes 14..22 minutes a corner (the
wander row's 20 judged cycles after a lock of 0.13..0.26 us, at 50 steps a VCO period) and its preset checks
4..6 (three to five: the ring drifts for hundreds of ns after a start, so that a check 100 ns into a run misses
by up to 1491 ppm and the next ones follow the drift). With the off plates biased by a pfet the ring holds from
about 75 ns after a start (docs/failures/loop_preset_ring_start.md), and since commit c19dd52 the first preset
comes from the operating point's ring read 80 ns after its start: in the design runs at commit 0ca80c9 the first
check missed by -554 ppm at tt (-3437 at commit a4c27fb) and -260 at ff_cold, the whole loop's own loads
against that ring's, and the second by +55 / -53 ppm, just outside PRESET_TOL, so that each still took three
checks (tt: 337 + 135 + 138 s beside other simulators); the reading of a check moves with the way the run came
to its vctrl (a continued check at an unchanged vctrl reads what the one before it read). A test of the loop deck at twice the time step (check_0
at tt, commit 9fb54a6's deck) took 3206 time points against 6084 but only 20 % less time (more Newton iterations a
step), and a paced detector deck likewise (above): the time goes into the busy parts of each run. Left to try:
a check read where the lock run's samples will fall (one check less would save 94 to 153 s a corner, what a
continued check took), a start that leaves the band bank's bias where the running ring holds it (a check of
three reference cycles), and the curves of the band table's bands alone (below). The window is found from the
held values since commit c8dc195; the saturating charges in runs of one phase were tried and not kept (above).

The band curves that the logic's choice reads. drill_cal's band search counts every band with vctrl held on vmid;
the table, the FLL's acquisitions, the trims' kicks and every hop then run in the table's bands alone: 8..14 at tt,
11..15 at ss_hot, 3..11 at ff_cold (bench model on the tree at commit ac0b86f). On the parameter files of bench
model's run at tt on commit 9b1fe53 (the model, Icarus), with the nine other bands' curves flat at their frequency
at vmid: the FLL-only cold start that bench loop and bench model choose by gave the same table and the same trims,
and all 210 hops of bench model's walk came out the same to the printed digit (hop_us 4.000, no assertion); the band
search's counts moved by one in some bands (vctrl is not exactly on vmid while they count), and with them the
reset-to-lock time, 159.82 us against 158.47. So the choice needs every band's frequency at vmid and the table's
curves; the model's reset-to-lock row reads the others a little. At tt the bands outside the table hold 48 % of the
oscillator run's time points (band 15 and bands 7..0; by the points of the run of one band a transient above, with
the same shares at the other corners' tables, 56 % at ss_hot and 52 % at ff_cold), so a run of every band at vmid
and then the table's curves alone would save about 40 % of the stage; it needs a parameter file with not-measured
curves, which drill_core_model.sv does not read (it checks every band's curve), and it moves the reset-to-lock
figure.

The check run's figure (gains.py, run 4: band 14 at v30 with every load of the loop) moved from -2149 ppm to
-989 ppm at tt between commits 7c0b405 and 9b1fe53 where v30 moved by 2 uV: its frequency is the mean from 5 ns
to the first rise of div_out after 10 ns, which drill_div's start-up state put at 10.7 ns before and at 30.7 ns
now, while the ring, just started, still creeps (-2640 ppm in its first period, -300 ppm by 30 ns); over 5..10
ns the two runs read -2275 and -2277 ppm. Since commit 605ba1c the check reads the ring from 50 ns after its
start (docs/failures/gains_check_startup.md), where it has settled.

**The two-core run at commit 46f004f** (a clean clone with ../shared beside it, empty HOME, `taskset -c 0,1
bash .ci/run` from 12:40 UTC; the machine's other six cores idle but for a minute of the project's tests and the
reading of this run's folders). make test and the layout took 4 minutes and ring.toml another 1 (SIGNOFF PASS,
its fault 99 s); drill.toml then ran with -j 4 (the Makefile's FEW_J), four benches on the two cores, so each ran
at about half its speed and each run folder's span below is about twice its CPU time:
- bench loop: tt 70.5 minutes, ss_hot 64.0 (both with every figure: 1.59 / 1.72 ppm, wander 0.589 / 1.89 ps, 4.62 / 3.99 mW,
  spur -56.1 / -53.8 dBc, step error 14.3 / 22.4 %; three and two checks); ff_cold was stopped by its 75-minute
  time-out in its lock run (its lock.sp 21 CPU-minutes in; its three checks had passed, check 0 by the
  operating point with the PFD's rest state given: -328 ppm). The lock run alone took 39.7 minutes of wall at tt
  (ngspice's elapsed time, lock.log).
- bench tuning: 6.9..10.8 minutes a point, 50.8 for the six.
- bench model: tt 42.6 minutes and then stopped by its 45-minute time-out in the noise budget's kicked run (its
  block measurements, logic, hops and bandwidth done: hop 4.25 us, bandwidth 1.575..2.498 MHz); ss_hot ended
  in 43.1 minutes with every figure, the power run's operating point found by dynamic gmin stepping (jitter
  estimate 6.73 ps, FOM -217.4 dB, hop 4.55 us, bandwidth 2.319..3.193 MHz); ff_cold printed its hop (4.05 us),
  cold start and bandwidth (1.486..2.174 MHz) and was stopped at 45 minutes before its noise budget.
- bench offset: 4.6..6.1 minutes a sample, 54.1 for the ten; bench logic 8.9 minutes (its figures as before);
  bench flow started about 122 minutes into the run and took 12.4 minutes (17.5 CPU-minutes by its own count;
  all seven flow rows met, 4,402 cells, the gate-level check passed). Sign-off's spec check of drill.toml took
  7473 s (124.6 minutes), ERROR for the three stopped runs' rows; its faults followed.
So the spec phase took 124.6 minutes of wall on two cores with three runs cut short, and the pump fault's three
bench model runs (two at a time, each about 43 minutes at that pace) come after it: the run can't end inside
CI's 120 minutes, and the bench time-outs (loop 75, model 45 minutes)
were set for runs at full speed. They are 150 and 90 minutes since commit 34f158a. Against the CI run at commit
7c0b405 (bench loop 22.3 / 25.1 / 28.6 minutes at eight benches on eight cores), bench loop costs about half as
much again: the lock run at tt about 20 CPU-minutes where the whole bench took 22.3, with drill_pfd's stretchers
in drill_core since commit 15fecba (not profiled further).

**The CI run at commit 00f1dd3** (a clean clone on eight cores, empty HOME, nothing else running): rc 0 in 43
minutes (drill.toml's spec check 26.7, its faults 14.8; ring.toml SIGNOFF PASS beside them), 197.8 core-minutes by
its run folders: bench loop 20.3 / 18.0 / 23.3 minutes at tt / ss_hot / ff_cold (each lock run ending at its first
judgement: 736 / 668 / 898 s of ngspice), bench model 14.8 / 12.3 / 15.1 and the pump fault's 14.6 / 12.1 / 14.8,
bench handover (new) 2.3..2.8 a point, 15.4 for its six, tuning 11.0, offset 10.9, flow 6.4 (10.5 CPU-minutes by
its own count), logic 2.7, the logic fault 1.3. The same decks ran faster than in the CI run at commit bd55f1e
(bench model 14.8 against 18.8 minutes at tt); the run before it, at commit d3be187, took 45 minutes and 199.3
core-minutes, its bench loop at tt 29.6 minutes with a lock run of 1289 s that started from a spurious root of its
first check (docs/failures/loop_check_lockdet_false_root.md). Under 200 core-minutes by run folders, but no
two-core run of this tree had been made then (below).

**Landed on two cores (commit 1bbf2ef).** `taskset -c 0,1 bash .ci/run` on a clean clone (../shared beside it, empty
HOME, CI=true, nothing else on those cores; `make loop` on another clone on a third core): rc 0 in 103.3 minutes,
inside CI's 120. ring.toml first (SIGNOFF PASS), then drill.toml with -j 4: its spec check 77.5 minutes (bench loop
41.4 / 35.6 / 48.7 minutes of run folder at tt / ss_hot / ff_cold, four benches on the two cores, bench model
28.8 / 23.9 / 29.4, handover 31.6 for its six points, tuning 24.2, offset 20.7, flow 15.7, logic 5.0), its faults
23.6 (the pump fault's bench model 13.7 / 10.5 / 13.0 at two at a time, the logic fault 2.0), every figure as in the
eight-core run at commit 00f1dd3. With the eight-core run's 197.8 core-minutes this ends ci-budget on the pending
list; the margins are thin (2.2 core-minutes, 16.7 minutes on two cores), and the run-folder times move with the
machine's speed (the run at commit bd55f1e took 253 core-minutes for about the same work).
