* drill_lpf unit bench: filter values and corners (AC), preset-switch on-resistance (DC), off leakage over
* vctrl 0.4..1.4 V (DC), and the preset transient from both ends of the control range with vmid from a
* drill_bias. Plain ngspice deck for tools/devsim (the kit's models, blocks and cells come from the header;
* the supply is {vdd}). Prints "name = number" lines.
*
* Instances
*   XFA  AC: vctrl driven by a 0.9 V source with a 1 V AC part; vc_mid = 0; vmid from XBA.
*        Y = i / v. Above the zero (100 MHz, w R C1 = 250): Re Y = 1/R (to 2e-5), Im Y / w = C2 (to 0.6 fF);
*        at 1 kHz Im Y / w = C1 + C2. f_z and f_p follow from the equations of the block's header.
*   XFR  on-resistance: vc_mid = 1, vmid and vctrl from bench sources at level V and V + 10 mV, for
*        V = 0.4, 0.9, 1.4 V. With both gates alike, Ron = dv (1 + a) / I, where a = (v(vc1) - vmid) / dv
*        (TG1 carries dv / Ron, the R-TG2 path dv / (R + Ron) = a dv / Ron).
*   XFL  leakage: vc_mid = 0, vmid from XBL, vctrl swept 0.4..1.4 V; the current into vctrl is the sum of
*        both gates' leakage (what leaks from vc1 reaches vctrl through R at DC).
*   XP1, XP2 preset transient: vctrl and vc1 start at 0.4 V (XP1) and 1.4 V (XP2) (initial conditions),
*        each with its own drill_bias (XBP1, XBP2) on vmid; vc_mid rises at 1 us and falls at 4 us.
* vc_mid of every instance comes from a kit inverter fed through 50 ohm (100 ps edges where it moves).
* vctrl also carries 50 fF for the next stages (the oscillator's V-I input gate and the pumps' output
* junctions), and each net between blocks 2 fF plus 1 fF per gate that it drives.

Vdd vdd 0 {vdd}
Vdig vdd_d 0 {vdd}

* ---- vc_mid levels through kit inverters (source high = vc_mid low) ----
Vhi src_hi 0 {vdd}
Vlo src_lo 0 0
Rhi src_hi in_hi 50
Rlo src_lo in_lo 50
XIOFF in_hi 0 0 vdd_d vdd_d vcm_off sky130_fd_sc_hd__inv_1
XION in_lo 0 0 vdd_d vdd_d vcm_on sky130_fd_sc_hd__inv_1
Vpr src_p 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd})
Rpr src_p in_p 50
XIP in_p 0 0 vdd_d vdd_d vcm_p sky130_fd_sc_hd__inv_1
Cvcm_off vcm_off 0 6f
Cvcm_on vcm_on 0 6f
Cvcm_p vcm_p 0 10f
* bias enables from a kit tie cell
XTEN 0 0 vdd_d vdd_d en_hi en_lo sky130_fd_sc_hd__conb_1

* ---- XFA: impedance ----
XBA en_hi nba pba vma vdd 0 drill_bias
Vfa vca 0 dc 0.9 ac 1
XFA vca vma vcm_off vdd 0 drill_lpf
Cma vma 0 3f

* ---- XFR: on-resistance ----
Vmr vmr 0 0.9
Vcr vcr 0 0.91
XFR vcr vmr vcm_on vdd 0 drill_lpf

* ---- XFL: leakage ----
XBL en_hi nbl pbl vml vdd 0 drill_bias
Vcl vcl 0 0.9
XFL vcl vml vcm_off vdd 0 drill_lpf
Cml vml 0 3f

* ---- XP1, XP2: preset ----
XBP1 en_hi nb1 pb1 vm1 vdd 0 drill_bias
XP1 vc1 vm1 vcm_p vdd 0 drill_lpf
Cl1 vc1 0 50f
Cm1 vm1 0 3f
XBP2 en_hi nb2 pb2 vm2 vdd 0 drill_bias
XP2 vc2 vm2 vcm_p vdd 0 drill_lpf
Cl2 vc2 0 50f
Cm2 vm2 0 3f
.ic v(vc1)=0.4 v(xp1.vc1)=0.4 v(vc2)=1.4 v(xp2.vc1)=1.4

.control
set num_threads=1
option method=trap
* ---------- filter values ----------
* one sweep, points at 1 kHz (index 0) .. 100 MHz (index 5)
ac dec 1 1e3 100e6
let y = -i(Vfa)
let ct = imag(y[0])/(2*pi*1e3)
let r_f = 1/real(y[5])
let c2_f = imag(y[5])/(2*pi*100e6)
let c1_f = ct - c2_f
let fz = 1/(2*pi*r_f*c1_f)
let fp = (c1_f + c2_f)/(2*pi*r_f*c1_f*c2_f)
echo "lpf_r = $&r_f"
echo "lpf_c1 = $&c1_f"
echo "lpf_c2 = $&c2_f"
echo "lpf_f_zero = $&fz"
echo "lpf_f_pole = $&fp"
* |Z| at the zero frequency, simulated against the header's expression with the values above:
* |Z| = sqrt(1 + (w R C1)^2) / ( w (C1 + C2) sqrt(1 + (w R C1 C2 / (C1 + C2))^2) )
let wz = 2*pi*fz
let zz_hdr = sqrt(1 + (wz*r_f*c1_f)^2)/(wz*(c1_f+c2_f)*sqrt(1 + (wz*r_f*c1_f*c2_f/(c1_f+c2_f))^2))
set fz_s = $&fz
set zz_s = $&zz_hdr
ac lin 1 $fz_s $fz_s
let zz_sim = abs(1/(-i(Vfa)))
let zz_ratio = zz_sim/$zz_s
echo "lpf_z_at_fzero_sim_over_eq = $&zz_ratio"
* ---------- on-resistance at 0.4, 0.9, 1.4 V ----------
foreach lv 0.4 0.9 1.4
  alter Vmr dc = $lv
  let lvp = $lv + 0.01
  alter Vcr dc = $&lvp
  op
  let aa = (v(xfr.vc1) - v(vmr))/0.01
  let ron = 0.01*(1+aa)/(-i(Vcr))
  echo "lpf_ron_v$lv = $&ron"
end
* ---------- leakage, vc_mid = 0, vctrl 0.4 .. 1.4 V ----------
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
* ---------- preset transient ----------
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
.endc
.end
