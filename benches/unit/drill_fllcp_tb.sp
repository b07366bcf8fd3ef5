* drill_fllcp unit bench: up and down currents over vctrl = 0.4..1.4 V, their mismatch, the leakage of vctrl
* with en = 0 (and with en = 1, up = dn = 0), and the charge of a 2 ns pulse each way.
* Bias: a 5 uA bench reference into a diode-connected nfet_01v8 2/2 (nbias); a copy of it (nfet 2/2) feeds
* a diode-connected pfet_01v8 4/2 (pbias), as the bias block's units do. up, dn, en come from kit gates
* (static levels through sky130_fd_sc_hd__inv_1 for the DC part, pulse sources through 50 ohm and
* sky130_fd_sc_hd__buf_2 for the pulse part). vctrl is forced by a source through a 0 V ammeter.
.param vc=0.9
Vdd vdd 0 {vdd}
Iref vdd nbias 5u
XMDN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN pbias_m nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpm pbias pbias_m 0
XMDP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_nb nbias 0 10f
Cw_pb pbias 0 10f
* static controls (input of an inverter: 0 -> output 1)
Vup_s upi 0 {vdd}
Vdn_s dni 0 {vdd}
Ven_s eni 0 0
Xiu upi 0 0 vdd vdd ups sky130_fd_sc_hd__inv_1
Xid dni 0 0 vdd vdd dns sky130_fd_sc_hd__inv_1
Xie eni 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
* pulse controls: 2 ns pulses, up at 20 ns, dn at 60 ns
Vup_p upp 0 pulse(0 {vdd} 20n 0.1n 0.1n 1.9n 1)
Vdn_p dnp 0 pulse(0 {vdd} 60n 0.1n 0.1n 1.9n 1)
Rup upp upr 50
Rdn dnp dnr 50
Xbu upr 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
Xbd dnr 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
* the pump under test takes its up/dn from an or2 of the static and pulse controls
Xou ups upb 0 0 vdd vdd up sky130_fd_sc_hd__or2_1
Xod dns dnb 0 0 vdd vdd dn sky130_fd_sc_hd__or2_1
Cw_up up 0 3f
Cw_dn dn 0 3f
Xdut up dn en nbias pbias vc_i vdd 0 drill_fllcp
Vam vc_i vc 0
Vc vc 0 {vc}
.options method=trap
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
let iunit_p = i(vpm)
let iunit_p_ua = iunit_p*1e6
echo "fllcp_unit_p_ua = $&iunit_p_ua"
* 1: up = 1
alter vup_s dc = 0
alter vdn_s dc = $vdv
alter ven_s dc = 0
dc vc 0.4 1.4 0.05
let iup = i(vam)
* 2: dn = 1
alter vup_s dc = $vdv
alter vdn_s dc = 0
dc vc 0.4 1.4 0.05
let idn = -i(vam)
* 3: en = 0 with up = dn = 1
alter vup_s dc = 0
alter vdn_s dc = 0
alter ven_s dc = $vdv
dc vc 0.4 1.4 0.05
let ilk0 = abs(i(vam))
* 4: en = 1, up = dn = 0
alter vup_s dc = $vdv
alter vdn_s dc = $vdv
alter ven_s dc = 0
dc vc 0.4 1.4 0.05
let ilk1 = abs(i(vam))
let k = 0
while k < 21
  let vv = 0.4 + 0.05*k
  let u = dc1.iup[k]*1e6
  let d = dc2.idn[k]*1e6
  let mm = 200*(dc1.iup[k] - dc2.idn[k])/(dc1.iup[k] + dc2.idn[k])
  if k = 0
    echo "fllcp_iup_ua_v0p4 = $&u"
    echo "fllcp_idn_ua_v0p4 = $&d"
    echo "fllcp_mismatch_pct_v0p4 = $&mm"
  end
  if k = 10
    echo "fllcp_iup_ua_v0p9 = $&u"
    echo "fllcp_idn_ua_v0p9 = $&d"
    echo "fllcp_mismatch_pct_v0p9 = $&mm"
  end
  if k = 20
    echo "fllcp_iup_ua_v1p4 = $&u"
    echo "fllcp_idn_ua_v1p4 = $&d"
    echo "fllcp_mismatch_pct_v1p4 = $&mm"
  end
  let k = k + 1
end
let mmv = 200*(dc1.iup - dc2.idn)/(dc1.iup + dc2.idn)
let mmax = vecmax(abs(mmv))
let iupmin = vecmin(dc1.iup)*1e6
let iupmax = vecmax(dc1.iup)*1e6
let idnmin = vecmin(dc2.idn)*1e6
let idnmax = vecmax(dc2.idn)*1e6
let lk0 = vecmax(dc3.ilk0)*1e12
let lk1 = vecmax(dc4.ilk1)*1e12
echo "fllcp_iup_min_ua = $&iupmin"
echo "fllcp_iup_max_ua = $&iupmax"
echo "fllcp_idn_min_ua = $&idnmin"
echo "fllcp_idn_max_ua = $&idnmax"
echo "fllcp_mismatch_abs_max_pct = $&mmax"
echo "fllcp_leak_en0_max_pa = $&lk0"
echo "fllcp_leak_off_max_pa = $&lk1"
* pulses at vctrl = 0.9 V: static controls off
alter vup_s dc = $vdv
alter vdn_s dc = $vdv
alter ven_s dc = 0
tran 5p 100n 0 20p
let iq = i(vam)
meas tran qup integ iq from=15n to=50n > /dev/null
meas tran qdn integ iq from=55n to=95n > /dev/null
meas tran wup trig v(up) val=0.9 rise=1 targ v(up) val=0.9 fall=1 > /dev/null
meas tran wdn trig v(dn) val=0.9 rise=1 targ v(dn) val=0.9 fall=1 > /dev/null
meas tran nbmax max v(nbias) from=15n to=95n > /dev/null
meas tran nbmin min v(nbias) from=15n to=95n > /dev/null
meas tran pbmax max v(pbias) from=15n to=95n > /dev/null
meas tran pbmin min v(pbias) from=15n to=95n > /dev/null
meas tran nb0 find v(nbias) at=10n > /dev/null
meas tran pb0 find v(pbias) at=10n > /dev/null
let qup_fc = qup*1e15
let qdn_fc = -qdn*1e15
let qupx_fc = qup_fc - dc1.iup[10]*wup*1e15
let qdnx_fc = qdn_fc - dc2.idn[10]*wdn*1e15
let wup_ns = wup*1e9
let wdn_ns = wdn*1e9
let nbk = 1000*(nbmax - nb0)
if nb0 - nbmin > nbmax - nb0
  let nbk = 1000*(nb0 - nbmin)
end
let pbk = 1000*(pbmax - pb0)
if pb0 - pbmin > pbmax - pb0
  let pbk = 1000*(pb0 - pbmin)
end
echo "fllcp_pulse_up_width_ns = $&wup_ns"
echo "fllcp_pulse_up_charge_fc = $&qup_fc"
echo "fllcp_pulse_up_excess_fc = $&qupx_fc"
echo "fllcp_pulse_dn_width_ns = $&wdn_ns"
echo "fllcp_pulse_dn_charge_fc = $&qdn_fc"
echo "fllcp_pulse_dn_excess_fc = $&qdnx_fc"
echo "fllcp_kick_nbias_mv = $&nbk"
echo "fllcp_kick_pbias_mv = $&pbk"
.endc
.end
