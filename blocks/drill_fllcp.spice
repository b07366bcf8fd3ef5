* drill_fllcp: charge pump of the frequency-locked helper into vctrl (current-steering), in three legs that
* give 20 uA (normal), 80 uA (gear, acquisition) or 5 uA (fine, FLL-only mode) each way
*
* Ports: up dn en gear fine nbias pbias vctrl vdd vss
*   up, dn   from drill_pfd (active-high pulses); en = fll_en: 0 turns every leg off (vctrl high impedance)
*   gear     1 adds leg C (with drill_lpf's gear, R/4: the kick I R stays, the loop is four times faster)
*   fine     1 takes leg B away (FLL-only mode: a quarter of the current, so that the narrowest pulse moves
*            a cycle's mean frequency four times less)
*   nbias, pbias from drill_bias: the unit nfet_01v8 2/2 and the unit pfet_01v8 4/2 each carry 5 uA
* The logic changes gear and fine only between PFD pulses, a few times an acquisition, and gear never while
* the sub-sampling loop runs (fine only in FLL-only mode, where the sampler is off).
*
* Legs (units of 5 uA each way; a leg is on when its enable is 1):
*   leg A  1 unit   on with en
*   leg B  3 units  on with en and not fine (eb, and2b_1)
*   leg C 12 units  on with en and gear (ec, and2_1)
*   gear fine: 0 0 -> A + B, 4 units, 20 uA;  1 0 -> A + B + C, 16 units, 80 uA;  0 1 -> A, 1 unit, 5 uA;
*              1 1 -> A + C, 13 units, 65 uA: not used (the logic never sets both).
* Each leg is m = 1, 3, 12 identical slices of the unit: a copy pfet_01v8 4/2 (gate pbias) and a copy
* nfet_01v8 2/2 (gate nbias), the units' own W, L and current density, so the ratios are set by m alone;
* and their steering switches (current-steering, as before): on the up side XMP2 pfet_01v8_hvt 0.5/0.15
* from ps to vctrl (gate g1 = nand2(up, e), on while pumping) and XMP3 pfet_01v8_hvt 0.42/0.15 from ps to
* vss (gate g2 = nand2(upb, e), on while idle: parks ps one pmos threshold above vss, about 1.16 V at tt); on the
* down side XMN2 nfet_01v8 0.42/0.15 from vctrl to ns (g3 = and2(dn, e)) and XMN3 nfet_01v8 0.42/0.15 from
* vdd to ns (g4 = and2(dnb, e): parks ns one nmos threshold below vdd, about 0.87 V). An enabled leg always
* carries its current, into vctrl or into its dump path, so its copies never leave saturation between
* pulses (the design failure note "FLL pump: channel charge of switched-off current copies"). A disabled
* leg opens all four switches: its copies' drains go to the rails and it carries no current.
* The gates: nand2_1 / and2_1 for legs A and B, nand2_4 / and2_4 for leg C, one inv_2 each for upb and dnb,
* so that each slice's switch gates see about the same edge and a narrow pulse gives each leg the same
* share. up and dn drive these gates directly: with a buf_4 in front (a run not kept, tt) a 0.12 ns pulse
* at up reached only 0.95 V after the buffer and gave 0.005 fC. Input load: up 13.2 um of gate (two
* nand2_1, one nand2_4, one inv_2), dn 6.6 um (two and2_1, one and2_4, one inv_2); before 3.3 / 2.5 um.
*
* Kick on the bias lines. A leg that turns on goes from Vds = 0 (triode) to saturation and its drains swing
* from the rails to the park levels: the gate charge of its copies moves. Leg C alone (an earlier netlist of
* the same legs without the MIMs below, tt, a run not kept) pulled pbias 19.8 mV down and pushed nbias
* 10.2 mV up at gear's rising edge, and drill_bias took 0.68..0.75 us to bring every leg within 1 % (A and
* B 14 % off at first).
* Compensation: a MIM from each leg's enable (rising as the leg turns on) to pbias, and one from its
* inverted enable to nbias, give back that charge: 2.63 fF and 1.45 fF a unit, sized from that run and from
* the same run with 20.0 / 16.8 fF on leg C (12.5 mV on pbias and 9.8 mV on nbias for those): KPC 3.82 um
* and KNC 2.80 um square, KPB 1.84, KNB 1.32, KPA = KNA 1.0 um (the smallest side; 2.6 fF, more than leg A
* needs). What is left is a spike of about 1 ns while the leg's drains slew (the edges are not aligned).
* Load: nbias and pbias now carry 16 unit gates each (4 before; 64 um^2 of nfet and 128 um^2 of pfet
* gate, about 0.35 and 0.7 pF in saturation) and the MIMs (about 24 fF on nbias, 42 fF on pbias), against
* drill_bias's CN / CP of 2.06 pF and its own units; the sub-sampling pump's tails are also on nbias. The
* bias's start-up with this load is bench gains' settle row (not run here).
*
* Figures, unit bench benches/unit/drill_fllcp_tb.sp (schematic, one ngspice a corner; drill_bias with the
* sub-sampling pump on nbias; triples are tt / ss_hot / ff_cold):
*   bias unit current (uA): nfet 5.12 / 5.07 / 5.24, pfet 5.07 / 5.02 / 5.19
*   norm (uA): up and dn at vctrl 0.4 / 0.9 / 1.4 V; largest |up - dn| / mean; I / (units x unit) at 0.9 V
*     tt       up 20.18 / 20.16 / 19.81, dn 19.77 / 20.37 / 20.42; 3.07 %; 0.994 / 0.994
*     ss_hot   up 19.95 / 19.92 / 18.32, dn 19.55 / 20.07 / 20.10; 9.28 %; 0.992 / 0.989
*     ff_cold  up 20.67 / 20.65 / 20.45, dn 20.18 / 20.91 / 21.03; 2.78 %; 0.995 / 0.997
*   gear (uA): up and dn at vctrl 0.4 / 0.9 / 1.4 V; largest |up - dn| / mean; I / (units x unit) at 0.9 V
*     tt       up 80.72 / 80.65 / 79.23, dn 79.06 / 81.47 / 81.70; 3.07 %; 0.994 / 0.994
*     ss_hot   up 79.80 / 79.68 / 73.28, dn 78.18 / 80.26 / 80.42; 9.28 %; 0.992 / 0.989
*     ff_cold  up 82.67 / 82.61 / 81.82, dn 80.73 / 83.62 / 84.12; 2.78 %; 0.995 / 0.997
*   fine (uA): up and dn at vctrl 0.4 / 0.9 / 1.4 V; largest |up - dn| / mean; I / (units x unit) at 0.9 V
*     tt       up 5.05 / 5.04 / 4.95, dn 4.94 / 5.09 / 5.11; 3.07 %; 0.994 / 0.994
*     ss_hot   up 4.99 / 4.98 / 4.58, dn 4.89 / 5.02 / 5.03; 9.28 %; 0.992 / 0.989
*     ff_cold  up 5.17 / 5.16 / 5.11, dn 5.05 / 5.23 / 5.26; 2.78 %; 0.995 / 0.997
*   (at ss_hot the up current falls 8 % at 1.4 V: the copies' headroom at 1.71 V, as in the first design,
*   whose run gave 9.7 % of mismatch there)
*   leakage into vctrl over 0.4..1.4 V, en = 0 / en = 1 idle (pA; with ngspice's gmin of 1e-12 S a junction,
*   then with 1e-15 S): the same at the three settings within 0.1 pA:
*     tt       17.0 / 17.0;  1.00 / 1.03
*     ss_hot   22.9 / 22.7;  8.37 / 8.16
*     ff_cold  19.3 / 19.3;  1.90 / 1.90
*   pulses at vctrl 0.9 V, up / dn: charge of a 0.1 ns pulse (interpolated, fC); charge of the 2 ns pulse
*   (fC; its width in ns) and its excess (fC); the narrow pulses' current (uA) and the width where their
*   charge is zero, w0 (ns), from the line over the narrow pulses that carry at least a quarter of I x width:
*     norm tt       0.1 ns 0.09 / 0.05; 2 ns 39.0 (2.004) / 39.5 (2.021), excess -1.46 / -1.67
*                   narrow 21.0 / 22.0 uA, w0 0.080 / 0.093
*     norm ss_hot   0.1 ns 0.00 / 0.00; 2 ns 38.4 (1.997) / 39.0 (2.016), excess -1.41 / -1.48
*                   narrow 24.0 / 24.8 uA, w0 0.107 / 0.111
*     norm ff_cold  0.1 ns 0.59 / 0.01; 2 ns 39.9 (2.000) / 39.8 (2.017), excess -1.40 / -2.39
*                   narrow 20.6 / 20.8 uA, w0 0.067 / 0.112
*     gear tt       0.1 ns 1.41 / 0.14; 2 ns 155.7 (2.006) / 158.3 (2.021), excess -6.10 / -6.37
*                   narrow 81.2 / 90.0 uA, w0 0.076 / 0.093
*     gear ss_hot   0.1 ns 0.12 / 0.00; 2 ns 153.1 (1.999) / 155.9 (2.017), excess -6.19 / -5.96
*                   narrow 92.9 / 109.0 uA, w0 0.101 / 0.129
*     gear ff_cold  0.1 ns 2.69 / 0.17; 2 ns 159.7 (2.001) / 160.3 (2.017), excess -5.65 / -8.34
*                   narrow 82.4 / 86.3 uA, w0 0.067 / 0.097
*     fine tt       0.1 ns 0.08 / 0.02; 2 ns 9.7 (2.004) / 9.8 (2.020), excess -0.38 / -0.49
*                   narrow 5.0 / 5.0 uA, w0 0.070 / 0.095
*     fine ss_hot   0.1 ns 0.00 / -0.00; 2 ns 9.6 (1.996) / 9.7 (2.016), excess -0.34 / -0.42
*                   narrow 6.2 / 6.0 uA, w0 0.106 / 0.112
*     fine ff_cold  0.1 ns 0.16 / -0.07; 2 ns 9.9 (1.999) / 9.8 (2.016), excess -0.37 / -0.74
*                   narrow 4.9 / 5.2 uA, w0 0.061 / 0.140
*   kick of the pulses on nbias / pbias (mV), norm / gear / fine:
*     tt       0.18 / 0.17, 0.85 / 0.66, 0.03 / 0.07
*     ss_hot   0.18 / 0.29, 0.97 / 1.06, 0.03 / 0.07
*     ff_cold  0.25 / 0.15, 1.05 / 0.60, 0.05 / 0.08
*   after a change (up = dn = 0): kick on nbias / pbias (mV), largest deviation of a leg that stays on (%),
*   time for every leg to come within 1 % of its current, or under 1 % for a leg turning off (ns);
*   each row tt; ss_hot; ff_cold:
*     gear_rise 1.8 / 9.7, 6.7 %, 1.3;  2.3 / 10.8, 6.5 %, 1.5;  3.1 / 9.2, 7.3 %, 64.4
*     gear_fall 7.0 / 16.5, 11.9 %, 4.2;  5.6 / 15.5, 9.7 %, 5.0;  7.2 / 17.3, 14.4 %, 3.6
*     fine_rise 2.4 / 4.9, 3.4 %, 4.6;  2.6 / 4.9, 3.0 %, 5.2;  2.0 / 4.6, 3.7 %, 4.0
*     fine_fall 0.9 / 3.4, 2.3 %, 0.7;  1.6 / 3.3, 2.0 %, 1.0;  1.5 / 2.7, 2.2 %, 33.2
*     en_fall   3.8 / 6.4, -, 4.6;  4.0 / 6.5, -, 5.2;  3.3 / 6.0, -, 4.1
*     en_rise   2.5 / 2.9, -, 31.9;  2.9 / 3.5, -, 32.5;  2.2 / 2.3, -, 0.8
*   (after the spike a leg's own drains set the time: the longest, 64 ns at ff_cold as gear rises, is
*   leg C's n copies, and 32 ns after en rises the n copies of A and B, whose drains start at vss;
*   drill_bias's slow recovery no longer shows.)
* The 0.1 ns figures lie on the edge of what the switches follow: the narrow pulses deliver their current
* less w0 = 0.06..0.14 ns of width at every setting, so that a pulse of about 0.1 ns at up / dn brings a
* fraction of a fC and its ratio between settings is not the currents'. Above w0 the narrow pulses'
* current goes with the setting: gear / norm 3.86..4.40, fine / norm 0.23..0.26 (4 and 0.25 by the units).
*
* Devices are written XMname d g s b model w l ad as pd ps m (W, L in um); single-finger junctions
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Cw_* are estimated wire loads (2 fF + 1 fF for each gate on the
* net inside the block), to be replaced by the extracted netlist once the block is drawn.
.subckt drill_fllcp up dn en gear fine nbias pbias vctrl vdd vss
* ---- sizes (edit here) ----
.param KPA_W = 1.00   $ um, side of the MIM from leg A's enable to pbias
.param KNA_W = 1.00   $ um, side of the MIM from leg A's inverted enable to nbias
.param KPB_W = 1.84   $ um, side of the MIM from leg B's enable to pbias
.param KNB_W = 1.32   $ um, side of the MIM from leg B's inverted enable to nbias
.param KPC_W = 3.82   $ um, side of the MIM from leg C's enable to pbias
.param KNC_W = 2.80   $ um, side of the MIM from leg C's inverted enable to nbias

* ---- inputs and leg enables: A = en, B = en and not fine, C = en and gear ----
Xiu up vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
Xid dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
Xeb fine en vss vss vdd vdd eb sky130_fd_sc_hd__and2b_1
Xec en gear vss vss vdd vdd ec sky130_fd_sc_hd__and2_1
Xia en vss vss vdd vdd ea_b sky130_fd_sc_hd__inv_1
Xib eb vss vss vdd vdd eb_b sky130_fd_sc_hd__inv_1
Xic ec vss vss vdd vdd ec_b sky130_fd_sc_hd__inv_1

* ---- leg A: 1 slice(s), enabled by en ----
Xg1A up en vss vss vdd vdd g1A sky130_fd_sc_hd__nand2_1
Xg2A upb en vss vss vdd vdd g2A sky130_fd_sc_hd__nand2_1
Xg3A dn en vss vss vdd vdd g3A sky130_fd_sc_hd__and2_1
Xg4A dnb en vss vss vdd vdd g4A sky130_fd_sc_hd__and2_1
XMP1A psA pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMP2A vctrl g1A psA vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMP3A vss g2A psA vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMN1A nsA nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMN2A vctrl g3A nsA vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMN3A vdd g4A nsA vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XKPA pbias en sky130_fd_pr__cap_mim_m3_1 w={KPA_W} l={KPA_W} m=1
XKNA nbias ea_b sky130_fd_pr__cap_mim_m3_1 w={KNA_W} l={KNA_W} m=1

* ---- leg B: 3 slice(s), enabled by eb ----
Xg1B up eb vss vss vdd vdd g1B sky130_fd_sc_hd__nand2_1
Xg2B upb eb vss vss vdd vdd g2B sky130_fd_sc_hd__nand2_1
Xg3B dn eb vss vss vdd vdd g3B sky130_fd_sc_hd__and2_1
Xg4B dnb eb vss vss vdd vdd g4B sky130_fd_sc_hd__and2_1
XMP1B psB pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XMP2B vctrl g1B psB vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
XMP3B vss g2B psB vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XMN1B nsB nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XMN2B vctrl g3B nsB vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XMN3B vdd g4B nsB vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XKPB pbias eb sky130_fd_pr__cap_mim_m3_1 w={KPB_W} l={KPB_W} m=1
XKNB nbias eb_b sky130_fd_pr__cap_mim_m3_1 w={KNB_W} l={KNB_W} m=1

* ---- leg C: 12 slice(s), enabled by ec ----
Xg1C up ec vss vss vdd vdd g1C sky130_fd_sc_hd__nand2_4
Xg2C upb ec vss vss vdd vdd g2C sky130_fd_sc_hd__nand2_4
Xg3C dn ec vss vss vdd vdd g3C sky130_fd_sc_hd__and2_4
Xg4C dnb ec vss vss vdd vdd g4C sky130_fd_sc_hd__and2_4
XMP1C psC pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
XMP2C vctrl g1C psC vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12
XMP3C vss g2C psC vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XMN1C nsC nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
XMN2C vctrl g3C nsC vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XMN3C vdd g4C nsC vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XKPC pbias ec sky130_fd_pr__cap_mim_m3_1 w={KPC_W} l={KPC_W} m=1
XKNC nbias ec_b sky130_fd_pr__cap_mim_m3_1 w={KNC_W} l={KNC_W} m=1

* ---- estimated wire loads (2 fF and 1 fF for each gate on the net) ----
Cw_upb upb vss 5f
Cw_dnb dnb vss 5f
Cw_eb eb vss 7f
Cw_ec ec vss 7f
Cw_ea_b ea_b vss 2f
Cw_eb_b eb_b vss 2f
Cw_ec_b ec_b vss 2f
Cw_g1A g1A vss 3f
Cw_g2A g2A vss 3f
Cw_g3A g3A vss 3f
Cw_g4A g4A vss 3f
Cw_psA psA vss 2f
Cw_nsA nsA vss 2f
Cw_g1B g1B vss 3f
Cw_g2B g2B vss 3f
Cw_g3B g3B vss 3f
Cw_g4B g4B vss 3f
Cw_psB psB vss 2f
Cw_nsB nsB vss 2f
Cw_g1C g1C vss 3f
Cw_g2C g2C vss 3f
Cw_g3C g3C vss 3f
Cw_g4C g4C vss 3f
Cw_psC psC vss 2f
Cw_nsC nsC vss 2f
Cw_vctrl vctrl vss 2f
.ends drill_fllcp
