* drill_pump: duty-cycled transconductor (sub-sampling charge pump) of DRILL
*
* Ports: vsam vtrip pul en nbias vctrl vdd vss
*   vsam   held sample from drill_sampler (0.8..1.0 V near lock)
*   vtrip  crossing level of the ring from drill_vco's replica stage (about vdd/2)
*   pul    pulse from drill_pulser; en (= ss_en) enables the output
*   nbias  gate of the nfet_01v8 2/2 unit that sinks 5 uA (drill_bias)
*   vctrl  loop-filter node, 0.4..1.4 V
* Function: while pul = en = 1, I(vctrl) = g_m (vsam - vtrip), positive = sourced into vctrl;
*   otherwise both output currents are steered to the rails and vctrl sees only leakage.
*   en = 0 does not turn the pump's currents off (nbias does, through drill_bias).
*
* Every figure below is from the schematic with the estimated wire loads at the end of this file.
* Operating points: op runs of the pump alone, zero input, pul = en = 1, vctrl 0.9 V (run folder
* build/dev/pump/op); RD: op of the resistor alone (build/dev/pump/rd); all the rest: the unit bench
* benches/unit/drill_pump_tb.sp (build/dev/pump/b1-tt, b1-ss_hot, b1-ff_cold, and b1-ss_m40 = ss 1.71 V
* at -40 C, b1-ff_105 = ff 1.89 V at 105 C). Triples read tt / ss_hot / ff_cold.
*
* Topology
*   Input pair M1 (vsam) / M2 (vtrip), nfet_01v8_lvt 2/0.5, each on its own tail MT1 / MT2 (nfet_01v8 2/4
*   on nbias) and joined source to source by RD. The tails are current sources, so M1 carries
*   I1 = I0 + dI and M2 I0 - dI with
*       dI = (vsam - vtrip) / (2/g_m1 + n RD),   n = 1 + g_mb1/g_m1,
*   n because the sources move with the input while the bulk stays at vss. No DC current flows in RD,
*   so it costs no headroom. dI is linear while |dI| < I0 and saturates at +-I0 as one side cuts off.
*   MP1 (pfet_01v8 4/0.5, gate d1, drain on d1 through MR1) is mirrored 1:1 by MP3, which sources I1 into
*   xp; MN6 (nfet_01v8 2/4 on nbias, the tails' device) sinks I0 from xn. While the pump is on, MPA passes
*   xp to vctrl and MNA takes xn from vctrl, so I(vctrl) = I1 - I0 = dI:
*       g_m = 1 / (2/g_m1 + n RD),   I_sat = +-I0.
*   MP2/MR2 load d2 as MP1/MR1 load d1, so M1 and M2 see the same drain voltage (d1 = d2 = 0.763 V, tt).
*
* Sizes and operating point
*   I0: MT1, MT2, MN6 are the 2/2 nbias unit with L doubled: 2.71 / 2.59 / 2.84 uA (the 2/4 device
*     carries a little more than half of the unit's 5 uA).
*   g_m: g_m1 = 50.8 / 41.9 / 61.1 uS and n = 1.15 (op); RD (res_xhigh_po 0.35 x 5.8 um) = 42.6 / 48.9 /
*     36.2 kOhm. 2/g_m1 = 39 / 48 / 33 kOhm and n RD = 49 / 56 / 42 kOhm give g_m = 11.3 / 9.6 / 13.5 uS;
*     the bench measures 11.4 / 9.9 / 13.5 uS (slope over +-20 mV, vctrl 0.9 V; within 3 %).
*     RD carries the larger share so that g_m spreads less than g_m1. RD does not move with temperature
*     in these runs (48.9 kOhm at ss both at -40 and at 105 C, 36.2 kOhm at ff both at -40 and at
*     105 C), so its process spread adds to that of g_m1 (both low at ss_hot, both high at ff_cold);
*     the swapped-temperature corners give 11.4 uS (ss -40 C, ff 105 C), inside the three corners.
*   I_sat and knee: +2.80 / +2.64 / +2.95 uA and -2.69 / -2.57 / -2.82 uA at +-0.4 V (vctrl 0.9 V); the
*     knee I0 / g_m is 0.24 / 0.26 / 0.21 V, and lin15 (I at +-0.15 V over g_m 0.15 V) is 0.93..1.02 in
*     every run. The smallest |I_sat| of the bench is 2.42 uA (ss_hot, vctrl 1.4 V: MP3 at 2 I0 near the
*     top of the range) and 2.33 uA at ss -40 C (vtrip 1.0 V, so vsam 1.4 V: M1 leaves saturation).
*   M1/M2 lvt 2/0.5: V_gs = 0.61 V at I0 (tt), so the tails keep V_ds = 0.29 / 0.30 / 0.28 V (vdsat 0.20
*     / 0.24 / 0.16 V) at a 0.9 V input; C_gg(M1) = 4.5 fF on vsam (op). At vtrip = 0.8 V the tails are at
*     the edge of saturation and give less than MN6: the DC offset there is +7.4 / +13.0 / +4.1 mV
*     (+16.0 mV at ss -40 C), against -0.5 / +0.6 / -0.9 mV at 0.9 V and -2.9 / -3.2 / -2.8 mV at 1.0 V.
*   MP1/MP2/MP3 pfet_01v8 4/0.5: V_sg = 1.04 V at I0, vdsat 0.11 V (tt); MP3's V_sd = vdd - xp = 0.27 /
*     0.30 / 0.25 V. MR1/MR2 (pfet_01v8 1/0.3, gate vl) copy the conducting steering device into MP1's and
*     MP2's drains, so that MP1 and MP3 see the same V_sd (xq1 = 1.526 V, xp = 1.529 V, tt).
*   Signal path: the mirror node d1 carries the gates of MP1 and MP3 (C_gg 9.5 fF each) and is driven by
*     g_m(MP1) = 38 uS (tt).
*     After a 50 mV step on vsam (20 ps edge, pul = en = 1, build/dev/pump/step) I(vctrl) reaches 63 %
*     in 0.51 / 0.57 / 0.44 ns and 90 % in 0.73 / 0.80 / 0.65 ns; pul starts 0.65 ns after smp (tt).
*   Steering pairs: MPA/MPB pfet_01v8 1/0.3 and MNA/MNB nfet_01v8_lvt 2/0.3, short so that their gate and
*     channel charge is small; each pair has one size and one on-gate level, so that xp and xn sit at
*     nearly the same level whether the current goes to vctrl or to the rail:
*       xp = vl + V_sg(MPA) = 1.53 / 1.41 / 1.64 V (off: 1.52 V tt),
*       xn = vh - V_gs(MNA) = 0.28 / 0.31 / 0.25 V (off: 0.29 V tt).
*     lvt on the N pair keeps V_gs(MNA) at 0.61 V, so that xn stays above MN6's vdsat (0.20 / 0.24 /
*     0.16 V) with vh below 0.9 V.
*   Gate levels: vl = vdd - V_sg(MQ2), MQ2 a pfet_01v8 0.84/1 diode on the 4.9 uA of MQ1 (the 2/2 unit):
*     0.46 / 0.43 / 0.50 V. vh = V_gs(MQ4): MQ3 (0.84/1, gate vl) copies 4.8 uA into the diode MQ4
*     (nfet_01v8 1.5/4): 0.89 / 0.91 / 0.87 V. CQL, CQH (cap_mim_m3_1 17.2 x 17.2 um, about 600 fF) hold
*     them against the charge that the drivers draw at each edge. The diodes recover in about
*     600 fF / 25 uS = 25 ns, one reference period, so in pulsed operation they do not sit at their DC
*     values: at tt code 0 (build/dev/pump/diag/f-tt) vl moves between 0.470 and 0.489 V and vh between
*     0.824 and 0.854 V, and xn is 0.26 V between pulses and 0.20..0.23 V during one (MN6's vdsat 0.20 V).
*
* Steering (no switch in series with an output current; both always flow)
*   On:  gpa = vl, gpb high, gna = vh, gnb = 0: MP3's current goes to vctrl through MPA, MN6's comes
*        from vctrl through MNA.
*   Off: gpa = vdd, gpb = vl, gna = 0, gnb = vh: MPB takes MP3's current to vss, MNB feeds MN6 from vdd.
*   gb = nand2_1(pul, en), g = inv_2(gb); all drivers have L = 0.15 um:
*     gpa  MDPA2 (nfet 2) to vl while g = 1; MDPA1 (pfet 1) to vdd while g = 0.
*     gpb  MDPB1 (nfet 0.5, drain vdd) pulls it up while g = 1, to 1.39 V static (MPB off, 6 fA at tt);
*          MDPB2 (nfet 0.5) to vl while gb = 1.
*     gna  MDNA1 (nfet 2) passes vh while g = 1; MDNA2 (nfet 1) to vss while gb = 1.
*     gnb  MDNB1 (nfet 1) passes vh while gb = 1; MDNB2 (nfet 1) to vss while g = 1.
*   Both pairs start on the rising edge of g, each through an nfet that pulls the dump device's gate
*   away from its on-level (MDPB1, MDNB2), and both stop when gb rises and g falls one gate later; in
*   that gate delay the pull devices of gpb, gna and gnb overlap, which is where vl and vh lose most of
*   their charge. The N pair conducts only while gna is within about 50 mV of vh; MDNA1 (2 um) and the
*   inv_2 are sized so that gna gets there about as late as the P pair starts. With these drivers, at tt
*   code 0 (pul 0.46 ns wide) MPA and MNA each carry the equivalent of 0.32 ns of I0; the pump
*   conducts 0.03..0.15 ns less than the width of pul in every run (pulsed g_m / DC g_m x tau_pul).
*   The first cut turned MPB off from gb and MNB from g, so the P window was 0.31 ns longer than the N
*   window (a design failure note, "Pump: unequal steering windows", has the runs).
*
* Zero-input charge per pulse Q0 and the static sampling offset Q0 / (g_m,pulsed tau_pul)
*   Q0 = I0 (W_P - W_N)  +  (xp and xn stepping between their on and off levels) x their capacitance
*        +  I_dc tau_pul (the DC offset current: 0.02 fC at tt, vctrl 0.9 V, code 15; -0.33 fC at
*           ss_hot, vctrl 1.4 V, code 15),
*   W_P and W_N being the times for which MPA and MNA carry I0. The first term is what vctrl 0.9 V
*   shows: within 0.1 fC in every run but ss at -40 C (+0.49 fC at code 0, +0.18 fC at code 15).
*   The second depends on vctrl: MPA's drain is vctrl while MPB's is vss (MNA's vctrl, MNB's vdd), so
*   drain-induced shifts, and near the ends of the range MPA or MNA leaving saturation, move xp and xn
*   when the current is steered. Q0 falls by 0.34..0.54 fC (tt), 0.75..1.27 fC (ss_hot) and
*   0.26..0.41 fC (ff_cold) from vctrl 0.4 to 1.4 V (code 0..15; at ss_hot code 15, 0.37 fC of it is the
*   DC offset current). The charge of the gate edges through the overlap capacitances cancels over a
*   pulse (each gate swings back to where it started).
*   Q0 in fC at vctrl 0.4 / 0.9 / 1.4 V, and the offset in mV that it gives:
*     run        code  tau_pul  g_m,pulsed  Q0 (fC)                 offset (mV)
*     tt            0  0.48 ns   9.6 uS    +0.13 / -0.02 / -0.20    +29 /  -4 /  -44
*     tt            7  2.24 ns  11.0 uS    +0.22 / -0.01 / -0.26     +9 /   0 /  -10
*     tt           15  4.22 ns  11.2 uS    +0.31 / +0.06 / -0.23     +7 /  +1 /   -5
*     ss_hot        0  0.65 ns   7.7 uS    +0.24 / +0.06 / -0.50    +49 / +13 / -100
*     ss_hot        7  3.18 ns   9.4 uS    +0.26 / -0.02 / -0.81     +9 /  -1 /  -27
*     ss_hot       15  6.02 ns   9.6 uS    +0.40 / +0.06 / -0.87     +7 /  +1 /  -15
*     ff_cold       0  0.34 ns  11.8 uS    +0.10 / -0.03 / -0.16    +25 /  -8 /  -39
*     ff_cold       7  1.53 ns  13.1 uS    +0.14 / -0.06 / -0.24     +7 /  -3 /  -12
*     ff_cold      15  2.89 ns  13.2 uS    +0.21 / -0.01 / -0.21     +5 /   0 /   -5
*     ss -40 C      0  0.70 ns  10.8 uS    +0.68 / +0.49 / +0.16    +89 / +64 /  +21
*     ss -40 C      7  3.42 ns  11.2 uS    +0.36 / +0.09 / -0.32     +9 /  +2 /   -8
*     ss -40 C     15  6.40 ns  11.3 uS    +0.50 / +0.18 / -0.34     +7 /  +2 /   -5
*     ff 105 C      0  0.35 ns   7.9 uS    +0.06 / -0.08 / -0.20    +21 / -28 /  -71
*     ff 105 C      7  1.58 ns  10.8 uS    +0.15 / -0.09 / -0.30     +9 /  -6 /  -17
*     ff 105 C     15  3.01 ns  11.0 uS    +0.24 / -0.03 / -0.25     +7 /  -1 /   -8
*   The pulsed g_m comes from held DC inputs (+-50 mV at vctrl 0.9 V); in the loop vsam steps at the
*   hold edge and the output follows with the delay of the signal path above.
*
* Output compliance (DC, bench part A)
*   Top: MPA stays saturated while vctrl < xp - vdsat(MPA), about 1.36 / 1.23 / 1.50 V; above that xp
*     rises (1.547 V tt, 1.485 V ss_hot at vctrl 1.4 V) and MP3 stays saturated (V_sd 0.25 / 0.23 V). The
*     DC offset at 1.4 V is +0.8 / +5.6 / -0.1 mV (+3.0 mV ss -40 C); the steering charge is what
*     suffers most (ss_hot, 1.4 V: Q0 -0.5..-0.9 fC above).
*   Bottom: MNA stays saturated while vctrl > xn + vdsat(MNA), about 0.34 / 0.39 / 0.30 V; the DC offset
*     at 0.4 V is -1.4 / -0.8 / -1.8 mV (-2.2 mV ff 105 C).
*   g_m at vctrl 0.4 / 1.4 V: 11.4 / 11.4 (tt), 9.9 / 9.6 (ss_hot), 13.5 / 13.4 uS (ff_cold).
*   Off: at most 1.0 / 3.9 / 1.1 pA into vctrl (pul = 0 or en = 0, +-0.3 V input, vctrl 0.4..1.4 V) and
*     under 1e-4 fC per cycle with en = 0 in the pulsed part.
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net:
*   d1 (MP1, MP3) 4 fF; d2 (MP2) 3 fF; vl (MR1, MR2, MQ2, MQ3) 6 fF; vh (MQ4) 3 fF; gpa, gpb, gna, gnb
*   (one steering gate each) 3 fF; g (MDPA1, MDPA2, MDPB1, MDNA1, MDNB2) 7 fF; gb (MDPB2, MDNA2, MDNB1,
*   the inv_2) 6 fF; s1, s2, xq1, xq2, xp, xn and vctrl (no gate) 2 fF. pul and en reach one gate each
*   (the nand2), vsam and vtrip one each, nbias four (MT1, MT2, MN6, MQ1): the level above adds 1 fF for
*   each.
.subckt drill_pump vsam vtrip pul en nbias vctrl vdd vss
* input pair and degeneration
XM1 d1 vsam s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 d2 vtrip s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD s1 s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.8
* tails: the 2/2 nbias unit with L doubled (I0 = 2.7 uA at tt)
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
* gate levels: vl = vdd - Vsg(MQ2 at the 4.9 uA of MQ1) for the p steering gates, vh = Vgs(MQ4
* at the 4.8 uA of MQ3) for the n steering gates; each held by a MIM capacitor
XMQ1 vl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 vl vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ3 vh vl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ4 vh vh vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCQL vss vl sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCQH vss vh sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* gate drivers (g = 1 while the pump drives vctrl): both pairs start on g rising (MDPB1 and MDNB2
* turn the dump devices off) and stop on gb rising and g falling
XMDPA1 gpa g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPA2 gpa g vl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDPB1 vdd g gpb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDPB2 gpb gb vl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDNA1 vh g gna vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNA2 gna gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNB1 vh gb gnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNB2 gnb g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gating logic: gb = nand(pul, en), g = not gb (an inv_2: g drives five gates)
XG1 pul en vss vss vdd vdd gb sky130_fd_sc_hd__nand2_1
XG2 gb vss vss vdd vdd g sky130_fd_sc_hd__inv_2
* estimated wire loads
Cw_d1 d1 vss 4f
Cw_d2 d2 vss 3f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_xq1 xq1 vss 2f
Cw_xq2 xq2 vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f
Cw_vl vl vss 6f
Cw_vh vh vss 3f
Cw_gpa gpa vss 3f
Cw_gpb gpb vss 3f
Cw_gna gna vss 3f
Cw_gnb gnb vss 3f
Cw_gb gb vss 6f
Cw_g g vss 7f
Cw_vctrl vctrl vss 2f
.ends drill_pump
