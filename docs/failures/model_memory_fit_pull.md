# The sampler's memory fit with no margin at ff_cold

**Seen.** In the CI run at commit 3755403 bench model's fit of the sampler's memory (the aperture run, 15 cycles
at three phases, u_k = (1 - m) v_k + m u_(k-1) on vsam as the pump reads it) left 2.99 mV rms at ff_cold against
its 3.0 mV bound, and 3.38 mV under the planted pump fault, which stopped the bench there (no catch: see
fault_pump_drawn_ring.md). At tt and ss_hot it left 1.5 mV. Run again with a 5 ps time step or reltol 1e-4 the
same deck left 2.99 and 3.03 mV: not the solver's.

**Cause.** Read cycle by cycle (the CI run's aperture waveform at ff_cold), one pair carried it: where vsam - vtrip
first rose past about -190 mV, vsam fell 7 mV over the hold after its read and 13 mV more over the track before
the next transfer, where every other cycle held within 1 mV. The recursion took the last read as the old value
that the next transfer shares with the new sample, so that pull (and the transfer switch's -40 mV step as it
opens) went into the misfit. What pulls vsam there is not traced.

**Fix.** The fit takes the old value where the transfer finds it: vsam - vtrip read 0.1 ns before each sampling
edge (benches/gains.py, BEFORE_SAMPLE_S). On the same CI run's waveforms it leaves 0.8 / 1.2 / 1.9 mV at tt /
ss_hot / ff_cold (1.6 mV under the pump fault) and gives m = 0.359 / 0.319 / 0.388 (0.362 / 0.322 / 0.392
before). The bound stays at 3.0 mV.
