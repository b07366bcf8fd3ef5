* drill_vco open-loop bench, loaded as in the loop: all of drill_core as transistors (plain ngspice deck for
* tools/devsim; the kit's models, every block of blocks/ and the kit's cells come from its header).
*
* The deck is the loop bench's open-loop run: the codes held as after handover but with ss_en = 0 (the
* sub-sampling pump present and off) and fll_en = 0 (the FLL pump present and off), en = 1 (bias, divider,
* PFD running), clk_en = 1, vc_mid = 0, nsel = 14 (channel 30); the 40 MHz reference through 50 ohm with 0.5 ns
* edges drives drill_refbuf, so the sampler tracks and holds on osc as it does in the loop. clk_out carries
* a clkbuf_16 input and 200 fF, ref_clk a clkbuf_4 input and 20 fF, div_out, up and dn one inv_1 each.
* The codes reach drill_core through kit inverters (a static level at each inverter's input); the band code
* is the parameter band, the first preset level vc0 (vctrl and the filter's inner node start there, as after
* a preset; with both pumps off the filter holds it). The defaults are the loop bench's band and preset at
* tt; at another corner run a copy with that corner's band (the loop bench's) and a first guess of vc0.
* Runs: four transients, 30 ns each (time step at most 5 ps, 160 a period at 1200 MHz). In each, 16 periods
* of osc's falling crossings of vtrip from 8 ns give the mean frequency. Runs 0 and 1 at vc0 and vc0 + 20 mV
* give a secant step to the vctrl of 1200 MHz (channel 30), vt; runs 2 and 3 at vt - 10 mV and
* vt + 10 mV give the frequency there (their mean) and K_vco (their difference), and the slope of
* v(osc) - v(vtrip) at every falling and every rising crossing from 8 to 28 ns (about 24 periods each run),
* split by the phase of smp at the crossing (low: the sampler tracks, the phase that ends in the sample;
* high: it holds).
* Figures (name = number), from runs 2 and 3:
*   vco_vctrl_v, vco_f_mhz        mean preset vctrl and mean frequency
*   vco_kvco_mhz_per_v            (f(vt + 10 mV) - f(vt - 10 mV)) / 20 mV
*   vco_vtrip_v                   mean vtrip over the window
*   vco_fall_vns_track, vco_fall_vns_hold, vco_fall_vns   mean |slope| of the falling crossings (V/ns)
*   vco_rise_vns_track, vco_rise_vns_hold, vco_rise_vns   the same for the rising crossings
*   vco_fall_vns_min, vco_fall_vns_max                     extremes of the falling crossings
*   vco_osc_min_v, vco_osc_max_v                           osc's swing in the window
* Run time: 7 to 8 minutes a corner on one thread (four 30 ns transients of all of drill_core).
* A crossing that a measurement misses, a window with fewer than 16 periods, a frequency that does not rise
* with vctrl or 1200 MHz outside 0.45..1.39 V stops the run with exit status 1; so do runs 2 and 3 that are not
* 20 mV apart. (ngspice's own errors in the control block do not set the exit status: read the log.)

.param band=13 vc0=0.887
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
+ b3={floor(band/8)-2*floor(band/16)}
Vdd vdd 0 {vdd}
Vlog vlog 0 {vdd}
Vss vss 0 0
* 40 MHz reference: square through 50 ohm, 0.5 ns edges
Vref refsrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
* codes through kit inverters: each source is the complement of its bit
Vnb0 nb0 0 {vdd*(1-b0)}
Vnb1 nb1 0 {vdd*(1-b1)}
Vnb2 nb2 0 {vdd*(1-b2)}
Vnb3 nb3 0 {vdd*(1-b3)}
Vone lo_in 0 {vdd}
Vzero hi_in 0 0
XIB0 nb0 vss vss vlog vlog band0 sky130_fd_sc_hd__inv_1
XIB1 nb1 vss vss vlog vlog band1 sky130_fd_sc_hd__inv_1
XIB2 nb2 vss vss vlog vlog band2 sky130_fd_sc_hd__inv_1
XIB3 nb3 vss vss vlog vlog band3 sky130_fd_sc_hd__inv_1
XILO lo_in vss vss vlog vlog c_lo sky130_fd_sc_hd__inv_2
XIHI hi_in vss vss vlog vlog c_hi sky130_fd_sc_hd__inv_2
* trim 3 (as the loop bench holds it; the pump is off), nsel 14 = 0111 LSB first -> 0,1,1,1
Xcore ref_in clk_out ref_clk div_out up dn band0 band1 band2 band3 c_hi c_hi c_lo c_lo
+ c_lo c_hi c_hi c_hi c_lo c_lo c_hi c_lo c_hi vctrl vdd vss drill_core
* the tile clock's load, the logic's inputs
Xtile clk_out vss vss vlog vlog tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile clk_out 0 200f
Xlref ref_clk vss vss vlog vlog lref sky130_fd_sc_hd__clkbuf_4
Clref ref_clk 0 20f
Xldiv div_out vss vss vlog vlog ldiv sky130_fd_sc_hd__inv_1
Xlup up vss vss vlog vlog lup sky130_fd_sc_hd__inv_1
Xldn dn vss vss vlog vlog ldn sky130_fd_sc_hd__inv_1
.ic v(vctrl)={vc0} v(xcore.xlpf.vc1)={vc0} v(xcore.osc)=0

.control
set num_threads=1
option method=trap
let ftarget = 1.2e9
let vcl = vector(4)
let fl = vector(4)
let run = 0
let k = 0
let t = 0
let s = 0
let ph = 0
let ta = 0
let tb = 0
let a = 0
let vnext = 0
let k0 = 0
let vtarget = 0
let sft = 0
let nft = 0
let sfh = 0
let nfh = 0
let srt = 0
let nrt = 0
let srh = 0
let nrh = 0
let smin = 1e12
let smax = 0
let vtm = 0
let omin = 10
let omax = -10
let x = 0
let hv = 0
while run < 4
  if run = 1
    let vnext = vcl[0] + 0.02
  end
  if run = 2
    let k0 = (fl[1] - fl[0])/(vcl[1] - vcl[0])
    if k0 <= 0
      echo "bench failed: the frequency does not rise with vctrl"
      quit 1
    end
    let vtarget = vcl[0] + (ftarget - fl[0])/k0
    if vtarget < 0.45
      echo "bench failed: 1200 MHz lies below the control range in this band"
      quit 1
    end
    if vtarget > 1.39
      echo "bench failed: 1200 MHz lies above the control range in this band"
      quit 1
    end
    let vnext = vtarget - 0.01
  end
  if run = 3
    let vnext = vtarget + 0.01
  end
  if run > 0
    alterparam vc0 = $&vnext
    reset
  end
  tran 1p 30n 0 5p
  let vcl[run] = v(vctrl)[0]
  let d = v(xcore.osc) - v(xcore.vtrip)
  let dd = deriv(d)
  let hv = 0.5*v(vdd)[0]
  let ta = -1
  let tb = -1
  meas tran ta when d=0 fall=1 td=8n
  meas tran tb when d=0 fall=17 td=8n
  if ta < 0
    echo "bench failed: no falling crossing after 8 ns (run $&run)"
    quit 1
  end
  if tb < 0
    echo "bench failed: fewer than 16 periods from 8 ns (run $&run)"
    quit 1
  end
  if tb > 28n
    echo "bench failed: fewer than 16 periods between 8 and 28 ns (run $&run)"
    quit 1
  end
  let fl[run] = 16/(tb - ta)
  let a = fl[run]/1e6
  let x = vcl[run]
  echo "note: run $&run, vctrl $&x V, $&a MHz"
  if run > 1
    meas tran x avg v(xcore.vtrip) from=8n to=28n
    let vtm = vtm + x/2
    meas tran x min v(xcore.osc) from=8n to=28n
    if x < omin
      let omin = x
    end
    meas tran x max v(xcore.osc) from=8n to=28n
    if x > omax
      let omax = x
    end
    let k = 1
    let t = 0
    while t < 28n
      let t = 1
      meas tran t when d=0 fall=$&k td=8n
      if t = 1
        echo "bench failed: falling crossing $&k not found"
        quit 1
      end
      if t < 28n
        meas tran s find dd at=$&t
        meas tran ph find v(xcore.smp) at=$&t
        let s = -s*1e-9
        if s < smin
          let smin = s
        end
        if s > smax
          let smax = s
        end
        if ph < hv
          let sft = sft + s
          let nft = nft + 1
        else
          let sfh = sfh + s
          let nfh = nfh + 1
        end
      end
      let k = k + 1
    end
    let k = 1
    let t = 0
    while t < 28n
      let t = 1
      meas tran t when d=0 rise=$&k td=8n
      if t = 1
        echo "bench failed: rising crossing $&k not found"
        quit 1
      end
      if t < 28n
        meas tran s find dd at=$&t
        meas tran ph find v(xcore.smp) at=$&t
        let s = s*1e-9
        if ph < hv
          let srt = srt + s
          let nrt = nrt + 1
        else
          let srh = srh + s
          let nrh = nrh + 1
        end
      end
      let k = k + 1
    end
  end
  let run = run + 1
end
if nft*nfh*nrt*nrh = 0
  echo "bench failed: a phase of smp holds no crossing"
  quit 1
end
let a = vcl[3] - vcl[2]
if a < 0.015
  echo "bench failed: runs 2 and 3 are not 20 mV apart"
  quit 1
end
let a = (vcl[2] + vcl[3])/2
echo "vco_vctrl_v = $&a"
let a = (fl[2] + fl[3])/2e6
echo "vco_f_mhz = $&a"
let a = (fl[3] - fl[2])/(vcl[3] - vcl[2])/1e6
echo "vco_kvco_mhz_per_v = $&a"
echo "vco_vtrip_v = $&vtm"
let a = sft/nft
echo "vco_fall_vns_track = $&a"
let a = sfh/nfh
echo "vco_fall_vns_hold = $&a"
let a = (sft + sfh)/(nft + nfh)
echo "vco_fall_vns = $&a"
let a = srt/nrt
echo "vco_rise_vns_track = $&a"
let a = srh/nrh
echo "vco_rise_vns_hold = $&a"
let a = (srt + srh)/(nrt + nrh)
echo "vco_rise_vns = $&a"
echo "vco_fall_vns_min = $&smin"
echo "vco_fall_vns_max = $&smax"
echo "vco_osc_min_v = $&omin"
echo "vco_osc_max_v = $&omax"
let a = nft + nfh
echo "vco_crossings_fall = $&a"
.endc
.end
