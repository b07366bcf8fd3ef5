* drill_lpf unit bench: filter values and corners with gear = 0 and gear = 1 (AC), preset-switch and
* gear-switch on-resistance (DC), off leakage over vctrl 0.4..1.4 V (DC), the preset transient from both ends
* of the control range with vmid from a drill_bias, and the step that each edge of gear puts on vctrl at rest.
* Plain ngspice deck for tools/devsim (the kit's models, blocks and cells come from the header; the supply is
* {vdd}). Prints "name = number" lines; a measurement that fails stops the run with exit status 1.
*
* Instances
*   XFA  AC, gear = 0: vctrl driven by a 0.9 V source with a 1 V AC part; vc_mid = 0; vmid from XBA.
*   XFG  AC, gear = 1: the same. For both, Y = i / v; C1 + C2 = Im Y / w at 1 kHz; R and C2 from Y at
*        10 MHz (w R C1 = 50), solved with the R-C1 branch's own part of Y taken out (three passes of
*        C2 = (Im Y - Im Y_b) / w, Y_b = 1 / (R + 1 / (j w C1)), R = Re 1 / (Y - j w C2)), so that the
*        result is the exact R-C1-C2 model's. 10 MHz rather than 100 MHz: vm (between the two pieces of R)
*        carries the gear switch's junctions, which at 100 MHz take a part of the current around the
*        3R/4 piece (lpf_r_100mhz prints the 100 MHz reading for comparison). f_z and f_p follow from the
*        equations of the block's header.
*   XFR  preset on-resistance: vc_mid = 1, gear = 0, vmid and vctrl from bench sources at level V and
*        V + 10 mV, for V = 0.4, 0.9, 1.4 V. With both gates alike, Ron = dv (1 + a) / I, where
*        a = (v(vc1) - vmid) / dv (TG1 carries dv / Ron, the R-TG2 path dv / (R + Ron) = a dv / Ron).
*   XFS  gear on-resistance: vc_mid = 1, gear = 1, vmid swept 0.4..1.4 V and vctrl 10 mV above it, so that
*        a current flows vctrl -> R/4 -> vm -> (3R/4 and the gear switch) -> vc1 -> TG2 -> vmid;
*        R_on = (v(vm) - v(vc1)) / (i_d of the switch's nfet + i_d of its pfet), the device currents read
*        inside the block; printed at 0.4, 0.9, 1.4 V, and its largest value over the sweep (25 mV steps),
*        where it lies, and its ratio to R/4 (R of XFA).
*   XFL  leakage: vc_mid = 0, gear = 0, vmid from XBL, vctrl swept 0.4..1.4 V; the current into vctrl is
*        the sum of both switches' leakage (what leaks from vc1 or vm reaches vctrl through R at DC). It
*        includes ngspice's gmin, 1e-12 S across every junction (linear in vctrl: the figure's part at 27 C
*        and below); a second sweep at a lower gmin is not used, as vm and vc1 then hang on femtosiemens and
*        the solution at -40 C is not reliable (nA of error).
*   XP1, XP2 preset transient: vctrl and vc1 start at 0.4 V (XP1) and 1.4 V (XP2) (initial conditions),
*        each with its own drill_bias (XBP1, XBP2) on vmid; vc_mid rises at 1 us and falls at 4 us.
*   XG1, XG2, XG3 the gear steps at rest: vctrl, vm and vc1 start at 0.4 / 0.9 / 1.4 V (initial
*        conditions), vc_mid = 0, vmid from XBG; gear rises at 0.5 us and falls at 3 us. The step is
*        v(vctrl) at the edge + 5 R C2 (the C2 bump spread; R, C2 of XFA) and at the edge + 5 R (C1 + C2) / 4
*        (lasting), each less v(vctrl) 5 ns before the edge; the bump is the largest excursion in between.
* vc_mid and gear of every instance come from kit inverters fed through 50 ohm (100 ps edges where they
* move). vctrl also carries 50 fF for the next stages (the oscillator's V-I input gate and the pumps' output
* junctions), and each net between blocks 2 fF plus 1 fF per gate that it drives (gear: one gate in each block).

Vdd vdd 0 {vdd}
Vdig vdd_d 0 {vdd}

* ---- vc_mid and gear levels through kit inverters (source high = output low) ----
Vhi src_hi 0 {vdd}
Vlo src_lo 0 0
Rhi src_hi in_hi 50
Rlo src_lo in_lo 50
XIOFF in_hi 0 0 vdd_d vdd_d vcm_off sky130_fd_sc_hd__inv_1
XION in_lo 0 0 vdd_d vdd_d vcm_on sky130_fd_sc_hd__inv_1
XIGOFF in_hi 0 0 vdd_d vdd_d gr_off sky130_fd_sc_hd__inv_1
XIGON in_lo 0 0 vdd_d vdd_d gr_on sky130_fd_sc_hd__inv_1
Vpr src_p 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd})
Rpr src_p in_p 50
XIP in_p 0 0 vdd_d vdd_d vcm_p sky130_fd_sc_hd__inv_1
Vgr src_g 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 3u 0 3.0001u {vdd})
Rgr src_g in_g 50
XIGP in_g 0 0 vdd_d vdd_d gr_p sky130_fd_sc_hd__inv_1
Cvcm_off vcm_off 0 6f
Cvcm_on vcm_on 0 6f
Cvcm_p vcm_p 0 10f
Cgr_off gr_off 0 7f
Cgr_on gr_on 0 4f
Cgr_p gr_p 0 5f
* bias enables from a kit tie cell
XTEN 0 0 vdd_d vdd_d en_hi en_lo sky130_fd_sc_hd__conb_1

* ---- XFA, XFG: impedance ----
XBA en_hi nba pba vma vdd 0 drill_bias
Vfa vca 0 dc 0.9 ac 1
XFA vca vma vcm_off gr_off vdd 0 drill_lpf
Vfg vcg 0 dc 0.9 ac 1
XFG vcg vma vcm_off gr_on vdd 0 drill_lpf
Cma vma 0 3f

* ---- XFR: preset on-resistance ----
Vmr vmr 0 0.9
Vcr vcr 0 0.91
XFR vcr vmr vcm_on gr_off vdd 0 drill_lpf

* ---- XFS: gear on-resistance ----
Vms vms 0 0.9
Vcs vcs vms 0.01
XFS vcs vms vcm_on gr_on vdd 0 drill_lpf

* ---- XFL: leakage ----
XBL en_hi nbl pbl vml vdd 0 drill_bias
Vcl vcl 0 0.9
XFL vcl vml vcm_off gr_off vdd 0 drill_lpf
Cml vml 0 3f

* ---- XP1, XP2: preset ----
XBP1 en_hi nb1 pb1 vm1 vdd 0 drill_bias
XP1 vc1 vm1 vcm_p gr_off vdd 0 drill_lpf
Cl1 vc1 0 50f
Cm1 vm1 0 3f
XBP2 en_hi nb2 pb2 vm2 vdd 0 drill_bias
XP2 vc2 vm2 vcm_p gr_off vdd 0 drill_lpf
Cl2 vc2 0 50f
Cm2 vm2 0 3f
.ic v(vc1)=0.4 v(xp1.vc1)=0.4 v(xp1.vm)=0.4 v(vc2)=1.4 v(xp2.vc1)=1.4 v(xp2.vm)=1.4

* ---- XG1..XG3: gear steps at rest ----
XBG en_hi nbg pbg vmg vdd 0 drill_bias
Cmg vmg 0 5f
XG1 vg1 vmg vcm_off gr_p vdd 0 drill_lpf
XG2 vg2 vmg vcm_off gr_p vdd 0 drill_lpf
XG3 vg3 vmg vcm_off gr_p vdd 0 drill_lpf
Clg1 vg1 0 50f
Clg2 vg2 0 50f
Clg3 vg3 0 50f
.ic v(vg1)=0.4 v(xg1.vm)=0.4 v(xg1.vc1)=0.4 v(vg2)=0.9 v(xg2.vm)=0.9 v(xg2.vc1)=0.9
.ic v(vg3)=1.4 v(xg3.vm)=1.4 v(xg3.vc1)=1.4

.control
set num_threads=1
option method=trap
* ---------- filter values, gear = 0 (XFA) and gear = 1 (XFG) ----------
* one sweep, points at 1 kHz (index 0) .. 100 MHz (index 5); the fit at 10 MHz (index 4)
ac dec 1 1e3 100e6
let wl = 2*pi*1e3
let wh = 2*pi*10e6
let r100 = 1/real(-i(Vfa)[5])
echo "lpf_r_100mhz = $&r100"
foreach g 1 2
  if $g = 1
    let y = -i(Vfa)
  else
    let y = -i(Vfg)
  end
  let ct = imag(y[0])/wl
  let yr = real(y[4])
  let yi = imag(y[4])
  let c2 = yi/wh
  let k = 0
  while k < 3
    let bi = yi - wh*c2
    let r = yr/(yr*yr + bi*bi)
    let c1 = ct - c2
    let xc = 1/(wh*c1)
    let ybi = xc/(r*r + xc*xc)
    let c2 = (yi - ybi)/wh
    let k = k + 1
  end
  let c1 = ct - c2
  if (r <= 0) | (c1 <= 0) | (c2 <= 0)
    echo "bench failed: the admittance of XFA (1) or XFG (2), here $g, gives no R-C1-C2 filter"
    quit 1
  end
  let fz = 1/(2*pi*r*c1)
  let fp = (c1 + c2)/(2*pi*r*c1*c2)
  if $g = 1
    set rf_s = "$&r"
    set c1f_s = "$&c1"
    set c2f_s = "$&c2"
    echo "lpf_r = $&r"
    echo "lpf_c1 = $&c1"
    echo "lpf_c2 = $&c2"
    echo "lpf_f_zero = $&fz"
    echo "lpf_f_pole = $&fp"
  else
    let rq = r/$rf_s
    echo "lpf_r_gear = $&r"
    echo "lpf_r_gear_over_r = $&rq"
    echo "lpf_c1_gear = $&c1"
    echo "lpf_c2_gear = $&c2"
    echo "lpf_f_zero_gear = $&fz"
    echo "lpf_f_pole_gear = $&fp"
  end
end
* |Z| at the zero frequency, simulated against the header's expression with the values above:
* |Z| = sqrt(1 + (w R C1)^2) / ( w (C1 + C2) sqrt(1 + (w R C1 C2 / (C1 + C2))^2) )
let r_f = $rf_s
let c1_f = $c1f_s
let c2_f = $c2f_s
let fz = 1/(2*pi*r_f*c1_f)
let wz = 2*pi*fz
let zz_hdr = sqrt(1 + (wz*r_f*c1_f)^2)/(wz*(c1_f+c2_f)*sqrt(1 + (wz*r_f*c1_f*c2_f/(c1_f+c2_f))^2))
set fz_s = $&fz
set zz_s = $&zz_hdr
ac lin 1 $fz_s $fz_s
let zz_sim = abs(1/(-i(Vfa)))
let zz_ratio = zz_sim/$zz_s
echo "lpf_z_at_fzero_sim_over_eq = $&zz_ratio"
* ---------- preset on-resistance at 0.4, 0.9, 1.4 V ----------
foreach lv 0.4 0.9 1.4
  alter Vmr dc = $lv
  let lvp = $lv + 0.01
  alter Vcr dc = $&lvp
  op
  let aa = (v(xfr.vc1) - v(vmr))/0.01
  let ron = 0.01*(1+aa)/(-i(Vcr))
  echo "lpf_ron_v$lv = $&ron"
end
* ---------- gear on-resistance, vctrl 0.4 .. 1.4 V ----------
save all @m.xfs.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xfs.xmgp.msky130_fd_pr__pfet_01v8[id]
dc Vms 0.4 1.4 0.025
let ig = @m.xfs.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfs.xmgp.msky130_fd_pr__pfet_01v8[id]
let dvg = v(xfs.vm) - v(xfs.vc1)
if (vecmin(ig) <= 0) | (vecmin(dvg) <= 0)
  echo "bench failed: no current through the gear switch"
  quit 1
end
let rong = dvg/ig
let rong_max = vecmax(rong)
let rong_lo = rong[0]
let rong_mid = rong[20]
let rong_hi = rong[40]
let kk = 0
let v_rong_max = 0.4
while kk < 41
  if rong[kk] >= rong_max
    let v_rong_max = 0.4 + 0.025*kk
  end
  let kk = kk + 1
end
let rq_max = rong_max/($rf_s/4)
echo "lpf_gear_ron_v0.4 = $&rong_lo"
echo "lpf_gear_ron_v0.9 = $&rong_mid"
echo "lpf_gear_ron_v1.4 = $&rong_hi"
echo "lpf_gear_ron_max = $&rong_max"
echo "lpf_gear_ron_max_at_v = $&v_rong_max"
echo "lpf_gear_ron_max_over_r4 = $&rq_max"
save all
* ---------- leakage, vc_mid = 0, gear = 0, vctrl 0.4 .. 1.4 V ----------
dc Vcl 0.4 1.4 0.05
let ilk = -i(Vcl)
let ilk_abs = abs(ilk)
let ilk_max = vecmax(ilk_abs)
let ilk_lo = ilk[0]
let ilk_hi = ilk[20]
meas dc ilk_mid find ilk at=0.9
echo "lpf_leak_max = $&ilk_max"
echo "lpf_leak_v0v4 = $&ilk_lo"
echo "lpf_leak_v0v9 = $&ilk_mid"
echo "lpf_leak_v1v4 = $&ilk_hi"
* ---------- preset and gear transients ----------
tran 1n 6u
meas tran t_on when v(vcm_p)=0.9 rise=1
meas tran t_off when v(vcm_p)=0.9 fall=1
meas tran vmf1 find v(vm1) at=3.95u
meas tran vmf2 find v(vm2) at=3.95u
let e1 = abs(v(vc1) - vmf1)
let e1c = abs(v(xp1.vc1) - vmf1)
let e2 = abs(v(vc2) - vmf2)
let e2c = abs(v(xp2.vc1) - vmf2)
meas tran t1_10 when e1=10m fall=last from=1u to=3.95u
meas tran t1c_10 when e1c=10m fall=last from=1u to=3.95u
meas tran t1_1 when e1=1m fall=last from=1u to=3.95u
meas tran t1c_1 when e1c=1m fall=last from=1u to=3.95u
meas tran t2_10 when e2=10m fall=last from=1u to=3.95u
meas tran t2c_10 when e2c=10m fall=last from=1u to=3.95u
meas tran t2_1 when e2=1m fall=last from=1u to=3.95u
meas tran t2c_1 when e2c=1m fall=last from=1u to=3.95u
let p1_10 = max(t1_10, t1c_10) - t_on
let p1_1 = max(t1_1, t1c_1) - t_on
let p2_10 = max(t2_10, t2c_10) - t_on
let p2_1 = max(t2_1, t2c_1) - t_on
echo "lpf_preset_from0v4_10mv = $&p1_10"
echo "lpf_preset_from0v4_1mv = $&p1_1"
echo "lpf_preset_from1v4_10mv = $&p2_10"
echo "lpf_preset_from1v4_1mv = $&p2_1"
* vmid disturbance while the filter is charged
meas tran vm1_min min v(vm1) from=1u to=3.95u
meas tran vm2_max max v(vm2) from=1u to=3.95u
let dvm1 = vm1_min - vmf1
let dvm2 = vm2_max - vmf2
echo "lpf_preset_vmid_dip_from0v4 = $&dvm1"
echo "lpf_preset_vmid_peak_from1v4 = $&dvm2"
* step on vctrl when the switch opens (charge injection and feedthrough), held 1.5 us after release
meas tran vc1_b find v(vc1) at=3.95u
meas tran vc1_a find v(vc1) at=5.9u
let kick = vc1_a - vc1_b
echo "lpf_release_step = $&kick"
echo "lpf_vmid_in_preset = $&vmf1"
* gear steps: edges at the 50 % crossings of gear, read 5 R C2 and 5 R (C1 + C2) / 4 after them
meas tran tg_r when v(gr_p)=0.9 rise=1
meas tran tg_f when v(gr_p)=0.9 fall=1
let ts = 5*$rf_s*$c2f_s
let tl = 5*$rf_s*($c1f_s + $c2f_s)/4
echo "lpf_gear_read_short = $&ts"
echo "lpf_gear_read_lasting = $&tl"
if (tg_f - tg_r < tl + 0.1u) | (tg_f + tl > 5.9u)
  echo "bench failed: the gear edges leave no room for the lasting read"
  quit 1
end
foreach n 1 2 3
  if $n = 1
    set lv = 0.4
  end
  if $n = 2
    set lv = 0.9
  end
  if $n = 3
    set lv = 1.4
  end
  foreach e 1 2
    if $e = 1
      let te = tg_r
    else
      let te = tg_f
    end
    let t0 = te - 5n
    let t1 = te + ts
    let t2 = te + tl
    meas tran v0 find v(vg$n) at=$&t0 > /dev/null
    meas tran v1 find v(vg$n) at=$&t1 > /dev/null
    meas tran v2 find v(vg$n) at=$&t2 > /dev/null
    meas tran vbx max v(vg$n) from=$&t0 to=$&t1 > /dev/null
    meas tran vbn min v(vg$n) from=$&t0 to=$&t1 > /dev/null
    let s1 = 1000*(v1 - v0)
    let s2 = 1000*(v2 - v0)
    let bmp = 1000*(vbx - v0)
    if v0 - vbn > vbx - v0
      let bmp = 1000*(vbn - v0)
    end
    if $e = 1
      echo "lpf_gear_rise_step_mv_v$lv = $&s1"
      echo "lpf_gear_rise_lasting_mv_v$lv = $&s2"
      echo "lpf_gear_rise_bump_mv_v$lv = $&bmp"
    else
      echo "lpf_gear_fall_step_mv_v$lv = $&s1"
      echo "lpf_gear_fall_lasting_mv_v$lv = $&s2"
      echo "lpf_gear_fall_bump_mv_v$lv = $&bmp"
    end
  end
end
.endc
.end
