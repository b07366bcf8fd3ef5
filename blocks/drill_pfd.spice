* drill_pfd: 3-state phase-frequency detector of the frequency-locked helper, with a delayed reset and a
* narrow dead zone. Ports: ref_clk div_out en up dn vdd vss
*
* Topology (kit cells only). Two sky130_fd_sc_hd__dfrtp_1 with D tied high (conb_1): ref_clk sets qa,
* div_out sets qb. Reset: nand2(qa, qb) -> dlygate4sd1_1 -> and2 with en -> RESET_B of both flip-flops.
* The delay keeps RESET_B low for 0.39..0.70 ns over the corners (the runs below, at dt = 0, where both
* flip-flops clear at once), against the kit Liberty's least RESET_B low pulse at the fastest edge of
* 0.18 ns (tt 25 C 1.80 V), 0.37 ns (ss 100 C 1.60 V) and 0.20 ns (ff -40 C 1.95 V), so that both always
* reset (a flip-flop that clears first would otherwise end the reset of the other); en = 0 holds RESET_B
* low, so qa = qb = up = dn = 0.
* Dead zone (Sub-Sampling PLL Techniques, section IV: the frequency loop must inject no current once the
* phase error is small). qa and qb are each passed through a rising-edge filter: up = and2_4(qa, qad), qad
* being qa delayed by t_l, dn likewise. A phase error dt (div_out later than ref_clk: dt > 0) makes qa high
* for dt + t_r' and qb for t_r', t_r' being the reset loop time from the later flip-flop's output (nand2,
* delay, and2, RESET_B -> Q). A pulse survives the filter only if it outlasts t_l by the least overlap that
* the output and2 turns into a pulse reaching vdd/2 at the loaded pin (0.13 ns at tt), so
*   t_dz ~= t_l - t_r' + (least overlap) = t_l + t_cq - t_r + (least overlap),
* with t_r = t_cq + t_r' and t_cq as the unit bench measures them at the pins (t_r from the later edge to
* the earlier flip-flop's Q falling, t_cq clock to Q). The overlap pulse t_r' that both outputs carry at
* dt = 0 in a plain 3-state PFD is shorter than t_l at every corner and never reaches vdd/2.
* The delay line, for a zone of 0.2 ns: inv_1 -> clkdlybuf4s50_1 -> buf_1 -> buf_1 -> inv_2 (t_l = 0.62 ns
* at tt). The zone is a difference of gate delays, so it moves with process, supply and temperature; what
* sets its spread is how t_l grows from tt to ss -40 C against t_r' (x1.38 there: the reset path is made of
* falling outputs, nand2, the delay gate and and2 driving RESET_B). The first inverter turns qa's rising
* edge into a falling one, so that the long cells (clkdlybuf4s50_1, with its long-channel inner stages,
* then two buf_1) carry it as falling outputs like the reset path, and only the short final inverter rises:
* t_l grows x1.36 to ss -40 C. In exploratory runs with the pump's earlier, lighter input (one transient
* sweeping dt in 20 ps steps, scratch decks, not part of the project) a chain of the same t_l at tt with
* rising outputs throughout (clkdlybuf4s50_1 -> clkdlybuf4s25_1) gave a zone of 0.19 ns at tt but 0.28 /
* 0.30 ns (dn / up) at ss -40 C, against 0.19 and 0.26 ns for an inverted chain.
* Output gates and2_4: drill_fllcp's inputs are 13.2 um of gate on up and 6.6 um on dn (its header). With
* and2_1 there (and clkinv_1 first in the line) the unit bench at tt gave a zone of 0.277 / 0.223 ns (up /
* dn): the slow rise into the heavier up load widened the least overlap and split the two sides by 54 ps;
* and2_4 gives 0.210 / 0.200 ns. inv_1 first (a faster fall than clkinv_1) takes back the delay that
* and2_4's larger inputs add on qa and qad.
* Runs (schematic, one ngspice each: tools/devsim CORNER benches/unit/drill_pfd_tb.sp at tt, ss_hot and
* ff_cold, and ss_hot with TEMP=-40, ff_cold with TEMP=105; up and dn loaded by drill_fllcp with ports
* up dn en gear fine ..., gear = fine = 0, and one inv_1 each; zone by bisection to 0.98 ps; fit over
* |dt| = 0.4, 0.75, 1.1, 1.5 ns, all eight points at every corner):
*   run (corner, temp)     dead zone up / dn  fit: slope, offset  t_l    t_r    t_cq   t_l + t_cq - t_r
*   tt 1.80 V, 27 C        0.210 / 0.200 ns   1.000, 0.071 ns     0.621  0.800  0.254  0.074 ns
*   ss_hot 1.71 V, 105 C   0.252 / 0.244      1.006, 0.082        0.842  1.122  0.354  0.074
*   ss 1.71 V, -40 C       0.258 / 0.242      1.004, 0.079        0.845  1.109  0.355  0.091
*   ff_cold 1.89 V, -40 C  0.168 / 0.163      1.000, 0.059        0.474  0.603  0.203  0.074
*   ff 1.89 V, 105 C       0.207 / 0.202      1.000, 0.091        0.520  0.637  0.215  0.097
*   Same runs: width at vdd/2 of the pulse at the zone's edge (within one bisection step past it), up / dn:
*   9.8 / 33.5 ps (tt), 2.1 / 1.9 (ss_hot), 49.6 / 21.6 (ss -40 C), 6.9 / 27.0 (ff_cold), 14.3 / 7.9 (ff
*   105 C); 20 ps past the edge: 113 / 119 ps, 135 / 136, 146 / 152, 101 / 105, 100 / 100. The narrowest
*   pulse that reaches vdd/2 is thus a runt of a few ps to a few tens of ps at vdd/2 (how far the last
*   bisection step lands past the edge): the width rises from zero to about 0.1 ns within 20 ps of dt, and
*   beyond follows the fit's line (slope, offset), which lies 0.11..0.17 ns above zero at the zone's edge
*   (0.13 at tt). At dt = 0 (source delay 0; 11..16 ps at the pins) up and dn peak below 2 mV at every
*   corner; RESET_B is low 0.496 (tt), 0.686 (ss_hot), 0.702 (ss -40 C), 0.393 (ff_cold), 0.404 ns (ff
*   105 C) and both flip-flops are clear 5 ns later. No pulse of the wrong sign in any of the 31 runs of
*   each corner; with en = 0, up and dn stay below 6 uV. The zone spans 0.16..0.26 ns over the corners
*   (ff -40 C to ss -40 C).
* The falling edge of up/dn follows qa/qb through one and2_4, so the pulse ends with the reset.
* up and dn drive the FLL pump's switch gates and the logic (and2_4 outputs).
* Wire: 2 fF on every net driven here plus 1 fF for each cell input on the net.
.subckt drill_pfd ref_clk div_out en up dn vdd vss
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
Xfa ref_clk hi rstb vss vss vdd vdd qa sky130_fd_sc_hd__dfrtp_1
Xfb div_out hi rstb vss vss vdd vdd qb sky130_fd_sc_hd__dfrtp_1
Xr1 qa qb vss vss vdd vdd nab sky130_fd_sc_hd__nand2_1
Xr2 nab vss vss vdd vdd nabd sky130_fd_sc_hd__dlygate4sd1_1
Xr3 nabd en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1
Xla1 qa  vss vss vdd vdd qan sky130_fd_sc_hd__inv_1
Xla2 qan vss vss vdd vdd qa2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xla3 qa2 vss vss vdd vdd qa3 sky130_fd_sc_hd__buf_1
Xla4 qa3 vss vss vdd vdd qa4 sky130_fd_sc_hd__buf_1
Xla5 qa4 vss vss vdd vdd qad sky130_fd_sc_hd__inv_2
Xua qa qad vss vss vdd vdd up sky130_fd_sc_hd__and2_4
Xlb1 qb  vss vss vdd vdd qbn sky130_fd_sc_hd__inv_1
Xlb2 qbn vss vss vdd vdd qb2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlb3 qb2 vss vss vdd vdd qb3 sky130_fd_sc_hd__buf_1
Xlb4 qb3 vss vss vdd vdd qb4 sky130_fd_sc_hd__buf_1
Xlb5 qb4 vss vss vdd vdd qbd sky130_fd_sc_hd__inv_2
Xub qb qbd vss vss vdd vdd dn sky130_fd_sc_hd__and2_4
Cw_hi hi vss 4f
Cw_lo lo vss 2f
Cw_qa qa vss 5f
Cw_qb qb vss 5f
Cw_nab nab vss 3f
Cw_nabd nabd vss 3f
Cw_rstb rstb vss 4f
Cw_qan qan vss 3f
Cw_qa2 qa2 vss 3f
Cw_qa3 qa3 vss 3f
Cw_qa4 qa4 vss 3f
Cw_qad qad vss 3f
Cw_qbn qbn vss 3f
Cw_qb2 qb2 vss 3f
Cw_qb3 qb3 vss 3f
Cw_qb4 qb4 vss 3f
Cw_qbd qbd vss 3f
Cw_up up vss 2f
Cw_dn dn vss 2f
.ends drill_pfd
