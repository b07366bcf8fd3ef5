* ring: the drawn drill_vco alone (extracted) at vctrl 1.4 V, band 15, its ports loaded as in the loop
*
* Bench `ring` of signoff/ring.toml (plain ngspice deck; sign-off supplies the models, the corner's vdd and
* temperature, drill_vco extracted from its layout and the kit's cells). The blocks that load the ring are
* not drawn: their schematics are included from blocks/ below.
* Loads, as in drill_core:
*   osc    drill_sampler, whose smp comes from drill_refbuf on a 40 MHz reference through 50 ohm with 0.5 ns
*          edges (its ref_clk loaded by a clkbuf_4 input and 20 fF, as the logic loads it); the reference's
*          first pulse ends by 2.2 ns, so that every window (from 3 ns, each run shorter than the 25 ns period)
*          falls in the tracking phase, smp low, where the sampler's capacitor hangs on osc: the slower phase,
*          as bench tuning of signoff/drill.toml holds it
*   ck     drill_tspc23 (the divider's first cell, toggling: mi and p low; its co and mo each on a kit
*          inverter input, as the next cell's clock and the logic load them) and drill_clkbuf (clk_en high) with
*          its tile-clock load, a clkbuf_16 input and 200 fF
*   vtrip  drill_pump's input (its M2 gate), the pump idle (pul and en low) on drill_bias's nbias (en high);
*          the pump's output on the vctrl source
*   band0..3 from kit inverters whose inputs are bench sources (the complement of each bit)
*   vctrl  1.4 V from a bench source through 1 kohm (the filter's node is no ideal source, but the level is held)
* Wire between blocks: 1 fF on vsam, vtrip, vctrl and the band lines, 2 fF on osc and ck.
* Run: one transient in band 15 (the row's band; bench tuning of signoff/drill.toml runs every band, with the
* loop's loads, on the same extracted ring), from a kick (osc at 0 V in the operating point): 3 ns of start-up
* and then 8 periods, planned from a first guess of 0.9 ns. The period is measured between falling crossings of
* osc's mid level (half way between its least and greatest value after 3 ns).
* Figures (name = number):
*   f_top_mhz          band 15's frequency at vctrl 1.4 V over 8 settled periods (the row ring_top)
*   osc_swing_v        osc's swing in that window
* Time step at most 1/60 of the band's expected period (trap).

.include $ROOT/blocks/drill_sampler.spice
.include $ROOT/blocks/drill_refbuf.spice
.include $ROOT/blocks/drill_tspc23.spice
.include $ROOT/blocks/drill_clkbuf.spice
.include $ROOT/blocks/drill_pump.spice
.include $ROOT/blocks/drill_bias.spice

.param vctl=1.4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc vcs 0 {vctl}
Rc vcs vctrl 1k
* band code through kit inverters: Vnb<b> is the complement of bit b (0 V: band 15)
Vnb0 nb0 0 0
Vnb1 nb1 0 0
Vnb2 nb2 0 0
Vnb3 nb3 0 0
XIB0 nb0 vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
XIB1 nb1 vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
XIB2 nb2 vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
XIB3 nb3 vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
Cw_band0 band0 vss 1f
Cw_band1 band1 vss 1f
Cw_band2 band2 vss 1f
Cw_band3 band3 vss 1f

XDUT vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco
Cw_vctrl vctrl vss 1f
Cw_osc osc vss 2f
Cw_ck ck vss 2f
Cw_vtrip vtrip vss 1f

* osc: the sampler, clocked by drill_refbuf from a 40 MHz reference through 50 ohm, 0.5 ns edges
Vref refsrc 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 1n 25n)
Rref refsrc ref_in 50
Xref ref_in smp ref_clk vdd vss drill_refbuf
Xlref ref_clk vss vss vdd vdd lref sky130_fd_sc_hd__clkbuf_4
Clref ref_clk vss 20f
Xsam osc smp vsam vdd vss drill_sampler
Cw_vsam vsam vss 1f

* vtrip: the pump's input, the pump idle, biased by drill_bias
Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1
Xbias tiehi nbias pbias vmid vdd vss drill_bias
Xpump vsam vtrip tielo tielo nbias vctrl vdd vss drill_pump

* ck: the divider's first cell (toggling) and the clock buffer with the tile clock's load
Xdiv ck tielo tielo co mo vdd vss drill_tspc23
Xlco co vss vss vdd vdd lco sky130_fd_sc_hd__inv_1
Xlmo mo vss vss vdd vdd lmo sky130_fd_sc_hd__inv_1
Xcb ck tiehi clk_out vdd vss drill_clkbuf
Xld clk_out vss vss vdd vdd ldout sky130_fd_sc_hd__clkbuf_16
Cld clk_out vss 200f

.ic v(osc)=0

.control
set num_threads=1
* band 15: every band bit high, so each complement source stays at 0 V
let tp = 0.9e-9
let np = 8
let tstop = 3e-9 + (np + 1.5)*tp*1.3
let tmax = tp/60
tran $&tmax $&tstop 0 $&tmax
meas tran vmx MAX v(osc) FROM=3n
meas tran vmn MIN v(osc) FROM=3n
let vm = (vmx + vmn)/2
let lastf = np + 1
meas tran tper TRIG v(osc) VAL=$&vm TD=3n FALL=1 TARG v(osc) VAL=$&vm TD=3n FALL=$&lastf
let tp = tper/np
let fm = 1e-6/tp
echo f_top_mhz = $&fm
let sw = vmx - vmn
echo osc_swing_v = $&sw
.endc
.end
