* drill_sampler unit bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* Every switched sampler has its own smp, as in drill_core: a drill_refbuf fed by the 40 MHz reference
* (50 ohm, 0.5 ns edges), a drill_pulser on smp, 4 fF of wire on smp (drill_core's estimate), 1 fF of wire and
* a clkbuf_4 with 20 fF on ref_clk (the logic's clock tree). Every vsam is loaded by a drill_pump input
* (vtrip = vdd/2, pul low, en high) and 1 fF of wire (drill_core's estimate); nbias comes from a drill_bias.
* vsam holds the sample of the last rising smp edge for the whole cycle (the sampler moves it there from
* C_sam once the main switch is open), so every vsam starts from a preset (.ic) near its osc level.
*
* A. Disturbance on a ring-like osc (1.2 GHz = 30 x 40 MHz). Four identical kit inverter chains
*    (pulse source -> inv_2 -> inv_4 -> osc, 40 fF of ring node load on osc):
*      oa: drill_sampler switched by smp        ob: drill_sampler with smp tied low (never switches)
*      oc: the main half alone, switched        od: the main half alone, smp tied low
*    The osc phase is set (first run) so that a falling osc crossing meets the switching instant (the
*    rising smp edge plus sampler_gate_delay_rise_ps, H below), as in lock. The shift of each falling
*    crossing of oa against ob (and oc against od) over one reference cycle is the timing disturbance of
*    switching, with and without the dummy.
* B. Charge kick: osc held at vdd/2 through 1 kOhm (e: drill_sampler, f: main half alone); the
*    charge through the 1 kOhm over 3 ns after each smp edge, and the peak excursion of osc.
* C. Hold: osc at 0.8, 0.9 (e), 1.0 V through 1 kOhm; the pedestal is vsam 1 ns after the second rising
*    smp edge minus the osc level, the droop is the change of vsam from 1 ns to 12 ns of hold, and
*    sampler_vsam_track_mv the change of vsam from 1 ns after that edge to 0.5 ns before the next one
*    (vsam through the track phase, when the pump does not use it).
* D. Tracking bandwidth: smp tied low, osc = 0.9 V + AC, f(-3 dB) of C_sam's node (xsg.a, inside the
*    block: vsam itself holds while smp is low).
* E. Load step: the capacitance that osc sees at 1.2 GHz with smp static low (track) minus that with
*    smp static high (hold), at osc = 0.5, 0.9 and 1.3 V, with the dummy and without it.
* F. Swing charge: an ideal 0..vdd square (100 ps edges) on osc with smp static low and static high;
*    the charge of one rising edge (track minus hold, over vdd) is the load step that sets the
*    ring's frequency shift between the two phases; with the dummy and without it.
* G. Sample memory: osc at 0.9 V through 1 kOhm, vsam preset to 0.7 V; from vsam 1 ns after the first three
*    rising smp edges, z = (v3 - v2) / (v2 - v1): the share of the old sample that each new one keeps
*    (a pole at z in the loop's discrete-time sampler model).
* H. Switch gates (sampler e, at the second rising and falling smp edges; inside the block: xse.gm is the
*    main switch's n gate, xse.gd the dummy's, xse.tm and xse.td the transfer switches' gates):
*    sampler_gate_delay_rise_ps / _fall_ps: from smp through vdd/2 to the mean of the two switch gates'
*    crossings of vdd/2 (the instant of the handover); sampler_gate_skew_rise_ps / _fall_ps: the closing
*    gate's crossing less the opening gate's (gd less gm at the rising edge, gm less gd at the falling one;
*    matched complementary gates give equal skews); sampler_gm_fall_ps, sampler_gd_fall_ps (10-90 % edges of
*    each opening gate), sampler_smp_rise_ps, sampler_smp_fall_ps (10-90 % of smp itself);
*    sampler_transfer_lag_rise_ps: tm through 0.8 vdd rising less gm through 0.8 vdd falling (the transfer
*    switch closes after the main switch opens: positive), sampler_transfer_lead_fall_ps: gm through 0.8 vdd
*    rising less tm through 0.8 vdd falling (it opens before the main switch closes: positive).
* I. sampler_vsam_load_ff: the capacitance of a vsam_load (the pump's input and 1 fF of wire) at 100 MHz,
*    0.83 V: what the dummy's copy of vsam's load (XCV inside the block) stands for.
* Figures (name = number): sampler_cswing_track_ff, sampler_dswing_dummy_ff, sampler_dswing_nodummy_ff, sampler_shift_dummy_ps, sampler_shift_nodummy_ps,
*   sampler_qkick_rise_dummy_fc, sampler_qkick_fall_dummy_fc, sampler_qkick_rise_nodummy_fc,
*   sampler_qkick_fall_nodummy_fc, sampler_glitch_dummy_mv, sampler_glitch_nodummy_mv,
*   sampler_cload_track_ff, sampler_dload_0v5_ff, sampler_dload_0v9_ff, sampler_dload_1v3_ff,
*   sampler_dload_nodummy_ff, sampler_ped_0v8_mv, sampler_ped_0v9_mv, sampler_ped_1v0_mv, sampler_droop_mv,
*   sampler_vsam_track_mv, sampler_memory_z, sampler_track_bw_ghz, sampler_phase_ps (switching instant to
*   osc crossing, after alignment), sampler_osc_trise_ps, sampler_osc_tfall_ps (10-90 % edges of the
*   ring-like osc), and the H and I figures above.

* The main half of drill_sampler alone (no dummy), for the comparison only: the gate generator and the
* main branch of blocks/drill_sampler.spice line for line, with their wire loads; the dummy's switch,
* capacitor, canceller, transfer switch and copy of vsam's load are left out (so gm and gd each drive
* two gates fewer).
.subckt smp_nodummy osc smp vsam vdd vss
XMIAN x smp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMIAP x smp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPGN smp vdd y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPGP smp vss y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGMN gm y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGMP gm y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGDN gd x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGDP gd x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTTN tm x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTTP tm x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTQN td y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTQP td y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSM osc gm a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSMP osc gd a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCA vss a sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XMKA a gd a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTM a tm vsam vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_x x vss 6f
Cw_y y vss 6f
Cw_gm gm vss 5f
Cw_gd gd vss 5f
Cw_tm tm vss 3f
Cw_td td vss 3f
Cw_a a vss 2f
Cw_vsam vsam vss 2f
.ends smp_nodummy

* smp as drill_core makes it: drill_refbuf, its pulser load, the core's wire estimates, the logic's clock load
.subckt smp_src ref_in smp hi lo vdd vss
XRB ref_in smp ref_clk vdd vss drill_refbuf
XPU smp hi lo lo lo lo pul vdd vss drill_pulser
Cw_smp smp vss 4f
Cw_pul pul vss 2f
Cw_refclk ref_clk vss 1f
Clref ref_clk vss 20f
XCB ref_clk vss vss vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
.ends smp_src

* pump input as the load of a vsam node (its output held at vdd/2, pul low, en high)
.subckt vsam_load vsam nbias hi lo vdd vss
X1 vsam vtr lo hi nbias vc vdd vss drill_pump
Vtr vtr vss {vdd/2}
Vc vc vss {vdd/2}
Cw vsam vss 1f
.ends vsam_load

.param tdo=0
Vdd vdd 0 {vdd}
Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
Xbias hi nbias pbias vmid vdd 0 drill_bias
Cw_nbias nbias 0 3f

* reference: one 40 MHz square through 50 ohm to every smp source
Vref refsrc 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
XQA ref_in smpa hi lo vdd 0 smp_src
XQC ref_in smpc hi lo vdd 0 smp_src
XQE ref_in smp hi lo vdd 0 smp_src
XQF ref_in smpf hi lo vdd 0 smp_src
XQ8 ref_in smp8 hi lo vdd 0 smp_src
XQ10 ref_in smp10 hi lo vdd 0 smp_src
XQZ ref_in smpz hi lo vdd 0 smp_src

* A. ring-like osc sources, 1.2 GHz, phase tdo
Vosc pa 0 PULSE(0 {vdd} {tdo} 80p 80p {416.67p-80p} 833.33p)
XIA pa 0 0 vdd vdd qa sky130_fd_sc_hd__inv_2
XIB pa 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2
XIC pa 0 0 vdd vdd qc sky130_fd_sc_hd__inv_2
XID pa 0 0 vdd vdd qd sky130_fd_sc_hd__inv_2
XJA qa 0 0 vdd vdd oa sky130_fd_sc_hd__inv_4
XJB qb 0 0 vdd vdd ob sky130_fd_sc_hd__inv_4
XJC qc 0 0 vdd vdd oc sky130_fd_sc_hd__inv_4
XJD qd 0 0 vdd vdd od sky130_fd_sc_hd__inv_4
Cra oa 0 40f
Crb ob 0 40f
Crc oc 0 40f
Crd od 0 40f
XSA oa smpa va vdd 0 drill_sampler
XSB ob 0 vb vdd 0 drill_sampler
XSC oc smpc vc vdd 0 smp_nodummy
XSD od 0 vd vdd 0 smp_nodummy
XLA va nbias hi lo vdd 0 vsam_load
XLB vb nbias hi lo vdd 0 vsam_load
XLC vc nbias hi lo vdd 0 vsam_load
XLD vd nbias hi lo vdd 0 vsam_load

* B./C. DC osc through 1 kOhm
Vme me0 0 {vdd/2}
Rme me0 oe 1k
Vmf mf0 0 {vdd/2}
Rmf mf0 of 1k
Vm8 m80 0 0.8
Rm8 m80 o8 1k
Vm10 m100 0 1.0
Rm10 m100 o10 1k
XSE oe smp ve vdd 0 drill_sampler
XSF of smpf vf vdd 0 smp_nodummy
XS8 o8 smp8 v8 vdd 0 drill_sampler
XS10 o10 smp10 v10 vdd 0 drill_sampler
XLE ve nbias hi lo vdd 0 vsam_load
XLF vf nbias hi lo vdd 0 vsam_load
XL8 v8 nbias hi lo vdd 0 vsam_load
XL10 v10 nbias hi lo vdd 0 vsam_load

* G. sample memory: osc at 0.9 V through 1 kOhm, vsam preset to 0.7 V
Vmz mz0 0 0.9
Rmz mz0 oz 1k
XSZ oz smpz vz vdd 0 drill_sampler
XLZ vz nbias hi lo vdd 0 vsam_load

* D. tracking: smp low, osc = 0.9 V + AC
Vtk otk 0 DC 0.9 AC 1
XSG otk 0 vg vdd 0 drill_sampler
XLG vg nbias hi lo vdd 0 vsam_load

* E. load that osc sees in track (smp = 0) and in hold (smp = vdd), at 0.5, 0.9 and 1.3 V
Vt5 ot5 0 DC 0.5 AC 1
Vh5 oh5 0 DC 0.5 AC 1
Vt9 ot9 0 DC 0.9 AC 1
Vh9 oh9 0 DC 0.9 AC 1
Vt13 ot13 0 DC 1.3 AC 1
Vh13 oh13 0 DC 1.3 AC 1
Vtn otn 0 DC 0.9 AC 1
Vhn ohn 0 DC 0.9 AC 1
XT5 ot5 0 wt5 vdd 0 drill_sampler
XH5 oh5 vdd wh5 vdd 0 drill_sampler
XT9 ot9 0 wt9 vdd 0 drill_sampler
XH9 oh9 vdd wh9 vdd 0 drill_sampler
XT13 ot13 0 wt13 vdd 0 drill_sampler
XH13 oh13 vdd wh13 vdd 0 drill_sampler
XTn otn 0 wtn vdd 0 smp_nodummy
XHn ohn vdd whn vdd 0 smp_nodummy
XLT5 wt5 nbias hi lo vdd 0 vsam_load
XLH5 wh5 nbias hi lo vdd 0 vsam_load
XLT9 wt9 nbias hi lo vdd 0 vsam_load
XLH9 wh9 nbias hi lo vdd 0 vsam_load
XLT13 wt13 nbias hi lo vdd 0 vsam_load
XLH13 wh13 nbias hi lo vdd 0 vsam_load
XLTn wtn nbias hi lo vdd 0 vsam_load
XLHn whn nbias hi lo vdd 0 vsam_load

* I. the load that vsam carries outside the block (the pump's input and drill_core's 1 fF), at 0.83 V
Vcp wcp 0 DC 0.83 AC 1
XLCP wcp nbias hi lo vdd 0 vsam_load

* F. charge that a full osc swing draws in track and in hold (osc: 0..vdd, 100 ps edges, 1.2 GHz)
Vst ost 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsh osh 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsn osn 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsm osm 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
XST ost 0 zst vdd 0 drill_sampler
XSH osh vdd zsh vdd 0 drill_sampler
XSN osn 0 zsn vdd 0 smp_nodummy
XSM osm vdd zsm vdd 0 smp_nodummy
XLST zst nbias hi lo vdd 0 vsam_load
XLSH zsh nbias hi lo vdd 0 vsam_load
XLSN zsn nbias hi lo vdd 0 vsam_load
XLSM zsm nbias hi lo vdd 0 vsam_load

* presets of the held nodes (vsam, and vsd inside the block: the dummy's copy of it) near the osc level that
* each one samples (A: the crossing, vdd/2); G's vsam starts 0.2 V off for the memory
.ic v(va)={vdd/2} v(vb)={vdd/2} v(vc)={vdd/2} v(vd)={vdd/2} v(ve)={vdd/2} v(vf)={vdd/2}
+ v(v8)=0.8 v(v10)=1.0 v(vz)=0.7
+ v(xsa.vsd)={vdd/2} v(xse.vsd)={vdd/2} v(xs8.vsd)=0.8 v(xs10.vsd)=1.0 v(xsz.vsd)=0.9

.control
set num_threads=1
option method=trap
* pass 1: find the rising smp edge, the switching instant and the falling crossing of the unloaded chain
tran 5p 30n
let hv = v(vdd)[0]/2
meas tran ts when v(smp)=$&hv rise=2
meas tran tgm1 when v(xse.gm)=$&hv fall=2
meas tran tgd1 when v(xse.gd)=$&hv rise=2
meas tran to when v(ob)=$&hv fall=1
* move the osc phase so that a falling crossing of ob lands on the switching instant
let per = 833.33e-12
let dt = (tgm1 + tgd1)/2 - to
let shift = dt - per*floor(dt/per)
alterparam tdo = $&shift
reset
tran 5p 57n
let hv = v(vdd)[0]/2
let per = 833.33e-12
meas tran ts2 when v(smp)=$&hv rise=2
meas tran tsf when v(smp)=$&hv fall=2
meas tran tob when v(ob)=$&hv fall=1
let nk = floor((ts2 - tob)/per + 0.5) + 1
meas tran tob2 when v(ob)=$&hv fall=$&nk
* H. switch gates at the second rising and falling smp edges
meas tran hgmf when v(xse.gm)=$&hv fall=2
meas tran hgdr when v(xse.gd)=$&hv rise=2
meas tran hgdf when v(xse.gd)=$&hv fall=2
meas tran hgmr when v(xse.gm)=$&hv rise=2
let gdelr = ((hgmf + hgdr)/2 - ts2)*1e12
let gdelf = ((hgdf + hgmr)/2 - tsf)*1e12
let gskr = (hgdr - hgmf)*1e12
let gskf = (hgmr - hgdf)*1e12
let l80 = v(vdd)[0]*0.8
meas tran hgmf8 when v(xse.gm)=$&l80 fall=2
meas tran htmr8 when v(xse.tm)=$&l80 rise=2
meas tran hgmr8 when v(xse.gm)=$&l80 rise=2
meas tran htmf8 when v(xse.tm)=$&l80 fall=2
let tlagr = (htmr8 - hgmf8)*1e12
let tleadf = (hgmr8 - htmf8)*1e12
let hl10 = v(vdd)[0]*0.1
let hl90 = v(vdd)[0]*0.9
meas tran hgmft trig v(xse.gm) val=$&hl90 fall=2 targ v(xse.gm) val=$&hl10 fall=2
meas tran hgdft trig v(xse.gd) val=$&hl90 fall=2 targ v(xse.gd) val=$&hl10 fall=2
meas tran hsrt trig v(smp) val=$&hl10 rise=2 targ v(smp) val=$&hl90 rise=2
meas tran hsft trig v(smp) val=$&hl90 fall=2 targ v(smp) val=$&hl10 fall=2
let hgmftp = hgmft*1e12
let hgdftp = hgdft*1e12
let hsrtp = hsrt*1e12
let hsftp = hsft*1e12
let phase = (tob2 - (hgmf + hgdr)/2)*1e12
let lv10 = v(vdd)[0]*0.1
let lv90 = v(vdd)[0]*0.9
meas tran otr trig v(oa) val=$&lv10 rise=1 td=$&ts2 targ v(oa) val=$&lv90 rise=1 td=$&ts2
meas tran tf90 when v(oa)=$&lv90 fall=1 td=$&ts2
meas tran tf10 when v(oa)=$&lv10 fall=1 td=$&tf90
let otf = tf10 - tf90
let otrp = otr*1e12
let otfp = otf*1e12
* crossing shifts over one reference cycle, starting 2 ns before the sampling edge
let k0 = nk - 3
let k = k0
let dm1 = 0
let dm2 = 0
while k < k0 + 30
  meas tran t1 when v(oa)=$&hv fall=$&k
  meas tran t2 when v(ob)=$&hv fall=$&k
  meas tran t3 when v(oc)=$&hv fall=$&k
  meas tran t4 when v(od)=$&hv fall=$&k
  let d1 = abs(t1 - t2)
  let d2 = abs(t3 - t4)
  if d1 > dm1
    let dm1 = d1
  end
  if d2 > dm2
    let dm2 = d2
  end
  let k = k + 1
end
let shd = dm1*1e12
let shn = dm2*1e12
* charge kicks: current through the 1 kOhm into the osc node
let ie = (v(me0) - v(oe))/1000
let if = (v(mf0) - v(of))/1000
let tre = ts2 + 3n
let tfe = tsf + 3n
meas tran qre integ ie from=$&ts2 to=$&tre
meas tran qfe integ ie from=$&tsf to=$&tfe
meas tran qrf integ if from=$&ts2 to=$&tre
meas tran qff integ if from=$&tsf to=$&tfe
meas tran gemax max v(oe) from=$&ts2 to=$&tre
meas tran gemin min v(oe) from=$&ts2 to=$&tre
meas tran gfmax max v(of) from=$&ts2 to=$&tre
meas tran gfmin min v(of) from=$&ts2 to=$&tre
let glitchd = max(abs(gemax - hv), abs(gemin - hv))*1e3
let glitchn = max(abs(gfmax - hv), abs(gfmin - hv))*1e3
let qred = -qre*1e15
let qfed = -qfe*1e15
let qrfn = -qrf*1e15
let qffn = -qff*1e15
* full-swing charge, rising half period of the 4th osc cycle (from 3.5 to 3.9167 ns)
meas tran qst integ i(vst) from=3.5n to=3.9167n
meas tran qsh integ i(vsh) from=3.5n to=3.9167n
meas tran qsn integ i(vsn) from=3.5n to=3.9167n
meas tran qsm integ i(vsm) from=3.5n to=3.9167n
let dqs = (qsh - qst)/v(vdd)[0]*1e15
let dqn = (qsm - qsn)/v(vdd)[0]*1e15
let cswing = -qst/v(vdd)[0]*1e15
* hold: pedestal 1 ns after the sampling edge, droop over the hold
let th1 = ts2 + 1n
let th2 = ts2 + 12n
meas tran p8 find v(v8) at=$&th1
meas tran p9 find v(ve) at=$&th1
meas tran p10 find v(v10) at=$&th1
meas tran p9b find v(ve) at=$&th2
meas tran o8a find v(o8) at=$&th1
meas tran o9a find v(oe) at=$&th1
meas tran o10a find v(o10) at=$&th1
let ped8 = (p8 - o8a)*1e3
let ped9 = (p9 - o9a)*1e3
let ped10 = (p10 - o10a)*1e3
let droop = (p9b - p9)*1e3
let th3 = ts2 + per*30 - 0.5n
meas tran p9c find v(ve) at=$&th3
let vtrk = (p9c - p9)*1e3
* sample memory: vsam 1 ns after the first three rising smp edges
meas tran tz1 when v(smp)=$&hv rise=1
let tz2 = ts2
let tz3 = ts2 + per*30
let tz1 = tz1 + 1n
let tz2 = tz2 + 1n
let tz3 = tz3 + 1n
meas tran z1 find v(vz) at=$&tz1
meas tran z2 find v(vz) at=$&tz2
meas tran z3 find v(vz) at=$&tz3
let zm = (z3 - z2)/(z2 - z1)
echo "sampler_gate_delay_rise_ps = $&gdelr"
echo "sampler_gate_delay_fall_ps = $&gdelf"
echo "sampler_gate_skew_rise_ps = $&gskr"
echo "sampler_gate_skew_fall_ps = $&gskf"
echo "sampler_gm_fall_ps = $&hgmftp"
echo "sampler_gd_fall_ps = $&hgdftp"
echo "sampler_smp_rise_ps = $&hsrtp"
echo "sampler_smp_fall_ps = $&hsftp"
echo "sampler_transfer_lag_rise_ps = $&tlagr"
echo "sampler_transfer_lead_fall_ps = $&tleadf"
echo "sampler_phase_ps = $&phase"
echo "sampler_cswing_track_ff = $&cswing"
echo "sampler_dswing_dummy_ff = $&dqs"
echo "sampler_dswing_nodummy_ff = $&dqn"
echo "sampler_osc_trise_ps = $&otrp"
echo "sampler_osc_tfall_ps = $&otfp"
echo "sampler_shift_dummy_ps = $&shd"
echo "sampler_shift_nodummy_ps = $&shn"
echo "sampler_qkick_rise_dummy_fc = $&qred"
echo "sampler_qkick_fall_dummy_fc = $&qfed"
echo "sampler_qkick_rise_nodummy_fc = $&qrfn"
echo "sampler_qkick_fall_nodummy_fc = $&qffn"
echo "sampler_glitch_dummy_mv = $&glitchd"
echo "sampler_glitch_nodummy_mv = $&glitchn"
echo "sampler_ped_0v8_mv = $&ped8"
echo "sampler_ped_0v9_mv = $&ped9"
echo "sampler_ped_1v0_mv = $&ped10"
echo "sampler_droop_mv = $&droop"
echo "sampler_vsam_track_mv = $&vtrk"
echo "sampler_memory_z = $&zm"
* tracking bandwidth
ac dec 40 1e8 1e11
meas ac f3 when vdb(xsg.a)=-3 fall=1
let bw = f3/1e9
echo "sampler_track_bw_ghz = $&bw"
* load step seen by osc at 1.2 GHz: C = -Im(I(source))/omega, track minus hold
let w = 2*pi*frequency
let dc5 = (imag(i(vh5)) - imag(i(vt5)))/w*1e15
let dc9 = (imag(i(vh9)) - imag(i(vt9)))/w*1e15
let dc13 = (imag(i(vh13)) - imag(i(vt13)))/w*1e15
let dcn = (imag(i(vhn)) - imag(i(vtn)))/w*1e15
let ct9 = -imag(i(vt9))/w*1e15
meas ac dl5 find dc5 at=1.2e9
meas ac dl9 find dc9 at=1.2e9
meas ac dl13 find dc13 at=1.2e9
meas ac dln find dcn at=1.2e9
meas ac clt9 find ct9 at=1.2e9
let cvl = -imag(i(vcp))/w*1e15
meas ac cvsl find cvl at=1e8
echo "sampler_cload_track_ff = $&clt9"
echo "sampler_vsam_load_ff = $&cvsl"
echo "sampler_dload_0v5_ff = $&dl5"
echo "sampler_dload_0v9_ff = $&dl9"
echo "sampler_dload_1v3_ff = $&dl13"
echo "sampler_dload_nodummy_ff = $&dln"
.endc
.end
