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
*   resistor and MIM capacitors is the most corner-stable delay that the kit gives. Each edge comes at
*   t = R C ln(vdd / (vdd - V_trip)); both edges use the same R, the same kind of inverter and so the same
*   ln() factor, so the width scales with R (CB - CA) and each code step (R C_u ln()) is positive at every
*   corner by construction. The width therefore follows R: it is one of the loop-gain factors
*   (docs/architecture.md: omega_c is proportional to tau_pul).
*
* Resistors RA = RB: res_high_po w = 0.69 um (one of the kit's fixed widths), l = 33.83 um.
*   The kit's model: R = 345.8 ohm um / (w_eff + 0.156 um) (the heads, no temperature coefficient)
*   + 325 ohm/sq x (l + 0.247 um) / w_eff (the body, tc1 = +0.514e-3/K from 30 C), w_eff = w - 0.001 um at
*   tt; 409 ohm of heads and 16.05 kOhm of body at 27 C here. ngspice applies that temperature
*   coefficient. (The first cut used res_xhigh_po 0.69 x 5.22 um, 16.46 kOhm: ngspice shows it no
*   temperature dependence, though its card gives a body tc1 of -2.47e-3/K, i.e. about +18 % at -40 C and
*   -18 % at 105 C against 27 C, so the widths' real drift was absent from every run.) The length keeps
*   16.46 kOhm at tt, 27 C, so that the widths at tt did not move. R (benches/unit/drill_resistors_tb.sp,
*   tt, ss_hot and ff_cold; the corners' resistor models, each at three temperatures), at -40 / 27 / 105 C:
*     tt (res typical)   16.00 / 16.46 / 17.21 kOhm
*     ss (res high)      17.93 / 18.44 / 19.29 kOhm
*     ff (res low)       13.87 / 14.26 / 14.92 kOhm
*   Its poly-to-substrate capacitance (0.106 fF/um^2, about 2.6 fF, half at each end in the kit's model)
*   is about 1.3 fF on each of ya, yb and twice that on dr, against about 0.25 fF for the first cut's
*   resistor. With the first cut's capacitors the widths at tt moved by less than 6 ps but the start came
*   34 ps later (design runs at tt on a copy of the blocks, against the first cut; not kept); CA and CB0
*   were then made smaller by about 2 fF each (CB0 by 0.2 fF more), which puts the start and the widths
*   back within 1 ps at codes 0..3 and within 9 ps at code 15 (benches/unit/drill_pulser_tb.sp, tt).
*
* Capacitors (cap_mim_m3_1; the kit's model gives 2 fF/um^2 x (w + 0.15)(l + 0.15) um^2 at the typical
* corner, 2.23 fF/um^2 with (w + 0.245) at cap high and 1.78 fF/um^2 with (w + 0.055) at cap low: +18 % /
* -16 % for the 3.16 um unit; no temperature coefficient):
*   CA  = 5.6 fF (1.52 x 1.52 um) on ya, with XIA's gate, MRA's drain, 3 fF of wire and the resistor's end
*   CB0 = 31.2 fF (3.80 x 3.80 um) on yb, with the same loads and the trim bank's off bits
*   trim bank: unit cell = 21.9 fF MIM (3.16 x 3.16 um) from yb to t_i and an nfet 0.5/0.15 switch
*   from t_i to vss, gate trim_i; bit i is 2^i unit cells (m = 2^i). The first-order step R C_u ln() is
*   16.46 kOhm x 21.9 fF x 0.6 = 0.22 ns for a trip near 0.45 vdd; the bench measures 0.250 ns a code
*   at tt. An off bit leaves its capacitor in series with t_i's wire and the off switch's junction (a few
*   fF), so each step is still positive. The switch (about 2 kOhm by estimate, m copies in parallel)
*   keeps its RC with the unit cap (about 45 ps) well under the RC of the delay.
*
* Widths (benches/unit/drill_pulser_tb.sp; smp from a drill_refbuf, pul into a drill_pump; schematic),
*   tt 27 C (tools/devsim tt): tau_pul = 0.483 ns at code 0, then 0.730, 0.995, 1.236 (code 3),
*   1.517, 1.753, 2.009, 2.243 (code 7), 2.540, 2.771, 3.022, 3.252, 3.522, 3.751, 3.999, 4.227 ns (code
*   15): 0.483 ns + 0.250 ns x code; steps 228..297 ps; start 0.640 ns after smp (0.648 ns at code 15).
*   Every corner and temperature (the same bench: tools/devsim CORNER, with TEMP=-40 or TEMP=105 for the
*   runs _m40 and _105; the corner's process, supply and passive models at the temperature given; every
*   step positive in every run):
*     run      corner, temp      code 0   code 3   code 7   code 15   LSB    steps      start
*     tt       tt 1.80 V, 27 C   0.483    1.236    2.243    4.227     250    228..297   0.640 ns
*     tt_m40   tt 1.80 V, -40 C  0.486    1.241    2.238    4.176     246    221..291   0.651
*     tt_105   tt 1.80 V, 105 C  0.505    1.299    2.372    4.502     267    245..317   0.638
*     ss_hot   ss 1.71 V, 105 C  0.658    1.763    3.237    6.135     365    336..423   0.898
*     ss_m40   ss 1.71 V, -40 C  0.666    1.792    3.273    6.133     364    328..422   0.981
*     ff_cold  ff 1.89 V, -40 C  0.337    0.840    1.521    2.869     169    153..206   0.484
*     ff_105   ff 1.89 V, 105 C  0.366    0.918    1.674    3.187     188    172..230   0.501
*   (widths in ns, LSB and steps in ps). ss_hot and ff_cold move the widths by x1.45 and x0.68 against
*   tt, through R (x1.12 / x0.87 at 27 C) and the MIM capacitance; temperature
*   moves them by -1.2 % / +6.5 % at code 15 (tt, -40 / 105 C), of which R's drift is -2.8 % / +4.6 %.
*   Rows that move with tau_pul: the loop bandwidth and peaking (model.bw_min_mhz, model.bw_max_mhz,
*   model.peaking_db), and so hop_time and jitter; the trim calibration takes out the process part.
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net.
.subckt drill_pulser smp en trim0 trim1 trim2 trim3 pul vdd vss
XBD smp vss vss vdd vdd dr sky130_fd_sc_hd__buf_2
* start delay
XRA dr ya vss sky130_fd_pr__res_high_po w=0.69 l=33.83
XCA vss ya sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52
* end delay with trim bank
XRB dr yb vss sky130_fd_pr__res_high_po w=0.69 l=33.83
XCB0 vss yb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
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
