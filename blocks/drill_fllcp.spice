* drill_fllcp: charge pump of the frequency-locked helper into vctrl (current-steering).
* Ports: up dn en nbias pbias vctrl vdd vss
*
* Currents: four copies of the bias units, I = 4 x 5 uA = 20 uA (target) each way.
*   source: pfet_01v8 W/L = 4/2 um, m = 4, gate pbias (the unit pfet 4/2 sources 5 uA)
*   sink:   nfet_01v8 W/L = 2/2 um, m = 4, gate nbias (the unit nfet 2/2 sinks 5 uA)
* The copies have the units' W, L and current density, so the ratio is set by m alone.
* Steering: with en = 1 each copy always carries its current, either into vctrl (up or dn high) or into a
* dump path, so it never leaves saturation. A first version switched the copies off between pulses: the
* large L = 2 um channels then went to Vds = 0 and, at each turn-on, their channel charge and the
* drain nodes added about 40 fC to a 2 ns, 41 fC pulse at tt and kicked nbias/pbias by 70-80 mV.
*   up side:  ps -> vctrl through pfet_01v8_hvt 2/0.15 (gate g1 = nand2(up, en), on when pumping);
*             ps -> vss through pfet_01v8_hvt 1/0.15 (gate g2 = nand2(upb, en), on when idle), which
*             parks ps one pmos threshold above ground (about 1 V), inside the 0.4..1.4 V range.
*   down side: vctrl -> ns through nfet_01v8 1/0.15 (gate g3 = and2(dn, en));
*             vdd -> ns through nfet_01v8 1/0.15 (gate g4 = and2(dnb, en)), parking ns one nmos
*             threshold below vdd (about 0.9 V).
* The pump switches' on-resistance (about 1 kohm, 20 mV at 20 uA) keeps the copies' headroom to the edges
* of the 0.4..1.4 V control range. The pmos switches are hvt: pfet_01v8 at L = 0.15 um leaks 2.5 nA/um off
* at ss 105 C, hvt 0.7 pA/um; vctrl's leakage with its switches off stays in the pA range.
* Enable: en = 0 opens all four switches whatever up and dn are; the copies then carry no current (their
* drains rest at the rails), the dump paths draw nothing and vctrl is high impedance. With en = 1 the
* pump draws 2 x 20 uA from vdd whether it pumps or not.
* Wire: 2 fF on every net driven here plus 1 fF for each gate on the net.
.subckt drill_fllcp up dn en nbias pbias vctrl vdd vss
Xiu up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
Xid dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
Xg1 up en vss vss vdd vdd g1 sky130_fd_sc_hd__nand2_1
Xg2 upb en vss vss vdd vdd g2 sky130_fd_sc_hd__nand2_1
Xg3 dn en vss vss vdd vdd g3 sky130_fd_sc_hd__and2_1
Xg4 dnb en vss vss vdd vdd g4 sky130_fd_sc_hd__and2_1
XMP1 ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMP2 vctrl g1 ps vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vss g2 ps vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 ns nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMN2 vctrl g3 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 vdd g4 ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_upb upb vss 3f
Cw_dnb dnb vss 3f
Cw_g1 g1 vss 3f
Cw_g2 g2 vss 3f
Cw_g3 g3 vss 3f
Cw_g4 g4 vss 3f
Cw_ps ps vss 2f
Cw_ns ns vss 2f
Cw_vctrl vctrl vss 2f
.ends drill_fllcp
