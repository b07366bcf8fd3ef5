* DRILL loop closed on behavioural blocks (plain ngspice, no kit models)
*
* Run alone from a run folder:  ngspice -b benches/loop_behavioural.sp
* Optional waveform file:       ngspice -b -D wrfile=NAME benches/loop_behavioural.sp
*   (wrdata, single time column: time, osc, smp, vsam, vctrl, div)
*
* What it is: every block of the architecture's block contract replaced by a B-source, switch-conductance or
* source model, with the filter as real R and C, locked at channel 30 (1200 MHz off 40 MHz). It is a check
* of the loop equations and a starting point for the transistor loop, not a product figure: no device noise,
* no charge injection, no kit model. Each number below is a .param so that it can take the block benches'
* measured values.
*
* Blocks (DRILL architecture and block contract, section "Signal flow"):
*   reference/refbuf  smp: 40 MHz square with edges of t_edge; the sampling edge is its rising crossing of vdd/2
*   sampler           conductance g_on from osc onto C_sam while smp is low, falling linearly to g_off over
*                     the rising smp edge: the hold starts on the rising sampling edge (tracking lag R_on C_sam)
*   pulser            pul: one pulse per reference cycle, t_dpul after the end of the sampling edge, area tau_pul
*   pump              I = g_m (vsam - vtrip) during pul, clipped at +-I_max, positive into vctrl
*   filter            C2 on vctrl, series R and C1 to ground
*   VCO               f = f0 + K_vco (vctrl - v0); phase in cycles = f_nom t + ph, ph integrated on a 1 F
*                     node from f - f_nom; osc = vtrip + clip(A sin(2 pi phase), +-vsw/2), A = SR/(2 pi f_nom),
*                     so that osc crosses vtrip at SR (a slewed ring node of vsw swing); it locks on the
*                     falling crossing (pump sign of the architecture)
*   1/30 count        div: the VCO's cycle count divided by N = 30, a 40 MHz square for the frequency check
*
* Loop equations (Sub-Sampling PLL Techniques, section IV, eq. 10 and 13; DRILL architecture and block
* contract, section "Signal flow"):
*   beta    = SR/(2 pi f_vco) g_m tau_pul/T_ref
*           = 8e9/(2 pi 1.2e9) * 10e-6 * 2n/25n            = 0.849 uA/rad
*   L(s)    = beta Z(s) 2 pi K_vco / s,  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))
*   omega_c ~= beta R 2 pi K_vco = SR g_m tau_pul R K_vco / (T_ref f_vco)
*           = 8e9 * 10e-6 * 2n * 10k * 300e6 / (25n * 1.2e9)  = 1.60e7 rad/s  (2.55 MHz)
*   zero    f_z = 1/(2 pi R C1)                                = 398 kHz
*   pole    f_p = (C1 + C2)/(2 pi R C1 C2)                     = 8.36 MHz
*   |L| = 1 solved exactly: f_c = 2.37 MHz, phase margin = 180 + arg L = atan(f_c/f_z) - atan(f_c/f_p) = 64.6 deg
*   closed loop (continuous time): peaking 1.1 dB, -3 dB at 3.6 MHz; f_c/f_ref = 1/17
*   linear range of the pump: |dt| < I_max/(g_m SR) = 25 ps; beyond it the pump is clipped at I_max
*
* Start: vctrl (and C1) dv_start = 5 mV above the lock value v0 (f 1.5 MHz high), and the sampling edge a
* quarter output period (208 ps) before the locking crossing.
*
* Printed figures (name = number), over the end of the run:
*   freq_error_ppm    |T_div / T_ref - 1| * 1e6 over the last 1 us: drift of the 1/30 count's rising edge
*                     against the nearest sampling edge, at both ends of the window, over the window
*   phase_wander_ps   peak-to-peak over the last 20 sampling edges of (falling osc crossing nearest to the
*                     sampling edge - sampling edge)
*   sampling_error_ps mean of those 20 errors (the lock point: tracking lag and pump clipping shift it)
*   lock_time_us      time of the first sampling edge after which every error stays within lock_tol of
*                     the mean of the last 20
* A failed measurement stops the run with exit code 1.
*
* Runs of this deck as it stands (ngspice 45, one thread, 100 steps an output cycle, about 7 s):
*   freq_error_ppm = 0.859, phase_wander_ps = 0.141, sampling_error_ps = -9.61, lock_time_us = 3.43
*   200 steps a cycle give the same to 0.001 ppm, 0.0001 ps and 0.03 ps (13 s); 50 steps 0.846, 0.168, -9.64.
* The acquisition is limited by the pump's clip, not by the linear loop: from 208 ps off, the sampling point
* lies outside the +-25 ps linear range, the pump delivers +-I_max, and the 1.5 MHz offset is pulled in by the
* integral path over about 2.7 us, with one cycle slip; what remains is the linear settling, whose slow part is
* the filter zero (R C1 = 0.4 us). Runs with one setting changed (not this deck's defaults):
*   dv_start = -5 mV: lock_time_us = 3.53; ph_err = -0.25: 3.48; i_max = 20 uA (no clip): 1.18;
*   dv_start = 0.5 mV: 1.06. Every one of them locked, with a wander under 0.2 ps.

* ---- supply and levels
.param vdd = 1.8           $ V, supply of the behavioural logic levels
.param vtrip = 0.9         $ V, the ring's crossing level (replica stage output)
* ---- reference and channel
.param f_ref = 40e6        $ Hz, reference
.param t_ref = {1/f_ref}   $ s, T_ref = 25 ns
.param n_ch = 30           $ channel N: f_out = N f_ref = 1200 MHz
.param f_nom = {n_ch*f_ref}  $ Hz, the locked output frequency
.param t_edge = 10p        $ s, rise and fall time of the behavioural sampling edge
.param t_d0 = 5n           $ s, start of the first rising reference edge
* ---- sampler
.param c_sam = 50f         $ F, hold capacitor
.param r_on = 200          $ ohm, track switch: tracking lag R_on C_sam = 10 ps
.param g_off = 1e-12       $ S, hold leakage
* ---- pulser
.param tau_pul = 2n        $ s, pulse width (area of the pulse), architecture first cut
.param t_dpul = 0.5n       $ s, pulse start after the sampling edge
* ---- pump
.param g_m = 10u           $ S, transconductance
.param i_max = 2u          $ A, output clip
* ---- filter
.param r_f = 10k           $ ohm, R
.param c_1 = 40p           $ F, C1 (series with R)
.param c_2 = 2p            $ F, C2 (on vctrl)
* ---- VCO
.param f0 = 1.2e9          $ Hz, frequency at v0
.param v0 = 0.9            $ V, control voltage of f0
.param k_vco = 300e6       $ Hz/V, oscillator gain
.param sr = 8e9            $ V/s, slew rate of osc at the crossing (8 V/ns)
.param vsw = 1.7           $ V, swing of the ring node
* ---- start and run
.param dv_start = 5m       $ V, vctrl off its lock value at t = 0
.param ph_err = 0.25       $ cycles of f_nom, the sampling edge this much before the locking crossing at t = 0
.param t_stop = 5u         $ s, run length
.param steps_cycle = 100   $ time steps per output cycle (maximum step T_out/steps_cycle)
.param lock_tol = 5p       $ s, band of the lock time around the settled mean

* derived
.param v_lock = {v0 + (f_nom - f0)/k_vco}    $ V, vctrl at lock
.param t_s0 = {t_d0 + t_edge/2}              $ s, first sampling edge (mid-crossing)
.param ph_lock = {0.5 - f_nom*t_s0 + floor(f_nom*t_s0)}  $ phase at lock: falling crossing on the sampling edge
.param ph_start = {ph_lock - ph_err}
.param a_osc = {sr/(2*3.141592653589793*f_nom)}   $ V, amplitude before the clip (1.06 V)
.param a_div = {sr/(2*3.141592653589793*f_ref)}

* values for the measurements below
.csparam c_tref = {t_ref}
.csparam c_tout = {1/f_nom}
.csparam c_tstop = {t_stop}
.csparam c_tmax = {1/(f_nom*steps_cycle)}
.csparam c_vtrip = {vtrip}
.csparam c_vhalf = {vdd/2}
.csparam c_tol = {lock_tol}
.csparam c_ts0 = {t_s0}

* ---- reference: the sampling edge
Vsmp smp 0 PULSE(0 {vdd} {t_d0} {t_edge} {t_edge} {t_ref/2 - t_edge} {t_ref})

* ---- sampler: track while smp is low, hold from the rising smp edge
Bsam osc vsam I = (v(osc) - v(vsam)) * (g_off + max(0, min(1, (vdd - v(smp))/vdd))/r_on)
Csam vsam 0 {c_sam}

* ---- pulser: area tau_pul (flat top tau_pul - t_edge plus two edges of t_edge)
Vpul pul 0 PULSE(0 {vdd} {t_d0 + t_edge + t_dpul} {t_edge} {t_edge} {tau_pul - t_edge} {t_ref})

* ---- pump: g_m (vsam - vtrip) during the pulse, clipped, positive into vctrl
Vtrip vtrip 0 {vtrip}
Bpump 0 vctrl I = (v(pul)/vdd) * max(-i_max, min(i_max, g_m*(v(vsam) - v(vtrip))))

* ---- filter
C2 vctrl 0 {c_2}
R1 vctrl vc1 {r_f}
C1 vc1 0 {c_1}

* ---- VCO: phase deviation ph (cycles) on a 1 F node, waveform of the phase
Bph 0 ph I = f0 + k_vco*(v(vctrl) - v0) - f_nom
Cph ph 0 1
Bosc osc 0 V = vtrip + max(-vsw/2, min(vsw/2, a_osc*sin(2*3.141592653589793*(f_nom*time + v(ph)))))

* ---- 1/30 count: the VCO's cycles divided by N, rising where the count passes a multiple of N
Bdiv div 0 V = vdd/2 + max(-vdd/2, min(vdd/2, a_div*sin(2*3.141592653589793*(f_nom*time + v(ph))/n_ch)))

.ic v(vctrl) = {v_lock + dv_start} v(vc1) = {v_lock + dv_start} v(ph) = {ph_start} v(vsam) = {vtrip}

.options method=trap
.control
set num_threads=1
let tmax = c_tmax
tran 10p $&c_tstop 0 $&tmax uic
if $?wrfile
  set wr_singlescale
  wrdata $wrfile v(osc) v(smp) v(vsam) v(vctrl) v(div)
end

let tref = c_tref
let tout = c_tout
let half = c_tout/2
* number of sampling edges with a whole output period after them
let nref = floor((c_tstop - c_ts0 - c_tout)/c_tref) + 1
let tsmp = vector(nref)
let err = vector(nref)
* meas returns its result to 7 significant digits: times are measured as delays (trig/targ), never as
* differences of absolute times; a failed meas keeps the sentinel (1 s) that is set before it
let k = 0
while k < nref
  let kk = k + 1
  let tr_k = 1
  meas tran tr_k when v(smp)=$&c_vhalf rise=$&kk > /dev/null
  if tr_k > c_tstop
    echo "loop_behavioural: sampling edge $&kk not found"
    quit 1
  end
  let tdel = tr_k - tout
  let ca = 1
  let cb = 1
  meas tran ca trig v(smp) val=$&c_vhalf rise=$&kk targ v(osc) val=$&c_vtrip fall=1 td=$&tdel > /dev/null
  meas tran cb trig v(smp) val=$&c_vhalf rise=$&kk targ v(osc) val=$&c_vtrip fall=2 td=$&tdel > /dev/null
  if ca > tout
    echo "loop_behavioural: no falling osc crossing near sampling edge $&kk"
    quit 1
  end
  if cb > 2*tout
    echo "loop_behavioural: no falling osc crossing near sampling edge $&kk"
    quit 1
  end
  let e_k = ca
  if abs(cb) < abs(ca)
    let e_k = cb
  end
  let tsmp[k] = tr_k
  let err[k] = e_k
  let k = k + 1
end

* the last 20 sampling edges (scalar loop: a slice of a vector in the transient plot takes its time scale)
let emax = err[nref - 20]
let emin = err[nref - 20]
let esum = 0
let k = nref - 20
while k < nref
  let ek = err[k]
  if ek > emax
    let emax = ek
  end
  if ek < emin
    let emin = ek
  end
  let esum = esum + ek
  let k = k + 1
end
let phase_wander_ps = (emax - emin)*1e12
let m_last = esum/20
let sampling_error_ps = m_last*1e12

* lock time: the first edge after the last one outside the band
let klast = -1
let k = 0
while k < nref
  if abs(err[k] - m_last) > c_tol
    let klast = k
  end
  let k = k + 1
end
if klast >= nref - 20
  echo "loop_behavioural: the last 20 sampling errors exceed the lock band: not settled"
  quit 1
end
let lock_time_us = tsmp[klast + 1]*1e6

* frequency: the 1/30 count against the reference over the last 1 us (40 reference cycles): the delay from
* a sampling edge to the next rising edge of the count, at both ends of the window
let ka = nref - 41
let kb = nref - 1
let ta = tsmp[ka]
let tb = tsmp[kb]
let ra = ka + 1
let rb = kb + 1
let tdel = ta - tref/2
let da = 1
meas tran da trig v(smp) val=$&c_vhalf rise=$&ra targ v(div) val=$&c_vhalf rise=1 td=$&tdel > /dev/null
let tdel = tb - tref/2
let db = 1
meas tran db trig v(smp) val=$&c_vhalf rise=$&rb targ v(div) val=$&c_vhalf rise=1 td=$&tdel > /dev/null
if da > tref
  echo "loop_behavioural: no 1/30 count edge near the window start"
  quit 1
end
if db > tref
  echo "loop_behavioural: no 1/30 count edge near the window end"
  quit 1
end
let freq_error_ppm = abs(db - da)/(40*tref)*1e6

print freq_error_ppm
print phase_wander_ps
print sampling_error_ps
print lock_time_us
quit 0
.endc
.end
