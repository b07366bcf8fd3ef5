* drill_pfd: 3-state phase-frequency detector of the frequency-locked helper, with a delayed reset and a
* dead zone. Ports: ref_clk div_out en up dn vdd vss
*
* Topology (kit cells only). Two sky130_fd_sc_hd__dfrtp_1 with D tied high (conb_1): ref_clk sets qa,
* div_out sets qb. Reset: nand2(qa, qb) -> dlygate4sd1_1 -> and2 with en -> RESET_B of both flip-flops.
* The delay keeps RESET_B low for about 0.4 ns after the flip-flops have cleared, so that both always
* reset (a flip-flop that clears first would otherwise end the reset of the other); en = 0 holds RESET_B
* low, so qa = qb = up = dn = 0.
* Dead zone (Sub-Sampling PLL Techniques, section IV: the frequency loop must inject no current once the
* phase error is small). qa and qb are each passed through a rising-edge filter: up = qa AND qa delayed
* by t_l (four clkdlybuf4s50_1 and two dlygate4sd1_1), dn likewise. A phase error dt (div_out later than
* ref_clk: dt > 0) makes qa high for dt + t_r' and qb for t_r', t_r' being the reset loop time from the
* later flip-flop's output (nand2, delay, and2, RESET_B -> Q). A pulse survives the filter only if it is
* longer than t_l, so
*   up width = dt - t_dz  (dt > t_dz),   dn width = -dt - t_dz  (dt < -t_dz),   t_dz = t_l - t_r',
* and the overlap pulse t_r' that both outputs carry in a plain 3-state PFD never reaches the pump.
* The unit bench (benches/unit/drill_pfd_tb.sp) measures at the pins t_r = t_cq + t_r' (the later edge to
* the reset of the earlier flip-flop's Q) and t_cq (clock to Q), so t_dz = t_l + t_cq - t_r. Both terms
* are gate delays, so t_dz follows the process and temperature. Runs (schematic; benches/unit/drill_pfd_tb.sp,
* tt, ss_hot, ff_cold and ss_hot with TEMP=-40; ff 105 C, ff_cold with TEMP=105, from the same deck before a
* change of the fit's point count alone, all eight points giving pulses there):
*   run (corner, temp)      dead zone up / dn  fit: slope, offset  t_l    t_r    t_cq   t_l + t_cq - t_r
*   tt 1.80 V, 27 C         1.509 / 1.501 ns   1.000, 1.409 ns     1.942  0.781  0.245  1.406 ns
*   ss_hot 1.71 V, 105 C    1.966 / 1.958      1.025, 1.892        2.578  1.103  0.344  1.819
*   ss 1.71 V, -40 C        2.141 / 2.127      1.000, 2.013 (a)    2.733  1.084  0.343  1.991
*   ff_cold 1.89 V, -40 C   1.200 / 1.192      1.000, 1.131        1.510  0.592  0.195  1.113
*   ff 1.89 V, 105 C        1.260 / 1.254      1.000, 1.181        1.580  0.624  0.206  1.162
*   The dead zone is the smallest |dt| whose pulse crosses vdd/2 (bisection to 1 ps); the fit is the
*   pulse width against |dt| at |dt| = 2..3.5 ns ((a) six points: at ss -40 C |dt| = 2 ns lies inside the
*   dead zone). No pulse of the wrong sign in any run; with en = 0, up and dn stay below 6 uV. The dead zone
*   spans 1.19..2.14 ns over the corners (ff -40 C to ss -40 C): the slowest corner is the cold ss one, where
*   the delay cells are slowest. t_r' = t_r - t_cq is 0.54 ns at tt.
* The falling edge of up/dn follows qa/qb through one and2, so the pulse ends with the reset.
* up and dn drive the FLL pump's enable gates and the logic (and2_1 outputs).
* Wire: 2 fF on every net driven here plus 1 fF for each cell input on the net.
.subckt drill_pfd ref_clk div_out en up dn vdd vss
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
Xfa ref_clk hi rstb vss vss vdd vdd qa sky130_fd_sc_hd__dfrtp_1
Xfb div_out hi rstb vss vss vdd vdd qb sky130_fd_sc_hd__dfrtp_1
Xr1 qa qb vss vss vdd vdd nab sky130_fd_sc_hd__nand2_1
Xr2 nab vss vss vdd vdd nabd sky130_fd_sc_hd__dlygate4sd1_1
Xr3 nabd en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1
Xla1 qa  vss vss vdd vdd qa1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xla2 qa1 vss vss vdd vdd qa2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xla3 qa2 vss vss vdd vdd qa3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xla4 qa3 vss vss vdd vdd qa4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xla5 qa4 vss vss vdd vdd qa5 sky130_fd_sc_hd__dlygate4sd1_1
Xla6 qa5 vss vss vdd vdd qad sky130_fd_sc_hd__dlygate4sd1_1
Xua qa qad vss vss vdd vdd up sky130_fd_sc_hd__and2_1
Xlb1 qb  vss vss vdd vdd qb1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlb2 qb1 vss vss vdd vdd qb2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlb3 qb2 vss vss vdd vdd qb3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlb4 qb3 vss vss vdd vdd qb4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlb5 qb4 vss vss vdd vdd qb5 sky130_fd_sc_hd__dlygate4sd1_1
Xlb6 qb5 vss vss vdd vdd qbd sky130_fd_sc_hd__dlygate4sd1_1
Xub qb qbd vss vss vdd vdd dn sky130_fd_sc_hd__and2_1
Cw_hi hi vss 4f
Cw_lo lo vss 2f
Cw_qa qa vss 5f
Cw_qb qb vss 5f
Cw_nab nab vss 3f
Cw_nabd nabd vss 3f
Cw_rstb rstb vss 4f
Cw_qa1 qa1 vss 3f
Cw_qa2 qa2 vss 3f
Cw_qa3 qa3 vss 3f
Cw_qa4 qa4 vss 3f
Cw_qa5 qa5 vss 3f
Cw_qad qad vss 3f
Cw_qb1 qb1 vss 3f
Cw_qb2 qb2 vss 3f
Cw_qb3 qb3 vss 3f
Cw_qb4 qb4 vss 3f
Cw_qb5 qb5 vss 3f
Cw_qbd qbd vss 3f
Cw_up up vss 2f
Cw_dn dn vss 2f
.ends drill_pfd
