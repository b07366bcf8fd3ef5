* drill_lpf: passive loop filter of kit resistors and MIM capacitors, with the preset switch to vmid
*
* Ports: vctrl vmid vc_mid vdd vss
*   vctrl   the control voltage (pumps in, oscillator out); carries C2 to vss and the series R then C1
*   vmid    preset level from drill_bias (about vdd/2)
*   vc_mid  active-high preset: 1 ties vctrl (and C1) to vmid (band search, hop preset)
*
* Topology (vctrl node vc1 is the top of C1):
*
*   vctrl ---+---[ R ]--- vc1 ---+
*            |                  |
*           C2                 C1
*            |                  |
*           vss                vss
*
* Impedance seen by the pumps, and its corners (Hz):
*   Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )
*   zero  f_z = 1 / (2 pi R C1)
*   pole  f_p = 1 / (2 pi R C1 C2 / (C1 + C2)) = (C1 + C2) / (2 pi R C1 C2)
* Values: R = 20.0 kohm, C1 = 40.0 pF, C2 = 1.03 pF (the netlist's, typical corner). The first cut
*   (R = 10 kohm, C1 = 40 pF, C2 = 2 pF: zero 399 kHz, pole 8.1 MHz) gave too much loop gain for the
*   pulser's trim range (the design failure note "Loop gain too high for the pulser's trim range"); the
*   pump's g_m went down and R doubled, which puts the zero at 200 kHz, about a tenth of the rows' 2 MHz,
*   so that the peaking stays low at the bottom of the bandwidth range with the sampler's memory (its held
*   value keeps about 0.31..0.43 of the last sample, a pole that the linear model does not hold). C2
*   halved keeps the pole at 7.9 MHz, about 3.5 times the bandwidth, where it costs little phase. In a
*   design sketch of the linear model with that pole added (on the parameter files of bench model at each
*   corner, at the logic's band and trim of every channel 16..30), the peaking with m = 0.31..0.43 is at
*   most 1.08 dB at tt, 1.27 dB at ss_hot and 1.50 dB at ff_cold (bench model itself: 0.94, 0.69 and
*   1.31 dB).
*   The unit bench (benches/unit/drill_lpf_tb.sp, at each corner) measures R, C1, C2 (with the wire and the
*   resistor's ends), f_z and f_p:
*     corner, temp    R (kohm)  C1 (pF)  C2 (pF)  f_z (kHz)  f_p (MHz)
*     tt, 27 C         19.97     39.98    1.038      199       7.87
*     ss_hot, 105 C    23.41     45.41    1.179      150       5.92
*     ff_cold, -40 C   16.82     34.92    0.907      271      10.70
*   With R from the resistor runs below and these C1 (no temperature coefficient), f_z at -40 / 27 / 105 C
*   is 205 / 199 / 191 kHz at tt, 161 / 157 / 150 kHz at ss and 271 / 263 / 252 kHz at ff (computed).
*   R sets the loop gain (the architecture, "Signal flow": omega_c ~ beta R 2 pi K_vco) and, with C1, the
*   zero: R and f_z move the loop's bandwidth and peaking (model.bw_min_mhz, model.bw_max_mhz,
*   model.peaking_db) and so hop_time and jitter.
*
* Sizes, all in the .param block below:
*   R   = res_high_po, w = 0.69 um (one of the kit's fixed widths), length R_L. The kit's model:
*         R = 345.8 ohm um / (w_eff + 0.156 um) (the heads, no temperature coefficient) + 325 ohm/sq x
*         (L + 0.247 um) / w_eff (the body, tc1 = +0.514e-3/K from 30 C), w_eff = w - 0.001 um at tt:
*         R = 409 ohm + 471.7 ohm/um x (L + 0.247 um) at 30 C, the model's tnom (the body 0.15 % less at
*         27 C). L = 41.29 um gives 19.97 kohm at tt, 27 C. For another R:
*         L = (R - 409) / 471.7 - 0.247 (um, R in ohm). ngspice applies res_high_po's temperature
*         coefficient (res_xhigh_po shows none in ngspice though its card gives one; see "Resistors" in the
*         architecture). R (benches/unit/drill_resistors_tb.sp, at each corner's resistor models), at
*         -40 / 27 / 105 C: tt 19.41 / 19.97 / 20.89, ss (res high) 21.75 / 22.38 / 23.41, ff (res low)
*         16.82 / 17.31 / 18.10 kohm. Its poly-to-substrate capacitance (the kit's model: about 1.6 fF at
*         each end) adds to C2 and C1.
*   C1  = C1_M MIM units, C2 = C2_M MIM units; one unit is cap_mim_m3_1 of CU_W x CU_W um,
*         2 fF/um^2 x (CU_W + 0.15)^2 = 0.206 pF for 10 x 10 um, so C1_M = 194 gives 40.0 pF and C2_M = 5
*         gives 1.03 pF (the kit's passive corners: 2.23 fF/um^2 x (CU_W + 0.245)^2, +13.7 %, and
*         1.78 fF/um^2 x (CU_W + 0.055)^2, -11.8 %; no temperature coefficient). MIM: c0 (top plate) on the
*         signal node, c1 (bottom plate) on vss.
*
* Preset switch. Two transmission gates (nfet W = TG_WN, pfet W = TG_WP, L = 0.15 um) close on vc_mid = 1:
* TG1 from vctrl to vmid and TG2 from vc1 to vmid, so that C1 is charged directly and not through R (R C1
* alone is 0.8 us). With TG_WN = 4, TG_WP = 4 the on-resistance is 0.24 / 0.80 / 1.34 kohm at 0.4 / 0.9 /
* 1.4 V (tt; 0.38 / 1.93 / 1.42 kohm at ss_hot, 0.16 / 0.36 / 1.26 kohm at ff_cold; the unit bench at each
* corner), so that R_on (C1 + C2) is 33 ns at 0.9 V at tt (90 ns at ss_hot); the rest of the preset time is
* the slew and settling of vmid's buffer in drill_bias into C1 + C2 (the same runs: within 1 mV of vmid
* 0.67 us after vc_mid rises from 0.4 V and 0.71 us from 1.4 V at tt; 0.96 / 1.10 us at ss_hot, 0.49 /
* 0.45 us at ff_cold). Off (vc_mid = 0) the nfet gates sit at vss and the pfet gates at vdd while vctrl,
* vc1 and vmid stay within 0.4..1.4 V: both channels are held off by at least 0.4 V of gate drive, so the
* leakage left is junction leakage, picoamperes (at most 2.1 pA into vctrl over 0.4..1.4 V at tt, 7.9 pA
* at ss_hot, 2.4 pA at ff_cold).
*
* Devices are written XMname d g s b model w l ad as pd ps m (W, L in um); single-finger junctions
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Cw_* are estimated wire loads (2 fF + 1 fF for each gate on the
* net inside the block), to be replaced by the extracted netlist once the block is drawn.

.subckt drill_lpf vctrl vmid vc_mid vdd vss
* ---- sizes (edit here) ----
.param R_L = 41.29    $ um, res_high_po of w = 0.69 um: R = 19.97 kohm at tt, 27 C
.param CU_W = 10      $ um, side of one MIM unit (0.206 pF)
.param C1_M = 194     $ MIM units in C1: 40.0 pF
.param C2_M = 5       $ MIM units in C2: 1.03 pF
.param TG_WN = 4      $ um, nfet of each preset transmission gate
.param TG_WP = 4      $ um, pfet of each preset transmission gate

* ---- filter ----
XR vctrl vc1 vss sky130_fd_pr__res_high_po w=0.69 l={R_L}
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w={CU_W} l={CU_W} m={C1_M}
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={CU_W} l={CU_W} m={C2_M}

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
Cw_vctrl vctrl vss 2f
Cw_vc1 vc1 vss 2f
.ends drill_lpf
