* drill_pump: duty-cycled transconductor (sub-sampling charge pump) of DRILL
*
* Ports: vsam vtrip pul en nbias vctrl vdd vss
*   vsam   held sample from drill_sampler (0.8..1.0 V near lock)
*   vtrip  crossing level of the ring from drill_vco's replica stage (about vdd/2)
*   pul    pulse from drill_pulser; en (= ss_en) enables the output
*   nbias  gate of the nfet_01v8 2/2 unit that sinks 5 uA (drill_bias)
*   vctrl  loop-filter node, 0.4..1.4 V
* Function: while pul = en = 1, I(vctrl) = g_m (vsam - vtrip), positive = sourced into vctrl;
*   otherwise the output is off (only junction and subthreshold leakage).
*
* Topology
*   Input pair M1 (vsam) / M2 (vtrip), nfet_01v8_lvt 2/0.5 (lvt keeps the sources high enough for
*   the tails at a 0.8 V input), each on its own tail (MT1x, MT2x: two nbias units in series,
*   2.5 uA = I0) and joined source to source by RD. Then I1 = I0 + dI with
*   dI = (vsam - vtrip) / (RD + 2/g_m1): linear while |dI| < I0 and saturating smoothly at +-I0
*   as one side cuts off. No DC current flows in RD, so it costs no headroom.
*   MP1 (diode on d1) is mirrored 1:1 by MP3, which sources I1 into vctrl; MN6x (two nbias units in
*   series) sinks I0 from vctrl. I(vctrl) = I1 - I0 = dI, so
*       g_m = 1 / (RD + 2/g_m1),  I_sat = +-I0 = +-2.5 uA.
*   g_m1 ~ 35 uS at 2.5 uA (measured, tt) gives 2/g_m1 ~ 57 kOhm; RD = 43 kOhm (res_xhigh_po 0.35 x 5.8 um) gives
*   g_m ~ 10 uS and a knee at about I0 (RD + 2/g_m1) ~ 0.25 V. RD's tempco (-2.5e-3/K) and its
*   process spread largely cancel at the slow-hot and fast-cold corners. MP2 is a diode on d2 so
*   that M2 sees the drain voltage of M1 (matched pair, offset only from mismatch).
*   The output mirror (MP1:MP3) is the only signal path, one pole (~0.3 ns) after the hold edge:
*   the pulse starts 0.5 ns after it.
* Switching (switched sources, no switch on vctrl): MPS opens the source of MP3 and MNS the source
*   of the lower sink unit. When off, those two small nodes float and the output devices stay
*   saturated with their gates undisturbed, so no switch charge reaches vctrl directly and what
*   does reach it (the floating nodes relaxing by about V_ov) does not depend on vctrl; the P and
*   N nodes give charge of opposite sign and cancel to first order. Always-on copies of the
*   switches (MPSx, MNSx) sit in the sources of MP1, MP2 and the tails so that each mirror sees
*   the same source drop as its output.
*   Gating: gb = nand2(pul, en) drives MPS, g = inv(gb) drives MNS: pul = 0 or en = 0 opens both.
* Output compliance: MN6x needs about 0.2 V, MP3 about 0.1 V from vdd: 0.4..1.4 V is inside.
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net.
.subckt drill_pump vsam vtrip pul en nbias vctrl vdd vss
* input pair and degeneration
XM1 d1 vsam s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 d2 vtrip s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD s1 s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.8
* tails: nbias mirrors at half the unit's current (2/4 against the 2/2 unit: 2.5 uA)
XMT1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode loads, each with a copy of the on steering device (gate vl) so that MP1 and MP3 see
* the same source-drain voltage
XMP1 xq1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 d1 vl xq1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 xq2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 d2 vl xq2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output currents, always on: MP3 sources I1 into xp, MN6 sinks I0 from xn
XMP3 xp d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 xn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering: to vctrl while on (MPA, MNA), to the rails while off (MPB to vss, MNB from vdd)
XMPA vctrl gpa xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB vss gpb xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA vctrl gna xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB vdd gnb xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate levels: vl = vdd - Vsg(MQ2 at I0) for the p steering gates, vh = Vgs(MQ4 at I0) for
* the n steering gates; both decoupled
XMQ1 vl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 vl vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ3 vh vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ4 vh vh vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCQL vss vl sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCQH vss vh sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* gate drivers (g = 1 while the pump drives vctrl): strong towards on, weak towards off,
* so that the steering makes before it breaks
XMDPA1 gpa g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPA2 gpa g vl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDPB1 gpb gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDPB2 gpb gb vl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDNA1 vh g gna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNA2 gna gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNB1 vh gb gnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNB2 gnb g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gating logic
XG1 pul en vss vss vdd vdd gb sky130_fd_sc_hd__nand2_1
XG2 gb vss vss vdd vdd g sky130_fd_sc_hd__inv_1
* estimated wire loads
Cw_d1 d1 vss 4f
Cw_d2 d2 vss 3f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_xq1 xq1 vss 2f
Cw_xq2 xq2 vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f
Cw_vl vl vss 10f
Cw_vh vh vss 3f
Cw_gpa gpa vss 3f
Cw_gpb gpb vss 3f
Cw_gna gna vss 3f
Cw_gnb gnb vss 3f
Cw_gb gb vss 7f
Cw_g g vss 7f
Cw_vctrl vctrl vss 2f
.ends drill_pump
