* drill_lockdet: window lock detector on the held sample of DRILL (two clocked comparators, once a cycle)
*
* Ports: vsam vtrip smp en win_hi win_lo vdd vss
*   vsam    held sample from drill_sampler (a held node of about 4.5 fF; 12.5 fF while the transfer switch is
*           closed): two gates of this block (MAH1, MAL2), no DC path
*   vtrip   the ring's crossing level from drill_vco's replica (0.78..0.85 V, on its 2 pF MIM): two gates
*   smp     from drill_refbuf: rises with the reference, high 12.5 ns (hold), low 12.5 ns (track): one nor2 input
*   en      active high (ss_en): en = 0 turns the string, the bias and every tail off and holds win_hi = win_lo = 0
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
*   Reference string (vdd -> MSW -> R1A -> vcg -> R1B -> r4 -> RO2 -> r3 -> RM -> r2 -> RO1 -> r1 -> R2 -> MB):
*   one current sets the thresholds (HI: r3 - r2 = I RM, LO: r4 - r1 = I (RM + 2 RO)), the cascode gate vcg and,
*   through the diode MB, every tail. The thresholds are resistor ratios of (vdd - V_gs(MB)):
*       V_ref,HI = (vdd - V_gs,MB - V_sw) RM / R_tot,   V_ref,LO = (vdd - V_gs,MB - V_sw) (RM + 2 RO) / R_tot.
*   Why HI's and LO's references differ: the decision integrates after the falling smp edge, when drill_sampler's
*   transfer switch has opened and stepped vsam by about -25 mV (a design ramp run at tt: the held value 0.2 ns
*   before the edge against the value 5 ns after it); RO shifts both references by about that step, so that the window is
*   centred on vsam - vtrip as the pump saw it during the pulse.
*
* Strobe: the falling smp edge. It is the latest instant of the hold (the pump's pulse ends by 0.9 + 6.1 ns
*   at trim 15, ss_hot, against 12.5 ns), it needs no delay line whose spread over corners would have to be
*   bounded, and the integration then has the whole track phase (12.5 ns) to finish before the next rising
*   smp edge. The input stage is continuous, so the comparators see vsam after the transfer switch's step:
*   the string's RO takes that step out (above).
*
* Sizes and their reasons
*   MA*, MB* nfet_01v8_lvt 0.42 / 0.5: the two gates on vsam load it with 1.25 fF (part D, tt: a little above
*     the aim of 1 fF); lvt keeps the tails' drains (0.25 V at zero input) above their saturation at the LO
*     threshold.
*   RDA, RDB res_xhigh_po 0.35 x 62 um (about 460 kOhm): the pairs' linear range I0 (2/g_m + n RD), estimated
*     0.3 V (not measured), above V_w, so that the pairs keep gain at the thresholds; RD cancels in the
*     threshold (A against B).
*   Tails nfet_01v8 1.5 / 8, MB 1 / 8: I0 = 1.5 x the string current; the long devices keep the tails'
*     mismatch (3.356 mV um / sqrt(12 um^2) = 1 mV) small against the pairs'.
*   MC* nfet_01v8_lvt 0.42 / 0.5 on vcg (1.10 V): the sums' nodes sit at 0.48 V, 0.23 V over the pairs'
*     sources (part D, tt).
*   MI* pfet_01v8 0.42 / 0.15, latch and reset devices the kit's least sizes: the d nodes' capacitance sets
*     the decision time (I / C), so the second stage's inputs are small.
*   String res_xhigh_po 0.35 um (ratios only: its drift, which ngspice does not show, moves the current, I0
*     and the gain of the first stage, not the thresholds); MIM 4 x 4 um on each tap and vcg, 5 x 5 um on nb.
*
* Operating point (unit bench part D, tt: vsam = vtrip = 0.828 V, hold phase): string current 0.250 uA
*   (V_gs(MB) = nb = 0.674 V), tails 0.407 uA each (eight: 3.26 uA), references r3 - r2 = 169.5 mV (HI) and
*   r4 - r1 = 232.4 mV (LO), r1 / r4 = 0.712 / 0.945 V, vcg 1.098 V, tail drain 0.253 V, cascode source
*   0.481 V. ss_hot / ff_cold: string 0.205 / 0.311 uA, tails 0.345 / 0.490 uA, references 159.8 / 179.3 mV
*   (HI) and 219.2 / 245.9 mV (LO), vcg 1.047 / 1.147 V, tail drain 0.273 / 0.257 V.
*
* Figures (unit bench benches/unit/drill_lockdet_tb.sp, tools/devsim CORNER; triples tt / ss_hot / ff_cold; one
*   run each, 1133 / about 1200 / about 1000 s)
*   osc's falling slope at vtrip -4.31 / -4.85 / -5.51 V/ns; the held value's slope at the lock point -9.57 /
*     -8.71 / -11.11 V/ns (part A)
*   thresholds on vsam - vtrip as the pump saw it: win_lo below -206.2 / -193.4 / -220.8 mV, win_hi above
*     +201.5 / +231.5 / +210.7 mV (+205.8 / +234.9 / +206.4 mV coming down: no hysteresis beyond the ramp's
*     5 / 10 mV steps); V_w 203.8 / 212.5 / 215.8 mV, centre -2.3 / +19.1 / -5.0 mV
*   window on the held slope 21.3 / 24.4 / 19.4 ps (win_hi side 21.1 / 26.6 / 19.0 ps, win_lo side 21.6 /
*     22.2 / 19.9 ps)
*   latency, falling smp edge to the output's vdd/2: at most 7.6 / 8.9 / 6.0 ns (the flips, the slowest
*     decisions), so the outputs stand 17.4 / 16.1 / 19.0 ns before the next rising smp edge; the flip-flops
*     at ref_clk read the decision in every cycle at the three corners
*   kickback on vsam (against a twin sampler without the block): 1.8 / 1.7 / 1.9 mV in the window (0.2 / 0.4 /
*     0.2 mV still there before the next transfer), 1.6 / 1.6 / 1.9 mV with win_lo = 1, 3.8 / 3.4 / 4.2 mV with
*     win_hi = 1 (what stays until the next transfer: the held node of a decision out of the window); on vtrip
*     at most 6 uV
*   input: 1.25 / 1.49 / 1.10 fF on vsam and on vtrip (hold phase, 100 MHz), no DC current
*   supply: 11.8 / 11.0 / 14.8 uA mean in the window (the first stage and the string 3.5 uA at tt; the rest the
*     second stages, the kit inverters and xnor2 while the d nodes fall, and the reset edge); en = 0: 2.4 /
*     0.4 / 0.07 nA, outputs at most 2.5 mV
*   Mismatch: the 10-seed run of the bench's mismatch mode at tt is not finished yet (the comparators' offset
*   sigma is not in this header).
*
* Wire load estimate (until drawn): Cw = 2 fF + 1 fF for each gate inside the block on the net (below);
*   vsam and vtrip reach two gates each, smp one, en three: the level above adds 1 fF for each.
.subckt drill_lockdet vsam vtrip smp en win_hi win_lo vdd vss
* strobe: clk = not smp and en (evaluate from the falling smp edge), clkb = not clk
XIEN en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
XCLK smp enb vss vss vdd vdd clk sky130_fd_sc_hd__nor2_1
XCLB clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
* reference string and bias: vdd -> MSW -> R1A -> vcg -> R1B -> r4 -> RO2 -> r3 -> RM -> r2 -> RO1 -> r1 -> R2 -> nb (diode MB)
XMSW st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1A st vcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=380
XR1B vcg r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=83
XRO2 r4 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.1
XRM r3 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=92
XRO1 r2 r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.1
XR2 r1 nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=21
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBO nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XRDAH sah1 sah2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=62
XMTAH1 sah1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTAH2 sah2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBH1 chp r2 sbh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBH2 chq r3 sbh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDBH sbh1 sbh2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=62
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
XRDAL sal1 sal2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=62
XMTAL1 sal1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTAL2 sal2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBL1 clp r1 sbl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBL2 clq r4 sbl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDBL sbl1 sbl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=62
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
