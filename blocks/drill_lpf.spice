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
* First cut from the loop design of the architecture (R = 10 kohm, C1 = 40 pF, C2 = 2 pF):
*   f_z = 398 kHz, f_p = 8.36 MHz, C1/C2 = 20. The unit bench measures R, C1, C2, f_z and f_p.
*
* Sizes, all in the .param block below:
*   R   = res_xhigh_po, w = 1 um, length R_L. R = 2 Rhead + Rs (L - 0.059) / (w - 0.056); Rs = 2 kohm/sq,
*         Rhead about 80 ohm: L = 4.70 um gives 10.0 kohm at the typical corner (about +-15 % at the
*         passive corners). For another R scale R_L: L = 0.944 (R - 160) / 2000 + 0.059 (um, R in ohm).
*   C1  = C1_M MIM units, C2 = C2_M MIM units; one unit is cap_mim_m3_1 of CU_W x CU_W um,
*         2 fF/um^2 x (CU_W + 0.15)^2 = 0.206 pF for 10 x 10 um, so C1_M = 194 gives 40.0 pF and C2_M = 10
*         gives 2.06 pF (about +-11 % at the passive corners). MIM: c0 (top plate) on the signal node, c1
*         (bottom plate) on vss.
*
* Preset switch. Two transmission gates (nfet W = TG_WN, pfet W = TG_WP, L = 0.15 um) close on vc_mid = 1:
* TG1 from vctrl to vmid and TG2 from vc1 to vmid, so that C1 is charged directly and not through R (R C1
* alone is 0.4 us). With TG_WN = 2, TG_WP = 4 the on-resistance at 0.9 V is a few kohm (the bench reports
* it), which puts the switch's share of the preset time below 0.2 us; the rest is the slew and settling of
* vmid's buffer in drill_bias into C1 + C2. Off (vc_mid = 0) the nfet gates sit at vss and the pfet gates
* at vdd while vctrl, vc1 and vmid stay within 0.4..1.4 V: both channels are held off by at least 0.3 V
* of gate drive, so the leakage left is junction leakage, picoamperes (the bench reports the total into
* vctrl over 0.4..1.4 V).
*
* Devices are written XMname d g s b model w l ad as pd ps m (W, L in um); single-finger junctions
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Cw_* are estimated wire loads (2 fF + 1 fF for each gate on the
* net inside the block), to be replaced by the extracted netlist once the block is drawn.

.subckt drill_lpf vctrl vmid vc_mid vdd vss
* ---- sizes (edit here) ----
.param R_L = 4.70     $ um, res_xhigh_po of w = 1 um: R = 10 kohm
.param CU_W = 10      $ um, side of one MIM unit (0.206 pF)
.param C1_M = 194     $ MIM units in C1: 40.0 pF
.param C2_M = 10      $ MIM units in C2: 2.06 pF
.param TG_WN = 4      $ um, nfet of each preset transmission gate
.param TG_WP = 4      $ um, pfet of each preset transmission gate

* ---- filter ----
XR vctrl vc1 vss sky130_fd_pr__res_xhigh_po w=1 l={R_L}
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
