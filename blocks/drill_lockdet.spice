* drill_lockdet: window lock detector on the held sample of DRILL (two clocked comparators, once a cycle)
*
* Ports: vsam vtrip smp en win_hi win_lo vdd vss
*   vsam    held sample from drill_sampler (a held node of about 4.5 fF; 12.5 fF while the transfer switch is
*           closed): two gates of this block (MAH1, MAL2), no DC path
*   vtrip   the ring's crossing level from drill_vco's replica (0.73..0.84 V over the corners and temperatures,
*           at its operating point; on its 2 pF MIM): two gates
*   smp     from drill_refbuf: rises with the reference, high 12.5 ns (hold), low 12.5 ns (track): one nor2 input
*   en      active high (drill_core's en: on with the core, through the FLL's phases too): en = 0 turns the
*           strings, the bias and every tail off and holds win_hi = win_lo = 0; after en rises the block takes 29..67
*           reference cycles or more to decide again (Start-up, below), so its enable is not the sampler's ss_en
*   win_hi  1 when vsam - vtrip > +V_w at the last strobe;  win_lo  1 when vsam - vtrip < -V_w
*           (static CMOS from kit and2_1 cells; each drives one flip-flop D and wire)
*
* Every figure below is schematic, with the estimated wire loads at the end of this file, from the unit bench
* benches/unit/drill_lockdet_tb.sp (tools/devsim CORNER benches/unit/drill_lockdet_tb.sp), run named with it.
*
* Topology (per comparator; HI shown, LO is the same circuit with vsam and vtrip swapped and the outer taps)
*   First stage, continuously biased: two source-degenerated lvt pairs, A (vsam / vtrip, RDA between the
*   sources) and B (reference taps r2 / r3, RDB), each device on its own tail (MTA*, MTB*, mirrored from MB).
*   The drain currents are summed: node chp carries I(vsam) + I(r2), chq carries I(vtrip) + I(r3), so
*   I(chp) - I(chq) = f(vsam - vtrip) - f(r3 - r2), with f the pairs' common transfer (same devices, tails and
*   RD): the decision changes sign at vsam - vtrip = r3 - r2 whatever f's gain or linearity (B, driven by a
*   small differential reference, is a replica of A).
*   Cascodes MCH1/2 (gate vcg, a string tap) carry the two sums onto the integrating nodes dhp / dhq. MAH1's
*   drain and source never move with the strobe: its gate sees no switched charge (no tail switch on the
*   input device, no drain swing), which is what keeps the kickback on vsam small.
*   dhp / dhq are precharged to vdd by MRH1/2 while pre = 0. The strobe (clk = not smp and en, the falling smp
*   edge) releases them: they fall at I/C, the larger current faster.
*   Second stage: a latch with pfet inputs (MIH1/2 on dhp / dhq, tail MSH on clkb) and outputs ohp / ohq reset
*   low (MZH*); the side whose d node falls first rises (ohp = 1: win_hi). Kit inverters (XBH1/2) buffer both
*   outputs, so that the SR latch's state never loads the latch (the first cut took the SR latch's inputs
*   straight from a StrongARM's outputs and showed 150 mV of hysteresis in a design run: the latch's
*   state-dependent load).
*   Once the outputs are complementary (xnor2 XUH = 0), pre falls and dhp / dhq are precharged again, so they
*   never fall far enough to take the cascodes, and then the input pair, out of saturation (that would kick
*   vsam through MAH1's source). A kit nand2 SR latch holds the result through the next reset; and2 XOH gates
*   it with en.
*   Two reference strings (a window this wide does not fit one: the taps would leave the diode's gate no room).
*   HI and bias: vdd -> MSW -> R1A -> vcg -> R1B -> r3 -> RM -> r2 -> R2 -> nb (diode MB). One current I1 sets
*   HI's threshold r3 - r2 = I1 RM, the cascode gate vcg and, through MB, every tail: a resistor ratio of
*   (vdd - V_gs,MB - V_sw), V_ref,HI = (vdd - V_gs,MB - V_sw) RM / R_tot1.
*   LO: vdd -> MSW2 -> R3A -> r4 -> RO2 -> RML -> RO1 -> r1 -> R3B -> vss, a divider of vdd: r4 sits near vtrip
*   (set for 0.83 V at tt; the drawn ring's vtrip is 0.78 V there: Known limit, below) and r1 = r4 - I2 (RML +
*   2 RO) near the LO threshold, so that at LO's decision the B pair (r1 / r4) stands where the A pair (vsam /
*   vtrip) does: the threshold is then r1 - r4 whatever the pairs' common-mode (the lvt device on vsam takes its
*   tail out of saturation near the LO threshold; its replica on r1 does the same) as long as r4 sits on vtrip.
*   V_ref,LO = vdd (RML + 2 RO) / R_tot2.
*   Why the references are not the thresholds: the decision integrates after the falling smp edge, when
*   drill_sampler's transfer switch has opened and stepped vsam by about -25 mV (a design ramp run at tt: the
*   held value 0.2 ns before the edge against the value 5 ns after it), so each threshold on vsam - vtrip as the
*   pump saw it during the pulse lies about that step above its reference (HI +347 against +308 mV DC, LO about
*   -250 against -275 mV at tt).
*   Why the window is not symmetric (about +0.35 / -0.25 V): the held value flattens toward its saturation on
*   the late side (a sample after the crossing; about -0.45 V at tt, less at ss_hot), so that the same voltage
*   there is a much longer time: a -0.34 V threshold lay 67 ps after the held value's zero at tt in bench model's
*   window run and was never reached at ss_hot and ff_cold within 85 ps. HI is set for the loop's own tracking
*   of a 200 ppm reference step (the sample up to about +0.13 V in the model's terms at ss_hot), LO about 1.2
*   times the one-string cut's.
*
* Strobe: the falling smp edge. It is the latest instant of the hold (the pump's pulse ends by 0.9 + 6.1 ns
*   at trim 15, ss_hot, against 12.5 ns), it needs no delay line whose spread over corners would have to be
*   bounded, and the integration then has the whole track phase (12.5 ns) to finish before the next rising
*   smp edge. The input stage is continuous, so the comparators see vsam after the transfer switch's step:
*   each threshold lies about that step above its reference (above).
*
* Sizes and their reasons
*   MA*, MB* nfet_01v8_lvt 0.42 / 0.5: the two gates on vsam load it with 1.25 fF (part D, tt: a little above
*     the aim of 1 fF); lvt keeps the tails' drains (0.25 V at zero input) above their saturation in the window;
*     near the LO threshold the vsam device's tail leaves saturation, as its replica's on r1 does (above).
*   RDA, RDB res_xhigh_po 0.35 x 160 um (about 1.2 MOhm): the pairs' linear range I0 (2/g_m + n RD) above
*     the thresholds (up to 0.36 V), so that the pairs keep some gain at the thresholds; RD cancels in the threshold
*     (A against B). The one-string cut's 62 um gave an estimated linear range of 0.3 V, under these thresholds.
*   Tails nfet_01v8 1.5 / 8, MB 1 / 8: I0 = 1.6 x HI's string current; the long devices keep the tails'
*     mismatch (3.356 mV um / sqrt(12 um^2) = 1 mV) small against the pairs'.
*   MC* nfet_01v8_lvt 0.42 / 0.5 on vcg (1.38 V): the sums' nodes sit at 0.73 V, 0.47 V over the pairs'
*     sources (part D, tt).
*   MI* pfet_01v8 0.42 / 0.15, latch and reset devices the kit's least sizes: the d nodes' capacitance sets
*     the decision time (I / C), so the second stage's inputs are small.
*   Strings res_xhigh_po 0.35 um (ratios only: their drift, which ngspice does not show, moves the currents, I0
*     and the gain of the first stage, not the thresholds); MIM 4 x 4 um on each tap and vcg, 5 x 5 um on nb.
*
* Operating point (unit bench part D, tt: vsam = vtrip = 0.828 V, hold phase): HI's string 0.250 uA
*   (V_gs(MB) = nb = 0.674 V), tails 0.407 uA each (eight: 3.26 uA), references r3 - r2 = 307.7 mV (HI) and
*   r4 - r1 = 274.3 mV (LO), r1 / r4 = 0.553 / 0.827 V, vcg 1.379 V, tail drain 0.256 V, cascode source
*   0.727 V. ss_hot / ff_cold: HI's string 0.205 / 0.311 uA, tails 0.345 / 0.490 uA, references 290.2 / 325.5 mV
*   (HI) and 260.6 / 288.1 mV (LO), r4 0.786 / 0.868 V, vcg 1.313 / 1.445 V, tail drain 0.279 / 0.261 V.
*
* Figures (unit bench benches/unit/drill_lockdet_tb.sp, tools/devsim CORNER at commit ae0d319; triples tt /
*   ss_hot / ff_cold; one run each, 1023 / 846 / 1065 s; schematic)
*   osc's falling slope at vtrip -4.31 / -4.85 / -5.51 V/ns; the held value's slope at the lock point -9.66 /
*     -8.73 / -11.12 V/ns (part A)
*   thresholds on vsam - vtrip as the pump saw it: win_lo below -244.9 / -254.7 / -241.7 mV, win_hi above
*     +347.2 / +328.3 / +363.3 mV (+351.3 / +323.0 / +367.8 mV coming down: no hysteresis beyond the ramp's
*     5 / 10 mV steps); V_w 296.1 / 291.5 / 302.5 mV, centre +51.2 / +36.8 / +60.8 mV (by design, above)
*   window on the held slope of part A (a line): win_hi side 36.0 / 37.6 / 32.7 ps, win_lo side 25.4 / 29.2 /
*     21.7 ps. On the ring-like edge of bench model's window run (commit ae0d319), where the held value
*     flattens on the late side: 30.9 / 36.2, 30.6 / 31.2 and 28.1 / 32.1 ps either side of the held value's
*     zero, +155.2 / -144.6, +178.1 / -134.9 and +152.4 / -161.7 mV in the model's sample u
*   latency, falling smp edge to the output's vdd/2: at most 7.8 / 9.6 / 6.5 ns at the flips (the slowest
*     decisions), 7.9 / 8.3 / 6.0 ns after the step out of the window, so the outputs stand 4.7 / 2.9 / 6.0 ns
*     before the next rising smp edge; the flip-flops at ref_clk read the decision in every cycle at the three
*     corners (ff_err 0). A sample within a few mV of a threshold can decide later still (a latch's
*     resolution): in a run of the unit bench before its step search was fixed, at ff_cold, such a decision
*     came after the next rising smp edge and the flip-flop read it a cycle late
*   kickback on vsam (against a twin sampler without the block): 1.95 / 2.30 / 2.31 mV in the window (-0.31 /
*     -0.17 / -0.19 mV still there before the next transfer), 1.72 / 1.80 / 2.11 mV with win_lo = 1, 8.30 /
*     7.81 / 4.36 mV with win_hi = 1 (0.98 / 1.46 / 0.34 mV left at the next transfer); on vtrip at most 14 uV
*   input: 1.19 / 1.37 / 1.01 fF on vsam and on vtrip (hold phase, 100 MHz), no DC current
*   supply: 12.0 / 12.5 / 14.6 uA mean in the window; en = 0: 4.5 / 0.64 / 0.06 nA, outputs at most 2.5 mV
*   Mismatch (make lockdet-mc at commit ae0d319: the mismatch mode at tt, seeds 1..10, about 10 minutes a seed;
*     tools/mc_stats.py): win_hi above +336.5 mV, sigma 16.6 mV (+295.9 .. +354.0); win_lo below -253.5 mV,
*     sigma 18.8 mV (-275.9 .. -217.9); centre sigma 15.3 mV, V_w sigma 8.9 mV. At 3 sigma the window still
*     spans +286.7 / -197.3 mV, 29.7 / 20.4 ps on part A's held slope at tt, against the sampling point's own
*     mismatch of about 8.6 ps at 3 sigma (bench offset).
*
* Start-up (bench handover, benches/handover.py: drill_core's own lines of the blocks on vsam's path, the enable
*   low for a hop's FLL phase of 40 reference cycles and high again, twice, the held sample 0.5 V above and then
*   below vtrip from four cycles before, the bits read by kit flip-flops on ref_clk; schematic with the ring
*   extracted; signoff sim at commit b3540fc, where drill_core fed this block ss_en). From the enable's rise, the
*   first read from which every read gives the held sample judges the sample taken 43 / 55 / 33 reference cycles
*   later for win_hi and 45 / 58 / 34 for win_lo at tt / ss_hot / ff_cold (27 / 105 / -40 C); at -40 C 46 / 67 /
*   33 and 52 / more than 72 / 34, at 105 C 40 / 55 / 29 and 40 / 58 / 29 (the ss -40 C win_lo read never came
*   in that run's 72 reads). Until then the outputs give the SR latches' decisions from before the enable fell.
*   Cause: en = 0 pulls nb to vss (XMBO) and opens both strings (MSW, MSW2); when en rises, nb charges through the
*   HI string (about 4.5 Mohm: 1.13 V over its 0.25 uA at tt) onto MB, XCNB and the eight 1.5 / 8 um tail gates,
*   near a picofarad, and the comparators decide nothing until the tails conduct. drill_core therefore feeds the
*   block its en: it is biased before any handover and decides every sample through the FLL's phases, and its bits
*   give the sample of a handover's own edge at the first read after it (bench handover at commit 4e4a0e0: every
*   read right from the first at five of its six points; win_lo at ss -40 C, below).
*
* Known limit: at ss -40 C win_lo never rises (bench handover at commit 4e4a0e0: every one of the 72 reads after the
*   low hop misread, win_hi's right; a staircase of held levels there gave win_lo at none from -0.15 to -0.60 V,
*   design runs). At LO's threshold vsam sits near 0.45..0.55 V, where the lvt nfets carry a few nA at ss -40 C:
*   both pairs are steered fully, and their saturated currents, which the taps' common mode sets (r4 0.786 V against
*   vtrip 0.7265 V there), hold win_lo off. In DC sweeps of the first stage the LO threshold also moves by about
*   -0.4 V per volt of vtrip at every corner, and at tt -40 C a vtrip of 0.70 V loses it too (the replica gives
*   0.754 V there). Pending (handover_window); docs/failures/lockdet_lo_cold.md has the trial of pfet pairs that
*   was not kept.
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net (below);
*   vsam and vtrip reach two gates each, smp one, en three: the level above adds 1 fF for each.
.subckt drill_lockdet vsam vtrip smp en win_hi win_lo vdd vss
* strobe: clk = not smp and en (evaluate from the falling smp edge), clkb = not clk
XIEN en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
XCLK smp enb vss vss vdd vdd clk sky130_fd_sc_hd__nor2_1
XCLB clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
* reference strings: HI and bias, vdd -> MSW -> R1A -> vcg -> R1B -> r3 -> RM -> r2 -> R2 -> nb (diode MB);
*   LO, vdd -> MSW2 -> R3A -> r4 -> RO2 -> r4i -> RML -> r1i -> RO1 -> r1 -> R3B -> vss
XMSW st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1A st vcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=227.2
XR1B vcg r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=178
XRM r3 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=167
XR2 r2 nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=38
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBO nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW2 st2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3A st2 r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=527
XRO2 r4 r4i vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
XRML r4i r1i vss sky130_fd_pr__res_xhigh_po w=0.35 l=119
XRO1 r1i r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
XR3B r1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=300
XCNB vss nb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCG vss vcg sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR1 vss r1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR2 vss r2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR3 vss r3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR4 vss r4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* comparator H: first stage, two degenerated pairs summed on chp / chq, cascoded onto dhp / dhq
*   dhp carries I(vsam) + I(r2), dhq carries I(vtrip) + I(r3)
XMAH1 chp vsam sah1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAH2 chq vtrip sah2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDAH sah1 sah2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=160
XMTAH1 sah1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTAH2 sah2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBH1 chp r2 sbh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBH2 chq r3 sbh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDBH sbh1 sbh2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=160
XMTBH1 sbh1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTBH2 sbh2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCH1 dhp vcg chp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCH2 dhq vcg chq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRH1 dhp preh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRH2 dhq preh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator H: second stage (pmos inputs on dhp / dhq, outputs reset low; ohp rises when dhp falls first)
XMSH th clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIH1 ahp dhp th vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIH2 ahq dhq th vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLH1 ohp ohq ahp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLH2 ohq ohp ahq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH1 ohp ohq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH2 ohq ohp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZH1 ohp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZH2 ohq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZH3 ahp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZH4 ahq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator H: output buffers, SR latch (set when ohp rises), precharge again once decided
XBH1 ohp vss vss vdd vdd bhp sky130_fd_sc_hd__inv_1
XBH2 ohq vss vss vdd vdd bhq sky130_fd_sc_hd__inv_1
XSH1 bhp qhb vss vss vdd vdd qh sky130_fd_sc_hd__nand2_1
XSH2 bhq qh vss vss vdd vdd qhb sky130_fd_sc_hd__nand2_1
XUH bhp bhq vss vss vdd vdd uh sky130_fd_sc_hd__xnor2_1
XPH clk uh vss vss vdd vdd preh sky130_fd_sc_hd__and2_1
* comparator L: first stage, two degenerated pairs summed on clp / clq, cascoded onto dlp / dlq
*   dlp carries I(vtrip) + I(r1), dlq carries I(vsam) + I(r4)
XMAL1 clp vtrip sal1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAL2 clq vsam sal2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDAL sal1 sal2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=160
XMTAL1 sal1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTAL2 sal2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBL1 clp r1 sbl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBL2 clq r4 sbl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDBL sbl1 sbl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=160
XMTBL1 sbl1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTBL2 sbl2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCL1 dlp vcg clp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2 dlq vcg clq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL1 dlp prel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL2 dlq prel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator L: second stage (pmos inputs on dlp / dlq, outputs reset low; olp rises when dlp falls first)
XMSL tl clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIL1 alp dlp tl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIL2 alq dlq tl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLL1 olp olq alp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLL2 olq olp alq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1 olp olq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL2 olq olp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZL1 olp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZL2 olq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZL3 alp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZL4 alq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator L: output buffers, SR latch (set when olp rises), precharge again once decided
XBL1 olp vss vss vdd vdd blp sky130_fd_sc_hd__inv_1
XBL2 olq vss vss vdd vdd blq sky130_fd_sc_hd__inv_1
XSL1 blp qlb vss vss vdd vdd ql sky130_fd_sc_hd__nand2_1
XSL2 blq ql vss vss vdd vdd qlb sky130_fd_sc_hd__nand2_1
XUL blp blq vss vss vdd vdd ul sky130_fd_sc_hd__xnor2_1
XPL clk ul vss vss vdd vdd prel sky130_fd_sc_hd__and2_1
XOH qh en vss vss vdd vdd win_hi sky130_fd_sc_hd__and2_1
XOL ql en vss vss vdd vdd win_lo sky130_fd_sc_hd__and2_1
* estimated wire loads (2 fF + 1 fF for each gate inside the block on the net)
Cw_enb enb vss 5f
Cw_clk clk vss 5f
Cw_clkb clkb vss 12f
Cw_st st vss 2f
Cw_st2 st2 vss 2f
Cw_vcg vcg vss 6f
Cw_r1 r1 vss 3f
Cw_r2 r2 vss 3f
Cw_r3 r3 vss 3f
Cw_r4 r4 vss 3f
Cw_nb nb vss 11f
Cw_chp chp vss 2f
Cw_chq chq vss 2f
Cw_sah1 sah1 vss 2f
Cw_sah2 sah2 vss 2f
Cw_sbh1 sbh1 vss 2f
Cw_sbh2 sbh2 vss 2f
Cw_dhp dhp vss 3f
Cw_dhq dhq vss 3f
Cw_th th vss 2f
Cw_ahp ahp vss 2f
Cw_ahq ahq vss 2f
Cw_ohp ohp vss 5f
Cw_ohq ohq vss 5f
Cw_bhp bhp vss 4f
Cw_bhq bhq vss 4f
Cw_qh qh vss 4f
Cw_qhb qhb vss 3f
Cw_uh uh vss 3f
Cw_preh preh vss 4f
Cw_clp clp vss 2f
Cw_clq clq vss 2f
Cw_sal1 sal1 vss 2f
Cw_sal2 sal2 vss 2f
Cw_sbl1 sbl1 vss 2f
Cw_sbl2 sbl2 vss 2f
Cw_dlp dlp vss 3f
Cw_dlq dlq vss 3f
Cw_tl tl vss 2f
Cw_alp alp vss 2f
Cw_alq alq vss 2f
Cw_olp olp vss 5f
Cw_olq olq vss 5f
Cw_blp blp vss 4f
Cw_blq blq vss 4f
Cw_ql ql vss 4f
Cw_qlb qlb vss 3f
Cw_ul ul vss 3f
Cw_prel prel vss 4f
Cw_win_hi win_hi vss 2f
Cw_win_lo win_lo vss 2f
.ends drill_lockdet
