* drill_refbuf unit bench (plain ngspice deck for tools/devsim; blocks and kit cells come from the header)
*
* X1: the 40 MHz reference (0..vdd square, 0.5 ns edges, through 50 ohm) into drill_refbuf, which
*     drives its real next stages: smp into drill_sampler and drill_pulser (plus 1 fF of wire for each
*     gate that smp reaches there), ref_clk into 20 fF and a sky130_fd_sc_hd__clkbuf_4 input.
*     X1 alone is fed from Vdut, so its supply current is the block's power.
* X2: a slow triangle (0 -> vdd -> 0 in 200 ns + 200 ns, through 50 ohm) gives the two trip points.
* Figures (name = number):
*   refbuf_tpd_rise_ps   ref_in -> smp, rising, at vdd/2 (ref_in taken at the block's pin)
*   refbuf_tpd_fall_ps   the same for the falling edges
*   refbuf_duty_err_ps   smp high time minus ref_in high time (the tracking edge's offset)
*   refbuf_trise_ps      smp 10-90 % rise time
*   refbuf_tfall_ps      smp 90-10 % fall time
*   refbuf_refclk_tpd_ps ref_in -> ref_clk, rising
*   refbuf_refclk_trise_ps  ref_clk 10-90 % rise time
*   refbuf_vth_hi_v, refbuf_vth_lo_v, refbuf_hyst_mv   Schmitt trip points on the slow input
*   refbuf_power_uw      average power of drill_refbuf at 40 MHz (two cycles)

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* ---- X1: 40 MHz reference, real next stages ----
Vref refsrc 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
X1 ref_in smp ref_clk vdut 0 drill_refbuf
* next stages on smp: the sampler (osc held at a ring-like 1 kOhm source at vdd/2) and the pulser
Vosc oscs 0 {vdd/2}
Rosc oscs osc 1k
XS osc smp vsam vdd 0 drill_sampler
XP smp vdd 0 0 0 0 pul vdd 0 drill_pulser
Cw_smp_next smp 0 4f
* next stage on ref_clk: 20 fF of wire and a clkbuf_4 input
Cw_ref_clk ref_clk 0 20f
XCB ref_clk 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4

* ---- X2: slow triangle for the trip points ----
Vtri trisrc 0 PWL(0 0 100n 0 300n {vdd} 500n 0)
Rtri trisrc in2 50
X2 in2 smp2 rck2 vdd 0 drill_refbuf
Cl_smp2 smp2 0 15f
Cl_rck2 rck2 0 25f

.control
set num_threads=1
option method=trap
tran 10p 520n
let hv = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran t_ref_r when v(ref_in)=$&hv rise=2
meas tran t_ref_f when v(ref_in)=$&hv fall=2
meas tran t_smp_r when v(smp)=$&hv rise=2
meas tran t_smp_f when v(smp)=$&hv fall=2
meas tran t_rck_r when v(ref_clk)=$&hv rise=2
meas tran tr_smp trig v(smp) val=$&v10 rise=2 targ v(smp) val=$&v90 rise=2
meas tran tf_smp trig v(smp) val=$&v90 fall=2 targ v(smp) val=$&v10 fall=2
meas tran tr_rck trig v(ref_clk) val=$&v10 rise=2 targ v(ref_clk) val=$&v90 rise=2
meas tran t_hi when v(smp2)=$&hv rise=1
meas tran t_lo when v(smp2)=$&hv fall=1
meas tran vth_hi find v(in2) at=$&t_hi
meas tran vth_lo find v(in2) at=$&t_lo
meas tran idut avg i(vdut) from=25n to=75n
let tpd_r = (t_smp_r - t_ref_r)*1e12
let tpd_f = (t_smp_f - t_ref_f)*1e12
let duty = ((t_smp_f - t_smp_r) - (t_ref_f - t_ref_r))*1e12
let trise = tr_smp*1e12
let tfall = tf_smp*1e12
let rck_tpd = (t_rck_r - t_ref_r)*1e12
let rck_tr = tr_rck*1e12
let hyst = (vth_hi - vth_lo)*1e3
let pw = -idut*v(vdd)[0]*1e6
echo "refbuf_tpd_rise_ps = $&tpd_r"
echo "refbuf_tpd_fall_ps = $&tpd_f"
echo "refbuf_duty_err_ps = $&duty"
echo "refbuf_trise_ps = $&trise"
echo "refbuf_tfall_ps = $&tfall"
echo "refbuf_refclk_tpd_ps = $&rck_tpd"
echo "refbuf_refclk_trise_ps = $&rck_tr"
echo "refbuf_vth_hi_v = $&vth_hi"
echo "refbuf_vth_lo_v = $&vth_lo"
echo "refbuf_hyst_mv = $&hyst"
echo "refbuf_power_uw = $&pw"
.endc
.end
