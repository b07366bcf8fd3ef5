* drill_pulser: pulse generator of DRILL's sub-sampling pump
*
* Ports: smp en trim0 trim1 trim2 trim3 pul vdd vss
*   smp        sampling clock from drill_refbuf (rising edge = sample, then 12.5 ns of hold)
*   en         1 = pulse, 0 = pul held low
*   trim0..3   pulse-width code (trim0 the LSB), static CMOS levels from the logic
*   pul        one pulse per reference cycle, inside the hold phase, to drill_pump
*
* Target (docs/architecture.md): pul rises about 0.5 ns after smp rises and lasts
*   tau_pul = 0.5 ns + 0.25 ns x code, code 0..15, at the typical corner.
*
* Topology: two RC delays from the same driver, compared by kit logic
*   smp -> buf_2 -> dr -> RA -> ya (CA)               pulse start: ya crosses the trip of XIA
*                     -> RB -> yb (CB0 + trim bank)   pulse end:   yb crosses the trip of XIB
*   pul = and3b(A_N = na, B = nb, C = en) = ya_high AND NOT yb_high AND en
*   On the falling smp edge ya falls first (CA < CB), so no pulse is made then.
* Why RC and not starved inverters: the pulser has no bias input, and an RC delay of a kit
*   resistor and MIM capacitors is the most corner-stable delay that the kit gives. res_xhigh_po
*   (2 kOhm/sq) has a body tc1 of about -2.5e-3/K in the kit's model card, so in silicon it is high at
*   the slow process corner but drops when hot, and the opposite at the fast corner; the kit's model
*   shows no temperature dependence in ngspice, though (a check of build/dev/rt: 15.7 kOhm for
*   0.69 x 5 um at -40, 27 and 105 C), so the simulated widths carry the process spread of R alone and
*   not that partial cancellation. The MIM capacitance moves by +-11 %. The width is t = R C ln(vdd / (vdd - V_trip)) for each
*   edge; both edges use the same R, the same inverter and so the same ln() factor, so the width
*   scales with R (CB - CA) and the step stays positive (monotonic) at every corner by construction.
* Sizes (R = 20 kOhm: res_xhigh_po 0.69 x 6.34 um; ln factor ~0.6 at a trip near 0.45 vdd)
*   CA  = 16 fF MIM (+ about 6 fF of gate, wire and resistor) : tau_a ~ 0.44 ns, start ~ 0.5 ns
*   CB0 = 52 fF MIM (+ the same 6 fF + four 2 fF wire residuals of the off bits): width ~ 0.5 ns
*   trim bank: unit cell = 23 fF MIM (3.24 x 3.24 um) from yb to t_i and an nfet 0.5/0.15 switch
*   from t_i to vss, gate trim_i; bit i is 2^i unit cells (m = 2^i), so the step R Cu ln() is
*   about 0.25 ns. An off bit leaves its cap in series with the 2 fF of t_i (under 2 fF), so each
*   step is still positive. The switch (about 2 kOhm, m copies in parallel) keeps its RC with the
*   unit cap (about 50 ps) well under the RC of the delay.
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net.
.subckt drill_pulser smp en trim0 trim1 trim2 trim3 pul vdd vss
XBD smp vss vss vdd vdd dr sky130_fd_sc_hd__buf_2
* start delay
XRA dr ya vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.22
XCA vss ya sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* end delay with trim bank
XRB dr yb vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.22
XCB0 vss yb sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
XCT0 t0 yb sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
XCT1 t1 yb sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=2
XCT2 t2 yb sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=4
XCT3 t3 yb sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=8
XMT0 t0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMT1 t1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMT2 t2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMT3 t3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* reset of both delay nodes while smp is low (rst = not dr), so that every rising smp edge starts
* both RC delays from 0 V: the widest RC (about 6 ns) could not discharge through RB in 12.5 ns
XIR dr vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
XMRA ya rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB yb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparison
XIA ya vss vss vdd vdd na sky130_fd_sc_hd__inv_1
XIB yb vss vss vdd vdd nb sky130_fd_sc_hd__inv_1
XAP na nb en vss vss vdd vdd pul sky130_fd_sc_hd__and3b_1
* estimated wire loads
Cw_dr dr vss 3f
Cw_rst rst vss 4f
Cw_ya ya vss 3f
Cw_yb yb vss 3f
Cw_t0 t0 vss 2f
Cw_t1 t1 vss 2f
Cw_t2 t2 vss 2f
Cw_t3 t3 vss 2f
Cw_na na vss 3f
Cw_nb nb vss 3f
Cw_pul pul vss 2f
.ends drill_pulser
