# DRILL model parameters: the file that the block benches write and the models read

Bench `model` and bench `loop` (one script, benches/loop.py) measure DRILL's blocks at their corner, through the
corner's `$SIGNOFF_HEADER` and the listed cells' `$SIGNOFF_NETLIST`, and write `drill_params.txt` in their run
folder. Three readers take that file and nothing else:

- model/drill_core_model.sv, the real-number SystemVerilog model of drill_core (Icarus, `+params=FILE`);
- model/loop_linear.py, the linear phase-domain loop model (bandwidth, peaking, step response);
- model/noise_budget.py, the jitter estimate (with its own noise runs of the same corner).

Copies used as test inputs (the logic bench's gain sets) live in tests/cases/ and name, in their first comment
lines, the run that wrote them.

## Syntax

- One item a line. `#` starts a comment line; blank lines are allowed.
- A scalar: `KEY VALUE`. An array: `KEY COUNT V0 V1 ... V(COUNT-1)`, all on one line.
- Numbers in SI units, the unit named by the key's suffix (`_hz`, `_v`, `_s`, `_a`, `_c`, `_f`, `_ohm`,
  `_c_per_s`); numbers are written as C's `%.9g` writes them. Strings (`corner`, `source`) are one token.
- Every reader fails (non-zero exit, or `$fatal` in the model) on a missing key, an unknown key, a repeated key,
  a count that disagrees with the values that follow, or a token that is not a number where one is due.

## Keys

Operating point and reference

| key | meaning |
|---|---|
| `corner` | sign-off's corner name (tt, ss_hot, ff_cold, or a design run's own name) |
| `source` | `schematic` or `extracted`: what the blocks were when measured |
| `vdd_v`, `temp_c` | supply and temperature of the runs |
| `f_ref_hz` | the reference frequency of the runs (40e6) |

Bias, preset and filter

| key | meaning |
|---|---|
| `bias_settle_s` | from `en` rising to nbias, pbias and vmid within 1 % of their final values (drill_bias) |
| `vmid_v` | the preset level vmid (drill_bias, loaded by drill_lpf) |
| `preset_tau_s` | time constant of vctrl (and C1) settling onto vmid with vc_mid = 1, from 0.3 V away |
| `r_ohm`, `c1_f`, `c2_f` | the filter's R, C1 and C2, fitted to drill_lpf's impedance at vctrl |
| `leak_a` | current into vctrl at 0.9 V with both pumps idle (signed; positive charges vctrl) |

Oscillator (drill_vco loaded as in the loop: sampler with its dummy on osc, divider and clock buffer on ck)

| key | meaning |
|---|---|
| `vctrl_grid_v` | array: the control voltages of the tables below, increasing |
| `fvco_hz_bNN` | array, one for each band NN = 00..15: frequency of osc on `vctrl_grid_v` |

Sub-sampling detector and pump (drill_refbuf, drill_sampler, drill_pulser, drill_pump together, the sampler
tracking a ring-like edge of the locking slope at `kpd_cal_f_hz`)

| key | meaning |
|---|---|
| `kpd_cal_f_hz` | the oscillator frequency at which the detector was measured (1200e6) |
| `sr_lock_v_per_s` | slope of osc through vtrip on its locking (falling) edge there (negative) |
| `wave_v` | array of M: the ring's own waveform osc - vtrip at the phase theta_k = 2 pi k / M after osc's locking (falling) crossing of vtrip, at `kpd_cal_f_hz` (so wave(0) = 0 and its slope there is `sr_lock_v_per_s`); the sampler's tracking lag and the pump's transfer are in kpd and q0, not in the waveform |
| `tau_pul_s` | array of 16: the pulse width of pul at each trim code 0..15 (at vdd / 2) |
| `pul_start_s` | from the rising smp edge (vdd / 2) to the rising pul edge |
| `kpd_c_per_s` | array of 16: the detector-and-pump gain at each trim code: the charge that the pump takes from vctrl in one reference cycle per second of sampling lateness (the sampling edge later than osc's locking crossing), the slope of the settled charge per cycle at the point where it is zero (the lock point); positive. Settled: the gain when the phase stays, vsam having reached the sample (the dc gain; the sampler's memory, `sam_memory`, is purely dynamic). Measured as G times the settled sample's slope against lateness, G the charge per volt of vsam as the pump sees it, the settled sample of each cycle (held_k - m held_{k-1}) / (1 - m) with m = `sam_memory` |
| `q0_c` | array of 16: the intercept at zero lateness (the sampling edge on osc's locking crossing) of the straight line of slope -kpd through the lock point: the lock point is at lateness q0 / kpd (the static sampling offset, negative when the sampler locks early); q0 may lie outside qsat_neg..qsat_pos when the lock point is more than the linear range away from osc's crossing |
| `qsat_pos_c`, `qsat_neg_c` | arrays of 16: the most positive and the most negative charge into vctrl in one cycle (the pump's saturation) |
| `sam_memory` | dimensionless, 0 <= m < 1: the share of its old value that vsam keeps at each sample. drill_sampler moves the sample from its sampling capacitor onto vsam through a transfer switch, so u_k = (1 - m) v_k + m u_{k-1} (v_k the new sample, u_k vsam after the transfer, as the pump sees it). Measured in the aperture run of benches/gains.py (the detector's chain at trim 3, the sampler tracking the ring-like edge): cycles at three phases in an order in which each follows the others; vsam read just before each pulse; u_k = a_phase + b (lateness - the phase's mean) + m u_{k-1} fitted by least squares (a = (1 - m) times the phase's settled vsam, so that neither the edge's shape nor the transfer's offset enters m); the fit must leave at most 3 mV rms |

Frequency-locked helper (drill_div, drill_pfd, drill_fllcp)

| key | meaning |
|---|---|
| `icp_up_a`, `icp_dn_a` | FLL pump current into vctrl at 0.9 V while up (positive) or dn (negative) is high |
| `pfd_dz_up_s`, `pfd_dz_dn_s` | dead zone: the least lateness of div_out (up) or of ref_clk (dn) whose pulse reaches the pump |
| `pfd_slope` | up or dn width per second of phase error beyond the dead zone (about 1) |
| `div_delay_s` | from a rising ck edge to the rising div_out edge that it makes |
| `ref_to_smp_s`, `ref_to_clk_s` | from ref_in's mid-edge to smp and to ref_clk (drill_refbuf) |

## How the models use them

- The ring: f(band, vctrl) by linear interpolation on the grid, held at the end values outside it; the phase
  of osc is the integral of f.
- The detector: at each rising smp edge the phase theta of osc after its last locking crossing gives
  v = wave(theta) (linear interpolation, periodic); the sampler's memory gives the pump's input
      u = (1 - m) v + m u_prev,   m = sam_memory   (u_prev the last cycle's u; the first sample has none: u = v)
  and the charge of that cycle is
      Q = clip(q0 + G u, qsat_neg, qsat_pos),   G = kpd / |sr_lock|   (C/V; v < 0 late on the locking edge, so Q < 0)
  and flows during [smp + pul_start_s, smp + pul_start_s + tau_pul_s]. The waveform is taken as the same in
  phase at every band (a starved ring's edges scale with its period), so at another frequency f the gain in
  C/s is kpd f / kpd_cal_f_hz; the model's source says so where it uses it.
- The filter: the exact state update of (vctrl, vc1) for piecewise-constant current between events.
- The FLL: a 3-state PFD on ref_clk and div_out with the dead zone, driving icp_up_a / icp_dn_a.
- The preset (vc_mid = 1): vctrl and vc1 relax onto vmid with `preset_tau_s` (each node as if tied to vmid
  by C / `preset_tau_s`), the pump currents still adding their share; `leak_a` flows at all times.
- The bias: the pumps (sub-sampling and FLL) work only from `bias_settle_s` after `en` rises; vmid is
  `vmid_v` while `en` = 1 and 0 V while `en` = 0.
- The PFD: `up` rises `pfd_dz_up_s` after ref_clk when div_out has not come by then, and is
  w_min + `pfd_slope` (dt - `pfd_dz_up_s`) wide (dn likewise); w_min, the narrowest pulse that passes the
  dead zone's filter (0.1 ns in drill_pfd's unit bench at tt), is a constant of the model, not a key.
- Delays: ref_clk and smp follow ref_in by `ref_to_clk_s` and `ref_to_smp_s`; div_out rises `div_delay_s`
  after the ck edge that ends its period.
- The linear loop and the noise budget: the memory is a pole M(z) = (1 - m) / (1 - m z^-1) between the sample
  and the pump (M(1) = 1), in the loop gain and in the forward path: H = L_p M / (1 + L_d M),
  z = exp(j 2 pi f T_ref); noise that enters with the sample (the reference, the sampler's kT/C) passes M, noise
  into vctrl (the pump, the filter's resistor) does not.
- A number is a finite decimal as `%.9g` writes it (`nan` and `inf` are refused).
