* drill_tspc23: TSPC divide-by-2/3 cell of the modular 2/3 chain (used four times by drill_div)
* Ports: ci (input clock), mi (modulus in), p (program bit), co (divided clock), mo (modulus out), vdd, vss
*
* Function. Two true-single-phase-clock (TSPC) flip-flops, both clocked on the rising edge of ci:
*   flop A, state q1 on node qa, co = q1 through two inverters:   q1+ = NOT q1 OR (p AND mo)
*   flop B, node mob = NOT mo, mo through one inverter:           mo+ = mi AND NOT q1
* With mi = 0, or p = 0, the cell toggles (co = ci / 2). mo rises on the ci edge on which q1 rises while mi
* is high and stays high for exactly one ci period; when p = 1 it holds q1 high for one more ci period, so
* the cell divides by 3 once. In the chain the modulus window travels from the last cell (mi tied high,
* dividing by 2 + p in every cycle of its own) back to the first, each cell dividing by 3 once per output
* cycle when its p is 1: N = 2^4 + 8 p3 + 4 p2 + 2 p1 + p0 = 16..31. A logic model of the four-cell chain
* gives N = 16 + nsel for all 16 codes from any of the 256 start states (no lock-up states).
* Timing. mi is sampled only on ci edges with q1 = 0, at least two ci periods after the co rising edge that
* clocks the next cell. The loop co -> next cell's flop B -> mo -> this cell's xb therefore has two input
* periods (about 7 stage delays, 0.5..0.6 ns at ss 1.71 V 105 C, against 1.25 ns at 1.6 GHz).
* The swallow path mob -> xa has one period: mob falls about two stage delays after the edge and xa
* recharges through the pb/mob/ci stack in the following low phase of ci.
*
* Stages (each flop): stage 1 (logic in the nmos pull-down, its dual in series with a ci pmos, node x),
* stage 2 (ci precharge pmos, x nmos, ci nmos: node y), stage 3 (y pmos, ci nmos, y nmos: output).
* Dynamic nodes: x floats while ci is high, y and the stage-3 output float while ci is low. In the last cell
* at ck = 500 MHz a phase lasts up to about 20 ns, so every pmos is pfet_01v8_hvt (off current at ss 105 C:
* 0.7 pA/um against 2.5 nA/um for pfet_01v8 at L = 0.15 um; nfet_01v8: 3 pA/um); the droop of a 5 fF node
* in 20 ns is then some uV (with pfet_01v8 it would be about 10 mV). All L = 0.15 um.
* Sizes (W in um). Stage 1 of A: nmos 0.84 (two in series), pmos 1.0; its clock devices 1.0 (stage 1
* pmos), 0.84 (stage 2) and 0.64 (stage 3 nmos, with the 0.64 y nmos and a 1.0 pmos), so the cell toggles
* past 2 GHz at ss 105 C. Flop B: stages 2 and 3 at 0.64 and 0.52 (nmos), 0.64 and 0.84 (pmos); its
* stage 1 pmos 2.0: xb must recharge through qab and ci pmos in one low phase after qab falls (1.0 um
* recharged xb only to 0.96 V at ss_hot 1.6 GHz, a double swallow).
* qa -> qab inverter 0.84/1.68 (it feeds flop B and the co driver), co driver 0.84/1.68 for the next
* cell's clock: six clocked stages, about 12 fF with the wire. mo inverter 0.52/1.0 (one stage in the
* previous cell). pb inverter minimum (static).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Wire: 2 fF on every net driven here plus 1 fF for
* each stage that the net drives inside the cell (drill_div adds the loads of the next cell).
.subckt drill_tspc23 ci mi p co mo vdd vss
* flop A (state q1 on node qa): q1+ = NOT q1 OR (p AND mo); stage 1 pulls xa down on g = qa (pb + mob)
XMA1 a1 qa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 a0 pb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 a1 mob a0 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 xa ci a1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5 xa qa a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA6 a2 pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA7 a2 mob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA8 ya ci vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA9 ya xa a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA10 a3 ci vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA11 qa ya vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA12 qa ci a4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMA13 a4 ya vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* qab = NOT q1 (flop B input), co = q1 buffered for the next cell clock
XMA14 qab qa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA15 qab qa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA16 co qab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA17 co qab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* flop B (node mob = NOT mo): mo+ = mi AND NOT q1; stage 1 pulls xb down on g = mi qab
XMB1 b1 mi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 b1 qab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 xb ci b1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 xb mi b2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMB5 b2 qab vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMB6 yb ci vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMB7 yb xb b3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMB8 b3 ci vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMB9 mob yb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB10 mob ci b4 vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMB11 b4 yb vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMB12 mo mob vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMB13 mo mob vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pb = NOT p (static program bit)
XMC1 pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 pb p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load: 2 fF on every net driven here plus 1 fF for each stage that the net drives inside the cell
Cw_a0 a0 vss 2f
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f
Cw_a3 a3 vss 2f
Cw_a4 a4 vss 2f
Cw_b1 b1 vss 2f
Cw_b2 b2 vss 2f
Cw_b3 b3 vss 2f
Cw_b4 b4 vss 2f
Cw_xa xa vss 3f
Cw_ya ya vss 3f
Cw_qa qa vss 4f
Cw_qab qab vss 4f
Cw_co co vss 2f
Cw_xb xb vss 3f
Cw_yb yb vss 3f
Cw_mob mob vss 4f
Cw_mo mo vss 2f
Cw_pb pb vss 3f
.ends drill_tspc23
