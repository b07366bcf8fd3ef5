* drill_lpf: passive loop filter of kit resistors and MIM capacitors, with the preset switch to vmid and the
* gear switch that takes the series resistance to a quarter during acquisition
*
* Ports: vctrl vmid vc_mid gear vdd vss
*   vctrl   the control voltage (pumps in, oscillator out); carries C2 to vss and the series R then C1
*   vmid    preset level from drill_bias (about vdd/2)
*   vc_mid  active-high preset: 1 ties vctrl (and C1) to vmid (band search, hop preset)
*   gear    active high: 1 shorts the 3R/4 piece of R, so that the series resistance is R/4 + R_on. With
*           drill_fllcp's gear (80 uA instead of 20 uA) the pump's kick I R and the C2 bump stay and the FLL's
*           loop is four times faster. The logic moves gear only between PFD pulses and never while the
*           sub-sampling loop runs.
*
* Topology (vm joins the two pieces of R, vc1 is the top of C1):
*
*   vctrl ---+---[ RA = R/4 ]--- vm ---[ RB = 3R/4 ]---+--- vc1 ---+
*            |                    |                    |           |
*           C2                    +----[ gear TG ]-----+          C1
*            |                                                     |
*           vss                                                   vss
*
* Impedance seen by the pumps, and its corners (Hz), with R = RA + RB (gear = 0) or
* R_g = RA + (RB || R_on) (gear = 1):
*   Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )
*   zero  f_z = 1 / (2 pi R C1)
*   pole  f_p = 1 / (2 pi R C1 C2 / (C1 + C2)) = (C1 + C2) / (2 pi R C1 C2)
* Values: R = 20.0 kohm, C1 = 40.0 pF, C2 = 1.03 pF (the netlist's, typical corner). The first cut
*   (R = 10 kohm, C1 = 40 pF, C2 = 2 pF: zero 399 kHz, pole 8.1 MHz) gave too much loop gain for the
*   pulser's trim range (the design failure note "Loop gain too high for the pulser's trim range"); the
*   pump's g_m went down and R doubled, which puts the zero at 200 kHz, about a tenth of the rows' 2 MHz,
*   so that the peaking stays low at the bottom of the bandwidth range with the sampler's memory (its held
*   value keeps about 0.31..0.43 of the last sample, a pole that the linear model does not hold). C2
*   halved keeps the pole at 7.9 MHz, about 3.5 times the bandwidth, where it costs little phase.
*   R sets the loop gain (the architecture, "Signal flow": omega_c ~ beta R 2 pi K_vco) and, with C1, the
*   zero: R and f_z move the loop's bandwidth and peaking (model.bw_min_mhz, model.bw_max_mhz,
*   model.peaking_db) and so hop_time and jitter.
*   The unit bench (benches/unit/drill_lpf_tb.sp; schematic, one ngspice a corner) measures R, C1, C2 (with
*   the wire, the resistors' ends and the switches' junctions) by a fit at 1 kHz and 10 MHz, with gear = 0 and
*   gear = 1:
*     corner, temp     R (kohm)  C1 (pF)  C2 (pF)  f_z (kHz)  f_p (MHz) | gear: R_g (kohm), R_g/R, f_z, f_p
*     tt, 27 C         19.98     40.10    1.063      199       7.69    | 5.264, 0.263, 754 kHz, 29.9 MHz
*     ss_hot, 105 C    23.39     45.53    1.206      149       5.79    | 6.063, 0.259, 576 kHz, 22.9 MHz
*     ff_cold, -40 C   16.85     35.04    0.930      270      10.43    | 4.495, 0.267, 1010 kHz, 40.1 MHz
*     tt, -40 C        19.44                                           | 5.430, 0.279
*     tt, 105 C        20.88                                           | 5.373, 0.257
*     ss, -40 C        21.77                                           | 7.517, 0.345
*     ff, 105 C        18.11                                           | 4.644, 0.256
*   (The reading at 100 MHz, the former fit's point, gives R 3 % low (19.31 kohm at tt): there the gear
*   switch's junctions on vm carry part of the current around RB. C2 now includes vm's share through RA.)
*
* Sizes, all in the .param block below:
*   RA, RB = res_high_po, w = 0.69 um (one of the kit's fixed widths), lengths RA_L and RB_L. Each piece has its
*         own heads. The kit's model: R = 345.8 ohm um / (w_eff + 0.156 um) (the heads, no temperature
*         coefficient) + 325 ohm/sq x (L + 0.247 um) / w_eff (the body, tc1 = +0.514e-3/K from 30 C),
*         w_eff = w - 0.001 um at tt: R = 409 ohm + 471.7 ohm/um x (L + 0.247 um) at 30 C (the body 0.15 %
*         less at 27 C), so a piece of value R_x needs L = (R_x - 409) / 471.7 - 0.247 (um, R_x in ohm at
*         30 C; 470.97 ohm/um at 27 C). RA_L = 9.485 um gives 4.99 kohm and RB_L = 30.69 um 14.98 kohm at
*         tt, 27 C: 19.97 kohm in all, today's R (the single 41.29 um piece before); the second pair of heads
*         (0.5 kohm) is taken from the bodies, 1.11 um shorter in all. RA / R = 0.2500 at every corner and
*         temperature below. benches/unit/drill_resistors_tb.sp, at each corner's resistor models, RA / RB /
*         R in kohm at -40 / 27 / 105 C:
*           tt          4.862 / 4.993 / 5.208    14.56 / 14.98 / 15.67    19.43 / 19.97 / 20.87
*           ss (high)   5.444 / 5.591 / 5.832    16.32 / 16.78 / 17.55    21.76 / 22.37 / 23.38
*           ff (low)    4.220 / 4.333 / 4.520    12.62 / 12.98 / 13.58    16.84 / 17.32 / 18.10
*         (the single piece gave 19.41 / 19.97 / 20.89 kohm at tt: the heads have no temperature coefficient,
*         so two of them drift 0.06 % less). ngspice applies res_high_po's temperature coefficient
*         (res_xhigh_po shows none in ngspice though its card gives one; see "Resistors" in the architecture).
*         Their poly-to-substrate capacitance (the kit's model: about 1.6 fF at each end) adds to C2, vm and C1.
*   C1  = C1_M MIM units, C2 = C2_M MIM units; one unit is cap_mim_m3_1 of CU_W x CU_W um,
*         2 fF/um^2 x (CU_W + 0.15)^2 = 0.206 pF for 10 x 10 um, so C1_M = 194 gives 40.0 pF and C2_M = 5
*         gives 1.03 pF (the kit's passive corners: 2.23 fF/um^2 x (CU_W + 0.245)^2, +13.7 %, and
*         1.78 fF/um^2 x (CU_W + 0.055)^2, -11.8 %; no temperature coefficient). MIM: c0 (top plate) on the
*         signal node, c1 (bottom plate) on vss.
*
* Gear switch. One transmission gate across RB, from vm to vc1: nfet_01v8_lvt GR_WN = 4 / 0.15 um (gate
* gear_d) and pfet_01v8 GR_WP = 64 / 0.15 um (gate gear_b), its n-well on vc1; a dummy pfet of the same size
* with drain and source on vc1 (well on vc1, gate gear_d). Two kit inverters make the gates (XIG1 inv_2:
* gear -> gear_b, XIG2 inv_2: gear_b -> gear_d), so gear loads one cell input. The switch sits on the C1
* side of R: its charge goes to vc1 (C1, 40 pF); what it puts on vm reaches C2 through RA (the bump below).
* Why these sizes:
*   R_on (gear = 1) must stay well below R/4 (5.0 kohm at tt; under 10 %) over vctrl 0.4..1.4 V. The nfet
*   carries the low end, the pfet the high end; in the middle both are weak (at ss, 1.71 V, each has about
*   0.8 V of gate drive there). The pfet's well on vc1 removes its body effect: in a design sweep of the
*   gate alone (16 / 40 um, ss at -40 C, a run not kept) it took the largest R_on from 5.8 to 1.3 kohm.
*   The nfet is 4 um only: its two junctions to the substrate (on vm and vc1) are the switch's leakage,
*   2.4 pA per um of width each at ss, 105 C (op of the block, a run not kept): a 16 um nfet with a 16 um
*   nfet dummy leaked 163 pA at ss_hot. The pfet's junctions face its own well on vc1 and are at zero bias.
*   The dummy pfet takes back the pfet's channel charge and its gate-to-well charge (which the well on vc1
*   puts on C1): without dummies the lasting step was 1.0..1.5 mV at each edge (16 / 48 um, tt, a run not
*   kept). The nfet has no dummy (its junctions would add leakage): its charge is most of what is left.
*   On-resistance, unit bench (gear = 1, vctrl 0.4 / 0.9 / 1.4 V; largest over 0.4..1.4 V, where, / (R/4)):
*     tt, 27 C         240 / 275 /  74 ohm    355 ohm at 0.75 V, 0.071
*     ss_hot, 105 C    372 / 232 /  79 ohm    437 ohm at 0.6 V, 0.075
*     ff_cold, -40 C   159 / 282 /  69 ohm    282 ohm at 0.875 V, 0.067
*     tt, -40 C        191 / 593 /  79 ohm    612 ohm at 0.925 V, 0.126
*     tt, 105 C        292 / 166 /  71 ohm    309 ohm at 0.525 V, 0.059
*     ss, -40 C        239 / 2379 / 91 ohm    2379 ohm at 0.9 V, 0.437
*     ff, 105 C        233 / 125 /  64 ohm    235 ohm at 0.45 V, 0.052
*   So R_on stays under 10 % of R/4 at the three corners and at 105 C, not at -40 C with the slow or typical
*   process, where both channels near threshold at mid-range leave 0.6 kohm (tt) and 2.4 kohm (ss) at 0.9 V:
*   there the gear's R_g is 0.28 R (tt) and 0.35 R (ss) instead of 0.25 R.
*   Step on vctrl at each edge of gear, filter at rest, 50 fF on vctrl, in mV at vctrl 0.4 / 0.9 / 1.4 V: read
*   5 R C2 after the edge and (lasting) 5 R (C1 + C2) / 4 after it; the bump is the largest excursion between:
*                     rise 5 R C2         rise lasting        fall 5 R C2            fall lasting
*     tt, 27 C        0.17 / 0.12 / 0.09  0.17 / 0.12 / 0.09  -0.17 / -0.10 / -0.04  -0.17 / -0.12 / -0.09
*     ss_hot, 105 C   0.14 / 0.10 / 0.07  0.14 / 0.09 / 0.07  -0.14 / -0.07 / -0.03  -0.14 / -0.10 / -0.08
*     ff_cold, -40 C  0.21 / 0.15 / 0.11  0.21 / 0.15 / 0.11  -0.21 / -0.14 / -0.05  -0.21 / -0.15 / -0.11
*     ff, 105 C       0.22 / 0.17 / 0.12  0.22 / 0.17 / 0.14  -0.22 / -0.15 / -0.06  -0.22 / -0.17 / -0.13
*     bump, rise / fall: tt -4.3 / -4.2 / -2.6, 0.3 / 2.0 / 6.9; ss_hot -3.8 / -3.3 / -2.3, 0.4 / 3.8 / 5.6;
*     ff_cold -5.4 / -6.1 / -3.6, 0.3 / 1.6 / 8.1; ff 105 C -5.9 / -4.8 / -3.5, 0.5 / 2.3 / 7.9
*     (tt at -40 / 105 C and ss at -40 C lie within these: lasting 0.07..0.18 mV, bumps up to 6.8 mV).
*   The lasting step is 0.07..0.22 mV (about 0.1..0.25 MHz at K_vco of about 1.1 GHz/V) and reverses at the
*   other edge; the bump (the part of the charge that enters vm and reaches C2) has spread within 5 R C2.
*   Off (gear = 0) both channels see vm = vc1 at DC: the leakage is that of the junctions (below).
*   The pfet's drain junction to its well (vm to vc1) turns on when vm stands more than about 0.3 V above
*   vc1, i.e. when a pump holds more than about 20 uA through RB for longer than R C2 with gear = 0 (a long
*   FLL up pulse): the pfet alone at ss, 105 C gave 0.06 uA at 0.3 V and 0.6 uA at 0.4 V (at tt 0.14 nA and
*   2.3 nA; a run not kept). The well's diode to the substrate (not in the model) sits on vc1, on C1.
*
* Preset switch. Two transmission gates (nfet W = TG_WN, pfet W = TG_WP, L = 0.15 um) close on vc_mid = 1:
* TG1 from vctrl to vmid and TG2 from vc1 to vmid, so that C1 is charged directly and not through R (R C1
* alone is 0.8 us). With TG_WN = 4, TG_WP = 4 the on-resistance is 0.24 / 0.80 / 1.34 kohm at 0.4 / 0.9 /
* 1.4 V (tt; 0.38 / 1.93 / 1.42 kohm at ss_hot, 0.16 / 0.36 / 1.26 kohm at ff_cold; 0.24 / 5.20 / 1.68 kohm
* at ss, -40 C; the unit bench), so that R_on (C1 + C2) is 33 ns at 0.9 V at tt (90 ns at ss_hot); the rest
* of the preset time is the slew and settling of vmid's buffer in drill_bias into C1 + C2 (the same runs:
* within 1 mV of vmid 0.68 us after vc_mid rises from 0.4 V and 0.71 us from 1.4 V at tt; 0.97 / 1.10 us at
* ss_hot, 0.50 / 0.46 us at ff_cold, 1.06 / 1.58 us at ss, -40 C). Off (vc_mid = 0) the nfet gates sit at vss
* and the pfet gates at vdd while vctrl, vc1 and vmid stay within 0.4..1.4 V: both channels are held off by
* at least 0.4 V of gate drive.
*
* Leakage into vctrl with vc_mid = 0 and gear = 0 (both switches off), over vctrl 0.4..1.4 V, unit bench:
*   largest 4.8 pA at tt, 30.3 pA at ss_hot, 4.6 pA at ff_cold, 30.1 pA at tt 105 C, 30.0 pA at ff 105 C
*   (the preset switch alone: 2.1 / 7.9 / 2.4 pA at tt / ss_hot / ff_cold before the gear switch). At 27 C
*   and below the figure is mostly ngspice's gmin (1e-12 S across each junction: -1.3 pA at 0.4 V, 4.8 pA at
*   1.4 V at tt); at 105 C it is the junctions' own (24 pA at 0.4 V, 30 pA at 1.4 V), mostly the gear nfet's.
*
* Devices are written XMname d g s b model w l ad as pd ps m (W, L in um); single-finger junctions
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Cw_* are estimated wire loads (2 fF + 1 fF for each gate on the
* net inside the block), to be replaced by the extracted netlist once the block is drawn.

.subckt drill_lpf vctrl vmid vc_mid gear vdd vss
* ---- sizes (edit here) ----
.param RA_L = 9.485   $ um, res_high_po of w = 0.69 um: R/4 from vctrl to vm
.param RB_L = 30.69   $ um, res_high_po of w = 0.69 um: 3R/4 from vm to vc1
.param CU_W = 10      $ um, side of one MIM unit (0.206 pF)
.param C1_M = 194     $ MIM units in C1: 40.0 pF
.param C2_M = 5       $ MIM units in C2: 1.03 pF
.param TG_WN = 4      $ um, nfet of each preset transmission gate
.param TG_WP = 4      $ um, pfet of each preset transmission gate
.param GR_WN = 4      $ um, nfet of the gear switch
.param GR_WP = 64     $ um, pfet of the gear switch and of its dummy (their n-well on vc1)

* ---- filter: R = RA + RB ----
XRA vctrl vm vss sky130_fd_pr__res_high_po w=0.69 l={RA_L}
XRB vm vc1 vss sky130_fd_pr__res_high_po w=0.69 l={RB_L}
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w={CU_W} l={CU_W} m={C1_M}
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={CU_W} l={CU_W} m={C2_M}

* ---- gear switch across RB: kit inverter and one transmission gate ----
XIG1 gear vss vss vdd vdd gear_b sky130_fd_sc_hd__inv_2
XIG2 gear_b vss vss vdd vdd gear_d sky130_fd_sc_hd__inv_2
XMGN vm gear_d vc1 vss sky130_fd_pr__nfet_01v8_lvt w={GR_WN} l=0.15 ad={0.29*GR_WN} as={0.29*GR_WN}
+ pd={2*(GR_WN+0.29)} ps={2*(GR_WN+0.29)} m=1
XMGP vm gear_b vc1 vc1 sky130_fd_pr__pfet_01v8 w={GR_WP} l=0.15 ad={0.29*GR_WP} as={0.29*GR_WP}
+ pd={2*(GR_WP+0.29)} ps={2*(GR_WP+0.29)} m=1
* dummy pfet on vc1 (drain and source shorted, its gate on the opposite phase): takes back the pfet's charge
XMDP vc1 gear_d vc1 vc1 sky130_fd_pr__pfet_01v8 w={GR_WP} l=0.15 ad={0.29*GR_WP} as={0.29*GR_WP}
+ pd={2*(GR_WP+0.29)} ps={2*(GR_WP+0.29)} m=1

* ---- preset switch: inverter and two transmission gates ----
XMI1 vc_mid_b vc_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMI2 vc_mid_b vc_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMT1N vctrl vc_mid vmid vss sky130_fd_pr__nfet_01v8_lvt w={TG_WN} l=0.15 ad={0.29*TG_WN} as={0.29*TG_WN}
+ pd={2*(TG_WN+0.29)} ps={2*(TG_WN+0.29)} m=1
XMT1P vctrl vc_mid_b vmid vdd sky130_fd_pr__pfet_01v8 w={TG_WP} l=0.15 ad={0.29*TG_WP} as={0.29*TG_WP}
+ pd={2*(TG_WP+0.29)} ps={2*(TG_WP+0.29)} m=1
XMT2N vc1 vc_mid vmid vss sky130_fd_pr__nfet_01v8_lvt w={TG_WN} l=0.15 ad={0.29*TG_WN} as={0.29*TG_WN}
+ pd={2*(TG_WN+0.29)} ps={2*(TG_WN+0.29)} m=1
XMT2P vc1 vc_mid_b vmid vdd sky130_fd_pr__pfet_01v8 w={TG_WP} l=0.15 ad={0.29*TG_WP} as={0.29*TG_WP}
+ pd={2*(TG_WP+0.29)} ps={2*(TG_WP+0.29)} m=1

* ---- estimated wire loads ----
Cw_vc_mid_b vc_mid_b vss 4f
Cw_gear_b gear_b vss 4f
Cw_gear_d gear_d vss 4f
Cw_vctrl vctrl vss 2f
Cw_vm vm vss 2f
Cw_vc1 vc1 vss 2f
.ends drill_lpf
