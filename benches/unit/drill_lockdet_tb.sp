* drill_lockdet unit bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* Every lockdet sees vsam from a drill_sampler (loaded by a drill_pump input and 1 fF of wire, drill_core's
* estimate), vtrip from a stand-in of the ring's replica (DC level through 3 kOhm of kit resistor onto a 1.8 pF
* MIM, as in bench model), smp from a drill_refbuf fed by the 40 MHz reference (50 ohm, 0.5 ns edges); the
* pumps' pul from a drill_pulser at trim 15 (the longest pulse), nbias from drill_bias, codes from kit
* inverters. Each output drives a kit dfxtp_1's D (clocked by ref_clk, as the logic samples it) and 1 fF of wire.
* Corner values (chosen by vdd, so TEMP runs keep tt's): vtrip 0.828 / 0.835 / 0.850 V; the ring-like edge's
* load 39.4 / 14.8 / 60.4 fF, which gives osc's falling slope at vtrip of the drawn ring (-4.35 / -5.13 / -5.21
* V/ns, printed as lockdet_osc_slope_vns).
*
* A. Held slope (run "drift", 0.31 us, time steps of at most 20 ps; not in the mismatch mode): a ring-like osc
*    (kit inv_1 then nand2_2 with its inputs tied, the load above; source 45 % high) at a period 4 ps / 30 longer
*    than 1 / 1.2 GHz, so that the sampling lateness (the rising smp edge less osc's nearest falling crossing of
*    vtrip) falls by 4 ps a cycle through the lock point, 11 cycles (lockdet_drift_late_ps_cK and
*    lockdet_drift_held_mv_cK). The held value is vsam - vtrip 0.2 ns before the falling smp edge (as the pump
*    has used it). lockdet_held_slope_vns: least-squares slope of the held value against lateness over the
*    cycles (from the third) with |held| < 200 mV; lockdet_lock_late_ps: the lateness of zero held value on
*    that line; lockdet_osc_slope_vns: osc's mean slope at its falling crossings of vtrip. The lateness falls
*    steadily, so vsam's memory of the last sample shifts the line by a constant, not its slope.
* B. Thresholds (run "ramp", 3.35 us, steps of at most 0.5 ns, chgtol 1e-14): osc is a slowly moving level (through 1 kOhm)
*    that the sampler tracks: 6 cycles at vtrip, then -400 -> -150 mV at 5 mV a cycle (win_lo falls), +240 ->
*    +450 mV at 5 mV a cycle (win_hi rises), +450 -> +240 mV at 10 mV a cycle and 12 cycles at +240 mV (win_hi
*    falls: hysteresis; at ss_hot the held value follows a high level slowly, over about ten cycles). A
*    threshold is the mean of the held values (as in A) of the two cycles about the flip of the flip-flop's Q:
*    lockdet_th_lo_mv, lockdet_th_hi_mv, lockdet_th_hi_down_mv; lockdet_vw_mv = (hi - lo) / 2,
*    lockdet_centre_mv = (hi + lo) / 2; lockdet_win_ps = vw / |held slope of A|, and each side alone
*    (lockdet_win_hi_from_mv_ps, lockdet_win_lo_from_mv_ps).
*    Latency (smp's falling crossing of vdd/2 to the output's crossing of vdd/2): at each flip (held within
*    2.5 mV of the threshold: the slowest decisions; lockdet_lat_flip_*_ns, the largest _max_) and at the step
*    from the window to -400 mV (lockdet_lat_step_lo_ns). lockdet_last_edge_ns: the latest output edge after
*    its strobe over the run; lockdet_ff_err: cycles whose flip-flop Q differs from the output 0.2 ns before
*    the rising smp edge (ref_clk rises about 0.1 ns after it).
*    Kickback: a twin sampler and pump on the same osc without the lockdet (vsam_c with 1 fF more wire for the
*    lockdet's input, its own vtrip stand-in vtrip_c): lockdet_kick_vsam_mv_cJ is the largest change of
*    vsam - vsam_c from 0.2 ns before the falling smp edge over the next 25 ns, _res_ the change left 0.2 ns
*    before the next rising smp edge (what the next transfer shares), lockdet_kick_vtrip_uv_cJ the same on
*    vtrip; J = 0: a cycle in the window, 1: win_lo = 1, 2: win_hi = 1 (lockdet_kick_held_mv_cJ).
*    lockdet_i_avg_ua: the lockdet's mean supply current over 5 cycles in the window; lockdet_i_ramp_ua over
*    the whole ramp.
* C. en = 0 (in run B): a lockdet with en low on its own supply: lockdet_off_i_na (mean over run B) and the
*    outputs' highest level lockdet_off_vmax_mv.
* D. Input and operating point (op and ac at 100 MHz, hold phase: smp high from a kit inverter, so the comparators are reset):
*    lockdet_cin_vsam_ff, lockdet_cin_vtrip_ff from the imaginary part of the input current, and the DC input
*    currents lockdet_idc_vsam_pa, lockdet_idc_vtrip_pa.
* E. Mismatch mode (MC_SEED=N tools/devsim CORNER DECK: a header with MC_MM_SWITCH = 1 and mcseed = N; make
*    lockdet-mc runs seeds 1..10): run A's edge source is held still and only run B is simulated, with a
*    shorter ramp (-360 -> -160 mV and +240 -> +440 mV at 4 mV a cycle), one seed a run (setseed N; reset):
*    lockdet_mc_seed, lockdet_mc_hi_mv, lockdet_mc_lo_mv. tools/mc_stats.py gives the means and the standard
*    deviations (n - 1) over the runs of the thresholds, the centre (hi + lo) / 2 and V_w (hi - lo) / 2.
* A measurement that fails stops the run with exit status 1.
.option method=trap
.param vtl = {vdd<1.75 ? 0.835 : (vdd>1.85 ? 0.850 : 0.828)}
.param cl = {vdd<1.75 ? 14.8f : (vdd>1.85 ? 60.4f : 39.4f)}
.param dly = {vdd<1.75 ? 0.298n : (vdd>1.85 ? 0.283n : 0.304n)}
.param tsm = {vdd<1.75 ? 2.6296n : (vdd>1.85 ? 2.5091n : 2.5632n)}
.param dl=4p l0=-63p
.param tp = {(25n+dl)/30}
.param td = {tsm - l0 - 20p - dly - 2*tp}
.csparam vddc = {vdd}
.csparam mcsw = {MC_MM_SWITCH}
Vdd vdd 0 {vdd}
Vhs hs 0 0
Xhi hs 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1
Vls ls 0 {vdd}
Xlo ls 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1
Vref refsrc 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
XRB ref_in smp ref_clk vdd 0 drill_refbuf
* ref_clk: the logic's clock buffer and wire (20 fF) and the two flip-flops
Cref ref_clk 0 20f
Cw_smp smp 0 5f
Cw_ref_clk ref_clk 0 2f
Xbias hi nbias pbias vmid vdd 0 drill_bias
Cw_nbias nbias 0 4f
Xpu smp hi hi hi hi hi pul vdd 0 drill_pulser
Cw_pul pul 0 4f
Vctl vctrl 0 0.9

* ---- B. ramp: osc a slow level through 1 kOhm, the lockdet under test (supply Vdl) ----
.subckt vtstand out vss lvl=0.828
Vvt vts vss dc {lvl}
XRvt vts out vss sky130_fd_pr__res_high_po w=1 l=10
XCvt out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw out vss 3f
.ends vtstand
.param mcm = {MC_MM_SWITCH > 0 ? 1 : 0}
.param nrl = 50
.param nrh = {mcm > 0 ? 50 : 42}
.param v0l = {mcm > 0 ? 0.36 : 0.40}
.param v1l = {mcm > 0 ? 0.16 : 0.15}
.param v1h = 0.24
.param v0h = {mcm > 0 ? 0.44 : 0.45}
Vos oss 0 PWL(0 {vtl} 160n {vtl} 165n {vtl-v0l} {165n+nrl*25n} {vtl-v1l} {170n+nrl*25n} {vtl+v1h}
+ {170n+(nrl+nrh)*25n} {vtl+v0h} {170n+(nrl+nrh)*25n+21*25n} {vtl+v1h})
Rosb oss oscb 1k
XVTB vtripb 0 vtstand lvl={vtl}
XSB oscb smp vsamb vdd 0 drill_sampler
Cw_vsamb vsamb 0 3f
XPB vsamb vtripb pul hi nbias vctrl vdd 0 drill_pump
Vdl vddl 0 {vdd}
XLB vsamb vtripb smp hi whib wlob vddl 0 drill_lockdet
Cw_whib whib 0 1f
Cw_wlob wlob 0 1f
XFHB ref_clk whib 0 0 vdd vdd qhib sky130_fd_sc_hd__dfxtp_1
XFLB ref_clk wlob 0 0 vdd vdd qlob sky130_fd_sc_hd__dfxtp_1

* twin of B without the lockdet (kickback reference)
Rosc oss oscc 1k
XVTC vtripc 0 vtstand lvl={vtl}
XSC oscc smp vsamc vdd 0 drill_sampler
Cw_vsamc vsamc 0 4f
XPC vsamc vtripc pul hi nbias vctrl vdd 0 drill_pump

* ---- C. en = 0 ----
Vsd vsds 0 {vtl+0.2}
Rsd vsds vsamd 100k
Csd vsamd 0 13f
XVTD vtripd 0 vtstand lvl={vtl}
Vdl0 vddl0 0 {vdd}
XLD vsamd vtripd smp lo whid wlod vddl0 0 drill_lockdet
Cw_whid whid 0 1f
Cw_wlod wlod 0 1f
XFHD ref_clk whid 0 0 vdd vdd qhid sky130_fd_sc_hd__dfxtp_1
XFLD ref_clk wlod 0 0 vdd vdd qlod sky130_fd_sc_hd__dfxtp_1

* ---- D. input capacitance and DC current (hold phase, smp high) ----
Vse vse 0 {vtl} AC 1
Vte vte 0 {vtl} AC 0
Vcs css 0 0
Xcs css 0 0 vdd vdd smpe sky130_fd_sc_hd__inv_1
XLE vse vte smpe hi whie wloe vdd 0 drill_lockdet
Cw_whie whie 0 1f
Cw_wloe wloe 0 1f

* ---- A. drift: ring-like osc with a lateness falling 2.5 ps a cycle ----
Vsrc src 0 PULSE({vdd} {mcm > 0 ? vdd : 0} {td} 40p 40p {0.55*tp-40p} {tp} 390)
Xpd src 0 0 vdd vdd od sky130_fd_sc_hd__inv_1
Xdr od od 0 0 vdd vdd osca sky130_fd_sc_hd__nand2_2
Cosc osca 0 {cl}
Cw_osca osca 0 2f
XVTA vtripa 0 vtstand lvl={vtl}
XSA osca smp vsama vdd 0 drill_sampler
Cw_vsama vsama 0 3f
XPA vsama vtripa pul hi nbias vctrl vdd 0 drill_pump
XLA vsama vtripa smp hi whia wloa vdd 0 drill_lockdet
Cw_whia whia 0 1f
Cw_wloa wloa 0 1f
XFHA ref_clk whia 0 0 vdd vdd qhia sky130_fd_sc_hd__dfxtp_1
XFLA ref_clk wloa 0 0 vdd vdd qloa sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option klu chgtol=1e-16
let vh = vddc/2
set mcs = $&mcsw
let bad = 0
if $mcs = 0
* run A: 0.26 us with time steps of at most 20 ps
tran 1p 0.31u 0 20p
let dva = v(vsama) - v(vtripa)
let dosc = deriv(v(osca))
* ---- A. drift: held slope and window in ps
let na = 11
let lat = vector(na)
let hld = vector(na)
let qha = vector(na)
let qla = vector(na)
let srs = 0
let k = 0
while k < na
  let kk = k + 1
  let x = -1
  meas tran x when v(smp)=$&vh rise=$&kk
  if x < 0
    quit 1
  end
  let ts = x
  let kn = kk + 1
  let x = -1
  meas tran x when v(smp)=$&vh rise=$&kn
  if x < 0
    quit 1
  end
  let tsn = x
  let x = -1
  meas tran x when v(smp)=$&vh fall=$&kk
  if x < 0
    quit 1
  end
  let tfk = x
  let t0 = ts - 0.42n
  let t1 = ts + 0.42n
  let x = -1
  meas tran x when v(osca)=v(vtripa) fall=1 from=$&t0 to=$&t1
  if x < 0
    echo lockdet: no osc crossing near smp edge $&kk
    quit 1
  end
  let lat[k] = (ts - x) * 1e12
  if k > 0
    meas tran y find dosc at=$&x
    let srs = srs + y
  end
  let ta = tfk - 0.2n
  meas tran y find dva at=$&ta
  let hld[k] = y
  let tb = tsn + 1n
  meas tran y find v(qhia) at=$&tb
  let qha[k] = y
  meas tran y find v(qloa) at=$&tb
  let qla[k] = y
  let lk = lat[k]
  let hk = hld[k] * 1000
  echo lockdet_drift_late_ps_c$&kk = $&lk
  echo lockdet_drift_held_mv_c$&kk = $&hk
  let k = k + 1
end
let srs = srs / (na - 1) * 1e-9
echo lockdet_osc_slope_vns = $&srs
* least squares of held (V) against lateness (ps) over |held| < 150 mV
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 2
while k < na
  if abs(hld[k]) < 0.2
    let n = n + 1
    let sx = sx + lat[k]
    let sy = sy + hld[k]
    let sxx = sxx + lat[k] * lat[k]
    let sxy = sxy + lat[k] * hld[k]
  end
  let k = k + 1
end
if n < 4
  echo lockdet: too few cycles near the lock point in the drift run
  quit 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let icpt = (sy - slope * sx) / n
let lz = -icpt / slope
let slopev = slope * 1000
echo lockdet_held_slope_vns = $&slopev
echo lockdet_lock_late_ps = $&lz
echo lockdet_fit_points = $&n
set gslope = $&slopev
end
* mismatch mode: one seed a run (the header's mcseed); the statistics over seeds come from tools/mc_stats.py
if $mcs > 0
  let sdv = mcseed
  set sd = $&sdv
  setseed $sd
  reset
  option chgtol=1e-14
  tran 1p 2.7u 0 0.5n
  let ncyc = 106
  let dvb = v(vsamb) - v(vtripb)
else
  option chgtol=1e-14
  tran 1p 3.35u 0 0.5n
  let ncyc = 132
  let dvb = v(vsamb) - v(vtripb)
  let dbc = v(vsamb) - v(vsamc)
  let dtc = v(vtripb) - v(vtripc)
end
* ---- per cycle of run B: smp edges, held value, flip-flop outputs
let tsr = vector(ncyc + 1)
let tsf = vector(ncyc)
let held = vector(ncyc)
let qh = vector(ncyc)
let ql = vector(ncyc)
let k = 0
while k <= ncyc
  let kk = k + 1
  let x = -1
  meas tran x when v(smp)=$&vh rise=$&kk
  if x < 0
    echo lockdet: no rising smp edge $&kk
    quit 1
  end
  let tsr[k] = x
  let k = k + 1
end
let k = 0
while k < ncyc
  let kk = k + 1
  let x = -1
  meas tran x when v(smp)=$&vh fall=$&kk
  if x < 0
    echo lockdet: no falling smp edge $&kk
    quit 1
  end
  let tsf[k] = x
  let ta = x - 0.2n
  meas tran y find dvb at=$&ta
  let held[k] = y
  let tb = tsr[kk] + 1n
  meas tran y find v(qhib) at=$&tb
  let qh[k] = y
  meas tran y find v(qlob) at=$&tb
  let ql[k] = y
  let k = k + 1
end
* ---- thresholds: the first flip of Q in its sense within each segment (LO falls, HI rises, HI falls; a
*      decision of the step into the segment that lands a cycle late is no threshold)
if $mcs > 0
  let sa = vector(2)
  let sa[0] = 8
  let sa[1] = 60
  let nseg = 2
else
  let sa = vector(3)
  let sa[0] = 8
  let sa[1] = 60
  let sa[2] = 102
  let nseg = 3
end
let th = vector(3)
let kf = vector(3)
let j = 0
while j < nseg
  let k = sa[j] + 1
  let found = 0
  while k < ncyc
    if found = 0
      if j = 0
        let qa = ql[k-1]
        let qb = ql[k]
      else
        let qa = qh[k-1]
        let qb = qh[k]
      end
      let ch = 0
      if j = 1
        if qa < vh
          if qb > vh
            let ch = 1
          end
        end
      else
        if qa > vh
          if qb < vh
            let ch = 1
          end
        end
      end
      if ch = 1
        let th[j] = (held[k-1] + held[k]) / 2
        let kf[j] = k
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo lockdet: no flip in segment $&j
    quit 1
  end
  let j = j + 1
end
let thlo = th[0] * 1000
let thhi = th[1] * 1000
if $mcs > 0
  echo lockdet_mc_seed = $sd
  echo lockdet_mc_hi_mv = $&thhi
  echo lockdet_mc_lo_mv = $&thlo
  echo lockdet_done = 1
  quit 0
end
let thdn = th[2] * 1000
let vw = (thhi - thlo) / 2
let cen = (thhi + thlo) / 2
echo lockdet_th_lo_mv = $&thlo
echo lockdet_th_hi_mv = $&thhi
echo lockdet_th_hi_down_mv = $&thdn
echo lockdet_vw_mv = $&vw
echo lockdet_centre_mv = $&cen
* ---- latency at the flips (held within a few mV of the threshold) and at the jumps
let j = 0
let latmax = 0
while j < 3
  let k = kf[j]
  let t0 = tsf[k]
  let t1 = tsr[k+1]
  let x = -1
  if j = 0
    meas tran x when v(wlob)=$&vh fall=1 from=$&t0 to=$&t1
  end
  if j = 1
    meas tran x when v(whib)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if j = 2
    meas tran x when v(whib)=$&vh fall=1 from=$&t0 to=$&t1
  end
  if x < 0
    echo lockdet: no output edge after strobe $&k
    quit 1
  end
  let lat = (x - t0) * 1e9
  if j = 0
    echo lockdet_lat_flip_lo_ns = $&lat
  end
  if j = 1
    echo lockdet_lat_flip_hi_up_ns = $&lat
  end
  if j = 2
    echo lockdet_lat_flip_hi_down_ns = $&lat
  end
  if lat > latmax
    let latmax = lat
  end
  let j = j + 1
end
echo lockdet_lat_flip_max_ns = $&latmax
* large overdrive: win_lo rises after the step from the window to -400 mV (the first cycle with Q = 1 from 5 on,
* or the one before it where that decision came after the flip-flop's edge); its held value is printed
let k = 5
let kj = -1
while k < 20
  if kj < 0
    if ql[k] > vh
      let kj = k
    end
  end
  let k = k + 1
end
if kj < 0
  echo lockdet: no win_lo after the step
  quit 1
end
* the edge may come from the strobe before (a decision near the threshold that the flip-flop missed)
let t0 = tsf[kj-1]
let t1 = tsr[kj+1]
let x = -1
meas tran x when v(wlob)=$&vh rise=1 from=$&t0 to=$&t1
if x < 0
  echo lockdet: no win_lo edge about the step
  quit 1
end
let k0 = kj
if x < tsf[kj]
  let k0 = kj - 1
end
let t0 = tsf[k0]
let lat = (x - t0) * 1e9
let hk = held[k0] * 1000
echo lockdet_lat_step_lo_ns = $&lat
echo lockdet_lat_step_held_mv = $&hk
* last output edge after its strobe, and the flip-flops against the outputs before ref_clk
let lastedge = 0
let fferr = 0
let k = 1
while k < ncyc
  let t0 = tsf[k]
  let t1 = tsr[k+1] + 0.5n
  let x = -1
  meas tran x when v(whib)=$&vh cross=LAST from=$&t0 to=$&t1
  if x > 0
    if x - t0 > lastedge
      let lastedge = x - t0
    end
  end
  let x = -1
  meas tran x when v(wlob)=$&vh cross=LAST from=$&t0 to=$&t1
  if x > 0
    if x - t0 > lastedge
      let lastedge = x - t0
    end
  end
  let tc = tsr[k+1] - 0.2n
  meas tran y find v(whib) at=$&tc
  let d1 = y > vh
  let d2 = qh[k] > vh
  if abs(d1 - d2) > 0.5
    let fferr = fferr + 1
  end
  meas tran y find v(wlob) at=$&tc
  let d1 = y > vh
  let d2 = ql[k] > vh
  if abs(d1 - d2) > 0.5
    let fferr = fferr + 1
  end
  let k = k + 1
end
let lastedge = lastedge * 1e9
echo lockdet_last_edge_ns = $&lastedge
echo lockdet_ff_err = $&fferr
* ---- kickback: cycle 3 (in the window), 9 (win_lo = 1), 95 (win_hi = 1)
let kc = vector(3)
let kc[0] = 3
let kc[1] = 9
let kc[2] = 95
let j = 0
while j < 3
  let k = kc[j]
  let t0 = tsf[k] - 0.2n
  let t1 = t0 + 25n
  let t2 = tsr[k+1] - 0.2n
  meas tran a0 find dbc at=$&t0
  meas tran amax max dbc from=$&t0 to=$&t1
  meas tran amin min dbc from=$&t0 to=$&t1
  meas tran ares find dbc at=$&t2
  let kv = 1000 * max(abs(amax - a0), abs(amin - a0))
  let kr = 1000 * (ares - a0)
  meas tran b0 find dtc at=$&t0
  meas tran bmax max dtc from=$&t0 to=$&t1
  meas tran bmin min dtc from=$&t0 to=$&t1
  let kt = 1e6 * max(abs(bmax - b0), abs(bmin - b0))
  let hk = held[k] * 1000
  echo lockdet_kick_held_mv_c$&j = $&hk
  echo lockdet_kick_vsam_mv_c$&j = $&kv
  echo lockdet_kick_vsam_res_mv_c$&j = $&kr
  echo lockdet_kick_vtrip_uv_c$&j = $&kt
  let j = j + 1
end
* ---- supply currents
let t0 = tsr[1]
let t1 = tsr[6]
meas tran iav avg i(vdl) from=$&t0 to=$&t1
let iav = -iav * 1e6
echo lockdet_i_avg_ua = $&iav
let t1 = tsr[ncyc]
meas tran iar avg i(vdl) from=$&t0 to=$&t1
let iar = -iar * 1e6
echo lockdet_i_ramp_ua = $&iar
meas tran ioff avg i(vdl0) from=$&t0 to=$&t1
let ioff = -ioff * 1e9
echo lockdet_off_i_na = $&ioff
meas tran vh1 max v(whid) from=$&t0 to=$&t1
meas tran vl1 max v(wlod) from=$&t0 to=$&t1
let voff = 1000 * max(vh1, vl1)
echo lockdet_off_vmax_mv = $&voff
let slopev = $gslope
let wps = vw / abs(slopev)
let wpsh = thhi / abs(slopev)
let wpsl = thlo / abs(slopev)
echo lockdet_win_ps = $&wps
echo lockdet_win_hi_from_mv_ps = $&wpsh
echo lockdet_win_lo_from_mv_ps = $&wpsl
* ---- D. input capacitance (hold phase) and DC input current
op
let itail = @m.xle.xmtah1.msky130_fd_pr__nfet_01v8[id] * 1e6
let istr = (v(xle.r3) - v(xle.r2)) / (v(xle.r4) - v(xle.r1)) * 0 + @m.xle.xmb.msky130_fd_pr__nfet_01v8[id] * 1e6
let vref_hi = (v(xle.r3) - v(xle.r2)) * 1000
let vref_lo = (v(xle.r4) - v(xle.r1)) * 1000
let vnb = v(xle.nb)
let vcg = v(xle.vcg)
let vr1 = v(xle.r1)
let vr4 = v(xle.r4)
let vsa = v(xle.sah1)
let vcp = v(xle.chp)
echo lockdet_op_tail_ua = $&itail
echo lockdet_op_string_ua = $&istr
echo lockdet_op_ref_hi_mv = $&vref_hi
echo lockdet_op_ref_lo_mv = $&vref_lo
echo lockdet_op_nb_v = $&vnb
echo lockdet_op_vcg_v = $&vcg
echo lockdet_op_r1_v = $&vr1
echo lockdet_op_r4_v = $&vr4
echo lockdet_op_tail_drain_v = $&vsa
echo lockdet_op_cascode_source_v = $&vcp
let ids = i(vse) * 1e12
let idt = i(vte) * 1e12
echo lockdet_idc_vsam_pa = $&ids
echo lockdet_idc_vtrip_pa = $&idt
ac lin 1 100meg 100meg
let cins = -imag(i(vse)) / (2 * pi * 100e6) * 1e15
echo lockdet_cin_vsam_ff = $&cins
alter @vse[acmag] = 0
alter @vte[acmag] = 1
ac lin 1 100meg 100meg
let cint = -imag(i(vte)) / (2 * pi * 100e6) * 1e15
echo lockdet_cin_vtrip_ff = $&cint
echo lockdet_done = 1
.endc
.end
