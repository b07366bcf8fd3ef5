* drill_pulser unit bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* smp comes from a drill_refbuf fed by the 40 MHz reference (50 ohm, 0.5 ns edges), which also drives
* a drill_sampler (osc held at vdd/2 through 1 kOhm) and 20 fF + a clkbuf_4 input on ref_clk, as in
* the loop. pul drives a drill_pump (its next stage) and 1 fF of wire. The code reaches trim0..3
* through kit inverters (bit sources at the inverter inputs), en likewise.
* X1 runs every code 0..15 in turn (one short transient each); X2 has en = 0.
* Figures (name = number):
*   pulser_width_ns_cN      pul width at vdd/2 for code N = 0..15 (second reference cycle)
*   pulser_delay_ns         rising smp (vdd/2) to rising pul (vdd/2), code 0
*   pulser_delay_c15_ns     the same at code 15
*   pulser_step_min_ps, pulser_step_max_ps   smallest and largest width step between codes
*   pulser_lsb_ps           (width(15) - width(0)) / 15
*   pulser_fall_max_v       highest pul between the falling smp edge and the next rising one
*   pulser_en0_max_v        highest pul of the en = 0 copy over the run

.param b0=0 b1=0 b2=0 b3=0
Vdd vdd 0 {vdd}
* bias for the pump load: 5 uA into a diode nfet_01v8 2/2 through a pfet mirror
Iref pr 0 5u
XPR pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM nbias pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference -> drill_refbuf -> smp, with the loop's other loads on smp and ref_clk
Vref refsrc 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
XRB ref_in smp ref_clk vdd 0 drill_refbuf
Vosc oscs 0 {vdd/2}
Rosc oscs osc 1k
XS osc smp vsam vdd 0 drill_sampler
Cw_smp smp 0 5f
Cw_ref_clk ref_clk 0 20f
XCB ref_clk 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4

* code and enable through kit inverters (source = inverted bit)
Vb0 nb0 0 {vdd*(1-b0)}
Vb1 nb1 0 {vdd*(1-b1)}
Vb2 nb2 0 {vdd*(1-b2)}
Vb3 nb3 0 {vdd*(1-b3)}
Ven nen 0 0
Vdis ndis 0 {vdd}
XT0 nb0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
XT1 nb1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
XT2 nb2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
XT3 nb3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
XTE nen 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
XTD ndis 0 0 vdd vdd dis sky130_fd_sc_hd__inv_1

* devices under test
X1 smp en trim0 trim1 trim2 trim3 pul vdd 0 drill_pulser
X2 smp dis trim0 trim1 trim2 trim3 pul2 vdd 0 drill_pulser
* next stage: the pump (pul and en inputs), 1 fF of wire each
Vsam1 vs1 0 {vdd/2}
Vtr1 vt1 0 {vdd/2}
Vc1 vc1 0 {vdd/2}
XP1 vs1 vt1 pul en nbias vc1 vdd 0 drill_pump
XP2 vs1 vt1 pul2 dis nbias vc1 vdd 0 drill_pump
Cw_pul pul 0 1f
Cw_pul2 pul2 0 1f

.control
set num_threads=1
option method=trap
let code = 0
let wprev = 0
let smin = 1
let smax = 0
let w0 = 0
let w15 = 0
let d15 = 0
let d0 = 0
let fmax = 0
let e0max = 0
let wd = 0
let dl = 0
let st = 0
while code < 16
  let c = code
  let bit3 = floor(c/8)
  let c = c - 8*bit3
  let bit2 = floor(c/4)
  let c = c - 4*bit2
  let bit1 = floor(c/2)
  let bit0 = c - 2*bit1
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran 20p 55n
  let hv = v(vdd)[0]/2
  meas tran tsr when v(smp)=$&hv rise=2
  meas tran tsf when v(smp)=$&hv fall=2
  meas tran tpr when v(pul)=$&hv rise=2
  meas tran tpf when v(pul)=$&hv fall=2
  meas tran pfm max v(pul) from=$&tsf to=52n
  meas tran pen0 max v(pul2)
  let wd = (tpf - tpr)*1e9
  let dl = (tpr - tsr)*1e9
  if code = 0
    let w0 = wd
    let d0 = dl
    let fmax = pfm
    let e0max = pen0
  else
    let st = wd - wprev
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
  if pfm > fmax
    let fmax = pfm
  end
  if pen0 > e0max
    let e0max = pen0
  end
  if code = 15
    let w15 = wd
    let d15 = dl
  end
  let wprev = wd
  echo "pulser_width_ns_c$&code = $&wd"
  let code = code + 1
end
let sminp = smin*1e3
let smaxp = smax*1e3
let lsb = (w15 - w0)/15*1e3
echo "pulser_delay_ns = $&d0"
echo "pulser_delay_c15_ns = $&d15"
echo "pulser_step_min_ps = $&sminp"
echo "pulser_step_max_ps = $&smaxp"
echo "pulser_lsb_ps = $&lsb"
echo "pulser_fall_max_v = $&fmax"
echo "pulser_en0_max_v = $&e0max"
.endc
.end
