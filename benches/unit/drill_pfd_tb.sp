* drill_pfd unit bench: dead zone and up/dn pulse width against phase error, and en = 0.
* ref_clk: 40 MHz square, 50 ohm source with 0.5 ns edges, through the kit buffer sky130_fd_sc_hd__clkbuf_2.
* div_out: 40 MHz square delayed by dtp, 50 ohm and 0.5 ns edges, through sky130_fd_sc_hd__clkinv_1 and
* clkinv_2 (the divider's output inverter is of that size). The phase error dt = t(div_out) - t(ref_clk)
* is measured at the PFD pins (vdd/2) on the third cycle, after two cycles of settling; dt > 0 (reference
* leads) must give up, dt < 0 dn. Each phase error is one short transient (alterparam, reset).
* Loads: up and dn drive the FLL pump drill_fllcp (biased by diode-connected units from a 5 uA bench
* reference, vctrl held at 0.9 V) and one logic input each (sky130_fd_sc_hd__inv_1), with 2 fF of wire.
* Figures: the dead zone on each side (bisection, 12 steps over 0..4 ns: the smallest |dt| that gives a
* pulse crossing vdd/2), pulse widths at |dt| = 2, 2.5, 3, 3.5 ns, the width gain d(width)/d(dt) and the
* offset from a fit over those points that give a pulse (pfd_fit_points of the eight; at least four), pulses
* of the wrong sign (counted over every run), and the up/dn peaks with en = 0 at dt = +-3.5 ns. In the run at
* dt = -3.5 ns (div_out first): t_l, the filter's delay from qb rising to qbd rising (pfd_t_l_ns), t_r, the
* reset loop time from the later edge (ref_clk, at the pin) to qb falling (pfd_t_r_ns), and t_cq, div_out (at
* the pin) to qb rising (pfd_t_cq_ns): the pulse on dn is then about |dt| + t_r - t_cq - t_l wide, so the
* dead zone is about t_l + t_cq - t_r. A missing reference or divider edge, a bisection that finds no pulse,
* fewer than four pulses for the fit, or a t_l / t_r / t_cq crossing not found stops the run with exit
* status 1.
.param tref=25n dtp=2n envl=0
Vdd vdd 0 {vdd}
Vref srcr 0 pulse(0 {vdd} 10n 0.5n 0.5n {tref/2-0.5n} {tref})
Rr srcr rin 50
Xbr rin 0 0 vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_2
Vdiv srcd 0 pulse(0 {vdd} {10n+dtp} 0.5n 0.5n {tref/2-0.5n} {tref})
Rd srcd din 50
Xd1 din 0 0 vdd vdd dinb sky130_fd_sc_hd__clkinv_1
Xd2 dinb 0 0 vdd vdd div_out sky130_fd_sc_hd__clkinv_2
Ven eni 0 {envl}
Xie eni 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Xdut ref_clk div_out en up dn vdd 0 drill_pfd
Cw_up up 0 2f
Cw_dn dn 0 2f
Xlu up 0 0 vdd vdd lu sky130_fd_sc_hd__inv_1
Xld dn 0 0 vdd vdd ld sky130_fd_sc_hd__inv_1
* FLL pump as the load, with its bias
Iref vdd nbias 5u
XMDN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN pbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp up dn en nbias pbias vc vdd 0 drill_fllcp
Vc vc 0 0.9
.options method=trap
.control
set num_threads=1
* one run at phase error dtp: measures dt, up and dn widths on the third cycle
* (vectors: dtm, wu, wd)
let nwrong = 0
let nruns = 0
let side = 0
let dzu = 0
let dzd = 0
let lo = 0
let hi = 0
let dtlast = 0
let it = 0
let mid = 0
let dtv = 0
let vh = 0
let tr = -1
let td = -1
let umx = 0
let dmx = 0
let pulse = 0
let a = 0
let b = 0
let pts = vector(8)
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let nfit = 0
let j = 0
let dtm = 0
let w = 0
let adt = 0
let gain = 0
let upmax = 0
let dnmax = 0
let upmax2 = 0
let dnmax2 = 0
while side < 2
  let lo = 0
  let hi = 4e-9
  let dtlast = 0
  let it = 0
  while it < 12
    let mid = 0.5*(lo + hi)
    let dtv = mid
    if side = 1
      let dtv = -mid
    end
    alterparam dtp = $&dtv
    reset
    tran 10p 90n 0 20p
    let vh = 0.5*v(vdd)[0]
    let tr = -1
    let td = -1
    meas tran tr when v(ref_clk)=$&vh rise=3 > /dev/null
    meas tran td when v(div_out)=$&vh rise=3 > /dev/null
    if tr < 0
      echo "bench failed: no third ref_clk edge"
      quit 1
    end
    if td < 0
      echo "bench failed: no third div_out edge"
      quit 1
    end
    let t1 = 57n
    let t2 = 72n
    let umx = 0
    let dmx = 0
    meas tran umx max v(up) from=$&t1 to=$&t2 > /dev/null
    meas tran dmx max v(dn) from=$&t1 to=$&t2 > /dev/null
    let nruns = nruns + 1
    let pulse = 0
    if side = 0
      if umx > vh
        let pulse = 1
      end
      if dmx > vh
        let nwrong = nwrong + 1
        echo "wrong-sign dn pulse at dt = $&dtv"
      end
    else
      if dmx > vh
        let pulse = 1
      end
      if umx > vh
        let nwrong = nwrong + 1
        echo "wrong-sign up pulse at dt = $&dtv"
      end
    end
    if pulse = 1
      let hi = mid
      let dtlast = td - tr
    else
      let lo = mid
    end
    let it = it + 1
  end
  if hi > 3.9e-9
    echo "bench failed: no pulse within 4 ns of phase error (side $&side)"
    quit 1
  end
  if side = 0
    let dzu = dtlast
  else
    let dzd = -dtlast
  end
  let side = side + 1
end
let a = dzu*1e9
echo "pfd_dead_zone_up_ns = $&a"
let a = dzd*1e9
echo "pfd_dead_zone_dn_ns = $&a"
let a = 0.5e9*(dzu + dzd)
echo "pfd_dead_zone_ns = $&a"
* widths at fixed phase errors
let pts[0] = 2e-9
let pts[1] = 2.5e-9
let pts[2] = 3e-9
let pts[3] = 3.5e-9
let pts[4] = -2e-9
let pts[5] = -2.5e-9
let pts[6] = -3e-9
let pts[7] = -3.5e-9
while j < 8
  let dtv = pts[j]
  alterparam dtp = $&dtv
  reset
  tran 10p 90n 0 20p
  let vh = 0.5*v(vdd)[0]
  let tr = -1
  let td = -1
  meas tran tr when v(ref_clk)=$&vh rise=3 > /dev/null
  meas tran td when v(div_out)=$&vh rise=3 > /dev/null
  if tr < 0
    echo "bench failed: no third ref_clk edge"
    quit 1
  end
  if td < 0
    echo "bench failed: no third div_out edge"
    quit 1
  end
  let dtm = td - tr
  let umx = 0
  let dmx = 0
  meas tran umx max v(up) from=57n to=72n > /dev/null
  meas tran dmx max v(dn) from=57n to=72n > /dev/null
  let w = 0
  if j = 7
    let tla = -1
    let tlb = -1
    let tra = -1
    let trb = -1
    let tcd = -1
    meas tran tcd when v(div_out)=$&vh rise=1 td=55n > /dev/null
    meas tran tla when v(xdut.qb)=$&vh rise=1 td=55n > /dev/null
    meas tran tlb when v(xdut.qbd)=$&vh rise=1 td=55n > /dev/null
    meas tran tra when v(ref_clk)=$&vh rise=1 td=55n > /dev/null
    meas tran trb when v(xdut.qb)=$&vh fall=1 td=55n > /dev/null
    if tcd < 0
      echo "bench failed: t_l or t_r not measured (tcd)"
      quit 1
    end
    if tla < 0
      echo "bench failed: t_l or t_r not measured (tla)"
      quit 1
    end
    if tlb < 0
      echo "bench failed: t_l or t_r not measured (tlb)"
      quit 1
    end
    if tra < 0
      echo "bench failed: t_l or t_r not measured (tra)"
      quit 1
    end
    if trb < 0
      echo "bench failed: t_l or t_r not measured (trb)"
      quit 1
    end
    let a = (tlb - tla)*1e9
    echo "pfd_t_l_ns = $&a"
    let a = (trb - tra)*1e9
    echo "pfd_t_r_ns = $&a"
    let a = (tla - tcd)*1e9
    echo "pfd_t_cq_ns = $&a"
  end
  if j < 4
    if umx > vh
      meas tran w trig v(up) val=$&vh rise=1 td=57n targ v(up) val=$&vh fall=1 td=57n > /dev/null
    end
    if dmx > vh
      let nwrong = nwrong + 1
      echo "wrong-sign dn pulse at dt = $&dtv"
    end
  else
    if dmx > vh
      meas tran w trig v(dn) val=$&vh rise=1 td=57n targ v(dn) val=$&vh fall=1 td=57n > /dev/null
    end
    if umx > vh
      let nwrong = nwrong + 1
      echo "wrong-sign up pulse at dt = $&dtv"
    end
  end
  let nruns = nruns + 1
  let adt = abs(dtm)
  if w > 0
    let sx = sx + adt
    let sy = sy + w
    let sxx = sxx + adt*adt
    let sxy = sxy + adt*w
    let nfit = nfit + 1
  end
  let a = w*1e9
  let b = dtm*1e9
  if j = 0
    echo "pfd_up_width_ns_dt2p0 = $&a"
  end
  if j = 1
    echo "pfd_up_width_ns_dt2p5 = $&a"
  end
  if j = 2
    echo "pfd_up_width_ns_dt3p0 = $&a"
  end
  if j = 3
    echo "pfd_up_width_ns_dt3p5 = $&a"
  end
  if j = 4
    echo "pfd_dn_width_ns_dtm2p0 = $&a"
  end
  if j = 5
    echo "pfd_dn_width_ns_dtm2p5 = $&a"
  end
  if j = 6
    echo "pfd_dn_width_ns_dtm3p0 = $&a"
  end
  if j = 7
    echo "pfd_dn_width_ns_dtm3p5 = $&a"
  end
  let j = j + 1
end
if nfit < 4
  echo "bench failed: fewer than four of the fixed phase errors give a pulse"
  quit 1
end
let gain = (nfit*sxy - sx*sy)/(nfit*sxx - sx*sx)
echo "pfd_width_gain = $&gain"
let a = (sy - gain*sx)/nfit*1e9
let a = -a
echo "pfd_width_fit_offset_ns = $&a"
echo "pfd_fit_points = $&nfit"
echo "pfd_wrong_sign_pulses = $&nwrong"
echo "pfd_runs = $&nruns"
* en = 0 at dt = +3.5 ns and -3.5 ns
alterparam envl = $&vh
alterparam dtp = 3.5e-9
reset
tran 10p 90n 0 20p
meas tran upmax max v(up) from=20n to=90n > /dev/null
meas tran dnmax max v(dn) from=20n to=90n > /dev/null
alterparam dtp = -3.5e-9
reset
tran 10p 90n 0 20p
meas tran upmax2 max v(up) from=20n to=90n > /dev/null
meas tran dnmax2 max v(dn) from=20n to=90n > /dev/null
if upmax2 > upmax
  let upmax = upmax2
end
if dnmax2 > dnmax
  let dnmax = dnmax2
end
echo "pfd_up_max_en0_v = $&upmax"
echo "pfd_dn_max_en0_v = $&dnmax"
.endc
.end
