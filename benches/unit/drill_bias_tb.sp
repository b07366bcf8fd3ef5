* drill_bias unit bench: operating point, unit currents, supply current, start-up from a supply ramp and
* with en toggling. Plain ngspice deck for tools/devsim (the kit's models, blocks and cells come from the
* header; the supply is {vdd}). Prints "name = number" lines.
*
* Instances
*   XB1  steady supply vdd_a; en from a kit inverter (input through 50 ohm, 100 ps edges) that toggles
*        en: on from 0, off 20.0-20.1 us (100 ns), off 30-40 us (10 us), off 50.0-50.3 us, on pulse of
*        0.3 us at 60.0 us followed by a final rise at 60.5 us
*   XB2  supply ramp 0 -> vdd in 1 us; en from a kit tie cell on the same ramping supply
*   XB3  supply ramp 0 -> vdd in 100 us (quasi-static); en from a kit tie cell on that supply
* Loads (the next stages, from the architecture): on each nbias six unit nfets (W/L = 2/2 um: two of the
* sampler's pump, four of the FLL pump), on each pbias four unit pfets (W/L = 4/2 um), their drains at
* 0.9 V (mid of the control range) from a bench source; one nfet and one pfet of XB1 are measured alone.
* The loads' drain sources and the tie/inverter cells have supplies of their own, so i(Vdda) is the
* block's own current.

* ---- supplies ----
Vdda vdd_a 0 {vdd}
Vdig vdd_d 0 {vdd}
Vr1 vdd_r1 0 pwl(0 0 1u {vdd})
Vr2 vdd_r2 0 pwl(0 0 100u {vdd})
Vld vld 0 0.9
Vldp vldp 0 0.9
Vldn vldn 0 0.9

* ---- en of XB1: kit inverter fed through 50 ohm with 100 ps edges (source low = en high) ----
Ven en_src 0 pwl(0 0 20u 0 20.0001u {vdd} 20.1u {vdd} 20.1001u 0 30u 0 30.0001u {vdd} 40u {vdd}
+ 40.0001u 0 50u 0 50.0001u {vdd} 50.3u {vdd} 50.3001u 0 55u 0 55.0001u {vdd} 60u {vdd} 60.0001u 0
+ 60.3u 0 60.3001u {vdd} 60.5u {vdd} 60.5001u 0)
Rens en_src en_in 50
XIEN en_in 0 0 vdd_d vdd_d en1 sky130_fd_sc_hd__inv_1
* ties for the ramp instances
XT2 0 0 vdd_r1 vdd_r1 en2 t2lo sky130_fd_sc_hd__conb_1
XT3 0 0 vdd_r2 vdd_r2 en3 t3lo sky130_fd_sc_hd__conb_1

* ---- blocks ----
XB1 en1 nb1 pb1 vm1 vdd_a 0 drill_bias
XB2 en2 nb2 pb2 vm2 vdd_r1 0 drill_bias
XB3 en3 nb3 pb3 vm3 vdd_r2 0 drill_bias

* ---- loads of XB1: one measured unit each side, the rest on the shared load source ----
XLN1 dn1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Vmn vldn dn1 0
XLN1R vld nb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
XLP1 dp1 pb1 vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vmp dp1 vldp 0
XLP1R vld pb1 vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* loads of the ramp instances (sources on their own ramping supply)
XLN2 vld nb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XLP2 vld pb2 vdd_r1 vdd_r1 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XLN3 vld nb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XLP3 vld pb3 vdd_r2 vdd_r2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* wiring between blocks: 2 fF a net plus 1 fF per gate driven in the next block
Cnb1 nb1 0 8f
Cpb1 pb1 0 6f
Cvm1 vm1 0 4f
Cnb2 nb2 0 8f
Cpb2 pb2 0 6f
Cnb3 nb3 0 8f
Cpb3 pb3 0 6f

.control
set num_threads=1
option method=trap
* ---------- operating point (XB1, en = 1) ----------
op
let in_unit = i(Vmn)
let ip_unit = i(Vmp)
let idd_on = -i(Vdda)
let vmid_err = v(vm1) - v(vdd_a)/2
let vgs_inj = v(xb1.x) - v(nb1)
echo "bias_nbias = $&v(nb1)"
echo "bias_pbias = $&v(pb1)"
let vsg_p = v(vdd_a)-v(pb1)
echo "bias_vsg_pbias = $&vsg_p"
echo "bias_vmid = $&v(vm1)"
echo "bias_vmid_err = $&vmid_err"
echo "bias_vref = $&v(xb1.vref)"
echo "bias_in_unit = $&in_unit"
echo "bias_ip_unit = $&ip_unit"
echo "bias_idd_on = $&idd_on"
echo "bias_startup_vgs = $&vgs_inj"
echo "bias_startup_x = $&v(xb1.x)"
* unit currents over the pump's output range (drains 0.4 .. 1.4 V)
dc Vldn 0.4 1.4 0.5
let inu = i(Vmn)
let inu_lo = inu[0]
let inu_hi = inu[2]
echo "bias_in_unit_d0v4 = $&inu_lo"
echo "bias_in_unit_d1v4 = $&inu_hi"
dc Vldp 0.4 1.4 0.5
let ipu = i(Vmp)
let ipu_lo = ipu[0]
let ipu_hi = ipu[2]
echo "bias_ip_unit_d0v4 = $&ipu_lo"
echo "bias_ip_unit_d1v4 = $&ipu_hi"
* ---------- start-up and en toggling ----------
tran 2n 110u uic
* final values (XB1 at 110 us, fully settled)
meas tran nb_fin find v(nb1) at=110u
meas tran pb_fin find v(pb1) at=110u
meas tran vm_fin find v(vm1) at=110u
* en = 0 window (30 .. 40 us): bias levels and supply current
meas tran nb_off find v(nb1) at=39.9u
meas tran pb_off find v(pb1) at=39.9u
meas tran vm_off find v(vm1) at=39.9u
meas tran idd_off_avg avg i(Vdda) from=35u to=39.9u
let idd_off = -idd_off_avg
echo "bias_nbias_off = $&nb_off"
echo "bias_pbias_off = $&pb_off"
echo "bias_vmid_off = $&vm_off"
echo "bias_idd_off = $&idd_off"
* settling: nbias within 5 mV and vmid within 5 mV of their final values, time after the enabling event
let enb1 = abs(v(nb1) - nb_fin)
let env1 = abs(v(vm1) - vm_fin)
* first power-up of XB1 (en = 1 from t = 0)
meas tran t_nb_first when enb1=5m fall=last from=0 to=19.9u
meas tran t_vm_first when env1=5m fall=last from=0 to=19.9u
* after the 100 ns off pulse (en rises at 20.1 us)
meas tran t_nb_short when enb1=5m fall=last from=20.1u to=29.9u
meas tran t_vm_short when env1=5m fall=last from=20.1u to=29.9u
* after the 10 us off window (en rises at 40 us)
meas tran t_nb_long when enb1=5m fall=last from=40u to=49.9u
meas tran t_vm_long when env1=5m fall=last from=40u to=49.9u
* after the last rise (60.5 us), following a 0.3 us on pulse
meas tran t_nb_last when enb1=5m fall=last from=60.5u to=110u
meas tran t_vm_last when env1=5m fall=last from=60.5u to=110u
let ts_first = t_nb_first
let ts_short = t_nb_short - 20.1u
let ts_long = t_nb_long - 40u
let ts_last = t_nb_last - 60.5u
let tv_first = t_vm_first
let tv_short = t_vm_short - 20.1u
let tv_long = t_vm_long - 40u
let tv_last = t_vm_last - 60.5u
echo "bias_settle_nbias_poweron = $&ts_first"
echo "bias_settle_nbias_en_short = $&ts_short"
echo "bias_settle_nbias_en_long = $&ts_long"
echo "bias_settle_nbias_en_last = $&ts_last"
echo "bias_settle_vmid_poweron = $&tv_first"
echo "bias_settle_vmid_en_short = $&tv_short"
echo "bias_settle_vmid_en_long = $&tv_long"
echo "bias_settle_vmid_en_last = $&tv_last"
* ramp instances: levels at the end, against XB1's steady values (they share the supply value)
meas tran nb2_end find v(nb2) at=110u
meas tran pb2_end find v(pb2) at=110u
meas tran vm2_end find v(vm2) at=110u
meas tran nb3_end find v(nb3) at=110u
meas tran pb3_end find v(pb3) at=110u
meas tran vm3_end find v(vm3) at=110u
let d2 = abs(nb2_end - nb_fin)
let d3 = abs(nb3_end - nb_fin)
let dv2 = abs(vm2_end - vm_fin)
let dv3 = abs(vm3_end - vm_fin)
echo "bias_ramp1us_nbias_dev = $&d2"
echo "bias_ramp1us_vmid_dev = $&dv2"
echo "bias_ramp100us_nbias_dev = $&d3"
echo "bias_ramp100us_vmid_dev = $&dv3"
let enb2 = abs(v(nb2) - nb_fin)
let enb3 = abs(v(nb3) - nb_fin)
meas tran t_r1 when enb2=5m fall=last from=0 to=110u
meas tran t_r2 when enb3=5m fall=last from=0 to=110u
* times from the start of the ramp (the ramps end at 1 us and 100 us)
echo "bias_t_nbias_ok_ramp1us = $&t_r1"
echo "bias_t_nbias_ok_ramp100us = $&t_r2"
* supply at which XB3's nbias first reaches half its final value (start-up on the slow ramp)
let half3 = nb_fin/2
meas tran t_half3 when v(nb3)=$&half3 rise=1
let vdd_v = v(vdd_a)[0]
let vdd_start = t_half3/100u*vdd_v
echo "bias_ramp100us_vdd_at_start = $&vdd_start"
* ripple on nbias, pbias and vmid in the last 10 us of XB1 (steady)
meas tran nb_pp pp v(nb1) from=100u to=110u
meas tran vm_pp pp v(vm1) from=100u to=110u
echo "bias_nbias_pp_steady = $&nb_pp"
echo "bias_vmid_pp_steady = $&vm_pp"
.endc
.end
