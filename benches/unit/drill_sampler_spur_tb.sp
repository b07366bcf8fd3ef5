* drill_sampler spur bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* What it measures: how the sampler's track/hold switching moves the ring's phase, the source of the
* reference spur of the locked loop. Two identical rings, each as in drill_core: drill_vco (band and vctrl
* of channel 30, below; vctrl = vc0 through 1 kOhm and 7 pF of MIM), drill_sampler on osc, the real
* drill_pump on vsam (pul held low by a kit tie cell, en high, nbias from a drill_bias), drill_refbuf making
* smp (and ref_clk with the logic's clkbuf_4 and 20 fF), drill_pulser on smp (trim 1), the core's wire
* estimates on the nets between the blocks, and a kit inverter on ck for the divider and the clock buffer.
*   A: ref_in low (a 40 MHz square through 50 ohm whose first edge is at tda, after pass 1's end): in pass 1
*      smp stays low and the sampler tracks for ever; in passes 1b and 1c A samples once (the lock phase).
*   C: ref_in a 40 MHz square (0.5 ns edges) through 50 ohm; in pass 1 held high (the sampler holds).
*   P: a probe without a ring (osc held at 0.78 V through 1 kOhm), the same refbuf, sampler, pump and
*      pulser loads, fed by its own square from 10 ns: the delays of smp after ref_in.
* (0) Lock phase (passes 1b, 1c): A, which has tracked since the start as in pass 1, samples once: its rising smp
*     edge is placed at a lateness (smp through vdd/2 less osc's nearest falling crossing of vtrip) of -40 ps
*     (1b), then where a step with osc's slope there puts the held value on vtrip (1c); the held value is
*     vsam - vtrip 20 ps before pul rises, vsam preset (.ic) to vtrip. The line through both gives
*     spur_lock_lateness_ps, the lateness at which the held sample equals vtrip: where the loop locks (the
*     pump's zero-input offset aside).
* (a) Load mismatch (pass 1): spur_static_ppm = (T_A / T_C - 1) * 1e6, T the mean period of the falling
*     crossings of osc through vtrip from 12 to 36 ns. Positive: the ring is slower while the sampler tracks.
* (b) Edge jumps (pass 2). C starts in hold, its held nodes (vsam, and the dummy's copy of it) preset (.ic)
*     to osc's level at a falling crossing through vtrip (from pass 1), and its square's first falling edge
*     is placed so that the rising smp edges come at the lock's lateness (0) from such a crossing, so that
*     the held sample is on vtrip, as in lock (C is pass 1's C until then); the
*     falling edges then meet osc at that phase less the difference of smp's rise and fall delays, as in
*     the loop at channel 30 (T_ref / 2 is 15 periods). The period is 15 (T_A + T_C), the mean
*     of track and hold, so the phase drifts only by the sum of a falling and a rising jump each cycle (the
*     open ring is not corrected). Edges F1, R2, F2, R3, F3, R4. The falling crossings of C are fitted with
*     a line per half cycle (crossing time against crossing count), leaving out the crossings less than
*     0.1 ns before and 1.8 ns after each edge; a jump is the step from the line before an edge to the line
*     after it, both taken at the edge's crossing count (smp through vdd/2). Positive: later crossings (the
*     ring delayed).
* Figures (name = number):
*   spur_f_track_mhz, spur_f_hold_mhz, spur_static_ppm (a); spur_band, spur_vctrl_v (the operating point,
*   vctrl from passes 0a, 0b)
*   spur_smp_rise_delay_ps, spur_smp_fall_delay_ps (probe: smp through vdd/2 after the ref_in mid-edge)
*   spur_lock_lateness_ps (0: negative, smp before osc's crossing)
*   spur_ref_mhz, spur_phase_f1_ps, spur_phase_r2_ps, ... spur_phase_r4_ps (each smp edge less the nearest
*   falling crossing of osc through vtrip: negative, the edge before the crossing)
*   spur_jump_f1_ps, spur_jump_r2_ps, spur_jump_f2_ps, spur_jump_r3_ps, spur_jump_f3_ps, spur_jump_r4_ps
*   spur_jump_rise_ps (mean of R2..R4), spur_jump_fall_ps (mean of F1..F3), spur_slope_ppm (periods in
*   track over periods in hold, minus 1, from C's fitted lines: the switched counterpart of (a))

* Channel 30 (1200 MHz) at each corner: the band code that the loop's tuning took for it with the first cut of
* the blocks (tt 13, ss_hot 14, ff_cold 11), told apart by the supply that the corner header sets, and vctrl
* found by the bench (passes 0a, 0b: a secant from vc0, the first cut's presets 1.0107 / 0.992 / 1.021 V).
* The band bits come from kit inverters.
.param bcode={vdd < 1.75 ? 14 : (vdd > 1.85 ? 11 : 13)}
.param vc0={vdd < 1.75 ? 0.992 : (vdd > 1.85 ? 1.021 : 1.0107)}
.param b0={bcode - 2*floor(bcode/2)} b1={floor(bcode/2) - 2*floor(bcode/4)}
.param b2={floor(bcode/4) - 2*floor(bcode/8)} b3={floor(bcode/8)}
.param tdf=1u tper=25n tpw=12n vic=0.78
.param tda=1u vica=0.83

* one ring with everything that drill_core puts on it
.subckt spur_ring ref_in osc vtrip vsam smp vc band0 band1 band2 band3 nbias hi lo vdd vss
Rvc vc vctrl 1k
XCF vss vctrl sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco
Xsam osc smp vsam vdd vss drill_sampler
Xpump vsam vtrip lo hi nbias vctrl vdd vss drill_pump
Xrb ref_in smp ref_clk vdd vss drill_refbuf
Xpu smp hi hi lo lo lo pul vdd vss drill_pulser
* nets between blocks: 1 fF for each gate driven in the next block (as in drill_core)
Cw_smp smp vss 4f
Cw_vsam vsam vss 1f
Cw_vtrip vtrip vss 1f
Cw_osc osc vss 2f
Cw_pul pul vss 2f
Cw_refclk ref_clk vss 1f
Cw_ck ck vss 2f
* next stages: the logic's clock tree on ref_clk, one kit inverter for the divider and clock buffer on ck
Xlref ref_clk vss vss vdd vdd lref sky130_fd_sc_hd__clkbuf_4
Clref ref_clk vss 20f
Xlck ck vss vss vdd vdd lck sky130_fd_sc_hd__inv_1
.ends spur_ring

* the probe: the same smp loads without a ring
.subckt spur_probe ref_in smp nbias vtrip hi lo vdd vss
Vo o0 vss 0.78
Ro o0 osc 1k
Co osc vss 50f
Xsam osc smp vsam vdd vss drill_sampler
Xpump vsam vtrip lo hi nbias vctrl vdd vss drill_pump
Vct vctrl vss 1
Xrb ref_in smp ref_clk vdd vss drill_refbuf
Xpu smp hi hi lo lo lo pul vdd vss drill_pulser
Cw_smp smp vss 4f
Cw_vsam vsam vss 1f
Cw_pul pul vss 2f
Cw_refclk ref_clk vss 1f
Xlref ref_clk vss vss vdd vdd lref sky130_fd_sc_hd__clkbuf_4
Clref ref_clk vss 20f
.ends spur_probe

Vdd vdd 0 {vdd}
Vc vc 0 {vc0}
Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
Xbias hi nbias pbias vmid vdd 0 drill_bias
Vbn0 bn0 0 {vdd*(1 - b0)}
Vbn1 bn1 0 {vdd*(1 - b1)}
Vbn2 bn2 0 {vdd*(1 - b2)}
Vbn3 bn3 0 {vdd*(1 - b3)}
Xib0 bn0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xib1 bn1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xib2 bn2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
Xib3 bn3 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
Cw_nbias nbias 0 3f
* C's square starts high (hold) and first falls at tdf; the probe's square rises at 10 ns
Vref refsrc 0 PULSE({vdd} 0 {tdf} 0.5n 0.5n {tpw} {tper})
Rref refsrc refc 50
Vrefp refpsrc 0 PULSE(0 {vdd} 10n 0.5n 0.5n 12n 25n)
Rrefp refpsrc refp 50
Vrefa refasrc 0 PULSE(0 {vdd} {tda} 0.5n 0.5n 12n 25n)
Rrefa refasrc refa 50
XA refa oa vta vsa smpa vc band0 band1 band2 band3 nbias hi lo vdd 0 spur_ring
XC refc oc vtc vsc smpc vc band0 band1 band2 band3 nbias hi lo vdd 0 spur_ring
XP refp smpp nbias vtc hi lo vdd 0 spur_probe
.ic v(oa)=0 v(oc)=0 v(vsc)={vic} v(xc.xsam.vsd)={vic} v(vsa)={vica} v(xa.xsam.vsd)={vica}

.control
set num_threads=1
option method=trap klu
* ---------------- passes 0a, 0b: vctrl for 1200 MHz in the corner's band, a secant from vc0 and vc0 + 30 mV
* (A's mean period over its falling crossings from 6 to 13 ns)
tran 2p 14n 0 2p
let vq0 = v(vc)[0]
set vq0s = "$&vq0"
let da = v(oa) - v(vta)
meas tran ua1 when da=0 fall=1 td=6n
let tq = ua1 + 0.2n
meas tran ub1 when da=0 fall=1 td=$&tq
meas tran uc1 when da=0 fall=1 td=13n
let n1 = floor((uc1 - ua1)/(ub1 - ua1) + 0.5)
let fq0 = n1/(uc1 - ua1)
set fq0s = "$&fq0"
let vq1 = vq0 + 0.03
alterparam vc0 = $&vq1
reset
tran 2p 14n 0 2p
let da = v(oa) - v(vta)
meas tran ua2 when da=0 fall=1 td=6n
let tq = ua2 + 0.2n
meas tran ub2 when da=0 fall=1 td=$&tq
meas tran uc2 when da=0 fall=1 td=13n
let n2 = floor((uc2 - ua2)/(ub2 - ua2) + 0.5)
let fq1 = n2/(uc2 - ua2)
let fq0 = $fq0s
let vq0 = $vq0s
let vq = vq0 + 0.03*(1.2e9 - fq0)/(fq1 - fq0)
let fq0m = fq0/1e6
let fq1m = fq1/1e6
echo "note: vctrl search: $&fq0m MHz at $&vq0 V, $&fq1m MHz at 30 mV more"
alterparam vc0 = $&vq
reset
* ---------------- pass 1: A tracks, C holds; the probe gives the smp delays
tran 2p 37n 0 2p
let hv = v(vdd)[0]/2
let da = v(oa) - v(vta)
let dc = v(oc) - v(vtc)
meas tran ta1 when da=0 fall=1 td=12n
meas tran ta2 when da=0 fall=1 td=36n
meas tran tc1 when dc=0 fall=1 td=12n
meas tran tc2 when dc=0 fall=1 td=36n
let tq = ta1 + 0.2n
meas tran tp0 when da=0 fall=1 td=$&tq
let pa0 = tp0 - ta1
let na = floor((ta2 - ta1)/pa0 + 0.5)
let nc = floor((tc2 - tc1)/pa0 + 0.5)
let pa = (ta2 - ta1)/na
let pc = (tc2 - tc1)/nc
let fa = 1e-6/pa
let fc = 1e-6/pc
let ppm = (pa/pc - 1)*1e6
echo "spur_f_track_mhz = $&fa"
echo "spur_f_hold_mhz = $&fc"
echo "spur_static_ppm = $&ppm"
let vb = v(vdd)[0]
let bc = floor((v(band0)[0] + 2*v(band1)[0] + 4*v(band2)[0] + 8*v(band3)[0])/vb + 0.5)
let vcp = v(vc)[0]
echo "spur_band = $&bc"
echo "spur_vctrl_v = $&vcp"
meas tran tpr when v(smpp)=$&hv rise=1
meas tran tpf when v(smpp)=$&hv fall=1
let dsr = tpr - 10.25n
let dsf = tpf - 22.75n
let dsrp = dsr*1e12
let dsfp = dsf*1e12
echo "spur_smp_rise_delay_ps = $&dsrp"
echo "spur_smp_fall_delay_ps = $&dsfp"
* A's falling crossing after 10.5 ns (A is unchanged until it samples), C's after 10 ns, vtrip of each
meas tran txa when da=0 fall=1 td=10.5n
meas tran vtra find v(vta) at=$&txa
meas tran tx when dc=0 fall=1 td=10n
meas tran v16 find v(oc) at=$&tx
let per2 = 15*(pa + pc)
set per2s = "$&per2"
set pas = "$&pa"
set dsrs = "$&dsr"
set txs = "$&tx"
set v16s = "$&v16"
set txas = "$&txa"
* ---------------- pass 1b: A samples once at a lateness of -40 ps
let tda1 = txa - 40p - dsr - 0.25n
let tstop = tda1 + 2n
set tda1s = "$&tda1"
set tstops = "$&tstop"
alterparam tda = $&tda1
alterparam vica = $&vtra
reset
tran 2p $tstops 0 2p
let hv = v(vdd)[0]/2
let da = v(oa) - v(vta)
let pa = $pas
let tda1 = $tda1s
meas tran tsa2 when v(smpa)=$&hv rise=1
let tq = tsa2 - pa/2
meas tran xn2 when da=0 fall=1 td=$&tq
let l2 = tsa2 - xn2
meas tran tpa2 when v(xa.pul)=$&hv rise=1 td=$&tsa2
let tr2 = tpa2 - 20p
meas tran hs2 find v(vsa) at=$&tr2
meas tran ht2 find v(vta) at=$&tr2
let h2 = hs2 - ht2
* osc's slope at that crossing, over +-10 ps
let xm = xn2 - 10p
let xp = xn2 + 10p
meas tran dm2 find da at=$&xm
meas tran dp2 find da at=$&xp
let s2 = (dp2 - dm2)/20p
let l3t = l2 - h2/s2
let tda2 = tda1 + (l3t - l2)
set l2s = "$&l2"
set h2s = "$&h2"
set tda2s = "$&tda2"
let tstop = tda2 + 2n
set tstops = "$&tstop"
* ---------------- pass 1c: A samples once where osc's slope puts the held value on vtrip
alterparam tda = $&tda2
reset
tran 2p $tstops 0 2p
let hv = v(vdd)[0]/2
let da = v(oa) - v(vta)
let pa = $pas
meas tran tsa3 when v(smpa)=$&hv rise=1
let tq = tsa3 - pa/2
meas tran xn3 when da=0 fall=1 td=$&tq
let l3 = tsa3 - xn3
meas tran tpa3 when v(xa.pul)=$&hv rise=1 td=$&tsa3
let tr3 = tpa3 - 20p
meas tran hs3 find v(vsa) at=$&tr3
meas tran ht3 find v(vta) at=$&tr3
let h3 = hs3 - ht3
let l2 = $l2s
let h2 = $h2s
let l0 = l3 - h3*(l3 - l2)/(h3 - h2)
let l2p = l2*1e12
let l3p = l3*1e12
let h2m = h2*1e3
let h3m = h3*1e3
echo "note: lock phase: held $&h2m mV at $&l2p ps, $&h3m mV at $&l3p ps"
let l0p = l0*1e12
echo "spur_lock_lateness_ps = $&l0p"
* pass 2 timing: the rising smp edges at the lock's lateness from a falling crossing of osc through vtrip, so
* smp's first fall comes (rise delay - fall delay) earlier than that; the held nodes preset to osc's level at
* C's first falling crossing after 10 ns
let tx = $txs
let dsr = $dsrs
let per2 = $per2s
let ts0 = tx + l0
let pw2 = per2/2 - 0.5n
let td2 = ts0 - dsr - 0.25n
let tend = td2 + 2.5*per2 + 8n
set tends = "$&tend"
alterparam tper = $&per2
alterparam tpw = $&pw2
alterparam tdf = $&td2
alterparam vic = $v16s
alterparam tda = 1u
alterparam vica = 0.83
reset
* ---------------- pass 2: C switched from F1
tran 2p $tends 0 2p
let hv = v(vdd)[0]/2
let dc = v(oc) - v(vtc)
let per2 = $per2s
* edges: e[0] = F1, e[1] = R2, e[2] = F2, e[3] = R3, e[4] = F3, e[5] = R4 (smp through vdd/2)
let e = vector(6)
let j = 0
while j < 3
  let jj = j + 1
  let i2 = 2*j
  meas tran tf when v(smpc)=$&hv fall=$&jj
  let e[i2] = tf
  let i2 = 2*j + 1
  meas tran tr when v(smpc)=$&hv rise=$&jj
  let e[i2] = tr
  let j = j + 1
end
* every falling crossing of C through vtrip from 6 ns before F1 to the end
let tcx = vector(200)
let nx = 0
let tn = e[0] - 6n
let tlast = $tends - 0.2n
let go = 1
while go > 0
  let tk = 0
  meas tran tk when dc=0 fall=1 td=$&tn
  if tk < tn
    let go = 0
  end
  if tk > tlast
    let go = 0
  end
  if go > 0
    let tcx[nx] = tk
    let nx = nx + 1
    let tn = tk + 0.2n
  end
  if nx > 195
    let go = 0
  end
end
* phase of each edge: the edge less the nearest falling crossing
let phs = vector(6)
let j = 0
while j < 6
  let k = 0
  let tl = 0
  let dbest = 1
  while k < nx
    if abs(tcx[k] - e[j]) < dbest
      let tl = tcx[k]
      let dbest = abs(tcx[k] - e[j])
    end
    let k = k + 1
  end
  let phs[j] = (e[j] - tl)*1e12
  let j = j + 1
end
* line fits per segment s = 0..6: 0 from 6 ns before F1 to F1, s from e[s-1] + 1.8 ns to e[s] (6: to the end)
let fa0 = vector(7)
let fb1 = vector(7)
let s = 0
while s < 7
  if s eq 0
    let seglo = e[0] - 6n
  else
    let sm = s - 1
    let seglo = e[sm] + 1.8n
  end
  if s < 6
    let seghi = e[s] - 0.1n
  else
    let seghi = $tends
  end
  let n = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let k = 0
  while k < nx
    if tcx[k] > seglo
      if tcx[k] < seghi
        let y = tcx[k] - e[0]
        let n = n + 1
        let sx = sx + k
        let sy = sy + y
        let sxx = sxx + k*k
        let sxy = sxy + k*y
      end
    end
    let k = k + 1
  end
  let bs = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let fb1[s] = bs
  let fa0[s] = (sy - bs*sx)/n
  let s = s + 1
end
* jump at edge e[s] (s = 0..5), from segment s to segment s+1, at the edge's crossing count
let jmp = vector(6)
let s = 0
while s < 6
  let sp = s + 1
  let ke = (e[s] - e[0] - fa0[s])/fb1[s]
  let jmp[s] = (fa0[sp] + fb1[sp]*ke - (e[s] - e[0]))*1e12
  let s = s + 1
end
let phf1 = phs[0]
let phr2 = phs[1]
let phf2 = phs[2]
let phr3 = phs[3]
let phf3 = phs[4]
let phr4 = phs[5]
let jf1 = jmp[0]
let jr2 = jmp[1]
let jf2 = jmp[2]
let jr3 = jmp[3]
let jf3 = jmp[4]
let jr4 = jmp[5]
let jr = (jr2 + jr3 + jr4)/3
let jf = (jf1 + jf2 + jf3)/3
* segments 1, 3, 5 track (after F1, F2, F3); 2, 4, 6 hold (segment 0 is the first hold, left out)
let btr = (fb1[1] + fb1[3] + fb1[5])/3
let bho = (fb1[2] + fb1[4] + fb1[6])/3
let slope = (btr/bho - 1)*1e6
let fref = 1e-6/per2
echo "spur_ref_mhz = $&fref"
echo "spur_phase_f1_ps = $&phf1"
echo "spur_phase_r2_ps = $&phr2"
echo "spur_phase_f2_ps = $&phf2"
echo "spur_phase_r3_ps = $&phr3"
echo "spur_phase_f3_ps = $&phf3"
echo "spur_phase_r4_ps = $&phr4"
echo "spur_jump_f1_ps = $&jf1"
echo "spur_jump_r2_ps = $&jr2"
echo "spur_jump_f2_ps = $&jf2"
echo "spur_jump_r3_ps = $&jr3"
echo "spur_jump_f3_ps = $&jf3"
echo "spur_jump_r4_ps = $&jr4"
echo "spur_jump_rise_ps = $&jr"
echo "spur_jump_fall_ps = $&jf"
echo "spur_slope_ppm = $&slope"
.endc
.end
