* drill_core: the whole DRILL loop, every analog block as transistors (a level above the leaf blocks:
* decks .include it; sign-off lists only the leaves).
*
* Topology (docs/architecture.md):
*   ref_in -> drill_refbuf -> smp (sampling edge) and ref_clk (logic, PFD)
*   smp -> drill_sampler (osc held on C_sam from the rising smp edge, dummy keeps one C_sam on osc) -> vsam
*   smp, trim0..3 -> drill_pulser -> pul ; vsam, vtrip, pul -> drill_pump -> vctrl (sub-sampling loop)
*   vctrl -> drill_lpf (R, C1, C2; vc_mid presets vctrl to vmid) ; vctrl, band0..3 -> drill_vco -> osc, ck, vtrip
*   ck -> drill_div (N = 16 + nsel) -> div_out ; ref_clk, div_out -> drill_pfd (dead zone) -> upp, dnp (the pump's
*   pulses) and up, dn (the same events stretched for the logic: the ports up and dn)
*   upp, dnp -> drill_fllcp -> vctrl (frequency-locked helper, four times its current with gear, a quarter with fine;
*   gear also puts drill_lpf's series R at a quarter) ; ck, clk_en -> drill_clkbuf -> clk_out
*   vsam, vtrip, smp -> drill_lockdet -> win_hi, win_lo (the held sample above / below its window, once a cycle)
*   drill_bias -> nbias, pbias (pump and FLL pump currents), vmid (the preset level)
* Enables: en (bias, PFD, window detector), ss_en (pulser and pump), fll_en (FLL pump), clk_en (tile clock gate),
* vc_mid (preset), gear (the FLL's fast setting: drill_lpf's R / 4, drill_fllcp x 4), fine (drill_fllcp / 4).
* The window detector is on with the core (en), not with the sampler's pump (ss_en): from its enable it takes 29..67
* reference cycles or more to bias (its string charges its tails' gates: drill_lockdet's header), far longer than the
* logic waits after a handover, so it stays biased through the FLL's phases, deciding every held sample, and its
* bits give the sample of a handover's own edge at the first read after it (bench handover). Its 12..15 uA flow
* while the FLL runs too.
* vctrl is a port to observe it only.
*
* Wire loads: each leaf block carries its own nets' estimate (2 fF and 1 fF for each of its own gates); here each
* net between blocks adds 1 fF for each gate that it drives in the receiving blocks (counts in the comments).

.subckt drill_core ref_in clk_out ref_clk div_out up dn band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ nsel0 nsel1 nsel2 nsel3 fll_en ss_en clk_en vc_mid en gear fine win_hi win_lo vctrl vdd vss

Xrefbuf  ref_in smp ref_clk vdd vss drill_refbuf
Xbias    en nbias pbias vmid vdd vss drill_bias
Xpulser  smp ss_en trim0 trim1 trim2 trim3 pul vdd vss drill_pulser
Xsampler osc smp vsam vdd vss drill_sampler
Xpump    vsam vtrip pul ss_en nbias vctrl vdd vss drill_pump
Xlpf     vctrl vmid vc_mid gear vdd vss drill_lpf
Xvco     vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco
Xdiv     ck nsel0 nsel1 nsel2 nsel3 div_out vdd vss drill_div
Xpfd     ref_clk div_out en upp dnp up dn vdd vss drill_pfd
Xfllcp   upp dnp fll_en gear fine nbias pbias vctrl vdd vss drill_fllcp
Xclkbuf  ck clk_en clk_out vdd vss drill_clkbuf
Xlockdet vsam vtrip smp en win_hi win_lo vdd vss drill_lockdet

* Gates that each net between blocks drives in the receiving blocks (1 fF each, estimated wire load).
* smp: sampler switch drivers and pulser input (4), the window detector's clock gate (1); ref_clk: PFD flip-flop clock (1); pul: pump switches (2)
Cw_smp     smp     vss 5f
Cw_refclk  ref_clk vss 1f
Cw_pul     pul     vss 2f
* vsam, vtrip: pump input pair (1 each) and the window detector's two comparators (2 each); nbias: pump and FLL pump sources (3); pbias: FLL pump (1)
Cw_vsam    vsam    vss 3f
Cw_vtrip   vtrip   vss 3f
Cw_nbias   nbias   vss 3f
Cw_pbias   pbias   vss 1f
* vctrl: the oscillator's V-I gate (1); osc: sampler and dummy switches (2); ck: divider and clock buffer (2)
Cw_vctrl   vctrl   vss 1f
Cw_osc     osc     vss 2f
Cw_ck      ck      vss 2f
* div_out: PFD flip-flop clock (1); upp, dnp (the PFD's pulses inside): FLL pump switches (1 each); up, dn (the
* PFD's stretched pulses) leave for the logic and drive no gate here
Cw_divout  div_out vss 1f
Cw_upp     upp     vss 1f
Cw_dnp     dnp     vss 1f
.ends drill_core
