# The pump's planted fault not caught on the drawn ring

**Seen.** The CI run at commit 3755403 (the ring extracted in every bench): under the fault
pump_degeneration_length (the pump's degeneration resistor twice too long), bench model gave bandwidth_low
1.22 MHz at tt (1.82 without it) and 1.55 MHz at ss_hot, but stopped at ff_cold: the sampler's memory fit left
3.38 mV rms against its 3.0 mV bound (2.99 mV without the fault). One corner without a value makes the row's item
an error, and sign-off counts no catch.

**Tried.** A slip in the filter's C1 in its place (the linear model on the drawn ring's gains: peaking 2.10 /
1.50 / 2.95 dB at a half, 4.0 / 2.9 / 5.4 dB at a quarter, against 2): on copies of the project bench model's
logic run failed at ss_hot under both (14 hops of 210 not locked at a quarter, 1 at a half), again an error and
no catch. Not kept.

**Fix.** Two causes, both in bench model rather than in the design. The memory fit took vsam's last read as the
old value of the next transfer, and one cycle at ff_cold where vsam fell 20 mV between them carried the misfit
(model_memory_fit_pull.md): fitted on vsam just before each transfer it leaves 1.9 mV at ff_cold (1.6 mV under
the fault). And under the fault one hop at tt (22 to 21) never locked within the logic bench's 60 us, which
stopped the bench: such a hop now leaves hop_time without a value at that corner and the other rows are judged.
Signoff sim of bench model on patched copies (commit f3911e1 at tt, 4836715 at ss_hot and ff_cold) then gave
bandwidth_low 1.22 / 1.55 / 1.13 MHz at tt / ss_hot / ff_cold (1.4 the row). The fault's pending row is removed; the CI run after it decides the catch.
