# DRILL architecture and block contract

This page fixes what each block of DRILL gives the next: levels, edges, gains, loads. Each block file's header
repeats the part that concerns it, with the equations behind its sizes. Figures marked *target* are design
targets; measured figures are in the datasheet with the run that made them, and those of the loop-gain
estimate and of the PFD's dead zone are below, each with its run (all schematic).

## Signal flow (locked, divider-less)

1. `ref_in` (40 MHz square, 50 ohm source, 0.5 ns edges) enters `drill_refbuf`, a Schmitt inverter and buffer.
   `smp` rises with `ref_in` and is the clean sampling edge; `ref_clk` (same polarity) clocks the logic and the PFD.
2. `drill_sampler` tracks the ring node `osc` on `C_sam` while `smp` is low and holds it from the rising `smp`
   edge for the 12.5 ns that `smp` stays high. Its dummy, switched the other way, keeps one `C_sam` on `osc`
   at all times (Sub-Sampling PLL Techniques, section V, Fig. 11).
3. `drill_pulser` makes one pulse `pul` per reference cycle, inside the hold phase: it rises about 0.5 ns after
   the rising `smp` edge and lasts `tau_pul`, set by `trim0..3` (*target* 0.5 ns + 0.25 ns per code step, so
   0.5..4.25 ns at the typical corner).
4. `drill_pump` is a transconductor gated by `pul`: during the pulse it drives `I = g_m (vsam - vtrip)` into
   `vctrl` (a positive difference sources current), and is high impedance otherwise. With a ring whose
   frequency rises with `vctrl`, this sign locks the sampling edge on the falling crossing of `osc` through
   `vtrip` (on a rising crossing the loop is unstable and walks off it).
5. `drill_lpf`: `vctrl` carries C2 to ground and the series R-C1 branch; `vc_mid` = 1 ties `vctrl` to `vmid`.
6. `drill_vco`: three-stage current-starved ring; `vctrl` sets the starving current through a V-I stage, the
   band bank (`band0..3`, code 0..15, higher code = higher frequency) switches MIM capacitance on the three
   ring nodes. `osc` is one ring node (sampled), `ck` a buffered tap, `vtrip` the ring's crossing level from a
   replica stage biased like the ring.

The loop gain (Sub-Sampling PLL Techniques, section IV, eq. 10 and 13), written with the slew rate `SR` of `osc`
at the locking crossing:

    beta = SR / (2 pi f_vco) * g_m * tau_pul / T_ref          [A/rad]      (a sine of amplitude A has SR / (2 pi f_vco) = A)
    L(s) = beta * Z(s) * 2 pi K_vco / s,   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    omega_c ~= beta * R * 2 pi K_vco = SR * g_m * tau_pul * R * K_vco / (T_ref * f_vco)      (for f_z << f_c << f_p)

The filter and the pulser trim are sized from the measured `SR` and `K_vco` of the ring in the loop.

### Loop-gain estimate at channel 30, from the measured locking edge

The loop locks on the falling crossing of `osc` through `vtrip`, and that is the ring's slow edge: drill_vco's n
starving devices carry 4 I_d and its p starving devices 16 I_d, so every node falls more slowly than it rises.
`SR` is therefore the falling slope, measured open loop with the ring loaded as in the loop; a first estimate took
SR = 10 V/ns, which put omega_c 3.5 times too high at tt. Runs (schematic, one ngspice each, the corner's process,
supply, temperature and passive models): the ring, `benches/unit/drill_vco_tb.sp` at tt, ss_hot and ff_cold (all of
drill_core open loop, ss_en = fll_en = 0, channel 30, the loop bench's band; at ss_hot and ff_cold with band 14 and
band 11); the pulse and the pump at trim 4 (near the logic's trims at channel 30: 3 / 2 / 3 at tt / ss_hot / ff_cold in
bench logic at commit 84fa409),
`benches/unit/drill_pump_tb.sp` at each corner; the filter, `benches/unit/drill_lpf_tb.sp` at each corner. SR is the
mean slope of `v(osc) - v(vtrip)` at the falling crossings while `smp` is low (the phase that ends in the sample),
about 24 of them, at vctrl 10 mV either side of the vctrl of 1200 MHz. With both pumps off, the open-loop runs do not
depend on the pump's gain, the pulser or the filter's R; they load `osc` with drill_sampler as of commit c6f528f (and
vsam with the pump's input pair, whose size did not change when its gain went down), so SR and K_vco are to be
measured again when the sampler changes.

| | tt (1.80 V, 27 C) | ss_hot (1.71 V, 105 C) | ff_cold (1.89 V, -40 C) |
|---|---|---|---|
| band; vctrl of 1200 MHz | 13; 1.010 V | 14; 0.989 V | 11; 1.020 V |
| f_vco (MHz) | 1201.7 | 1199.0 | 1200.4 |
| SR: osc falling through vtrip (V/ns) | 2.86 | 3.92 | 3.38 |
| osc rising through vtrip (V/ns) | 6.79 | 6.33 | 7.03 |
| vtrip (V) | 0.828 | 0.835 | 0.850 |
| K_vco, +-10 mV (MHz/V) | 1081 | 1082 | 1036 |
| tau_pul at trim 4 (ns) | 1.518 | 2.170 | 1.034 |
| g_m, pulsed at trim 4 (DC) (uS) | 1.674 (1.754) | 1.396 (1.495) | 1.982 (2.085) |
| R (kohm) | 19.97 | 23.41 | 16.82 |
| C1, C2 (pF) | 39.98, 1.038 | 45.41, 1.179 | 34.92, 0.907 |
| f_z, f_p | 199 kHz, 7.87 MHz | 150 kHz, 5.92 MHz | 271 kHz, 10.7 MHz |
| beta (A/rad) | 3.85e-8 | 6.30e-8 | 3.68e-8 |
| omega_c ~ beta R 2 pi K_vco (rad/s), / 2 pi | 5.22e6, 0.83 MHz | 1.00e7, 1.60 MHz | 4.02e6, 0.64 MHz |
| \|L(j omega)\| = 1 with the whole Z(s), phase margin | 0.83 MHz, 70 deg | 1.51 MHz, 69 deg | 0.67 MHz, 64 deg |
| bench model (CI run), channel 30: band, trim; K_vco (MHz/V) | 14, 5; 1172 | 15, 5; 1004 | 11, 5; 1269 |
| bench model (CI run), channel 30: -3 dB, peaking | 2.68 MHz, 0.89 dB | 4.05 MHz, 1.04 dB | 2.16 MHz, 1.29 dB |

At tt: beta = 2.86 V/ns / (2 pi 1201.7 MHz) x 1.674 uS x 1.518 ns / 25 ns = 3.85e-8 A/rad and omega_c = 3.85e-8
A/rad x 19.97 kohm x 2 pi x 1081 MHz/V = 5.22e6 rad/s; |L| = 1 and the phase margin are from the linear model's
L(s) P(s) exp(-s d) with the pulse's start d of bench model at the corner. These are estimates: g_m is the pump's
pulsed g_m with held DC inputs, while the loop's own detector-and-pump gain (bench model's kpd, with the sampler
tracking a ring-like edge) is larger, since the held sample moves about 1.7 times as fast as osc between the
cycles near lock at tt (bench model, tt: the detector's note), and bench model's band at channel 30 differs from
the ring bench's; the closed-loop -3 dB point lies above f_c. Bench model's rows are the ones that count.

The pump's g_m (DC, tt) went from 11.4 to 1.75 uS and the filter's R from 10.0 to 20.0 kohm (C2 from 2.07 to 1.04
pF) because the loop gain was too high for the pulser's trim range: with the first cut the logic's trims were codes
1..2 and the bandwidth at tt still 2.86..3.76 MHz (the design failure note "Loop gain too high for the pulser's
trim range"). The trim map, generated again from bench model's tt parameters (benches/logic/trim_constants.py),
aims at 1.94 MHz (N / 16)^0.5, 2.66 MHz at N = 30, where the jitter row is taken. Bench model (the CI run of
`signoff run signoff/drill.toml` at commit cc899a4, schematic; hop_us over a hop between every two channels) gives:

| corner | trims over channels 16..30 | bw_min .. bw_max | peaking | hop_us | jitter_ps (estimate) | capture_mhz |
|---|---|---|---|---|---|---|
| tt | 5..7 | 1.59 .. 2.68 MHz | 1.20 dB | 6.70 | 11.11 | 1.80 |
| ss_hot | 5..6 | 2.81 .. 3.99 MHz | 1.00 dB | 7.93 | 9.17 | 1.60 |
| ff_cold | 5..8 | 1.67 .. 2.15 MHz | 1.52 dB | 5.60 | 10.15 | 1.62 |

(Bench model's oscillator run plans 60 time steps for each group's least period; 52 left band 13 at ss_hot with
49, one short of the 50 that every period must hold.)
At one trim the detector-and-pump gain kpd of ss_hot is 1.55 times that of tt (the pulse x1.44, the sampled slope
x1.26, g_m x0.85; bench model's parameter files at the two corners) and that of ff_cold 0.91 times. The trim
follows the FLL's kick count, which takes out the spread of K_vco R I_cp over the bands and the corners but not
that of kpd: so ss_hot stands 1.5..1.7 times above tt at the same count and its bandwidth is above the row's
2.8 MHz. The per-band trim calibration holds the bands' spread, not yet the corners'.

The loop-gain resistors (the filter's R, the pulser's delay resistors, the pump's RD) are res_high_po, whose
drift ngspice shows (see "Resistors" below), so the runs carry their temperature drift: at tt they bring omega_c
about x0.99 at -40 C and x1.06 at 105 C (R x0.972 / x1.046 and tau_pul at trim 3 x1.004 / x1.051, measured,
`benches/unit/drill_resistors_tb.sp` and `benches/unit/drill_pulser_tb.sp` at tt; g_m's RD part x1.020 / x0.968,
computed, with RD 70 % of 1/g_m). With res_xhigh_po, whose drift ngspice does not show, the card's coefficients
would have given about x1.26 at -40 C and x0.75 at 105 C, in no run.

## Frequency-locked helper (acquisition, hop, FLL-only fallback)

`drill_div` (four `drill_tspc23`, N = 16 + nsel, nsel0 the LSB: N = 16 + 8 p3 + 4 p2 + 2 p1 + p0) divides `ck` to
`div_out`. `drill_pfd` (3-state, kit flip-flops, delayed reset) compares `ref_clk` and `div_out` and gives
`up`/`dn` only for phase errors wider than its dead zone (*target* 0.2 ns); those drive `drill_fllcp` inside
`drill_core`, and the logic gets the same events stretched (`drill_pfd`'s outputs `upl`/`dnl`, `drill_core`'s
ports `up`/`dn`): each pump pulse gives one pulse of 1.46 ns or more (the least over the five runs below), so that
the flip-flops that count them (drill_pulse_catch) are clocked by pulses longer than the kit's least CLK pulse,
and flow/drill_ctrl.sdc declares them clocks of 1.4 ns high time (see "The PFD's dead zone at every corner" for
the stretched pulses' own zone, which lies inside the pump's but at ss -40 C). drill_ctrl retimes `nsel` to the
divider's own output edge: it changes on a rising `div_out` edge, so that each change is read by whole output
periods and the calibration's phase kick runs exactly M periods at the flipped N (drill_ctrl's header).
`drill_fllcp` steers `vctrl` while `fll_en` = 1 and is high impedance when it is 0: 20 uA each way, 80 uA with
`gear` = 1 and 5 uA with `fine` = 1. `gear` also closes `drill_lpf`'s switch across three quarters of R, so that
during acquisition the FLL runs with R / 4 and four times the current: the same kick I R and C2 bump, R (C1 + C2)
about 0.2 us, about four times faster (damping about 0.8 where the normal setting's is about 1.6, K_vco about 1
GHz/V at N = 30).

### Acquisition and lock detection (drill_acq, drill_lockmon)

A quiet run of n reference cycles that begins next to an edge of the dead zone (just after a pulse) bounds the
frequency error to |df / f| < 2 t_dz / (n T_ref): the phase has not crossed the zone. With the zone about 0.2 ns
that is about 0.1 % after 12 cycles, inside the sampler's capture range at the handover's trim (the pulser 8
codes above the band's trim: the model's capture_range_hz is 0.16 % or more over the channels in bench model's
gains). So an acquisition is: the geared FLL from wherever vctrl stands (no preset: the 3-state PFD takes any
start inside the control range) until 12 quiet cycles; then, on one edge, gear and the FLL pump off and the
sampler on with the boosted trim. `drill_lockdet` decides once a reference cycle, at the falling edge of `smp`
(the end of the hold, after the pump's pulse), whether the held sample lies above its window (`win_hi`), below
it (`win_lo`) or in it (neither): about +0.35 / -0.25 V on the held value, about 30 ps of sampling time each
side at 1200 MHz (the late side flattens toward the held value's saturation, so its threshold is lower in volts).
A window of about 20 ps was too narrow: the loop's own tracking of a 200 ppm reference step took the sample
outside it for 8 cycles at ss_hot (docs/failures/lockdet_window_narrow.md). It runs on the core's `en`, not on
`ss_en`: from its own enable it needs 29..67 reference cycles before it decides, so on `ss_en` it would judge no
sample for the first microsecond of every handover (docs/failures/lockdet_handover_startup.md); on `en` its bits
give the sample of the handover's own edge at the first read after it. The
logic reads the two bits at the next rising `ref_clk`, half a cycle after the decision. 16 samples in a row in
the window mean captured (the boost ends); none such within 96 cycles means the phase still rotates, and the
geared FLL takes over again. The lock flag rises with 32 samples in a row in the window and a 64-cycle count of
`div_out` edges within one of 64 (a neighbouring harmonic is two edges or more away); it falls on two samples in
a row out of the window (a frequency error of about 0.12 % at 1200 MHz, 30 ps in one 25 ns cycle, or a slip) or a count off by more than one.
FLL-only mode holds with gear = 0 and fine = 1 (a quarter of the current, so that the narrowest pulse moves a
cycle's mean frequency a quarter as much) and is judged by the count and by PFD pulses in three cycles in a row.

### The PFD's dead zone at every corner

The dead zone is a difference of gate delays, t_dz = t_l + t_cq - t_r (drill_pfd's header: t_l the rising-edge
filter's delay, t_cq the flip-flop's clock to Q, t_r the reset loop from the later edge), so it moves with the
process, the supply and the temperature. Unit bench `benches/unit/drill_pfd_tb.sp` (schematic; ref_clk through a
clkbuf_2, div_out through clkinv_1 and clkinv_2, each from a 50 ohm source with 0.5 ns edges; up and dn into
drill_fllcp with gear = fine = 0 and 1 fF of wire, the stretched upl and dnl into one inv_1 each with 2 fF), one
ngspice, `tools/devsim CORNER benches/unit/drill_pfd_tb.sp` at tt, ss_hot and ff_cold, with `TEMP=-40` at ss_hot
and with `TEMP=105` at ff_cold, the netlist of commit 15fecba (28..36 minutes of one core a run); zone by
bisection to 0.98 ps, the stretched pulses' zone to 0.78 ps, the width's fit over |dt| = 0.4, 0.75, 1.1 and 1.5 ns
(all eight points at every corner):

| corner, temperature | dead zone, up / dn (ns) | stretched pulses' zone, up / dn (ns) | least stretched width (ns) | pulse width against \|dt\|: slope, offset (ns) | t_l, t_r, t_cq (ns) |
|---|---|---|---|---|---|
| tt 1.80 V, 27 C | 0.212 / 0.201 | 0.2098 / 0.1991 | 1.886 | 1.000, 0.072 | 0.621, 0.800, 0.254 |
| ss_hot 1.71 V, 105 C | 0.255 / 0.248 | 0.2541 / 0.2472 | 2.550 | 1.008, 0.083 | 0.842, 1.122, 0.354 |
| ss 1.71 V, -40 C | 0.259 / 0.243 | 0.2602 / 0.2439 | 2.561 | 1.007, 0.083 | 0.845, 1.109, 0.355 |
| ff_cold 1.89 V, -40 C | 0.169 / 0.166 | 0.1661 / 0.1623 | 1.461 | 1.000, 0.060 | 0.474, 0.603, 0.203 |
| ff 1.89 V, 105 C | 0.210 / 0.205 | 0.2019 / 0.1975 | 1.621 | 1.000, 0.093 | 0.520, 0.637, 0.215 |

The zone spans 0.17..0.26 ns: at 1200 MHz, 0.2 to 0.3 VCO periods each side, so that in sub-sampling lock (the
divided edge within half a VCO period of the reference) the FLL still sees the divided edge and is kept off by
`fll_en`, not by the zone. The narrowest pulse that reaches vdd/2 is a runt: the width rises from zero to about
0.1 ns within 20 ps of dt past the zone's edge and then follows the fit's line. No up or dn pulse of the wrong
sign was seen in any run, and with en = 0 neither output rose above 6 uV. The stretched pulses' zone lies 0.8..8
ps inside the pump's at four runs (the pump's pulse there peaks 0.005..0.26 V under vdd/2), so that the logic sees
every pulse that the pump sees; at ss -40 C it lies 1.3 ps (up) and 0.6 ps (dn) past it, where the pump's pulses
up to 64 / 44 ps wide at vdd/2 reach the logic as none (drill_pfd's header; the failure note "The PFD's pulses
clocked the logic's flip-flops below their least pulse width"). The sense gates on up and dn moved the pump's own
zone 1..4 ps later than the design before them (0.210 / 0.200 ns at tt, 0.252 / 0.244 at ss_hot, 0.258 / 0.242 at
ss -40 C, 0.168 / 0.163 at ff_cold, 0.207 / 0.202 at ff 105 C, the same bench at commit 7c0b405). In the loop
(bench model's gains, the PFD between the logic's own loads) the zone was 0.223 / 0.178 ns at tt, 0.277 / 0.216 ns
at ss_hot and 0.176 / 0.147 ns at ff_cold before the stretchers (bench model at commit ae0d319).

## Supplies, bias and codes

- `vdd` 1.71..1.89 V, `vss` 0 V, -40..105 C.
- `drill_bias`: `nbias` is the gate of an NMOS current sink, `pbias` the gate of a PMOS current source. The unit
  devices that they bias are nfet_01v8 W/L = 2/2 um (sinks 5 uA, *target*) and pfet_01v8 W/L = 4/2 um
  (sources 5 uA, *target*); a block that mirrors them scales from those units. `vmid` is about vdd/2 (0.9 V at
  1.8 V), the middle of the 0.4..1.4 V control range. `en` = 0 turns the bias off (`nbias` to vss, `pbias` to vdd).
- Codes (`band`, `trim`, `nsel`, enables) are static CMOS levels from the logic (kit inverters or tie cells in
  benches). Active-high enables: `en` (bias, PFD, window detector), `ss_en` (pulser and pump), `fll_en` (FLL
  pump), `clk_en` (tile clock gate), `vc_mid` (preset switch).

## Conventions of every block file

- One `.subckt` a file, ports in the order of the block table, kit devices only: `sky130_fd_pr__nfet_01v8`,
  `__nfet_01v8_lvt`, `__pfet_01v8`, `__pfet_01v8_hvt`, `__res_high_po`, `__res_xhigh_po` (see "Resistors"), `__cap_mim_m3_1`, and
  `sky130_fd_sc_hd__*` cells. No source, switch, controlled source, behavioural or XSPICE element.
- Transistors are written `XMname d g s b model w=W l=L ad=.. as=.. pd=.. ps=.. m=M` (W, L in um). Junctions
  of a single-finger device: `ad = as = 0.29 W`, `pd = ps = 2 (W + 0.29)` (um^2, um). Parallel copies use `m`.
- Estimated wire load until the block is drawn: every net that the block drives (inner nets and outputs)
  carries `Cw_<net> <net> vss <2 + n>f`, with n the number of gates inside the block on that net. These are
  estimates of wiring, not devices; the extracted netlist replaces them once a block is drawn. `drill_core`
  adds 1 fF for each gate that a net between blocks drives in the next block.
- The header comment gives topology, operating point and the reason for every size.

## Resistors

A resistor that sets a loop gain is `res_high_po` (the kit's fixed widths 0.35, 0.69, 1.41, 2.85, 5.73 um; in the
kit's model R = 345.8 ohm um / (w_eff + 0.156 um) of heads, with no temperature coefficient, plus 325 ohm/sq x
(l + 0.247 um) / w_eff of body, tc1 = +0.514e-3/K from 30 C). ngspice applies its temperature coefficient.
`res_xhigh_po` shows no temperature dependence in ngspice, though its card gives a body tc1 of -2.47e-3/K (about
+18 % at -40 C and -18 % at 105 C against 27 C): it is used only where its value sets no gain, and its file says
what its real drift is. Resistance from `benches/unit/drill_resistors_tb.sp` (each block's geometry; tt, ss_hot and
ff_cold, the corner's resistor models at three temperatures), in kohm at -40 / 27 / 105 C:

| resistor (block, geometry) | what it sets | tt (res typical) | ss (res high) | ff (res low) |
|---|---|---|---|---|
| R (drill_lpf, res_high_po 0.69 x 41.29) | omega_c, the zero | 19.41 / 19.97 / 20.89 | 21.75 / 22.38 / 23.41 | 16.82 / 17.31 / 18.10 |
| RA = RB (drill_pulser, res_high_po 0.69 x 33.83) | tau_pul | 16.00 / 16.46 / 17.21 | 17.93 / 18.44 / 19.29 | 13.87 / 14.26 / 14.92 |
| RD (drill_pump, res_high_po 0.35 x 89.4) | g_m | 87.37 / 89.91 / 94.10 | 96.22 / 99.02 / 103.64 | 77.07 / 79.32 / 83.02 |
| RD (drill_vco, res_high_po 0.69 x 3.5) | K_vco | 2.12 / 2.17 / 2.26 | 2.38 / 2.43 / 2.53 | 1.85 / 1.89 / 1.96 |
| ROFF (drill_vco, res_high_po 0.69 x 26) | band bottoms | 12.42 / 12.77 / 13.35 | 13.91 / 14.31 / 14.96 | 10.76 / 11.07 / 11.57 |
| RS (drill_bias, res_high_po 0.69 x 36) | the bias currents | 16.99 / 17.48 / 18.28 | 19.04 / 19.58 / 20.48 | 14.73 / 15.15 / 15.84 |
| RT = RB (drill_bias, res_xhigh_po 0.69 x 57.1) | vmid's divider (a ratio) | 180.0 at all three | 207.0 at all three | 153.0 at all three |

The first cut's loop-gain resistors were res_xhigh_po of the same values at tt, 27 C (10.0, 16.5 and 42.5 kohm,
flat over temperature in ngspice; the filter's R and RD have been resized since, see "Loop-gain estimate at
channel 30"); the failure note "Loop-gain resistors: a resistor whose drift the simulator
does not show" has the runs.
