* drill_refbuf: reference buffer of DRILL (Schmitt inverter and two buffer chains)
*
* Ports: ref_in smp ref_clk vdd vss
*   ref_in  40 MHz square (0..vdd) from a 50 ohm source with 0.5 ns edges
*   smp     clean sampling edge for drill_sampler and drill_pulser; rises with ref_in
*   ref_clk same polarity as smp; clocks drill_pfd and the logic (about 20 fF of wire and a
*           sky130_fd_sc_hd__clkbuf_4 input)
*
* Topology
*   ref_in -> six-transistor Schmitt inverter (MP1 MP2 MN2 MN1, feedback MNF MPF) -> sa
*   sa -> I1 -> s1 -> I2 -> s2 -> I3 -> smp           three custom inverters (n/p 1/2.5, 1.5/4, 3/8 um)
*   sa -> inv_1 -> r1 -> inv_2 -> r2 -> inv_4 -> ref_clk   kit cells, a separate branch so that the
*                                                       load of the logic never slows smp
*
* Sizes
* - Schmitt: the input stacks trip near vdd/2 (the pfet_01v8 threshold is about -1 V against about
*   0.5 V for nfet_01v8, so the pfets are 3.5 times wider: 5.3 against 1.5 um); the feedback devices
*   MNF and MPF (0.42 um each) set the hysteresis to 0.23 V (trips at 1.04 and 0.80 V at tt:
*   benches/unit/drill_refbuf_tb.sp, tt), centred near vdd/2 (0.92 V) so that the rising and the
*   falling trip points sit equally far from the middle of the 0.5 ns input edges and the duty
*   cycle of smp stays that of ref_in.
* - smp chain: only the rising edge of smp samples (Sub-Sampling PLL Techniques, section V: only the
*   sampling edge must be clean), so the devices that make it are the strong ones: the nfet stack
*   of the Schmitt (sa falls), the pfet of I1, the nfet of I2 and the pfet of I3. smp drives about
*   15 fF (sampler switch gates, its local inverter, the pulser input and wire); I3's 8 um pfet
*   gives it a rise of a few tens of ps. The falling edge only starts tracking, but its delay is
*   kept close to the rising delay: a 50 % smp puts the tracking edge on an oscillator crossing
*   too (T_ref/2 is N/2 periods), which keeps the charge that C_sam shares with the ring small
*   (Sub-Sampling PLL Techniques, section V, Fig. 12).
* - ref_clk: kit inverters 1, 2, 4 drive 20 fF and a clkbuf_4 input with a rise of about 0.1 ns (105 ps
*   at tt; smp rises in 41 ps and falls in 36 ps, 313 ps after ref_in: benches/unit/drill_refbuf_tb.sp, tt).
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net.
.subckt drill_refbuf ref_in smp ref_clk vdd vss
* Schmitt inverter
XMP1 px ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMP2 sa ref_in px vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMN2 sa ref_in nx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 nx ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNF vdd sa nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF vss sa px vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* smp chain
XMI1N s1 sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P s1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMI2N s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2P s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI3N smp s2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI3P smp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ref_clk chain (kit cells)
XR1 sa vss vss vdd vdd r1 sky130_fd_sc_hd__inv_1
XR2 r1 vss vss vdd vdd r2 sky130_fd_sc_hd__inv_2
XR3 r2 vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_4
* estimated wire loads
Cw_px px vss 2f
Cw_nx nx vss 2f
Cw_sa sa vss 5f
Cw_s1 s1 vss 3f
Cw_s2 s2 vss 3f
Cw_smp smp vss 2f
Cw_r1 r1 vss 3f
Cw_r2 r2 vss 3f
Cw_ref_clk ref_clk vss 2f
.ends drill_refbuf
