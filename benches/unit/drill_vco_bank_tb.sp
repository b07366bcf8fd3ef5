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
*   bank_vmin_bBB_vV_v   least voltage of any bank junction node in the run of band BB at vctrl V (V); the
*                        worst forward bias of the bank is -min over the runs, when that is positive
*   bank_pmax_bBB_vV_v   greatest voltage of any plate in that run (V; an n+ drain above vss is reverse-biased)
* Notes (one a run): the run's least bank node voltage, f(osc) over three periods from 50 ns, the mean of pd,
* nd, vtrip and vbp over them and the supply current of the deck (drill_vco, the sampler, the divider, the clock
* buffer and its load, the band inverters).
* Run time: about 6 minutes a corner on one thread.

.param vc=1.4 bnd=15
.param b0={bnd-2*floor(bnd/2)} b1={floor(bnd/2)-2*floor(bnd/4)} b2={floor(bnd/4)-2*floor(bnd/8)}
+ b3={floor(bnd/8)-2*floor(bnd/16)}
Vss vss 0 0
Vdd vdd 0 {vdd}
Vc vcs 0 {vc}
Rc vcs vctrl 1k
* band code from kit inverters: each source is the complement of its bit
Vnb0 nb0 0 {vdd*(1-b0)}
Vnb1 nb1 0 {vdd*(1-b1)}
Vnb2 nb2 0 {vdd*(1-b2)}
Vnb3 nb3 0 {vdd*(1-b3)}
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
alterparam bnd = 15
alterparam vc = 1.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 15 at 1.4 V: the ring does not run"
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
echo "bank_vmin_b15_v1p4_v = $&runmin"
echo "bank_pmax_b15_v1p4_v = $&runmax"
echo "note: band 15, vctrl 1.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 15
alterparam vc = 0.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 15 at 0.4 V: the ring does not run"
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
echo "bank_vmin_b15_v0p4_v = $&runmin"
echo "bank_pmax_b15_v0p4_v = $&runmax"
echo "note: band 15, vctrl 0.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 14
alterparam vc = 1.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 14 at 1.4 V: the ring does not run"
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
echo "bank_vmin_b14_v1p4_v = $&runmin"
echo "bank_pmax_b14_v1p4_v = $&runmax"
echo "note: band 14, vctrl 1.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 14
alterparam vc = 0.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 14 at 0.4 V: the ring does not run"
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
echo "bank_vmin_b14_v0p4_v = $&runmin"
echo "bank_pmax_b14_v0p4_v = $&runmax"
echo "note: band 14, vctrl 0.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 7
alterparam vc = 1.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 7 at 1.4 V: the ring does not run"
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
echo "bank_vmin_b07_v1p4_v = $&runmin"
echo "bank_pmax_b07_v1p4_v = $&runmax"
echo "note: band 7, vctrl 1.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 7
alterparam vc = 0.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 7 at 0.4 V: the ring does not run"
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
echo "bank_vmin_b07_v0p4_v = $&runmin"
echo "bank_pmax_b07_v0p4_v = $&runmax"
echo "note: band 7, vctrl 0.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 0
alterparam vc = 1.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 0 at 1.4 V: the ring does not run"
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
echo "bank_vmin_b00_v1p4_v = $&runmin"
echo "bank_pmax_b00_v1p4_v = $&runmax"
echo "note: band 0, vctrl 1.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
alterparam bnd = 0
alterparam vc = 0.4
reset
tran 1p 70n 0 5p
let x = v(vdd)[0]
let runmin = 10
let runmax = -10
meas tran m1 min v(xvco.xs0_0.plate) from=50n to=70n
meas tran m2 min v(xvco.xs0_0.rb) from=50n to=70n
meas tran m3 max v(xvco.xs0_0.plate) from=50n to=70n
if m1 < runmin
  let runmin = m1
end
if m2 < runmin
  let runmin = m2
end
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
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
if m3 > runmax
  let runmax = m3
end
meas tran omax max v(osc) from=50n to=70n
meas tran omin min v(osc) from=50n to=70n
let sw = omax - omin
if sw < 0.5*x
  echo "bench failed: osc swings $&sw V in band 0 at 0.4 V: the ring does not run"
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
echo "bank_vmin_b00_v0p4_v = $&runmin"
echo "bank_pmax_b00_v0p4_v = $&runmax"
echo "note: band 0, vctrl 0.4 V: f $&fr MHz, pd $&apd V, nd $&andv V, vtrip $&avt V, vbp $&avbp V, supply $&aid mA"
echo "bank_runs = 8"
.endc
.end
