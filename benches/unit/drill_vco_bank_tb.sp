* drill_vco band bank: the worst forward bias of any junction of the bank (plain ngspice deck for tools/devsim;
* the kit's models, every block of blocks/ and the kit's cells come from its header).
*
*   tools/devsim tt benches/unit/drill_vco_bank_tb.sp
*   TEMP=-40 tools/devsim ss_hot benches/unit/drill_vco_bank_tb.sp
*   TEMP=105 tools/devsim ff_cold benches/unit/drill_vco_bank_tb.sp
*
* drill_vco loaded as in bench tuning: drill_sampler tracking on osc (smp held low by a kit inverter), drill_div
* (N = 16) and drill_clkbuf on ck with the tile clock's load, the band code from kit inverters, vctrl a DC source
* through 1 kohm. The bank's junctions are the n+ diffusions of its nfets in the p substrate (vss): in each slice
* (drill_vco_slice) the switch's drain and the bias nfet's drain on the plate, and the bias nfet's source on rb.
* A junction is forward-biased by -v(node) when the node goes below vss; the figures are the least voltage of
* every plate and every rb (12 slices: 3 ring nodes x 4 bits) over 50..70 ns of each run, the steady state (an
* off plate's bias settles from the start with R C: about 16 ns for bit 3's eight units).
* Runs: bands 15 (every bit off), 14 (bit 0 on, the fastest band with a switch on), 7 (bit 3 off) and 0 (every
* bit on), each at vctrl 1.4 V (the fastest edges) and 0.4 V: eight 70 ns transients.
* Figures (name = number):
*   bank_vmin_v        least voltage of any bank junction node over every run (V)
*   bank_fwd_v         its forward bias, max(0, -bank_vmin_v) (V)
*   bank_plate_max_v   greatest voltage of any plate (V; an nfet's n+ drain above vss is reverse-biased)
*   bank_worst_band, bank_worst_vctrl_v   the run of bank_vmin_v
* Notes (one a run): the run's least bank node voltage, f(osc) over three periods from 50 ns, the mean of pd,
* nd, vtrip and vbp over them and the supply current of the deck (drill_vco, the sampler, the divider, the clock
* buffer and its load, the band inverters).
* Run time: about 6 minutes a corner on one thread.

.param vc=1.4 bnd=15
Vss vss 0 0
Vdd vdd 0 {vdd}
Vc vcs 0 {vc}
Rc vcs vctrl 1k
* band code from kit inverters: each source is the complement of its bit
Vnb0 nb0 0 0
Vnb1 nb1 0 0
Vnb2 nb2 0 0
Vnb3 nb3 0 0
XIB0 nb0 vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
XIB1 nb1 vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
XIB2 nb2 vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
XIB3 nb3 vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco
* the sampler tracking on osc, the pump's input gate on vsam and vtrip, the wires between blocks
Vsmp smps 0 {vdd}
Xismp smps vss vss vdd vdd smp sky130_fd_sc_hd__inv_1
Xsam osc smp vsam vdd vss drill_sampler
Cw_vsam vsam vss 1f
Cw_vtrip vtrip vss 1f
Cw_osc osc vss 2f
Cw_ck ck vss 2f
* divider N = 16 and the clock buffer with the tile clock's load on ck
Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1
Xdiv ck tielo tielo tielo tielo div_out vdd vss drill_div
Xpfdin div_out vss vss vdd vdd pfdin sky130_fd_sc_hd__inv_1
Xcb ck tiehi clk_out vdd vss drill_clkbuf
Xld clk_out vss vss vdd vdd ldout sky130_fd_sc_hd__clkbuf_16
Cld clk_out vss 200f
.ic v(osc)=0

.control
set num_threads=1
option method=trap
save v(vdd) v(osc) v(xvco.pd) v(xvco.nd) v(xvco.vbp) v(vtrip) i(vdd) v(xvco.xs0_0.plate) v(xvco.xs0_0.rb) v(xvco.xs0_1.plate) v(xvco.xs0_1.rb) v(xvco.xs0_2.plate) v(xvco.xs0_2.rb) v(xvco.xs0_3.plate) v(xvco.xs0_3.rb) v(xvco.xs1_0.plate) v(xvco.xs1_0.rb) v(xvco.xs1_1.plate) v(xvco.xs1_1.rb) v(xvco.xs1_2.plate) v(xvco.xs1_2.rb) v(xvco.xs1_3.plate) v(xvco.xs1_3.rb) v(xvco.xs2_0.plate) v(xvco.xs2_0.rb) v(xvco.xs2_1.plate) v(xvco.xs2_1.rb) v(xvco.xs2_2.plate) v(xvco.xs2_2.rb) v(xvco.xs2_3.plate) v(xvco.xs2_3.rb)
let bands = vector(4)
let bands[0] = 15
let bands[1] = 14
let bands[2] = 7
let bands[3] = 0
op
let x = v(vdd)[0]
let vcs = vector(2)
let vcs[0] = 1.4
let vcs[1] = 0.4
let vmin = 10
let pmax = -10
let wb = -1
let wv = -1
let nrun = 0
let ib = 0
while ib < 4
  let bnd = bands[ib]
  let b0 = bnd - 2*floor(bnd/2)
  let b1 = floor(bnd/2) - 2*floor(bnd/4)
  let b2 = floor(bnd/4) - 2*floor(bnd/8)
  let b3 = floor(bnd/8) - 2*floor(bnd/16)
  let iv = 0
  while iv < 2
    let vnow = vcs[iv]
    alter vc dc = $&vnow
    let y = x*(1 - b0)
    alter vnb0 dc = $&y
    let y = x*(1 - b1)
    alter vnb1 dc = $&y
    let y = x*(1 - b2)
    alter vnb2 dc = $&y
    let y = x*(1 - b3)
    alter vnb3 dc = $&y
    tran 1p 70n 0 5p
    let runmin = 10
    meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs0_1.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs0_1.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs0_1.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs0_2.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs0_2.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs0_2.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs0_3.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs0_3.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs0_3.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs1_0.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs1_0.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs1_0.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs1_1.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs1_1.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs1_1.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs1_2.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs1_2.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs1_2.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs1_3.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs1_3.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs1_3.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs2_0.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs2_0.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs2_0.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs2_1.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs2_1.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs2_1.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs2_2.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs2_2.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs2_2.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran m1 min v(xvco.xs2_3.plate) from=50n to=70n
    meas tran m2 min v(xvco.xs2_3.rb) from=50n to=70n
    meas tran m3 max v(xvco.xs2_3.plate) from=50n to=70n
    if m1 < runmin
      let runmin = m1
    end
    if m2 < runmin
      let runmin = m2
    end
    if m3 > pmax
      let pmax = m3
    end
    meas tran omax max v(osc) from=50n to=70n
    meas tran omin min v(osc) from=50n to=70n
    let sw = omax - omin
    if sw < 0.5*x
      echo "bench failed: osc swings $&sw V in band $&bnd at $&vnow V: the ring does not run"
      quit 1
    end
    let hv = x/2
    meas tran ta when v(osc)=hv fall=1 td=50n
    meas tran tb when v(osc)=hv fall=4 td=50n
    let fr = 3/(tb - ta)/1e6
    meas tran apd avg v(xvco.pd) from=ta to=tb
    meas tran andv avg v(xvco.nd) from=ta to=tb
    meas tran avbp avg v(xvco.vbp) from=ta to=tb
    meas tran avt avg v(vtrip) from=ta to=tb
    meas tran aid avg i(vdd) from=ta to=tb
    let aid = -aid*1e3
    echo "note: band $&bnd, vctrl $&vnow V: least bank node voltage $&runmin V; f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
    if runmin < vmin
      let vmin = runmin
      let wb = bnd
      let wv = vnow
    end
    let nrun = nrun + 1
    let iv = iv + 1
  end
  let ib = ib + 1
end
if nrun < 8
  echo "bench failed: $&nrun runs of 8"
  quit 1
end
echo "bank_vmin_v = $&vmin"
let fwd = 0
if vmin < 0
  let fwd = -vmin
end
echo "bank_fwd_v = $&fwd"
echo "bank_plate_max_v = $&pmax"
echo "bank_worst_band = $&wb"
echo "bank_worst_vctrl_v = $&wv"
.endc
.end
