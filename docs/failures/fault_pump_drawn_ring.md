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

**Open.** The memory fit at ff_cold on the extracted ring has no margin; until it has, the fault stays in as a
listed miss (signoff/pending), and no fault that reaches bench model through the sampler, pump or filter is
caught at every corner.
