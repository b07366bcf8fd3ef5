* drill_clkbuf unit bench: duty cycle at 0.64 / 1.2 / 1.5 GHz, delay, output edges, power at 1.2 GHz,
* and the gate's behaviour with clk_en toggling at pseudo-random times (runts). Plain ngspice deck for
* tools/devsim (the kit's models, blocks and cells come from the header; the supply is {vdd}).
* Prints "name = number" lines.
*
* Clock source, as the architecture has it: a pulse source (50 ps edges) through 50 ohm into two kit
* inverters (sky130_fd_sc_hd__inv_1); the second drives ck with 10 fF more for the ring tap's other
* loads, which gives ck edges of about 100-150 ps (the bench prints them). The source's width is trimmed
* in a first run so that ck itself has a 50.0 % duty cycle at each corner (the kit inverters are not
* symmetric); the figures come from the second run.
* Load on clk_out (the tile clock): one sky130_fd_sc_hd__clkbuf_16 input, on a supply of its own, with
* 20 fF on its output, and 200 fF of wire.
* Instances: X1 at 0.64 GHz, X2 at 1.2 GHz, X3 at 1.5 GHz with clk_en from a kit tie cell (on); XG at
* 1.5 GHz (the pulse source of X3, with a 50 ohm resistor and inverters of its own) with clk_en from a kit inverter fed through 50 ohm (50 ps source edges), low from t = 0 and then
* toggled 16 times, at times 5 ns + k 1.7 ns + u_k T (u_k uniform on [0, 1), drawn once from a generator
* with seed 1 and typed in below; T = 666.7 ps).
* Each drill_clkbuf has a supply source of its own, so its power is its own (the 200 fF of wire and the
* clkbuf_16 input included, the load cell's own current not).

* periods typed to 0.1 ps (an exact 1/f of 1.5 GHz trips ngspice's breakpoint arithmetic: "timestep too small")
.param t1 = 1562.5p
.param t2 = 833.3p
.param t3 = 666.7p
.param tedge = 50p

Vdrv vdd_d 0 {vdd}
Vld vdd_l 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
VddG vddg 0 {vdd}

XTIE 0 0 vdd_d vdd_d en_on en_off sky130_fd_sc_hd__conb_1

* ---- clock sources: pulse, 50 ohm, two kit inverters ----
Vck1 s1 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5*t1-tedge} {t1})
Vck2 s2 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5*t2-tedge} {t2})
Vck3 s3 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5*t3-tedge} {t3})
Rs1 s1 a1 50
Rs2 s2 a2 50
Rs3 s3 a3 50
RsG s3 ag 50
XD1a a1 0 0 vdd_d vdd_d b1 sky130_fd_sc_hd__inv_1
XD1b b1 0 0 vdd_d vdd_d ck1 sky130_fd_sc_hd__inv_1
XD2a a2 0 0 vdd_d vdd_d b2 sky130_fd_sc_hd__inv_1
XD2b b2 0 0 vdd_d vdd_d ck2 sky130_fd_sc_hd__inv_1
XD3a a3 0 0 vdd_d vdd_d b3 sky130_fd_sc_hd__inv_1
XD3b b3 0 0 vdd_d vdd_d ck3 sky130_fd_sc_hd__inv_1
XDGa ag 0 0 vdd_d vdd_d bg sky130_fd_sc_hd__inv_1
XDGb bg 0 0 vdd_d vdd_d ckg sky130_fd_sc_hd__inv_1
Cb1 b1 0 3f
Cb2 b2 0 3f
Cb3 b3 0 3f
Cbg bg 0 3f
Cck1 ck1 0 10f
Cck2 ck2 0 10f
Cck3 ck3 0 10f
Cckg ckg 0 10f

* ---- clk_en of XG: kit inverter through 50 ohm (source high = clk_en low) ----
Ven se 0 pwl(0 {vdd} 5089.6p {vdd} 5139.6p 0 7265.0p 0 7315.0p {vdd} 8909.2p {vdd} 8959.2p 0 10270.1p 0 
+ 10320.1p {vdd} 12130.3p {vdd} 12180.3p 0 13799.7p 0 13849.7p {vdd} 15634.4p {vdd} 15684.4p 0 17425.8p 0 
+ 17475.8p {vdd} 18662.6p {vdd} 18712.6p 0 20318.9p 0 20368.9p {vdd} 22557.2p {vdd} 22607.2p 0 23988.5p 0 
+ 24038.5p {vdd} 25908.2p {vdd} 25958.2p 0 27101.4p 0 27151.4p {vdd} 29096.9p {vdd} 29146.9p 0 30981.1p 0 
+ 31031.1p {vdd})
Rse se ae 50
XEN ae 0 0 vdd_d vdd_d en_g sky130_fd_sc_hd__inv_1
Cen en_g 0 3f

* ---- blocks under test ----
X1 ck1 en_on o1 vdd1 0 drill_clkbuf
X2 ck2 en_on o2 vdd2 0 drill_clkbuf
X3 ck3 en_on o3 vdd3 0 drill_clkbuf
XG ckg en_g og vddg 0 drill_clkbuf

* ---- tile-clock loads: clkbuf_16 input and 200 fF of wire ----
XL1 o1 0 0 vdd_l vdd_l t1 sky130_fd_sc_hd__clkbuf_16
XL2 o2 0 0 vdd_l vdd_l t2 sky130_fd_sc_hd__clkbuf_16
XL3 o3 0 0 vdd_l vdd_l t3 sky130_fd_sc_hd__clkbuf_16
XLG og 0 0 vdd_l vdd_l tg sky130_fd_sc_hd__clkbuf_16
Cw1 o1 0 200f
Cw2 o2 0 200f
Cw3 o3 0 200f
CwG og 0 200f
Ct1 t1 0 20f
Ct2 t2 0 20f
Ct3 t3 0 20f
Ctg tg 0 20f

.control
set num_threads=1
option method=trap
* ---------- runs 1 and 2: trim the sources so that ck has a 50 % duty cycle ----------
* ck is in phase with its source (two inversions): its high time follows the source's width
let t1p = 1562.5p
let t2p = 833.3p
let t3p = 666.7p
let pw1 = 0.5*t1p - 50p
let pw2 = 0.5*t2p - 50p
let pw3 = 0.5*t3p - 50p
let it = 1
while it <= 2
  tran 1p 14n
  let vd = v(vdd_d)[0]
  let vh = vd/2
  meas tran m_h1 trig v(ck1) val=$&vh rise=6 targ v(ck1) val=$&vh fall=6
  meas tran m_h2 trig v(ck2) val=$&vh rise=12 targ v(ck2) val=$&vh fall=12
  meas tran m_h3 trig v(ck3) val=$&vh rise=15 targ v(ck3) val=$&vh fall=15
  let pw1 = pw1 - (m_h1/t1p - 0.5)*t1p
  let pw2 = pw2 - (m_h2/t2p - 0.5)*t2p
  let pw3 = pw3 - (m_h3/t3p - 0.5)*t3p
  alter @Vck1[pulse] = [ 0 $&vd 0.2n 50p 50p $&pw1 $&t1p ]
  alter @Vck2[pulse] = [ 0 $&vd 0.2n 50p 50p $&pw2 $&t2p ]
  alter @Vck3[pulse] = [ 0 $&vd 0.2n 50p 50p $&pw3 $&t3p ]
  let it = it + 1
end
* ---------- run 3: the figures ----------
tran 1p 36n
let vd = v(vdd_d)[0]
let vh = vd/2
let v20 = 0.2*vd
let v80 = 0.8*vd
let v10 = 0.1*vd
let v90 = 0.9*vd
* input duty and edges (ck2 at 1.2 GHz for the edges)
meas tran m_ih1 trig v(ck1) val=$&vh rise=10 targ v(ck1) val=$&vh fall=10
meas tran m_ip1 trig v(ck1) val=$&vh rise=10 targ v(ck1) val=$&vh rise=11
meas tran m_ih2 trig v(ck2) val=$&vh rise=20 targ v(ck2) val=$&vh fall=20
meas tran m_ip2 trig v(ck2) val=$&vh rise=20 targ v(ck2) val=$&vh rise=21
meas tran m_ih3 trig v(ck3) val=$&vh rise=25 targ v(ck3) val=$&vh fall=25
meas tran m_ip3 trig v(ck3) val=$&vh rise=25 targ v(ck3) val=$&vh rise=26
let dci1 = m_ih1/m_ip1
let dci2 = m_ih2/m_ip2
let dci3 = m_ih3/m_ip3
echo "clkbuf_ck_duty_0g64 = $&dci1"
echo "clkbuf_ck_duty_1g2 = $&dci2"
echo "clkbuf_ck_duty_1g5 = $&dci3"
meas tran m_ckr trig v(ck2) val=$&v20 rise=20 targ v(ck2) val=$&v80 rise=20
meas tran m_ckf trig v(ck2) val=$&v80 fall=20 targ v(ck2) val=$&v20 fall=20
echo "clkbuf_ck_rise_20_80 = $&m_ckr"
echo "clkbuf_ck_fall_20_80 = $&m_ckf"
* output duty (clk_out high time over the period): each rise paired with the fall that follows it
meas tran m_r1 when v(o1)=$&vh rise=10
meas tran m_f1 when v(o1)=$&vh fall=1 from=$&m_r1
meas tran m_q1 when v(o1)=$&vh rise=11
meas tran m_r2 when v(o2)=$&vh rise=20
meas tran m_f2 when v(o2)=$&vh fall=1 from=$&m_r2
meas tran m_q2 when v(o2)=$&vh rise=21
meas tran m_r3 when v(o3)=$&vh rise=25
meas tran m_f3 when v(o3)=$&vh fall=1 from=$&m_r3
meas tran m_q3 when v(o3)=$&vh rise=26
let m_oh1 = m_f1 - m_r1
let m_op1 = m_q1 - m_r1
let m_oh2 = m_f2 - m_r2
let m_op2 = m_q2 - m_r2
let m_oh3 = m_f3 - m_r3
let m_op3 = m_q3 - m_r3
let dco1 = m_oh1/m_op1
let dco2 = m_oh2/m_op2
let dco3 = m_oh3/m_op3
echo "clkbuf_duty_0g64 = $&dco1"
echo "clkbuf_duty_1g2 = $&dco2"
echo "clkbuf_duty_1g5 = $&dco3"
let fo1 = 1/m_op1
let fo3 = 1/m_op3
echo "clkbuf_fout_0g64 = $&fo1"
echo "clkbuf_fout_1g5 = $&fo3"
* delay at 1.2 GHz: clk_out is the complement of ck; ck falling -> clk_out rising, ck rising -> falling
meas tran m_cf when v(ck2)=$&vh fall=20
meas tran m_or_t when v(o2)=$&vh rise=1 from=$&m_cf
meas tran m_cr when v(ck2)=$&vh rise=20
meas tran m_of_t when v(o2)=$&vh fall=1 from=$&m_cr
let m_dr = m_or_t - m_cf
let m_df = m_of_t - m_cr
echo "clkbuf_delay_out_rise = $&m_dr"
echo "clkbuf_delay_out_fall = $&m_df"
* output edges at 1.2 and 1.5 GHz
meas tran m_or trig v(o2) val=$&v20 rise=20 targ v(o2) val=$&v80 rise=20
meas tran m_of trig v(o2) val=$&v80 fall=20 targ v(o2) val=$&v20 fall=20
meas tran m_or3 trig v(o3) val=$&v20 rise=25 targ v(o3) val=$&v80 rise=25
meas tran m_of3 trig v(o3) val=$&v80 fall=25 targ v(o3) val=$&v20 fall=25
echo "clkbuf_out_rise_20_80_1g2 = $&m_or"
echo "clkbuf_out_fall_20_80_1g2 = $&m_of"
echo "clkbuf_out_rise_20_80_1g5 = $&m_or3"
echo "clkbuf_out_fall_20_80_1g5 = $&m_of3"
* swing at 1.5 GHz
meas tran m_omax max v(o3) from=20n to=30n
meas tran m_omin min v(o3) from=20n to=30n
echo "clkbuf_out_max_1g5 = $&m_omax"
echo "clkbuf_out_min_1g5 = $&m_omin"
* power over 12 whole cycles of clk_out
meas tran m_pa1 when v(o1)=$&vh rise=6
meas tran m_pb1 when v(o1)=$&vh rise=18
meas tran m_i1 avg i(Vdd1) from=$&m_pa1 to=$&m_pb1
meas tran m_pa2 when v(o2)=$&vh rise=10
meas tran m_pb2 when v(o2)=$&vh rise=30
meas tran m_i2 avg i(Vdd2) from=$&m_pa2 to=$&m_pb2
meas tran m_pa3 when v(o3)=$&vh rise=10
meas tran m_pb3 when v(o3)=$&vh rise=40
meas tran m_i3 avg i(Vdd3) from=$&m_pa3 to=$&m_pb3
let pw_1 = -m_i1*vd
let pw_2 = -m_i2*vd
let pw_3 = -m_i3*vd
echo "clkbuf_power_0g64 = $&pw_1"
echo "clkbuf_power_1g2 = $&pw_2"
echo "clkbuf_power_1g5 = $&pw_3"
* ---------- gating (XG, 1.5 GHz) ----------
* held low until the first enable (5.09 ns at the source), once ck has run two cycles (until then the
* flops and the latch hold whatever state the operating point gave them)
meas tran m_gmax0 max v(og) from=2.5n to=5.0n
echo "clkbuf_gated_vmax_before_en = $&m_gmax0"
* held low after the last disable (31.0 ns) once the synchronizer has passed it (three cycles)
meas tran m_gmaxz max v(og) from=34n to=36n
echo "clkbuf_gated_vmax_after_off = $&m_gmaxz"
* crossings at 10 %, 50 % and 90 % of vdd: a runt crosses the lower level and not the upper
let n = length(time)
let g10 = v(og) gt v10
let g50 = v(og) gt vh
let g90 = v(og) gt v90
let r10 = (g10[1,n-1] - g10[0,n-2]) gt 0
let r50 = (g50[1,n-1] - g50[0,n-2]) gt 0
let r90 = (g90[1,n-1] - g90[0,n-2]) gt 0
let n10 = mean(r10)*length(r10)
let n50 = mean(r50)*length(r50)
let n90 = mean(r90)*length(r90)
echo "clkbuf_gate_pulses_10pct = $&n10"
echo "clkbuf_gate_pulses_50pct = $&n50"
echo "clkbuf_gate_pulses_90pct = $&n90"
* widths of every high pulse (each rise paired with the fall after it) and of every low gap between pulses
let wmin = 1
let gmin = 1
let k = 1
while k <= n50
  meas tran m_tr when v(og)=$&vh rise=$&k
  meas tran m_tf when v(og)=$&vh fall=1 from=$&m_tr
  let wk = m_tf - m_tr
  if wk < wmin
    let wmin = wk
  end
  if k > 1
    let gk = m_tr - tfprev
    if gk < gmin
      let gmin = gk
    end
  end
  let tfprev = m_tf
  let k = k + 1
end
let thalf = 0.5*666.7p
let wrel = wmin/thalf
let grel = gmin/thalf
echo "clkbuf_gate_min_high = $&wmin"
echo "clkbuf_gate_min_low = $&gmin"
echo "clkbuf_gate_min_high_rel = $&wrel"
echo "clkbuf_gate_min_low_rel = $&grel"
* a runt: a pulse that misses 90 %, or a high or low phase under 80 % of a half period
let runts = (n10 - n90) + (wrel lt 0.8) + (grel lt 0.8)
echo "clkbuf_gate_runts = $&runts"
.endc
.end
