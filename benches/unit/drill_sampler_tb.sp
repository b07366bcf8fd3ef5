* drill_sampler unit bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* smp comes from a drill_refbuf fed by the 40 MHz reference (50 ohm, 0.5 ns edges); that smp also
* drives a drill_pulser as in the loop. Every vsam is loaded by a drill_pump input (vtrip = vdd/2,
* nbias from a diode nfet_01v8 2/2 fed 5 uA by a pfet mirror), plus 1 fF of wire for its gate.
*
* A. Disturbance on a ring-like osc (1.2 GHz = 30 x 40 MHz). Four identical kit inverter chains
*    (pulse source -> inv_2 -> inv_4 -> osc, 40 fF of ring node load on osc, edges of 100..150 ps):
*      oa: drill_sampler switched by smp        ob: drill_sampler with smp tied low (never switches)
*      oc: the main half alone, switched        od: the main half alone, smp tied low
*    The osc phase is set (first run) so that the rising smp edge meets a falling osc crossing,
*    as in lock. The shift of each falling crossing of oa against ob (and oc against od) over one
*    reference cycle is the timing disturbance of switching, with and without the dummy.
* B. Charge kick: osc held at vdd/2 through 1 kOhm (e: drill_sampler, f: main half alone); the
*    charge through the 1 kOhm over 3 ns after each smp edge, and the peak excursion of osc.
* C. Hold: osc at 0.8, 0.9 (e), 1.0 V through 1 kOhm; the pedestal is vsam 1 ns after the rising
*    smp edge minus the osc level, the droop is the change of vsam from 1 ns to 12 ns of hold.
* D. Tracking bandwidth: smp tied low, osc = 0.9 V + AC, f(-3 dB) of vsam (ac analysis).
* E. Load step: the capacitance that osc sees at 1.2 GHz with smp static low (track) minus that with
*    smp static high (hold), at osc = 0.5, 0.9 and 1.3 V, with the dummy and without it.
* F. Swing charge: an ideal 0..vdd square (100 ps edges) on osc with smp static low and static high;
*    the charge of one rising edge (track minus hold, over vdd) is the load step that sets the
*    ring's frequency shift between the two phases; with the dummy and without it.
* Figures (name = number): sampler_cswing_track_ff, sampler_dswing_dummy_ff, sampler_dswing_nodummy_ff, sampler_shift_dummy_ps, sampler_shift_nodummy_ps,
*   sampler_qkick_rise_dummy_fc, sampler_qkick_fall_dummy_fc, sampler_qkick_rise_nodummy_fc,
*   sampler_qkick_fall_nodummy_fc, sampler_glitch_dummy_mv, sampler_glitch_nodummy_mv,
*   sampler_cload_track_ff, sampler_dload_0v5_ff, sampler_dload_0v9_ff, sampler_dload_1v3_ff,
*   sampler_dload_nodummy_ff, sampler_ped_0v8_mv, sampler_ped_0v9_mv, sampler_ped_1v0_mv, sampler_droop_mv,
*   sampler_track_bw_ghz, sampler_phase_ps (sampling edge to osc crossing, after alignment),
*   sampler_osc_trise_ps, sampler_osc_tfall_ps (10-90 % edges of the ring-like osc)

* The main half of drill_sampler alone (no dummy), for the comparison only: the same devices and
* wire loads as the main branch of blocks/drill_sampler.spice, line for line.
.subckt smp_nodummy osc smp vsam vdd vss
XMIN smpb smp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIP smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMSN osc smpb vsam vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP osc smp vsam vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS vss vsam sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
Cw_smpb smpb vss 4f
Cw_vsam vsam vss 2f
.ends smp_nodummy

* pump input as the load of a vsam node (its output held at vdd/2, pul low, en high)
.subckt vsam_load vsam nbias vdd vss
X1 vsam vtr vss vdd nbias vc vdd vss drill_pump
Vtr vtr vss {vdd/2}
Vc vc vss {vdd/2}
Cw vsam vss 1f
.ends vsam_load

.param tdo=0
Vdd vdd 0 {vdd}
* bias: 5 uA into a diode nfet_01v8 2/2 through a pfet mirror
Iref pr 0 5u
XPR pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM nbias pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference -> drill_refbuf -> smp (with the pulser and 20 fF + clkbuf_4 on ref_clk as in the loop)
Vref refsrc 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
XRB ref_in smp ref_clk vdd 0 drill_refbuf
XPU smp vdd 0 0 0 0 pul vdd 0 drill_pulser
Cw_ref_clk ref_clk 0 20f
XCB ref_clk 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
* smp reaches 3 gates in each switched sampler and 1 in the pulser: 1 fF of wire each
Cw_smp smp 0 10f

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
XSA oa smp va vdd 0 drill_sampler
XSB ob 0 vb vdd 0 drill_sampler
XSC oc smp vc vdd 0 smp_nodummy
XSD od 0 vd vdd 0 smp_nodummy
XLA va nbias vdd 0 vsam_load
XLB vb nbias vdd 0 vsam_load
XLC vc nbias vdd 0 vsam_load
XLD vd nbias vdd 0 vsam_load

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
XSF of smp vf vdd 0 smp_nodummy
XS8 o8 smp v8 vdd 0 drill_sampler
XS10 o10 smp v10 vdd 0 drill_sampler
XLE ve nbias vdd 0 vsam_load
XLF vf nbias vdd 0 vsam_load
XL8 v8 nbias vdd 0 vsam_load
XL10 v10 nbias vdd 0 vsam_load

* D. tracking: smp low, osc = 0.9 V + AC
Vtk otk 0 DC 0.9 AC 1
XSG otk 0 vg vdd 0 drill_sampler
XLG vg nbias vdd 0 vsam_load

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
XLT5 wt5 nbias vdd 0 vsam_load
XLH5 wh5 nbias vdd 0 vsam_load
XLT9 wt9 nbias vdd 0 vsam_load
XLH9 wh9 nbias vdd 0 vsam_load
XLT13 wt13 nbias vdd 0 vsam_load
XLH13 wh13 nbias vdd 0 vsam_load
XLTn wtn nbias vdd 0 vsam_load
XLHn whn nbias vdd 0 vsam_load

* F. charge that a full osc swing draws in track and in hold (osc: 0..vdd, 100 ps edges, 1.2 GHz)
Vst ost 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsh osh 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsn osn 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
Vsm osm 0 PULSE(0 {vdd} 1n 100p 100p 316.67p 833.33p)
XST ost 0 zst vdd 0 drill_sampler
XSH osh vdd zsh vdd 0 drill_sampler
XSN osn 0 zsn vdd 0 smp_nodummy
XSM osm vdd zsm vdd 0 smp_nodummy
XLST zst nbias vdd 0 vsam_load
XLSH zsh nbias vdd 0 vsam_load
XLSN zsn nbias vdd 0 vsam_load
XLSM zsm nbias vdd 0 vsam_load

.control
set num_threads=1
option method=trap
* pass 1: find the rising smp edge and the falling crossing of the unloaded chain phase
tran 5p 30n
let hv = v(vdd)[0]/2
meas tran ts when v(smp)=$&hv rise=2
meas tran to when v(ob)=$&hv fall=1
* move the osc phase so that a falling crossing of ob lands on the rising smp edge
let per = 833.33e-12
let dt = ts - to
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
let phase = (tob2 - ts2)*1e12
let lv10 = v(vdd)[0]*0.1
let lv90 = v(vdd)[0]*0.9
meas tran otr trig v(oa) val=$&lv10 rise=1 td=$&ts2 targ v(oa) val=$&lv90 rise=1 td=$&ts2
meas tran otf trig v(oa) val=$&lv90 fall=1 td=$&ts2 targ v(oa) val=$&lv10 fall=1 td=$&ts2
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
* tracking bandwidth
ac dec 40 1e8 1e11
meas ac f3 when vdb(vg)=-3 fall=1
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
echo "sampler_cload_track_ff = $&clt9"
echo "sampler_dload_0v5_ff = $&dl5"
echo "sampler_dload_0v9_ff = $&dl9"
echo "sampler_dload_1v3_ff = $&dl13"
echo "sampler_dload_nodummy_ff = $&dln"
.endc
.end
