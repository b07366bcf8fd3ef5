* DRILL resistors: the kit resistors of the blocks, each with the geometry of its block file, at -40, 27 and 105 C
* (plain ngspice deck for tools/devsim; the process corner comes from the header, the temperatures from the
* control block below, so one run gives the three temperatures of its corner's resistor models).
* Each resistor carries 10 mV about a 0.9 V common level with its bulk terminal at 0 V; R = 10 mV / I.
* The geometries are those of the block files (keep them in step):
*   lpf_ra     drill_lpf XRA       res_high_po w = 0.69 l = RA_L       (the filter's R/4, from vctrl)
*   lpf_rb     drill_lpf XRB       res_high_po w = 0.69 l = RB_L       (the filter's 3R/4, to C1)
*   lpf_r      lpf_ra + lpf_rb, in series                              (the filter's R)
*   pul_r      drill_pulser XRA/XRB res_high_po w = 0.69 l = 33.83      (both delay resistors)
*   pump_rd    drill_pump XRD      res_high_po w = 0.35 l = 89.4       (the input pair's degeneration)
*   vco_rd     drill_vco XRD       res_high_po w = 1.41 l = 6          (the V-I degeneration)
*   vco_rf     drill_vco XRF       res_high_po w = 1.41 l = 10         (the floor current V_gs(MF1) / R_F)
*   bias_rs    drill_bias XRS      res_high_po w = 0.69 l = 36         (the beta-multiplier's RS)
*   bias_rdiv  drill_bias XRT/XRB  res_xhigh_po w = 0.69 l = 57.1      (each half of the vmid divider)
* and, for comparison, the res_xhigh_po that the loop-gain resistors were before:
*   x_lpf_r    res_xhigh_po w = 1 l = 4.70;  x_pul_r  w = 0.69 l = 5.22;  x_pump_rd  w = 0.35 l = 5.8
*   x_rdiv     res_xhigh_po w = 1 l = 85 (the vmid divider's former geometry)
* Figures: res_NAME_ohm_t-40, res_NAME_ohm_t27, res_NAME_ohm_t105 (ohm). A resistor whose current is not
* positive stops the run with exit status 1. Run time: under a second a corner.
.param RA_L = 9.485
.param RB_L = 30.69
Vhi hi 0 0.905
Vlo lo 0 0.895
V1 hi a1 0
V2 hi a2 0
V3 hi a3 0
V4 hi a4 0
V5 hi a5 0
V6 hi a6 0
V7 hi a7 0
V8 hi a8 0
V9 hi a9 0
V10 hi a10 0
V11 hi a11 0
V12 hi a12 0
XR1 a1 lo 0 sky130_fd_pr__res_high_po w=0.69 l={RA_L}
XR12 a12 lo 0 sky130_fd_pr__res_high_po w=0.69 l={RB_L}
XR2 a2 lo 0 sky130_fd_pr__res_high_po w=0.69 l=33.83
XR3 a3 lo 0 sky130_fd_pr__res_high_po w=0.35 l=89.4
XR4 a4 lo 0 sky130_fd_pr__res_high_po w=1.41 l=6
XR5 a5 lo 0 sky130_fd_pr__res_high_po w=1.41 l=10
XR6 a6 lo 0 sky130_fd_pr__res_high_po w=0.69 l=36
XR7 a7 lo 0 sky130_fd_pr__res_xhigh_po w=0.69 l=57.1
XR8 a8 lo 0 sky130_fd_pr__res_xhigh_po w=1 l=4.70
XR9 a9 lo 0 sky130_fd_pr__res_xhigh_po w=0.69 l=5.22
XR10 a10 lo 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.8
XR11 a11 lo 0 sky130_fd_pr__res_xhigh_po w=1 l=85
.control
set num_threads=1
let k = 0
let t = 0
let r = 0
let tk = vector(3)
let tk[0] = -40
let tk[1] = 27
let tk[2] = 105
while k < 3
  let t = tk[k]
  option temp = $&t
  op
  let r = 0.01 / i(v1)
  if r <= 0
    echo "bench failed: no current in lpf_ra at $&t C"
    quit 1
  end
  echo "res_lpf_ra_ohm_t$&t = $&r"
  let ra = r
  let r = 0.01 / i(v12)
  if r <= 0
    echo "bench failed: no current in lpf_rb at $&t C"
    quit 1
  end
  echo "res_lpf_rb_ohm_t$&t = $&r"
  let r = ra + r
  echo "res_lpf_r_ohm_t$&t = $&r"
  let r = 0.01 / i(v2)
  if r <= 0
    echo "bench failed: no current in pul_r at $&t C"
    quit 1
  end
  echo "res_pul_r_ohm_t$&t = $&r"
  let r = 0.01 / i(v3)
  if r <= 0
    echo "bench failed: no current in pump_rd at $&t C"
    quit 1
  end
  echo "res_pump_rd_ohm_t$&t = $&r"
  let r = 0.01 / i(v4)
  if r <= 0
    echo "bench failed: no current in vco_rd at $&t C"
    quit 1
  end
  echo "res_vco_rd_ohm_t$&t = $&r"
  let r = 0.01 / i(v5)
  if r <= 0
    echo "bench failed: no current in vco_rf at $&t C"
    quit 1
  end
  echo "res_vco_rf_ohm_t$&t = $&r"
  let r = 0.01 / i(v6)
  if r <= 0
    echo "bench failed: no current in bias_rs at $&t C"
    quit 1
  end
  echo "res_bias_rs_ohm_t$&t = $&r"
  let r = 0.01 / i(v7)
  if r <= 0
    echo "bench failed: no current in bias_rdiv at $&t C"
    quit 1
  end
  echo "res_bias_rdiv_ohm_t$&t = $&r"
  let r = 0.01 / i(v8)
  if r <= 0
    echo "bench failed: no current in x_lpf_r at $&t C"
    quit 1
  end
  echo "res_x_lpf_r_ohm_t$&t = $&r"
  let r = 0.01 / i(v9)
  if r <= 0
    echo "bench failed: no current in x_pul_r at $&t C"
    quit 1
  end
  echo "res_x_pul_r_ohm_t$&t = $&r"
  let r = 0.01 / i(v10)
  if r <= 0
    echo "bench failed: no current in x_pump_rd at $&t C"
    quit 1
  end
  echo "res_x_pump_rd_ohm_t$&t = $&r"
  let r = 0.01 / i(v11)
  if r <= 0
    echo "bench failed: no current in x_rdiv at $&t C"
    quit 1
  end
  echo "res_x_rdiv_ohm_t$&t = $&r"
  let k = k + 1
end
.endc
.end
