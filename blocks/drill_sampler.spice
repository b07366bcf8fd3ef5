* drill_sampler: sub-sampling switch and capacitor of DRILL, with its complementary switched dummy
*
* Ports: osc smp vsam vdd vss
*   osc   ring node of drill_vco (nearly rail to rail, 0.6..1.6 GHz, 100..200 ps edges)
*   smp   sampling clock from drill_refbuf: low = track, rising edge = sample, high = hold (12.5 ns)
*   vsam  held voltage, to the input gate of drill_pump
*
* Topology (Sub-Sampling PLL Techniques, section IV Fig. 7 and section V Fig. 11)
*   main:  transmission gate MSN (nfet_01v8_lvt, gate smpb) + MSP (pfet_01v8, gate smp) from osc to
*          vsam, C_sam (XCS) from vsam to vss: on while smp is low, opens on the rising smp edge.
*   dummy: the same transmission gate switched the other way (MDN gate smp, MDP gate smpb) onto the
*          same C_sam (XCD) at vdum, with XMR, a copy of the pump's input gate: while the main
*          branch holds, the dummy is on, so osc always carries one C_sam and one pump gate, and the
*          channel charge that the opening main switch gives to osc is taken back by the closing
*          dummy switch (same devices, opposite edges).
*   smpb:  local inverter MIN/MIP, sized so that smpb falls about as fast as smp rises; the main
*          nfet opens as smpb falls through osc + V_th (about 1.4 V), i.e. a few ps after smp starts
*          to rise, and the main pfet (gate smp) is already weak at the crossing level.
*
* C_sam = 10 fF (cap_mim_m3_1, 2.1 x 2.1 um: 2 fF/um^2 on (w + 0.15)(l + 0.15))
*   - noise, Sub-Sampling PLL Techniques, section IV eq. 15: L = 10 log(kT / (2 C_sam A^2 f_ref)).
*     A ring has no sine amplitude; the slope that counts is SR at the crossing, A_eff = SR/(2 pi f).
*     With 150 ps edges over 1.8 V at 1.2 GHz, SR ~ 10 V/ns and A_eff ~ 1.3 V; taking A_eff = 1 V
*     and T = 378 K: L = 10 log(5.2e-21 / (2 * 10e-15 * 1 * 40e6)) = -142 dBc/Hz in band, which
*     over a 2 MHz loop bandwidth gives well under 0.1 ps rms: negligible against the ring.
*     kT/C itself is 0.7 mV rms at 105 C, 0.07 ps at 10 mV/ps.
*   - larger C_sam only loads the ring more (its node capacitance is a few tens of fF) and slows
*     tracking; smaller C_sam makes the hold pedestal (channel charge of MSN over C_sam) and the
*     share of the pump's gate in the held node larger. 10 fF keeps the pedestal near 10 mV and
*     the tracking band above 5 GHz with a 1 um lvt switch (R_on about 2 kOhm at 0.9 V).
* Switches: nfet_01v8_lvt 1/0.15 (V_th about 0.45 V, so it still conducts well at 0.9 V with its
*   gate at vdd); pfet_01v8 1/0.15 completes the gate near vdd and carries the opposite channel
*   charge. Minimum length keeps the channel charge (0.15 * 1 * 8.4 fF/um^2 * V_ov ~ 0.4 fC) small.
* XMR copies the gate of drill_pump's input device (nfet_01v8_lvt 2/0.5) on the dummy node, as an
*   inversion capacitor to vss, so that the load that osc sees in hold matches the one it sees in
*   track; Cw_vdum is 1 fF above Cw_vsam because the level above adds 1 fF to vsam for the pump.
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net.
.subckt drill_sampler osc smp vsam vdd vss
* local inverter
XMIN smpb smp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIP smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* main sampler: tracks while smp = 0
XMSN osc smpb vsam vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP osc smp vsam vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS vss vsam sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* dummy sampler: on while smp = 1
XMDN osc smp vdum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP osc smpb vdum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD vss vdum sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMR vss vdum vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* estimated wire loads
Cw_smpb smpb vss 4f
Cw_vsam vsam vss 2f
Cw_vdum vdum vss 3f
.ends drill_sampler
