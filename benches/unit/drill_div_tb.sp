* drill_div unit bench: division ratio for every N = 16..31 (nsel stepped through all codes in one run),
* at 1.2 GHz, at the limits 1.6 GHz and 0.5 GHz, and a bisection for the highest working input frequency.
* ck: pulse source (edges 12 % of the period) through 50 ohm into two kit clock inverters, as a buffered
* ring tap would arrive. nsel0..3: kit inverters from static levels, stepped in windows of 5 x 31 input
* periods (N = 16, 17, ..., 31). div_out load: the PFD flip-flop clock pin (sky130_fd_sc_hd__dfrtp_1), one
* logic gate (sky130_fd_sc_hd__inv_1) and 2 fF of wire between blocks.
* Each window skips 2 x 31 input periods after the code change, then checks every output period:
* a window fails if any period is off N input periods by more than 0.05.
.param fck=1.2e9 tr={0.12/fck} wd={5*31/fck}
Vdd vdd 0 {vdd}
Vck src 0 pulse(0 {vdd} 0.2n {tr} {tr} {0.5/fck-tr} {1/fck})
Rs src cin 50
Xi1 cin 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_2
Xi2 ckb 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4
* code inverter inputs (high = bit 0); N = 16 + j in window j
Vb0 nb0 0 pulse({vdd} 0 {wd}   0.2n 0.2n {wd-0.2n}   {2*wd})
Vb1 nb1 0 pulse({vdd} 0 {2*wd} 0.2n 0.2n {2*wd-0.2n} {4*wd})
Vb2 nb2 0 pulse({vdd} 0 {4*wd} 0.2n 0.2n {4*wd-0.2n} {8*wd})
Vb3 nb3 0 pulse({vdd} 0 {8*wd} 0.2n 0.2n {8*wd-0.2n} {16*wd})
Xn0 nb0 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
Xn1 nb1 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
Xn2 nb2 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
Xn3 nb3 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1
Vdm vdd vddd 0
Xdiv ck s0 s1 s2 s3 div_out vddd 0 drill_div
Xff div_out vdd vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xlg div_out 0 0 vdd vdd lg sky130_fd_sc_hd__inv_1
Cw div_out 0 2f
.options method=trap
.control
set num_threads=1
set noaskquit
let flist = vector(0)
* run list: 1.2 GHz, 1.6 GHz, 0.5 GHz, then bisection between 1.6 and 4.0 GHz
let fl = 1.6e9
let fh = 4.0e9
let fmax_ok = 0
let nrun = 0
let fr = 1.2e9
while nrun < 7
  if nrun = 1
    let fr = 1.6e9
  end
  if nrun = 2
    let fr = 0.5e9
  end
  if nrun > 2
    let fr = 0.5*(fl + fh)
  end
  alterparam fck = $&fr
  reset
  let ts = 1/(30*fr)
  let tstop = 16*5*31/fr + 0.3e-9
  tran $&ts $&tstop 0 $&ts
  let vh = 0.5*v(vdd)[0]
  let wdv = 5*31/fr
  let nfail = 0
  let j = 0
  while j < 16
    let nn = 16 + j
    let ta = j*wdv + 2*31/fr
    let tb = (j+1)*wdv
    let rmin = 1000
    let rmax = 0
    let rsum = 0
    let rcnt = 0
    let r = 1
    let eprev = -1
    while r < 9
      let ecur = -1
      meas tran ecur when v(div_out)=$&vh rise=$&r from=$&ta to=$&tb > /dev/null
      if ecur > 0
        if eprev > 0
          let rr = (ecur - eprev)*fr
          let rsum = rsum + rr
          let rcnt = rcnt + 1
          if rr < rmin
            let rmin = rr
          end
          if rr > rmax
            let rmax = rr
          end
        end
        let eprev = ecur
      else
        let r = 100
      end
      let r = r + 1
    end
    let ravg = 0
    if rcnt > 0
      let ravg = rsum/rcnt
    end
    if rcnt < 2
      let nfail = nfail + 1
    else
      if rmax - nn > 0.05
        let nfail = nfail + 1
      end
      if nn - rmin > 0.05
        let nfail = nfail + 1
      end
    end
    if nrun < 3
      let fm = fr/1e6
      echo "div_ratio_N{$&nn}_f{$&fm} = $&ravg"
      echo "div_ratio_min_N{$&nn}_f{$&fm} = $&rmin"
      echo "div_ratio_max_N{$&nn}_f{$&fm} = $&rmax"
    end
    if nrun = 0
      if nn = 30
        meas tran idiv avg i(vdm) from=$&ta to=$&tb > /dev/null
        let idiv_ua = idiv*1e6
        echo "div_idd_ua_N30_f1200 = $&idiv_ua"
      end
    end
    let j = j + 1
  end
  let fm = fr/1e6
  echo "div_fail_windows_f{$&fm} = $&nfail"
  if nrun > 2
    if nfail = 0
      let fl = fr
    else
      let fh = fr
    end
  end
  if nrun = 1
    if nfail > 0
      let fh = fr
    end
  end
  let nrun = nrun + 1
end
let fmax_mhz = fl/1e6
echo "div_fmax_mhz = $&fmax_mhz"
.endc
.end
