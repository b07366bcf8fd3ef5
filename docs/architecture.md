# DRILL architecture and block contract

This page fixes what each block of DRILL gives the next: levels, edges, gains, loads. Each block file's header
repeats the part that concerns it, with the equations behind its sizes. Figures marked *target* are design
targets; measured figures are in the datasheet with the run that made them.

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

    beta = SR / (2 pi f_vco) * g_m * tau_pul / T_ref          [A/rad]      (= 2 A g_m tau_pul / T_ref for a sine of amplitude A, sampled differentially)
    L(s) = beta * Z(s) * 2 pi K_vco / s,   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    omega_c ~= beta * R * 2 pi K_vco = SR * g_m * tau_pul * R * K_vco / (T_ref * f_vco)

The filter and the pulser trim are sized from the measured `SR` and `K_vco` of the ring in the loop.

## Frequency-locked helper (acquisition, hop, FLL-only fallback)

`drill_div` (four `drill_tspc23`, N = 16 + nsel, nsel0 the LSB: N = 16 + 8 p3 + 4 p2 + 2 p1 + p0) divides `ck`
to `div_out`. `drill_pfd` (3-state, kit flip-flops, delayed reset) compares `ref_clk` and `div_out` and gives
`up`/`dn` only for phase errors wider than its dead zone (*target* 1.5 ns). `drill_fllcp` (*target* 20 uA)
steers `vctrl` while `fll_en` = 1 and is high impedance when it is 0. The PFD runs with `en` so that the logic can
watch `up`/`dn` after handover.

## Supplies, bias and codes

- `vdd` 1.71..1.89 V, `vss` 0 V, -40..105 C.
- `drill_bias`: `nbias` is the gate of an NMOS current sink, `pbias` the gate of a PMOS current source. The unit
  devices that they bias are nfet_01v8 W/L = 2/2 um (sinks 5 uA, *target*) and pfet_01v8 W/L = 4/2 um
  (sources 5 uA, *target*); a block that mirrors them scales from those units. `vmid` is about vdd/2 (0.9 V at
  1.8 V), the middle of the 0.4..1.4 V control range. `en` = 0 turns the bias off (`nbias` to vss, `pbias` to vdd).
- Codes (`band`, `trim`, `nsel`, enables) are static CMOS levels from the logic (kit inverters or tie cells in
  benches). Active-high enables: `en` (bias, PFD), `ss_en` (pulser and pump), `fll_en` (FLL pump), `clk_en`
  (tile clock gate), `vc_mid` (preset switch).

## Conventions of every block file

- One `.subckt` a file, ports in the order of the block table, kit devices only: `sky130_fd_pr__nfet_01v8`,
  `__nfet_01v8_lvt`, `__pfet_01v8`, `__pfet_01v8_hvt`, `__res_xhigh_po`, `__res_high_po`, `__cap_mim_m3_1`, and
  `sky130_fd_sc_hd__*` cells. No source, switch, controlled source, behavioural or XSPICE element.
- Transistors are written `XMname d g s b model w=W l=L ad=.. as=.. pd=.. ps=.. m=M` (W, L in um). Junctions
  of a single-finger device: `ad = as = 0.29 W`, `pd = ps = 2 (W + 0.29)` (um^2, um). Parallel copies use `m`.
- Estimated wire load until the block is drawn: every net that the block drives (inner nets and outputs)
  carries `Cw_<net> <net> vss <2 + n>f`, with n the number of gates inside the block on that net. These are
  estimates of wiring, not devices; the extracted netlist replaces them once a block is drawn. `drill_core`
  adds 1 fF for each gate that a net between blocks drives in the next block.
- The header comment gives topology, operating point and the reason for every size.
