# Bench model ran past its time-out in CI once the window detector was in every ring run

**Seen.** The clean-clone CI run at commit 5c40b0d (8 cores, with a `make pullin` record on a ninth process for
its first 40 minutes): bench model at ff_cold had not finished after its 30 minutes, so hop_time, bandwidth_low,
peaking, jitter and model_assertions had no value there, and the pump fault could catch nothing (bandwidth_low
failed without it too). The run took 80.6 minutes. Its block measurements took 1453 / 1294 / 1607 s at tt /
ss_hot / ff_cold, of which the oscillator stage 657 / 454 / 815 s and the window run 220 / 247 / 268 s.

**Cause.** Commit 4724909 put drill_lockdet (about 70 transistors and ten long kit resistors) into the loads of
every ring run of benches/gains.py (all 16 bands, the check run, each channel-30 ring run of bench loop and of each
bench offset sample), and the wider window (commit cea60bf) doubled the window run's sweep. The ring runs hold
the sampler tracking, with its transfer switch open, so the detector on vsam never loads osc there.

**Fix.** drill_lockdet out of the ring runs' loads (the sampling runs keep it), and the model's time-out 45
minutes with its reason in signoff/drill.toml. A shorter window sweep (from 15 ps before the early edge) was
tried and dropped: vsam's memory made win_hi change twice over the sweep at tt and ss_hot (bench model, commit
95f0fa5).
