# Loop gain too high for the pulser's trim range (drill_pump, drill_lpf)

Seen in: bench model at tt (`signoff sim signoff/drill.toml model --corner tt`), schematic, with the pump of
g_m = 11.4 uS (DC, tt) and the filter of R = 10.0 kOhm, C1 = 40.0 pF, C2 = 2.07 pF. The logic's trims over
channels 16..30 were codes 1 and 2, near the bottom of the pulser's 0..15, and the closed-loop -3 dB bandwidth
was still 2.86..3.76 MHz against the rows' 1.4..2.8 MHz (bandwidth_low, bandwidth_high). The trim had no room
left below it: at one code the detector-and-pump gain kpd spreads over the corners (the pulse is 1.4 times
as long at ss_hot and 0.7 times at ff_cold, and the sampled slope moves with it), and the trim was to take out
that spread as well as the bands' spread of K_vco.

Cause: kpd ~ g_m tau_pul x (the sampled slope) and the loop's crossover ~ kpd R K_vco (the architecture, "Signal
flow" and "Loop-gain estimate at channel 30"). With the first cut's g_m and R the code that gives 2 MHz lay
below code 0 at most bands. The sampler's held value also keeps about 0.31..0.43 of the last sample (a pole
at z = m, not in the linear model), which costs phase margin: with the first cut's zero at 400 kHz a loop
near 1.4 MHz peaks by more than 2 dB with that pole (design sketch of the linear loop with the pole added).

Fix: the pump's output mirror copies a quarter of the input pair's currents (MP3 one 1/0.5 finger of MP1's
four, MN6 one 0.5/4 finger of each tail's four) and RD went from 42.6 to 89.9 kOhm (res_high_po 0.35 x 89.4
um): g_m = 1.75 uS at tt (DC, benches/unit/drill_pump_tb.sp, tt), 0.154 of before; the steering devices
shrank with the current (MPA, MPB 0.42/0.5; MNA, MNB 0.5/0.3). The filter's R doubled to 20.0 kOhm
(res_high_po 0.69 x 41.29 um) and C2 halved to 1.04 pF, C1 kept (zero 199 kHz, pole 7.87 MHz at tt,
benches/unit/drill_lpf_tb.sp, tt). The trim map was generated again from the new tt parameters
(benches/logic/trim_constants.py; its SystemVerilog writer now negates a negative threshold instead of
writing `10'sd-9`, which did not compile). Bench model, after the new map:

| corner | trims | bw_min .. bw_max (MHz) | peaking (dB) |
|---|---|---|---|
| tt | 4..8 | 1.82 .. 2.24 | 0.94 |
| ff_cold | 4..8 | 1.58 .. 1.85 | 1.31 |
| ss_hot | 4..5 | 2.16 .. 3.53 | 0.69 |

(ss_hot: bench model's oscillator run stops at band 13 with a period of 49 time steps, one short of its 50, with
this pump; 50 with the 1:1 pump. The ss_hot figures are from a design run whose oscillator plan had 54 steps a
period instead of 52, not from bench model.) With the sampler's memory pole added to the linear model (a design
sketch on the same parameter files and trims) the bandwidths are about 10 % higher and the peaking at most
1.08 / 1.27 / 1.50 dB (tt / ss_hot / ff_cold).

Open: at ss_hot the bandwidth is still too high. The trim follows the FLL's kick count, which sees K_vco R
I_cp but not kpd; at one code ss_hot's kpd is 1.55 times tt's (the pulse x1.44, the sampled slope x1.26,
g_m x0.85; drill_params of bench model at both corners), so ss_hot sits 1.5..1.7 times above tt at the same
count. The pump and the filter cannot take that out without giving up the pump's degenerated linear range
(a g_m that falls as fast as the pulse grows); it needs a trim that sees kpd or a pulse whose width does not
spread over the corners.

Also open in the same runs: hop_time (model.hop_us 9.0 / 13.6 / 14.7 us at tt / ss_hot / ff_cold against at most
5 us) and jitter_stretch (model.jitter_ps 11.3 ps at tt and 10.2 ps at ff_cold against the stretch's 10 ps; the
row's 12 ps is met at every corner, 9.0 ps at ss_hot).

Then, with the sampler's memory in every model (sam_memory, measured by bench model) and the sampler's kT/C
taken on its sampling node with the transfer's own share, the jitter estimate at tt with this loop was 13.4 ps
against the row's 12 (bench model, tt: channel 30 at trim 3, 1.83 MHz): at 1200 MHz the ring's own noise,
which the loop takes out only inside its bandwidth, is 12.9 ps of it and the filter's R 3.5 ps. At trim 5
(2.68 MHz) the same budget gives 11.1 ps. So the trim map's target now rises with the band's measuring channel,
1.94 MHz (N / 16)^0.5 (benches/logic/trim_constants.py, TARGET_HZ and TARGET_SLOPE): 2.66 MHz at N = 30. On
the corners' gain sets (tests/cases/params_CORNER.txt, the RTL around the model and the linear model and noise
budget on them): bandwidth 1.85..2.68 / 2.39..4.05 / 1.68..2.16 MHz, peaking 1.10 / 1.04 / 1.51 dB, jitter
11.1 / 9.1 / 9.9 ps (tt / ss_hot / ff_cold). ss_hot's bandwidth stays open, as above.

