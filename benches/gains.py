"""DRILL's block gains for its loop model, measured at the corner that sign-off gives, written as the parameter
file of model/PARAMS.md (drill_params.txt).

Bench `model` and bench `loop` (benches/loop.py) call `measure(c)` with the corner of benchlib.corner() and
`write_params(params, path)`; run alone (`python3 benches/gains.py`, from a [[bench]] whose cells are every leaf
block) it does both and writes $SIGNOFF_DIR/drill_params.txt. Every leaf block comes from $SIGNOFF_NETLIST,
drill_div from blocks/; the decks, logs and waveforms go to $SIGNOFF_DIR/gains/. ngspice runs one process at a
time (benchlib.run_ngspice); any simulation error, missing or unparsed value, or broken measuring rule raises
BenchError. Codes come from kit inverters or tie cells, the reference is a 40 MHz square through 50 ohm with
0.5 ns edges, and each block drives its next stage.

The runs, in order (each one ngspice process):
 1. dc       operating points and the filter's impedance: the FLL pump current into 0.9 V with up or dn high
             (icp_up_a, icp_dn_a; with gear high icp_gear_*, with fine high icp_fine_*), the current into vctrl at
             0.9 V with both pumps idle as in lock (leak_a), vmid with the filter on it (vmid_v), and the
             admittance of drill_lpf at vctrl (vc_mid = 0) from 1 kHz to 300 MHz, to which
             Y = jw C2 + 1 / (R + 1 / (jw C1)) is fitted (r_ohm, c1_f, c2_f), and again with its gear switch
             closed (r_gear_ohm; C1 and C2 must agree with the open fit).
 2. pilot    drill_vco with the sampler on osc, bands 15 and 0 at vctrl 0.3 and 1.55 V for a few periods: the
             periods that plan the oscillator run (no figure comes from it).
 3. oscillator  drill_vco with what loads osc in the loop (drill_sampler tracking; the pump, whose input pair
             sits behind the sampler's open transfer switch, and drill_bias left out: ramp_loads; band bits from
             kit inverters) and CK_LOAD_F on ck for drill_div's and drill_clkbuf's inputs (the whole blocks and
             the pump are run at channel 30 in the check, run 4); the 16 bands in eight transients of two bands
             (same process), each with at least PLAN_STEPS time steps in its fastest band's shortest period. Each
             band: a dwell at 0.3 V, vctrl ramped 0.3 -> 1.55 -> 0.3 V over
             at least RAMP_NS (and RAMP_READS periods) each way, a tail at 0.3 V. Every period of osc between two
             falling crossings of vdd/2 is one reading (f = 1 / period, at the period's middle). The readings
             lag vctrl (the V-I stage's nodes follow it in 0.5..1 ns): band_curve fits a first-order lag, puts
             each direction on its lag-corrected vctrl, interpolates both onto VCTRL_GRID and averages them, so
             that the lag cancels to first order (fvco_hz_bNN). Its error, stated and tested: within 0.8 % at a
             knee with a 0.9 ns lag and 0.1 % from 1.0 V up (tests/test_gains.py); against a settled staircase
             of band 14 at tt (design run) within 0.35 %. Each run checks it: the two directions may differ by
             at most RAMP_MISMATCH rms after the lag fit. At 1200 MHz in the band whose frequency at vmid is
             nearest it (the band search's rule): sr_lock_v_per_s (the slope of osc through vtrip on its
             falling crossing, over +-15 ps), the rising slope, the share of the period above vtrip, osc's
             extremes about vtrip and vtrip itself, and osc - vtrip over one period from the falling crossing
             (each taken at 1200 MHz from the periods either side of it in both ramp directions).
 4. check    that band at the control voltage of 1200 MHz with every load of the loop (drill_div for N = 30
             with two logic inputs on div_out, drill_clkbuf with the tile clock's load): its frequency, read
             from CHECK_SETTLE_NS after the start (the ring settles from its operating point over tens of ns),
             must lie within CK_TOL of 1200 MHz (the ck-side blocks move osc by about 40 ppm at tt), and
             div_delay_s, a rising ck edge to the rising div_out edge that it makes, traced through drill_div's
             cells (ck -> co0 -> co1 -> co2 -> div_out).
 5. edge     the ring-like edge for the detector: a kit inv_1 then a kit nand2_2 with its inputs tied (it pulls
             up about twice as hard as it pulls down, as the ring's osc does) on osc with the sampler and the
             pump's input, at the trial loads EDGE_LOADS_F; the load that gives the ring's falling slope at
             vtrip is found on a parabola through the three trials about it (of those that swing through vtrip). Two pulsers (codes 0 and 15) on a refbuf give the pulse
             widths that size the detector's windows.
 6. aperture the detector's chain of run 7 at one code: three cycles with osc's falling crossing on the sampling
             edge and three APERTURE_STEP of a period earlier; a line through the held values of the last of
             each gives the lateness at which the sample is zero (the sampler's sample lags osc, so the lock
             point is not osc's crossing: about -47 ps at tt with the sampler of this run; aperture_s is its
             negative). Then MEMORY_PHASES cycles
             more at those phases, each after another phase: the sampler's memory sam_memory, fitted over all
             the run's cycles in order (fit_memory): vsam as the pump sees it (HOLD_BEFORE_PUL_S before pul)
             follows u_k = (1 - m) v_k + m w_k, w_k vsam just before the transfer (BEFORE_SAMPLE_S before the
             sampling edge), each phase's new sample v a level of its own (the transfer's offset in it) moving
             with the cycle's lateness at one common slope (m = 0.359 / 0.319 / 0.388 with 0.8 / 1.2 / 1.9 mV
             rms left at tt / ss_hot / ff_cold, the aperture runs of the CI run at commit 3755403 fitted again;
             about 23 s more in this run).
 7. detector drill_refbuf (from the reference) -> smp -> drill_sampler on the ring-like osc -> drill_pump, with
             drill_pulser at the trim codes measured (0..15, or those a bench asks for; kit inverters, changed
             in the track phase) and drill_bias; vctrl is a
             1.8 pF MIM to vss and 1 kohm of kit resistor to a source at channel 30's control voltage, a
             filter-like node through which the whole charge of a cycle reaches the source within the cycle;
             vtrip is the ring's replica level measured in run 3, held on a 1.8 pF MIM through a kit resistor
             as the replica holds it on its own MIM. Each reference cycle samples one planned phase: every
             code DELTA_PERIOD early of the zero sample (one pass over the codes, after DET_LEAD settling
             cycles at its phase) and then as late (a second pass, likewise): the phase stays for the whole
             pass, so that each sample is one that the phase settles to
             (the sampler's vsam keeps part of the last sample), and each code follows the same code in both
             passes. From the two: kpd_c_per_s = the charge's slope against lateness (C/s, through the pump's
             input: G = dQ/dv_held times the slope of the settled sample, (held_k - m held_{k-1}) / (1 - m)
             with the memory of run 6: the value that vsam settles to at the cycle's phase; so kpd is the settled,
             dc gain even for the first codes of a pass, whose vsam still carries part of the other pass, and the
             sample is not read on the sampling capacitor, whose node is already sharing with vsam
             SAMPLE_READ_S after the edge: about 10 mV below the settled vsam; against the settled figures that
             sample gave kpd -2.9..+1.1 % off and the lock point 1.5..2.8 ps early, bench model, tt), q0_c = the
             charge at zero lateness on that line
             (the line's value, which may lie past the saturated charges when the lock point is far from osc's
             crossing: the model clips q0 + G u, and this q0 puts its zero where the detector's is). Then
             for SAT_CODES the ring's highest and lowest level, each twice (qsat_pos_c, qsat_neg_c; the codes
             between interpolated on the measured pulse width); tau_pul_s and pul_start_s from pul;
             ref_to_smp_s. osc runs from OSC_LEAD_S before each sampling edge to past its pulse (held high
             between), time steps at most DET_TMAX_S.
             wave_v is the ring's own osc - vtrip (run 3) at the phases 2 pi k / N_WAVE after its falling
             crossing: the value that the sampling edge meets, so that wave(0) = 0 and the model's
             G = kpd / |sr_lock| acting on it gives the measured slope (the held value itself moves faster than
             osc, the factor in the run's note; kpd includes it).
 8. pfd      drill_refbuf -> ref_clk -> drill_pfd <- div_out with the divider's output edges (kit inv_1 then
             clkinv_2, the size of drill_tspc23's output driver), up and dn loading drill_fllcp, the stretched
             upl and dnl a logic input each. First transient: div_out late and early by PFD_FAR_S, well outside the zone; the up and
             dn widths give pfd_slope (their mean) and their zero-width errors. Second transient: errors above
             those on each side by the shares PFD_ABOVE of ref_clk's delay (a few of this corner's gate delays); pfd_dz_up_s / pfd_dz_dn_s is the least error whose up
             (dn) pulse crosses vdd/2, interpolated on the pulses' peaks. ref_to_clk_s.
 8. pfd      (continued) pfd_wmin_s, the narrowest pulse: the far errors' width line at the zone's edge.
 9. settle   drill_bias from en rising with its loop loads (the pumps on nbias and pbias, drill_lpf on vmid
             with vc_mid = 1): bias_settle_s, the last of nbias, pbias and vmid to stay within 1 %; drill_lpf
             preset from vmid +- 0.3 V: preset_tau_s, the slower of the two directions and of vctrl and C1 (the
             time to 1/e of the start distance); a filter at rest at 0.9 V whose gear switch closes and opens:
             gear_step_v, the lasting step that the opening leaves on vctrl.
10. window   the detector's chain (drill_lockdet on vsam, as in every detector run) with the smp edge stepped over
             two short regions about the held value's zero (WIN_REGIONS_S, 3 ps a cycle, 20 cycles): each cycle's
             decision on the value z that drill_lockdet sees at its strobe (smp's fall) brackets each comparator's
             threshold on z, each cycle's settled z (through the sampler's memory) traces z against lateness, and
             each edge is where that curve meets its threshold: the lateness at which win_hi turns off and win_lo
             turns on (drill_lockdet's window on the sampling time; an edge outside its region is taken from a
             second run over that edge's region of WIN_WIDE_S alone, the other edge staying the first run's),
             carried onto the model's sample through the wave one aperture later
             (win_hi_v, win_lo_v), and the latest output change after the sampling edge (win_strobe_s).
11. handover drill_lockdet as drill_core wires it (drill_core's own lines of the blocks on vsam's path), ss_en
             low for a hop's FLL phase and high again, twice, the held sample outside the window from before each
             handover (above, then below), the window bits read by kit flip-flops on ref_clk: the reads after each
             handover that do not report the held sample, and win_blind_samples, the larger of the two hops' count
             of reads before the first from which every read reports it (the detector's start-up after a
             handover, in samples from the one at the handover's own edge). See the handover run's section.

Sign conventions as model/PARAMS.md: a positive current or charge flows into vctrl; sampling lateness is the
sampling edge later than osc's falling crossing of vtrip (then vsam < vtrip and the pump takes charge).
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

# ---------------------------------------------------------------- the operating point and the plan

F_REF = 40e6
T_REF = 1 / F_REF
CHANNEL = 30
F_CAL = CHANNEL * F_REF           # kpd_cal_f_hz: the detector is measured at channel 30
NSEL = CHANNEL - 16               # drill_div code for N = 30, as in the loop
VCTRL_GRID = [round(0.30 + 0.05 * k, 3) for k in range(25)]   # 0.30 .. 1.50 V
V_LO, V_HI = 0.30, 1.55           # the oscillator ramp: a little past the grid's top
RAMP_NS = 30.0                    # each way of a band's ramp lasts at least this long (the V-I stage lags
                                  # by 0.5..1 ns: what is left after the two directions are averaged stays
                                  # within 0.35 % of a settled staircase, band 14 at tt; drill_vco's bank bias
                                  # settles over several ns more, and 15 ns ramps left its rising and falling
                                  # readings 1.56 % rms apart at ss_hot, against RAMP_MISMATCH) ...
RAMP_READS = 10                   # ... and holds at least this many periods of the band's mean frequency
MIN_READS = 8                    # fewest readings a ramp direction may give
END_SPAN = 0.06                   # V: a direction's readings must reach this close to the grid's ends
DWELL_NS = 4.0                    # at V_LO after each band switch: the band bank's nodes settle in about 3 ns
DWELL_PERIODS = 3.0               # ... and at least this many periods
START_NS = 4.0                    # start-up of a group's first band (bias and the kicked ring), before its dwell
TOP_NS = 1.5                      # at V_HI between the ramps, so that the rising readings reach V_HI ...
TOP_PERIODS = 2.0                 # ... and at least this many periods
TAIL_NS = 2.0                     # at V_LO after the falling ramp, so that its readings reach V_LO too ...
TAIL_PERIODS = 2.0                # ... and at least this many periods
KEEP_PERIODS = 2.0                # readings of the dwell's last periods are kept, earlier ones dropped
PLAN_STEPS = 60                   # time steps planned for the group's least period: MIN_STEPS and a margin for the
                                  # plan's periods, interpolated between bands 15 and 0 (52 left band 13 at ss_hot with 49)
MIN_STEPS = 50                    # time steps every reading's period must hold
LAG_MAX_S = 2e-9                  # the ramp's lag is searched over 0 .. LAG_MAX_S
RAMP_MISMATCH = 0.015             # rms relative gap of rising against falling readings after the lag fit
CHECK_SETTLE_NS = 50.0            # the check run's frequency is read from this long after its start: from the
                                  # operating point the ring runs fast and settles over tens of ns (band 15 at
                                  # 0.883 V, ss_hot, extracted ring of commit 6a02a14, the check deck run 120 ns:
                                  # +4500 ppm over 0..6 ns, +225 over 48..54 ns, within 25 ppm of the last
                                  # window's 1198.93 MHz from 66 ns on), where 10 ns read +3174 ppm
CHECK_NS = 100.0                  # the check run: at most this long (start-up, settling, then div_out rises) ...
CHECK_MIN_NS = 60.0               # ... and at least this long: CHECK_SETTLE_NS and periods enough for the frequency
CK_TOL = 0.003                    # the fully loaded check run and the curve may differ this much at channel 30
CK_LOAD_F = 14e-15                # drill_div's first cell clock (six clocked stages and wire, about 12 fF) and
                                  # drill_clkbuf's input inverter (about 2 fF): what ck drives in the loop
N_WAVE = 128                      # points of wave_v over one period, 6.5 ps apart at 1200 MHz: the model reads
                                  # the edge a few ps from its crossing, where 32 points (26 ps apart) left the
                                  # interpolated wave's slope far from the edge's own
DELTA_PERIOD = 1 / 64             # the detector's near samples: +-13 ps at 1200 MHz (+-37 mV at 2.85 V/ns)
HOLD_BEFORE_PUL_S = 20e-12        # the held vsam is read this long before pul rises
BEFORE_SAMPLE_S = 0.1e-9          # vsam's old value is read this long before the sampling edge (the transfer
                                  # switch closes about 90 ps after it)
NEAR_MAX_V = 0.2                  # the near cycles' samples lie within this of vtrip (the pump's linear stretch)
APERTURE_STEP = 1 / 32            # the aperture run's phases: osc's crossing on the sampling edge and this
APERTURE_PHASES = 3               # many periods earlier each, three cycles at each
MEMORY_PHASES = (0, 2, 1, 0, 2, 0)   # the memory cycles after the aperture's (phase indices of the aperture's
                                  # phases): every phase after the others, so that vsam's old value differs
                                  # from the new sample by up to the whole span (six cycles, about 24 s at tt)
MEMORY_RESID_MAX = 3e-3           # V rms: the fit of u_k = (1 - m) v_k + m w_k may leave no more than this
MEMORY_SPAN_MIN = 0.05            # V: the held values must span at least this for the fit to mean anything
SAMPLE_READ_S = 0.15e-9           # the sampling capacitor's sample is read this long after the sampling edge
CHGTOL = "1e-16"                  # truncation control on the small kit nodes (the default 1e-14 C lets
                                  # steps ride over the ring-like edges)
OSC_LEAD_S = 3.5e-9               # the ring-like osc runs from this long before each sampling edge (four
                                  # periods: its falling slope settles in two after the quiet part) ...
OSC_TAIL_S = 0.5e-9               # ... to this long after the pulse's planned end (SAT_TAIL_S after the
SAT_TAIL_S = 0.3e-9               # sampling edge in the saturating cycles)
DET_LEAD = 6                      # the detector stage's settling cycles before each pass, at the pass's phase:
                                  # its first code is the seventh cycle there. The settled sample corrects for
                                  # the sampler's memory m, but the charge settles more slowly after a phase
                                  # jump: with two such cycles (bench model at commit 98ad2dd, tt, codes 0..15)
                                  # kpd / tau_pul of codes 0, 1, 2, 3 (cycles 3..6 at the phase) was 1.65, 1.16,
                                  # 1.04, 1.00 times its mean from code 4 on (which spreads +-1.3 %), and a run
                                  # of codes 3, 4, 5, 11, 12, 13 gave 1.72, 1.17 and 1.05 times it at its first
                                  # three (kpd at code 3 1.71 times the full run's)
SAT_CODES = (0, 7, 15)           # trim codes whose saturating charges are measured (the others: interpolated
                                  # on the measured pulse width, monotone cubic)
DET_TMAX_S = 20e-12               # the edge and detector runs' largest time step (42 a period at 1200 MHz: the
                                  # charge's slope is then within 2 % of one at 8 ps; truncation control alone
                                  # let the edge's slope run 10 % steep)
EDGE_LOADS_F = (5e-15, 15e-15, 35e-15, 70e-15, 120e-15)   # the ring-like edge's trial loads (edge run); the
                                  # lightest keeps three trials that swing through vtrip where the heavy ones do
                                  # not (bench offset at ss_hot: 2 samples of 10 under mismatch, whose ring falls
                                  # at 3.5..3.9 V/ns, between the 15 and 35 fF trials)
EDGE_DUTY0 = 0.45                 # input duty of the edge run's source (share of the period high)
PFD_FAR_S = (3.0e-9, 4.0e-9)      # first pfd transient: errors well outside the zone at every corner
PFD_ABOVE = tuple(0.05 * k for k in range(3, 10))   # second pfd transient: errors this share of ref_clk's
                                  # delay over the zero-width error, each side: 20 ps apart at tt (ref_clk's
                                  # delay 0.40 ns), where the zone (about 0.2 ns) lies about 0.1 ns above it
                                  # and the pulse's peak grows from a runt to full swing within about 20 ps.
                                  # The pulses cross vdd/2 between the shares 0.25 and 0.35 at tt, ss_hot and
                                  # ff_cold (bench model's pfd runs, design runs at commit 7c0b405, both sides),
                                  # two shares inside either end of these; the shares 0.05, 0.10 and 0.50 of the
                                  # runs before gave no pulse, no pulse and full swing at every corner there
PFD_TMAX_S = 400e-12              # the pfd runs' largest step (truncation control takes short ones on edges)
VMID_BAND = 0.01                  # bias settle: within 1 % of the final values
PRESET_STEP_V = 0.3
TIE, INV, NAND2, CLKBUF4, CLKBUF16, CLKINV2, BUF2, DFF = (
    "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__clkbuf_4",
    "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")
KIT_CELLS = [TIE, INV, NAND2, CLKBUF4, CLKBUF16, CLKINV2, BUF2, DFF]


# ---------------------------------------------------------------- the parameter file (model/PARAMS.md)

SCALARS = ["corner", "source", "vdd_v", "temp_c", "f_ref_hz", "bias_settle_s", "vmid_v", "preset_tau_s", "r_ohm",
           "c1_f", "c2_f", "leak_a", "kpd_cal_f_hz", "sr_lock_v_per_s", "pul_start_s", "icp_up_a", "icp_dn_a",
           "pfd_dz_up_s", "pfd_dz_dn_s", "pfd_slope", "div_delay_s", "ref_to_smp_s", "ref_to_clk_s", "sam_memory",
           "r_gear_ohm", "gear_step_v", "icp_gear_up_a", "icp_gear_dn_a", "icp_fine_up_a", "icp_fine_dn_a",
           "pfd_wmin_s", "aperture_s", "win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples"]
ARRAYS = {"vctrl_grid_v": None, **{f"fvco_hz_b{b:02d}": "grid" for b in range(16)}, "wave_v": None,
          "tau_pul_s": 16, "kpd_c_per_s": 16, "q0_c": 16, "qsat_pos_c": 16, "qsat_neg_c": 16}
STRINGS = {"corner", "source"}
ORDER = ["corner", "source", "vdd_v", "temp_c", "f_ref_hz", "bias_settle_s", "vmid_v", "preset_tau_s", "r_ohm",
         "c1_f", "c2_f", "leak_a", "vctrl_grid_v", *(f"fvco_hz_b{b:02d}" for b in range(16)), "kpd_cal_f_hz",
         "sr_lock_v_per_s", "wave_v", "tau_pul_s", "pul_start_s", "kpd_c_per_s", "q0_c", "qsat_pos_c",
         "qsat_neg_c", "sam_memory", "icp_up_a", "icp_dn_a", "pfd_dz_up_s", "pfd_dz_dn_s", "pfd_slope", "div_delay_s",
         "ref_to_smp_s", "ref_to_clk_s", "r_gear_ohm", "gear_step_v", "icp_gear_up_a", "icp_gear_dn_a", "icp_fine_up_a",
         "icp_fine_dn_a", "pfd_wmin_s", "aperture_s", "win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples"]
assert sorted(ORDER) == sorted(SCALARS + list(ARRAYS))
# Keys that a parameter file of one bench's own run may leave not measured (None here, '-' in the file; model/PARAMS.md):
# each group is measured whole or not at all. A file with any of them not measured is partial: only the bench
# that wrote it reads it (complete=False), and the model refuses to use what it does not hold.
NOT_MEASURED = "-"
SAMPLER_KEYS = ("pul_start_s", "ref_to_smp_s", "sam_memory", "aperture_s")   # the sampler's stages
WINDOW_KEYS = ("win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples")   # the window and handover runs
CODE_KEYS = ("tau_pul_s", "kpd_c_per_s", "q0_c", "qsat_pos_c", "qsat_neg_c")  # a trim code's detector entries


def _num(x, key):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise BenchError(f"parameter {key}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise BenchError(f"parameter {key}: {v} is not finite")
    return v


def _token(s, key):
    if not isinstance(s, str) or not re.fullmatch(r"[A-Za-z0-9_.+-]+", s):
        raise BenchError(f"parameter {key}: {s!r} is not one token")
    return s


def _measured_groups(out):
    """A partial file's groups (see NOT_MEASURED): each one measured whole or not at all, and a trim code's
    entries measured only with the sampler's keys. Returns (sampler measured, window measured, codes measured)."""
    samp = [out[k] is not None for k in SAMPLER_KEYS]
    win = [out[k] is not None for k in WINDOW_KEYS]
    if len(set(samp)) != 1:
        raise BenchError(f"parameters {', '.join(SAMPLER_KEYS)}: measured together or not at all")
    if len(set(win)) != 1:
        raise BenchError(f"parameters {', '.join(WINDOW_KEYS)}: measured together or not at all")
    codes = []
    for c in range(16):
        got = {out[k][c] is not None for k in CODE_KEYS}
        if len(got) != 1:
            raise BenchError(f"trim code {c}: {', '.join(CODE_KEYS)} measured together or not at all")
        codes.append(got.pop())
    if any(codes) and not samp[0]:
        raise BenchError("a trim code's detector entries are measured but the sampler's keys are not")
    return samp[0], win[0], codes


def check_params(params, complete=True):
    """The parameter dict in the file's terms: every key of model/PARAMS.md once, no other, numbers finite,
    arrays of the right length (fvco_hz_bNN as long as vctrl_grid_v, which rises). With complete=False the
    groups SAMPLER_KEYS, WINDOW_KEYS and a trim code's CODE_KEYS entries may be None (not measured), each group
    whole. Returns a clean copy."""
    if not isinstance(params, dict):
        raise BenchError("parameters: not a dict")
    missing = [k for k in ORDER if k not in params]
    unknown = [k for k in params if k not in ORDER]
    if missing or unknown:
        raise BenchError(f"parameters: missing {missing}, unknown {unknown}")
    out = {}
    for k in ORDER:
        v = params[k]
        if k in STRINGS:
            out[k] = _token(v, k)
        elif k in ARRAYS:
            if isinstance(v, (str, bytes)) or not hasattr(v, "__len__"):
                raise BenchError(f"parameter {k}: an array is due, got {v!r}")
            out[k] = [None if (x is None and k in CODE_KEYS and not complete) else _num(x, k) for x in v]
        elif v is None and not complete and (k in SAMPLER_KEYS or k in WINDOW_KEYS):
            out[k] = None
        else:
            out[k] = _num(v, k)
    grid = out["vctrl_grid_v"]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise BenchError(f"parameter vctrl_grid_v: not a rising grid of at least 2 points: {grid}")
    for k, n in ARRAYS.items():
        want = len(grid) if n == "grid" else n
        if want is not None and len(out[k]) != want:
            raise BenchError(f"parameter {k}: {len(out[k])} values, {want} due")
    if len(out["wave_v"]) < 4:
        raise BenchError("parameter wave_v: fewer than 4 points")
    samp, win, _ = _measured_groups(out)
    if out["source"] not in ("schematic", "extracted"):
        raise BenchError(f"parameter source: {out['source']!r} is neither schematic nor extracted")
    if samp and not 0 <= out["sam_memory"] < 1:
        raise BenchError(f"parameter sam_memory: {out['sam_memory']} is not a share of vsam's old value (0 <= m < 1)")
    if not 0 < out["r_gear_ohm"] < out["r_ohm"]:
        raise BenchError(f"parameter r_gear_ohm: {out['r_gear_ohm']} is not a series R below r_ohm ({out['r_ohm']})")
    for tag in ("", "_gear", "_fine"):
        if not (out[f"icp{tag}_up_a"] > 0 > out[f"icp{tag}_dn_a"]):
            raise BenchError(f"parameters icp{tag}_up_a / icp{tag}_dn_a: up must source and dn sink")
    if not 0 < out["pfd_wmin_s"] < T_REF / 2:
        raise BenchError(f"parameter pfd_wmin_s: {out['pfd_wmin_s']} is no pulse width")
    if samp and not abs(out["aperture_s"]) < 0.25 / out["kpd_cal_f_hz"]:
        raise BenchError(f"parameter aperture_s: {out['aperture_s']} lies more than a quarter period off")
    if win and not out["win_hi_v"] > out["win_lo_v"]:
        raise BenchError("parameters win_hi_v / win_lo_v: the window is empty")
    if win and not 0 < out["win_strobe_s"] < T_REF:
        raise BenchError(f"parameter win_strobe_s: {out['win_strobe_s']} lies outside the reference period")
    if win and not (out["win_blind_samples"] >= 0 and out["win_blind_samples"] == int(out["win_blind_samples"])):
        raise BenchError(f"parameter win_blind_samples: {out['win_blind_samples']} is not a count of samples")
    return out


def format_params(params, comments=(), complete=True):
    """The file's text: comment lines, then one item a line in ORDER, numbers as C's %.9g, a value not measured
    (complete=False) as NOT_MEASURED."""
    p = check_params(params, complete=complete)
    lines = [f"# {c}" for c in comments]

    def num(x):
        return NOT_MEASURED if x is None else f"{x:.9g}"
    for k in ORDER:
        v = p[k]
        if k in STRINGS:
            lines.append(f"{k} {v}")
        elif k in ARRAYS:
            lines.append(f"{k} {len(v)} " + " ".join(num(x) for x in v))
        else:
            lines.append(f"{k} {num(v)}")
    return "\n".join(lines) + "\n"


def write_params(params, path, comments=(), complete=True):
    """Write drill_params.txt (model/PARAMS.md) at path; raises BenchError on a parameter set that breaks it.
    complete=False: a partial file of the bench's own run (see NOT_MEASURED)."""
    text = format_params(params, comments, complete=complete)
    Path(path).write_text(text)
    return Path(path)


def read_params(path, complete=True):
    """Read a parameter file as model/PARAMS.md states it: every reader fails on a missing, unknown or repeated
    key, a count that disagrees with its values, or a token that is not a number where one is due (with
    complete=False, NOT_MEASURED where check_params allows None)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        tok = s.split()
        key = tok[0]
        if key in out:
            raise BenchError(f"{path}:{n}: key {key} repeats")
        if key not in ORDER:
            raise BenchError(f"{path}:{n}: unknown key {key}")
        if key in STRINGS:
            if len(tok) != 2:
                raise BenchError(f"{path}:{n}: {key} takes one token")
            out[key] = tok[1]
        elif key in ARRAYS:
            if len(tok) < 2:
                raise BenchError(f"{path}:{n}: {key} has no count")
            try:
                count = int(tok[1])
            except ValueError:
                raise BenchError(f"{path}:{n}: {key}'s count {tok[1]!r} is not an integer") from None
            if count != len(tok) - 2:
                raise BenchError(f"{path}:{n}: {key} says {count} values, {len(tok) - 2} follow")
            out[key] = [None if x == NOT_MEASURED else _num(x, key) for x in tok[2:]]
        else:
            if len(tok) != 2:
                raise BenchError(f"{path}:{n}: {key} takes one number")
            out[key] = None if tok[1] == NOT_MEASURED else _num(tok[1], key)
    return check_params(out, complete=complete)


# ---------------------------------------------------------------- waveform helpers (numpy, checked)

def _arr(x, what, n=2):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < n:
        raise BenchError(f"{what}: a 1-D array of at least {n} values is due, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{what}: non-finite values")
    return a


def _wave(t, v, what):
    t = _arr(t, f"{what} time")
    v = _arr(v, f"{what} values")
    if t.size != v.size:
        raise BenchError(f"{what}: {t.size} times, {v.size} values")
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{what}: time does not rise")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level rising ('rise') or falling ('fall'), linear between samples."""
    t, v = _wave(t, v, "crossings")
    if edge == "rise":
        i = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        i = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise BenchError(f"edge {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


SLOPE_HALF_S = 15e-12              # slopes are taken over +-15 ps about the crossing


def slope_at(t, v, tc, h=SLOPE_HALF_S):
    """dv/dt at time tc: (v(tc + h) - v(tc - h)) / 2h, the waveform linear between its samples (so that the
    estimate does not depend on where the simulator put its time points)."""
    t, v = _wave(t, v, "slope")
    if not t[0] <= tc - h < tc + h <= t[-1]:
        raise BenchError(f"slope: {tc:.4e} s +- {h:.1e} s lies outside the waveform")
    return float((np.interp(tc + h, t, v) - np.interp(tc - h, t, v)) / (2 * h))


def nearest(times, t0):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise BenchError(f"no event near {t0:.4e} s")
    return float(times[np.argmin(np.abs(times - t0))])


def pwl_expr(points, var="time"):
    """A B-source expression, piecewise linear through (t, v) points and constant beyond them, written as a sum
    of ramps (no nesting, no breakpoints)."""
    pts = [(float(a), float(b)) for a, b in points]
    if len(pts) < 1 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("pwl_expr: times must rise")
    if len(pts) == 1:
        return f"{pts[0][1]:.6g}"
    terms = [f"{pts[0][1]:.6g}"]
    slope = 0.0
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        s = (v1 - v0) / (t1 - t0)
        d = s - slope
        if d != 0.0:
            terms.append(f"{d:+.9g}*max({var}-{t0:.9g},0)")
        slope = s
    if slope != 0.0:
        terms.append(f"{-slope:+.9g}*max({var}-{pts[-1][0]:.9g},0)")
    return "(" + "".join(terms) + ")"


# ---------------------------------------------------------------- running decks

LEAF_BLOCKS = ("drill_refbuf", "drill_bias", "drill_pulser", "drill_sampler", "drill_pump", "drill_lpf", "drill_vco",
               "drill_tspc23", "drill_pfd", "drill_fllcp", "drill_clkbuf", "drill_lockdet")


class Run:
    """The corner's files and the gains folder; writes and runs decks one at a time."""

    def __init__(self, c, note=None, blocks=LEAF_BLOCKS):
        self.c = c
        self.vdd = float(c["vdd"])
        self.dir = Path(c["dir"]) / "gains"
        self.dir.mkdir(parents=True, exist_ok=True)
        self.note = note or (lambda s: print(f"note: {s}", flush=True))
        netlist = Path(c["netlist"]).read_text()
        have = benchlib.defined_subckts(netlist)
        missing = [b for b in blocks if b not in have]
        if missing:
            raise BenchError(f"$SIGNOFF_NETLIST lacks the leaf blocks {missing}: the bench must list them as cells")
        self.sample_node = sampler_has_node(netlist) if "drill_sampler" in have else False
        self.kit = self.dir / "gains_cells.spice"
        self.kit.write_text("* kit cells of the gains decks themselves\n" + benchlib.kit_cells(KIT_CELLS, netlist))
        self.div = benchlib.ROOT / "blocks" / "drill_div.spice"
        if not self.div.is_file():
            raise BenchError(f"no {self.div}: drill_div is a level above the leaf blocks and must exist")
        self.times = {}

    def head(self, title):
        return "\n".join([f"* {title} (gains, corner {self.c['name']})", f".include {Path(self.c['header']).resolve()}",
                          f".include {Path(self.c['netlist']).resolve()}", f".include {self.kit.resolve()}",
                          f".include {self.div.resolve()}", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
                          f"Xtie vss vss vdd vdd hi lo {TIE}"]) + "\n"

    def run(self, name, text):
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        t0 = time.time()
        log = benchlib.run_ngspice(deck, self.dir / f"{name}.log")
        self.times[name] = time.time() - t0
        if f"gains_{name}_done = 1" not in log:
            raise BenchError(f"ngspice did not reach the end of {deck}")
        return log

    def wave(self, name, names):
        import drill_meas
        try:
            return drill_meas.read_wrdata(self.dir / name, names, layout="single")
        except ValueError as e:
            raise BenchError(str(e)) from None


def control(lines, name, extra_opts=""):
    """A .control block of one thread that ends by echoing the deck's done flag."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set numdgt=15",
                      f"option klu {extra_opts}".strip(), *lines, f"echo gains_{name}_done = 1", ".endc", ".end"]) + "\n"


def bits(value, n=4):
    return [(value >> k) & 1 for k in range(n)]


# ---------------------------------------------------------------- oscillator: readings of a ramp (pure)

def readings(t, osc, vctrl, level, min_steps=MIN_STEPS):
    """One reading for each period of osc between two falling crossings of `level`: (t_mid, f, v_mid, steps),
    v_mid the vctrl waveform at the period's middle and steps the time points inside the period. A period of
    fewer than min_steps points raises (the run was too coarse for a frequency)."""
    t, osc = _wave(t, osc, "osc")
    _, vctrl = _wave(t, vctrl, "vctrl")
    tc = crossings(t, osc, level, "fall")
    if tc.size < 3:
        raise BenchError(f"osc crosses {level:.3f} V falling only {tc.size} times: the ring does not run")
    mid = 0.5 * (tc[1:] + tc[:-1])
    per = np.diff(tc)
    steps = np.searchsorted(t, tc[1:]) - np.searchsorted(t, tc[:-1])
    return mid, 1.0 / per, np.interp(mid, t, vctrl), steps


def pchip(x, y, xq):
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson) of the points (x, y), x strictly rising;
    xq inside [x0, xn]. Between points it never overshoots, so a rising curve stays rising."""
    x = _arr(x, "pchip x")
    y = _arr(y, "pchip y")
    xq = np.atleast_1d(np.asarray(xq, dtype=float))
    if x.size != y.size or np.any(np.diff(x) <= 0):
        raise BenchError("pchip: x must rise strictly, with one y each")
    if np.any(xq < x[0] - 1e-12) or np.any(xq > x[-1] + 1e-12):
        raise BenchError("pchip: a query outside the points")
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    m[0], m[-1] = d[0], d[-1]
    if x.size > 2:
        for end, dd, dn in ((0, d[0], d[1]), (-1, d[-1], d[-2])):
            hh0, hh1 = (h[0], h[1]) if end == 0 else (h[-1], h[-2])
            e = ((2 * hh0 + hh1) * dd - hh0 * dn) / (hh0 + hh1)
            if e * dd <= 0:
                e = 0.0
            elif dd * dn <= 0 and abs(e) > abs(3 * dd):
                e = 3 * dd
            m[end] = e
    k = np.clip(np.searchsorted(x, xq) - 1, 0, x.size - 2)
    s = (xq - x[k]) / h[k]
    h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
    return h00 * y[k] + h10 * h[k] * m[k] + h01 * y[k + 1] + h11 * h[k] * m[k + 1]


def _interp_other(v, f, vq):
    o = np.argsort(v)
    return np.interp(vq, v[o], f[o])


def _direction(v, f):
    """One ramp direction's readings sorted by vctrl, readings closer than 0.1 mV averaged."""
    o = np.argsort(v)
    v, f = v[o], f[o]
    vs, fs = [v[0]], [[f[0]]]
    for a, b in zip(v[1:], f[1:]):
        if a - vs[-1] < 1e-4:
            fs[-1].append(b)
        else:
            vs.append(a)
            fs.append([b])
    return np.array(vs), np.array([np.mean(x) for x in fs])


def lagged(t, v, tau):
    """v through a first-order lag of time constant tau (exact for v linear between its samples)."""
    if tau <= 0:
        return v.copy()
    y = np.empty_like(v)
    y[0] = v[0]
    dt = np.diff(t)
    a = np.exp(-dt / tau)
    s = np.diff(v) / dt
    for i in range(1, t.size):
        y[i] = v[i] - s[i - 1] * tau + (y[i - 1] - v[i - 1] + s[i - 1] * tau) * a[i - 1]
    return y


def ramp_mismatch(t_mid, f, up, t, vctrl, lag):
    """rms relative gap between the rising readings and the falling ones (each direction linearly interpolated
    onto the other's lag-corrected vctrl, inside their common range)."""
    v = np.interp(t_mid, t, lagged(t, vctrl, lag))
    vu, fu, vd, fd = v[up], f[up], v[~up], f[~up]
    if vu.size < 2 or vd.size < 2:
        raise BenchError("ramp: fewer than two readings in a direction")
    lo, hi = max(vu.min(), vd.min()), min(vu.max(), vd.max())
    a = (vu >= lo) & (vu <= hi)
    b = (vd >= lo) & (vd <= hi)
    r = np.concatenate([(fu[a] - _interp_other(vd, fd, vu[a])) / fu[a], (fd[b] - _interp_other(vu, fu, vd[b])) / fd[b]])
    if r.size < 4:
        raise BenchError("ramp: the rising and falling readings overlap too little")
    return float(np.sqrt(np.mean(r ** 2)))


def band_curve(t_mid, f, up, t, vctrl, grid, lag_max=LAG_MAX_S, n_lag=41):
    """A band's f on `grid` from the readings of a ramp up and then down.

    The readings lag vctrl (the V-I stage's nodes follow it in 0.5..1 ns). A first-order lag is fitted whose
    time constant makes the two directions agree best (grid search over 0..lag_max, refined by a parabola);
    each direction's readings, on their lag-corrected vctrl, are interpolated onto the grid (monotone cubic),
    and the two are averaged, so that what the fitted lag leaves (a lag that varies with vctrl) cancels to
    first order. Tested (tests/test_gains.py) on a ring whose lag runs from 0.9 ns at its knee to 0.4 ns
    above, ramped over RAMP_NS each way: within 0.8 % at the knee and 0.1 % from 1.0 V up; against a settled
    staircase of band 14 at tt (design run) within 0.35 %. Each direction must
    reach within END_SPAN of the grid's ends (beyond its last reading it is held). Returns (f_grid, lag,
    mismatch), mismatch the rms gap left between the directions."""
    t_mid = _arr(t_mid, "reading times")
    f = _arr(f, "reading frequencies")
    up = np.asarray(up, dtype=bool)
    if not (t_mid.size == f.size == up.size):
        raise BenchError("band_curve: readings of unequal lengths")
    if np.any(f <= 0):
        raise BenchError("band_curve: a frequency that is not positive")
    lags = np.linspace(0.0, lag_max, n_lag)
    cost = np.array([ramp_mismatch(t_mid, f, up, t, vctrl, x) for x in lags])
    k = int(np.argmin(cost))
    lag = lags[k]
    if 0 < k < n_lag - 1:
        c0, c1, c2 = cost[k - 1], cost[k], cost[k + 1]
        den = c0 - 2 * c1 + c2
        if den > 0:
            lag = lags[k] + 0.5 * (c0 - c2) / den * (lags[1] - lags[0])
    mism = ramp_mismatch(t_mid, f, up, t, vctrl, lag)
    v = np.interp(t_mid, t, lagged(t, vctrl, lag))
    grid = np.asarray(grid, dtype=float)
    out = []
    for d, name in ((up, "rising"), (~up, "falling")):
        vs, fs = _direction(v[d], f[d])
        if vs.size < 3 or vs[0] > grid[0] + END_SPAN or vs[-1] < grid[-1] - END_SPAN:
            raise BenchError(f"band_curve: the {name} readings cover {vs[0]:.3f}..{vs[-1]:.3f} V, not the grid "
                             f"{grid[0]}..{grid[-1]} V")
        out.append(pchip(vs, fs, np.clip(grid, vs[0], vs[-1])))
    return 0.5 * (out[0] + out[1]), float(lag), mism


def at_level(x, y, x0):
    """y at x = x0 from a least-squares line through the points within the nearest span of x0 (the two or three
    points either side); raises if x0 is outside the points."""
    x = _arr(x, "at_level x", 2)
    y = _arr(y, "at_level y", 2)
    o = np.argsort(x)
    x, y = x[o], y[o]
    if not x[0] <= x0 <= x[-1]:
        raise BenchError(f"at_level: {x0:.6g} lies outside {x[0]:.6g}..{x[-1]:.6g}")
    j = int(np.searchsorted(x, x0))
    lo, hi = max(0, j - 3), min(x.size, j + 3)
    a, b = np.polyfit(x[lo:hi] - x0, y[lo:hi], 1)
    return float(b)


# ---------------------------------------------------------------- oscillator: decks

GROUPS = [[15, 14], [13, 12], [11, 10], [9, 8], [7, 6], [5, 4], [3, 2], [1, 0]]
NSEL_BITS = bits(NSEL)
def osc_loads():
    """What loads drill_vco's osc, vsam and vtrip in the loop: the sampler tracking (smp held low by a kit
    inverter) with the pump's input pair (pul low, en high, its tails biased by drill_bias); the pump's output on
    vctrl; drill_core's wires between the blocks. drill_lockdet is left out of these ring runs: it hangs on vsam,
    which the sampler's open transfer switch keeps off osc while it tracks, and on vtrip with two gates (about
    1.2 fF against the replica's 2 pF), and it slowed the runs of every band. The detector, aperture and window
    runs, which sample, keep it."""
    return (f"Xismp hi vss vss vdd vdd smp {INV}\n"
            "Xsam osc smp vsam vdd vss drill_sampler\n"
            "Xbias hi nbias pbias vmid vdd vss drill_bias\n"
            "Xpump vsam vtrip lo hi nbias vctrl vdd vss drill_pump\n"
            "Cw_smp smp vss 5f\nCw_vsam vsam vss 3f\nCw_vtrip vtrip vss 3f\nCw_nbias nbias vss 3f\n"
            "Cw_pbias pbias vss 1f\nCw_vctrl vctrl vss 1f\nCw_osc osc vss 2f\nCw_ck ck vss 2f\n")


def ramp_loads():
    """What loads drill_vco in the oscillator run's ramps: osc_loads without drill_pump and drill_bias. The pump's
    input hangs on vsam, which the sampler's open transfer switch keeps off osc while it tracks, and on vtrip with
    one gate (against the replica's 2 pF), its idle output on vctrl, which the run drives through 1 kohm; drill_bias
    biases only the pump. Without them the run of bands 15 and 14 took 61 s of CPU against 84 s with them at tt (side
    by side, the same time points and Newton iterations) and 37 s against 61 s at ss_hot (one after the other), the
    two bands' curves within 59 and 35 ppm and the falling slope at 1200 MHz within 0.13 % (design runs at commit
    7c0b405, bench model's decks); the check run keeps them."""
    return (f"Xismp hi vss vss vdd vdd smp {INV}\n"
            "Xsam osc smp vsam vdd vss drill_sampler\n"
            "Cw_smp smp vss 5f\nCw_vsam vsam vss 3f\nCw_vtrip vtrip vss 3f\nCw_vctrl vctrl vss 1f\nCw_osc osc vss 2f\n"
            "Cw_ck ck vss 2f\n")


def ck_loads():
    """What ck drives in the loop: drill_div (N = 30) with two logic inputs on div_out (the PFD's flip-flop
    clock and the logic) and drill_clkbuf (clk_en high) with the tile clock's load."""
    nsel = " ".join("hi" if b else "lo" for b in NSEL_BITS)
    return (f"Xdiv ck {nsel} div_out vdd vss drill_div\n"
            f"Xlpfd div_out vss vss vdd vdd lpfd {INV}\nXllog div_out vss vss vdd vdd llog {INV}\nCw_divout div_out vss 1f\n"
            "Xcb ck hi clk_out vdd vss drill_clkbuf\n"
            f"Xtile clk_out vss vss vdd vdd tile {CLKBUF16}\nCtile clk_out vss 200f\n")


def pilot_deck(run):
    """drill_vco with the sampler tracking on osc (its ck loads left out: a plan only), four short runs."""
    lines = [run.head("oscillator pilot: bands 15 and 0 at the ends of the ramp"),
             "Vc vcs 0 dc 1.55", "Rc vcs vctrl 1k"]
    for b in range(4):
        lines += [f"Vb{b} bs{b} 0 dc 0", f"Xib{b} bs{b} vss vss vdd vdd band{b} {INV}", f"Cw_band{b} band{b} vss 1f"]
    lines += ["Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco",
              f"Xismp hi vss vss vdd vdd smp {INV}", "Xsam osc smp vsam vdd vss drill_sampler",
              "Cw_vsam vsam vss 5f", "Cw_osc osc vss 2f", "Cw_ck ck vss 8f", ".ic v(osc)=0"]
    ctl = []
    for tag, band, vc, step, stop in (("b15_hi", 15, V_HI, 8e-12, 5e-9), ("b15_lo", 15, V_LO, 10e-12, 7e-9),
                                      ("b00_hi", 0, V_HI, 20e-12, 14e-9), ("b00_lo", 0, V_LO, 25e-12, 22e-9)):
        ctl += [f"alter vc dc={vc}"] + [f"alter vb{b} dc={0 if bit else run.vdd}" for b, bit in enumerate(bits(band))]
        ctl += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "let hv = v(vdd)[0]/2",
                "meas tran ta when v(osc)=$&hv fall=2", "meas tran tb when v(osc)=$&hv fall=4",
                "let per = (tb - ta)/2", f"echo gains_pilot_{tag} = $&per"]
    return "\n".join(lines) + "\n" + control(ctl, "pilot")


def plan_oscillator(periods):
    """The oscillator run's plan from the pilot's four periods (s): {'groups': [{'bands', 'step', 'stop',
    'segments': [(band, t_switch, t_up, t_top, t_end)], 'vctrl': [(t, v)], 'bits': [[(t, v)] x 4]}]}.
    A band's period is taken linear in the code between bands 15 and 0 (the bank's law: 1/f linear in the
    switched capacitance) and linear in vctrl between the ramp's ends; the step is the group's least period
    over PLAN_STEPS."""
    for k in ("b15_hi", "b15_lo", "b00_hi", "b00_lo"):
        p = periods.get(k)
        if p is None or not math.isfinite(p) or not 5e-11 < p < 1e-7:
            raise BenchError(f"oscillator pilot: period {k} = {p!r}")

    def per(band, v):
        x = (15 - band) / 15
        hi = periods["b15_hi"] + x * (periods["b00_hi"] - periods["b15_hi"])
        lo = periods["b15_lo"] + x * (periods["b00_lo"] - periods["b15_lo"])
        return lo + (hi - lo) * (v - V_LO) / (V_HI - V_LO)

    groups = []
    for bands in GROUPS:
        fastest = min(per(b, V_HI) for b in bands)
        step = fastest / PLAN_STEPS
        t = START_NS * 1e-9
        vc = [(0.0, V_LO)]
        segs = []
        switch = [0.0]
        for n, band in enumerate(bands):
            t_sw = switch[-1]
            t_up = max(t, t_sw) + max(DWELL_NS * 1e-9, DWELL_PERIODS * per(band, V_LO))
            ramp = max(RAMP_NS * 1e-9, RAMP_READS * 0.5 * (per(band, V_LO) + per(band, V_HI)))
            t_hi = t_up + ramp
            t_top = t_hi + max(TOP_NS * 1e-9, TOP_PERIODS * per(band, V_HI))   # the rising readings end here
            t_end = t_top + ramp + max(TAIL_NS * 1e-9, TAIL_PERIODS * per(band, V_LO))
            vc += [(t_up, V_LO), (t_hi, V_HI), (t_top, V_HI), (t_top + ramp, V_LO)]
            segs.append((band, t_sw, t_up, t_top, t_end))
            switch.append(t_end)
            t = t_end
        edge = 50e-12
        bit_pts = []
        for b in range(4):
            pts = [(0.0, 0.0 if bits(bands[0])[b] else 1.0)]
            for (band0, *_), (band1, t_sw, *_r) in zip(segs, segs[1:]):
                v0, v1 = (0.0 if bits(band0)[b] else 1.0), (0.0 if bits(band1)[b] else 1.0)
                if v0 != v1:
                    pts += [(t_sw, v0), (t_sw + edge, v1)]
            bit_pts.append(pts)
        groups.append({"bands": bands, "step": step, "stop": segs[-1][4], "segments": segs, "vctrl": vc,
                       "bits": bit_pts})
    return {"groups": groups}


def oscillator_deck(run, plan):
    sel = []
    for g in range(len(plan["groups"])):
        lo, hi = g + 0.5, g + 1.5
        sel.append(f"(v(gsel)>{lo})*(v(gsel)<{hi})")
    vc = " + ".join(f"{s}*{pwl_expr(g['vctrl'])}" for s, g in zip(sel, plan["groups"]))
    lines = [run.head("oscillator: 16 bands, vctrl ramped 0.3 -> 1.55 -> 0.3 V, loaded as in the loop"),
             "Vgsel gsel 0 dc 1",
             "* control voltage: the group's ramp schedule through 1 kohm",
             f"Bvc vcs 0 V = {vc}", "Rvc vcs vctrl 1k",
             "* band code from kit inverters (the source is the inverse of the bit)"]
    for b in range(4):
        e = " + ".join(f"{s}*{run.vdd}*{pwl_expr(g['bits'][b])}" for s, g in zip(sel, plan["groups"]))
        lines += [f"Bb{b} bs{b} 0 V = {e}", f"Xib{b} bs{b} vss vss vdd vdd band{b} {INV}", f"Cw_band{b} band{b} vss 1f"]
    lines += ["Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco", ramp_loads(),
              f"* ck: the input capacitance of drill_div's first cell and of drill_clkbuf (the whole blocks are run"
              f" at channel {CHANNEL} in the check run)", f"Cck ck vss {CK_LOAD_F * 1e15:.3g}f",
              "* a start from a kick: osc at 0 V in the operating point", ".ic v(osc)=0"]
    ctl = []
    save = " ".join(OSC_SAVE)
    for g, grp in enumerate(plan["groups"]):
        ctl += [f"alter vgsel dc={g + 1}", f"tran {grp['step'] / 10:.4g} {grp['stop']:.6g} 0 {grp['step']:.4g}",
                f"wrdata osc_g{g + 1}.txt {save}", f"echo gains_osc_g{g + 1} = 1"]
    return "\n".join(lines) + "\n" + control(ctl, "osc")


OSC_SAVE = ["v(osc)", "v(vtrip)", "v(vctrl)"]
CHECK_SAVE = ["v(osc)", "v(ck)", "v(div_out)", "v(xdiv.co0)", "v(xdiv.co1)", "v(xdiv.co2)"]


def check_deck(run, band, vc, period):
    """drill_vco at channel 30's band and control voltage with every load of the loop (drill_div and
    drill_clkbuf with the tile load on ck): the frequency, and the divider's delay on its first rising edges."""
    lines = [run.head(f"oscillator check: band {band}, vctrl {vc:.4f} V, every load of the loop"),
             f"Vc vcs 0 dc {vc:.6f}", "Rvc vcs vctrl 1k"]
    for b, bit in enumerate(bits(band)):
        lines += [f"Xib{b} {'lo' if bit else 'hi'} vss vss vdd vdd band{b} {INV}", f"Cw_band{b} band{b} vss 1f"]
    lines += ["Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco", osc_loads(), ck_loads(), ".ic v(osc)=0"]
    step = period / PLAN_STEPS
    stop = CHECK_NS * 1e-9
    # the run pauses after CHECK_MIN_NS (the settling and enough periods for the frequency), then goes on until div_out next
    # rises (through a fall first if it is high then), or to CHECK_NS
    lo, hi = 0.2 * run.vdd, 0.8 * run.vdd
    ctl = [f"stop when time > {CHECK_MIN_NS * 1e-9:.4g}", f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}",
           "let nd = length(time)", "let vd = v(div_out)[nd-1]", "delete all",
           f"if vd > {0.5 * run.vdd:.4g}", f"stop when v(div_out) < {lo:.4g}", "resume", "delete all", "end",
           f"stop when v(div_out) > {hi:.4g}", "resume", "delete all", f"wrdata check.txt {' '.join(CHECK_SAVE)}"]
    return "\n".join(lines) + "\n" + control(ctl, "check")


def band_readings(w, seg, vdd, lo_period):
    """Readings of one band's segment of a group run: (t_mid, f, up) with the start (and the settling after
    the band switch) left out; the number of steps in every period kept is checked."""
    band, t_sw, t_up, t_top, t_end = seg
    t = w["time"]
    t_mid, f, v, steps = readings(t, w["v(osc)"], w["v(vctrl)"], vdd / 2)
    start = t_up - KEEP_PERIODS * lo_period
    keep = (t_mid - 0.5 / f > start) & (t_mid + 0.5 / f < t_end)
    if np.any(steps[keep] < MIN_STEPS):
        bad = int(np.min(steps[keep]))
        raise BenchError(f"band {band}: a period of osc holds only {bad} time steps (at least {MIN_STEPS} due)")
    up = t_mid < t_top
    return t_mid[keep], f[keep], up[keep], (t_mid[keep] < t_up)


def edge_figures(w, seg, f_target, n_shape=256):
    """The ring's waveform at f_target in one band's segment: for each period between falling crossings of
    osc through vtrip, its frequency and the falling slope at its start, the rising slope, the share above
    vtrip, the extremes of osc - vtrip and vtrip; each taken at f_target (a line through the periods nearest
    it, both ramp directions), and the shape osc - vtrip against phase (n_shape points from the falling
    crossing), interpolated to f_target in each direction and averaged."""
    band, t_sw, t_up, t_top, t_end = seg
    t = w["time"]
    osc, vt = w["v(osc)"], w["v(vtrip)"]
    d = osc - vt
    falls = crossings(t, d, 0.0, "fall")
    rises = crossings(t, d, 0.0, "rise")
    falls = falls[(falls > t_up) & (falls < t_end)]
    rows = []
    for a, b in zip(falls, falls[1:]):
        r = rises[(rises > a) & (rises < b)]
        if r.size != 1:
            raise BenchError(f"band {band}: {r.size} rising crossings of vtrip in one period of osc")
        sel = (t >= a) & (t <= b)
        ph = np.linspace(0, 1, n_shape, endpoint=False)
        shape = np.interp(a + ph * (b - a), t, d)
        rows.append({"f": 1 / (b - a), "up": 0.5 * (a + b) < t_top, "sr_fall": slope_at(t, d, a),
                     "sr_rise": slope_at(t, d, r[0]), "high": (b - r[0]) / (b - a), "max": float(d[sel].max()),
                     "min": float(d[sel].min()), "vtrip": float(np.interp(a, t, vt)), "shape": shape})
    out = {}
    for key in ("sr_fall", "sr_rise", "high", "max", "min", "vtrip"):
        out[key] = at_level([r["f"] for r in rows], [r[key] for r in rows], f_target)
    shapes = []
    for up in (True, False):
        rr = sorted((r for r in rows if r["up"] == up), key=lambda r: r["f"])
        fs = np.array([r["f"] for r in rr])
        j = int(np.searchsorted(fs, f_target))
        if j == 0 or j == fs.size:
            raise BenchError(f"band {band}: no period either side of {f_target / 1e6:.0f} MHz on the {'rising' if up else 'falling'} ramp")
        x = (f_target - fs[j - 1]) / (fs[j] - fs[j - 1])
        shapes.append((1 - x) * rr[j - 1]["shape"] + x * rr[j]["shape"])
    out["shape"] = 0.5 * (shapes[0] + shapes[1])
    return out


def divider_delays(w, vdd, t_from):
    """(t_ck, delay) of each rising div_out edge after t_from: the ck rising edge that makes it is found by
    tracing back through drill_div's cells, each output's rising edge to the last rising edge of its clock
    before it (ck -> co0 -> co1 -> co2 -> div_out)."""
    t = w["time"]
    h = vdd / 2
    chain = [crossings(t, w[n], h, "rise") for n in ("v(ck)", "v(xdiv.co0)", "v(xdiv.co1)", "v(xdiv.co2)", "v(div_out)")]
    out = []
    for td in chain[-1]:
        if td < t_from:
            continue
        tt = td
        for clk in reversed(chain[:-1]):
            before = clk[clk < tt]
            if before.size == 0:
                raise BenchError(f"div_out edge at {td:.4e} s: no clock edge before it in drill_div's chain")
            tt = float(before[-1])
        out.append((tt, td - tt))
    return out


def choose_band(curves, grid, vmid, f_target):
    """The band whose frequency at vmid is nearest f_target among those that reach f_target inside the grid
    (the band search's rule), and the vctrl at which it reaches it (linear between grid points)."""
    best = None
    for b, f in enumerate(curves):
        fm = float(np.interp(vmid, grid, f))
        cross = [k for k in range(len(grid) - 1) if min(f[k], f[k + 1]) <= f_target <= max(f[k], f[k + 1]) and f[k + 1] > f[k]]
        if not cross:
            continue
        k = min(cross, key=lambda i: abs(grid[i] - vmid))
        v = grid[k] + (f_target - f[k]) / (f[k + 1] - f[k]) * (grid[k + 1] - grid[k])
        cand = (abs(fm - f_target), b, v)
        if best is None or cand[0] < best[0]:
            best = cand
    if best is None:
        raise BenchError(f"no band reaches {f_target / 1e6:.0f} MHz on a rising stretch of the grid")
    return best[1], best[2]


def oscillator(run, vmid):
    """Stages 1 and 3: the band curves on VCTRL_GRID, the ring's figures at F_CAL, the check run with every
    load of the loop at channel 30, and the divider's delay."""
    log = run.run("pilot", pilot_deck(run))
    periods = {k: benchlib.measured(log, f"gains_pilot_{k}") for k in ("b15_hi", "b15_lo", "b00_hi", "b00_lo")}
    plan = plan_oscillator(periods)
    run.run("osc", oscillator_deck(run, plan))
    curves, lags, mism, waves = {}, [], [], {}
    for g, grp in enumerate(plan["groups"]):
        w = run.wave(f"osc_g{g + 1}.txt", OSC_SAVE)
        waves[g] = w
        for seg in grp["segments"]:
            band = seg[0]
            t_mid, f, up, dwell = band_readings(w, seg, run.vdd, _lo_period(periods, band))
            n_up, n_dn = int(np.sum(up & ~dwell)), int(np.sum(~up))
            if min(n_up, n_dn) < MIN_READS:
                raise BenchError(f"band {band}: {n_up} rising and {n_dn} falling readings, at least {MIN_READS} each due")
            seg_t = (w["time"] >= seg[1]) & (w["time"] <= seg[4])
            fg, lag, m = band_curve(t_mid, f, up, w["time"][seg_t], w["v(vctrl)"][seg_t], VCTRL_GRID)
            if m > RAMP_MISMATCH:
                raise BenchError(f"band {band}: rising and falling readings differ by {100 * m:.2f} % rms after the lag fit"
                                 f" (at most {100 * RAMP_MISMATCH:.2f} %)")
            if np.any(np.diff(fg) < -2e-3 * fg[:-1]):
                raise BenchError(f"band {band}: f(vctrl) falls with vctrl somewhere on the grid")
            curves[band] = fg
            lags.append(lag)
            mism.append(m)
    fl = [curves[b] for b in range(16)]
    band, v30 = choose_band(fl, VCTRL_GRID, vmid, F_CAL)
    g = next(i for i, grp in enumerate(plan["groups"]) if band in grp["bands"])
    seg = next(sg for sg in plan["groups"][g]["segments"] if sg[0] == band)
    edge = edge_figures(waves[g], seg, F_CAL)
    # every load of the loop at channel 30: the curve must hold there, and the divider's delay
    run.run("check", check_deck(run, band, v30, 1 / F_CAL))
    w = run.wave("check.txt", CHECK_SAVE)
    tc = crossings(w["time"], w["v(osc)"], run.vdd / 2, "fall")
    tc = tc[tc > CHECK_SETTLE_NS * 1e-9]
    if tc.size < 6:
        raise BenchError(f"check run: {tc.size} periods of osc after its settling ({CHECK_SETTLE_NS:.0f} ns)")
    f_check = (tc.size - 1) / (tc[-1] - tc[0])
    if abs(f_check / F_CAL - 1) > CK_TOL:
        raise BenchError(f"check run: with every load of the loop, band {band} at {v30:.4f} V runs at {f_check / 1e6:.3f} MHz,"
                         f" {1e6 * (f_check / F_CAL - 1):+.0f} ppm from the curve's {F_CAL / 1e6:.0f} MHz (at most"
                         f" {1e6 * CK_TOL:.0f} ppm)")
    delays = divider_delays(w, run.vdd, START_NS * 1e-9 + 2e-9)
    if not delays:
        raise BenchError("check run: no rising edge of div_out to trace")
    dd = np.array([d for _, d in delays])
    if dd.max() - dd.min() > 0.05 * dd.mean():
        raise BenchError(f"the divider's delays spread over {dd.min() * 1e12:.0f}..{dd.max() * 1e12:.0f} ps")
    run.note(f"oscillator: V-I lag fitted {min(lags) * 1e12:.0f}..{max(lags) * 1e12:.0f} ps, worst rising/falling gap"
             f" after it {100 * max(mism):.2f} % rms; channel {CHANNEL} in band {band} at vctrl {v30:.4f} V, where every load of"
             f" the loop gives {1e6 * (f_check / F_CAL - 1):+.0f} ppm; falling slope {edge['sr_fall'] * 1e-9:.2f} V/ns, rising"
             f" {edge['sr_rise'] * 1e-9:.2f} V/ns, {100 * edge['high']:.1f} % of the period above vtrip ({edge['vtrip']:.4f} V)")
    return {"curves": fl, "band": band, "v30": v30, "edge": edge, "div_delay": float(dd.mean()), "f_check": f_check,
            "lags": lags, "mismatch": mism, "plan": plan}


def _lo_period(periods, band):
    return periods["b15_lo"] + (15 - band) / 15 * (periods["b00_lo"] - periods["b15_lo"])


# ---------------------------------------------------------------- dc: pump currents, leakage, vmid, filter

LPF_FREQS = np.logspace(3, np.log10(3e8), 45)   # the filter's fit: 1 kHz .. 300 MHz


# drill_fllcp's settings: (tag, gear, fine) nets of the dc deck (the tie cell's hi and lo)
FLL_SETTINGS = (("", "lo", "lo"), ("gear", "hi", "lo"), ("fine", "lo", "hi"))


def dc_deck(run):
    lines = [run.head("dc: FLL pump currents at its three settings, leakage into vctrl, vmid, the filter's admittance"
                      " with the gear switch open and closed"),
             "Xbias hi nbias pbias vmid vdd vss drill_bias", "Cw_nbias nbias vss 9f", "Cw_pbias pbias vss 3f",
             "* FLL pump (fll_en high) with up high and with dn high, into 0.9 V, at each setting (gear, fine)"]
    for k, (tag, gear, fine) in enumerate(FLL_SETTINGS):
        lines += [f"Xiu1{tag} lo vss vss vdd vdd up1{tag} {INV}", f"Xid1{tag} hi vss vss vdd vdd dn1{tag} {INV}",
                  f"Xcp1{tag} up1{tag} dn1{tag} hi {gear} {fine} nbias pbias vc1{tag} vdd vss drill_fllcp",
                  f"Vc1{tag} vc1{tag} 0 dc 0.9",
                  f"Xiu2{tag} hi vss vss vdd vdd up2{tag} {INV}", f"Xid2{tag} lo vss vss vdd vdd dn2{tag} {INV}",
                  f"Xcp2{tag} up2{tag} dn2{tag} hi {gear} {fine} nbias pbias vc2{tag} vdd vss drill_fllcp",
                  f"Vc2{tag} vc2{tag} 0 dc 0.9"]
    lines += ["* vctrl at 0.9 V with both pumps idle as in lock: the pump with pul low (ss_en high), the FLL pump",
              "* with fll_en low, up and dn low, and the filter with vc_mid and gear low",
              "Xpl vmid vmid lo hi nbias vcl vdd vss drill_pump",
              "Xcpl lo lo lo lo lo nbias pbias vcl vdd vss drill_fllcp",
              "Xlpl vcl vmid lo lo vdd vss drill_lpf", "Vcl vcl 0 dc 0.9",
              "* vmid with the filter on it (vc_mid high)", "Xlpm vcm vmid hi lo vdd vss drill_lpf",
              "* the filter's admittance at vctrl (vc_mid low), gear open and gear closed",
              "Xlpa vca vmid lo lo vdd vss drill_lpf", "Vca vca 0 dc 0.9 ac 1",
              "Xlpg vcg vmid lo hi vdd vss drill_lpf", "Vcg vcg 0 dc 0.9 ac 1"]
    ctl = ["op", "print i(vc1) i(vc2) i(vcl) v(vmid) v(nbias) v(pbias)"]
    for tag, _, _ in FLL_SETTINGS:
        ctl += [f"let gains_icp_up{tag} = i(vc1{tag})", f"let gains_icp_dn{tag} = i(vc2{tag})",
                f"echo gains_icp_up{tag} = $&gains_icp_up{tag}", f"echo gains_icp_dn{tag} = $&gains_icp_dn{tag}"]
    ctl += ["let gains_leak = i(vcl)", "let gains_vmid = v(vmid)",
            "echo gains_leak = $&gains_leak", "echo gains_vmid = $&gains_vmid",
            f"ac dec 8 {LPF_FREQS[0]:.4g} {LPF_FREQS[-1]:.4g}",
            "let yre = -real(i(vca))", "let yim = -imag(i(vca))", "wrdata lpf_ac.txt yre yim",
            "let gre = -real(i(vcg))", "let gim = -imag(i(vcg))", "wrdata lpf_gear_ac.txt gre gim"]
    return "\n".join(lines) + "\n" + control(ctl, "dc")


def fit_lpf(f, y):
    """R, C1, C2 of Y(jw) = jw C2 + 1 / (R + 1 / (jw C1)) fitted to the complex admittance y at frequencies f
    (Gauss-Newton on the logarithms, from the asymptotes: C1 + C2 at the lowest frequency, 1/R and C2 at the
    highest). Returns (R, C1, C2, rms relative residual)."""
    f = _arr(f, "filter frequencies", 4)
    y = np.asarray(y, dtype=complex)
    if y.shape != f.shape or not np.all(np.isfinite(y)):
        raise BenchError("filter fit: admittances garbled")
    w = 2 * np.pi * f
    ctot = y[0].imag / w[0]
    r0 = 1 / y[-1].real if y[-1].real > 0 else float("nan")
    c2 = y[-1].imag / w[-1]
    c1 = ctot - c2
    if not (ctot > 0 and r0 > 0 and c2 > 0 and c1 > 0):
        raise BenchError(f"filter fit: asymptotes give no RC filter (C1+C2 {ctot:.3g}, R {r0:.3g}, C2 {c2:.3g})")
    x = np.log([r0, c1, c2])

    def model(x):
        r, a, b = np.exp(x)
        return 1j * w * b + 1 / (r + 1 / (1j * w * a))

    def resid(x):
        e = (model(x) - y) / np.abs(y)
        return np.concatenate([e.real, e.imag])

    for _ in range(30):
        r0v = resid(x)
        jac = np.empty((r0v.size, 3))
        for k in range(3):
            dx = np.zeros(3)
            dx[k] = 1e-6
            jac[:, k] = (resid(x + dx) - r0v) / 1e-6
        step = np.linalg.lstsq(jac, -r0v, rcond=None)[0]
        x = x + step
        if np.max(np.abs(step)) < 1e-10:
            break
    rms = float(np.sqrt(np.mean(resid(x) ** 2)))
    r, a, b = np.exp(x)
    return float(r), float(a), float(b), rms


def dc_stage(run):
    log = run.run("dc", dc_deck(run))
    out = {"leak_a": benchlib.measured(log, "gains_leak"), "vmid_v": benchlib.measured(log, "gains_vmid")}
    for tag, _, _ in FLL_SETTINGS:
        key = f"_{tag}" if tag else ""
        up, dn = benchlib.measured(log, f"gains_icp_up{tag}"), benchlib.measured(log, f"gains_icp_dn{tag}")
        if not up > 0 or not dn < 0:
            raise BenchError(f"FLL pump{' (' + tag + ')' if tag else ''}: up gives {up:.3g} A, dn {dn:.3g} A (up must"
                             f" source, dn sink)")
        out[f"icp{key}_up_a"], out[f"icp{key}_dn_a"] = up, dn
    # the settings' order: the gear's current above the normal one, the fine one below it
    if not (out["icp_gear_up_a"] > out["icp_up_a"] > out["icp_fine_up_a"]
            and out["icp_gear_dn_a"] < out["icp_dn_a"] < out["icp_fine_dn_a"]):
        raise BenchError("FLL pump: the gear and fine currents do not lie above and below the normal one")
    if not 0.4 < out["vmid_v"] < 1.4:
        raise BenchError(f"vmid = {out['vmid_v']:.4f} V lies outside the control range")
    w = run.wave("lpf_ac.txt", ["yre", "yim"])
    fr = w["time"]
    y = w["yre"] + 1j * w["yim"]
    r, c1, c2, rms = fit_lpf(fr, y)
    if rms > 0.02:
        raise BenchError(f"filter fit: the R, C1, C2 model leaves {100 * rms:.1f} % rms of drill_lpf's admittance")
    out.update({"r_ohm": r, "c1_f": c1, "c2_f": c2})
    wg = run.wave("lpf_gear_ac.txt", ["gre", "gim"])
    rg, c1g, c2g, rmsg = fit_lpf(wg["time"], wg["gre"] + 1j * wg["gim"])
    if rmsg > 0.02:
        raise BenchError(f"filter fit, gear closed: the R, C1, C2 model leaves {100 * rmsg:.1f} % rms of its admittance")
    if not 0 < rg < r or abs(c1g / c1 - 1) > 0.02 or abs(c2g / c2 - 1) > 0.1:
        raise BenchError(f"filter with the gear closed: R {rg:.4g} ohm, C1 {c1g:.4g} F, C2 {c2g:.4g} F against"
                         f" R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g} open: the switch must lower R alone")
    out["r_gear_ohm"] = rg
    run.note(f"dc: FLL pump {out['icp_up_a'] * 1e6:.2f} / {out['icp_dn_a'] * 1e6:.2f} uA (gear"
             f" {out['icp_gear_up_a'] * 1e6:.2f} / {out['icp_gear_dn_a'] * 1e6:.2f}, fine {out['icp_fine_up_a'] * 1e6:.3f} /"
             f" {out['icp_fine_dn_a'] * 1e6:.3f}), leakage {out['leak_a'] * 1e12:.2f} pA, vmid {out['vmid_v']:.4f} V;"
             f" filter R {r / 1e3:.2f} kohm ({rg / 1e3:.3f} with the gear closed, {rg / r:.3f} of it), C1"
             f" {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF ({100 * rms:.2f} % rms)")
    return out


# ---------------------------------------------------------------- settle: bias start-up and the preset

SETTLE_STOP_S = 6e-6
EN_AT_S = 20e-9
PRESET_AT_S = 100e-9


def settle_deck(run, vmid):
    lines = [run.head("settle: drill_bias from en rising with its loads; drill_lpf preset from vmid +- 0.3 V"),
             f"Ven ens 0 PWL(0 {{vdd}} {EN_AT_S:.4g} {{vdd}} {EN_AT_S + 0.1e-9:.4g} 0)",
             f"Xie ens vss vss vdd vdd en {INV}",
             "* the bias and what it drives in the loop: the pump and the FLL pump on nbias and pbias, the filter",
             "* on vmid through its preset switch (vc_mid high, as in the start-up)",
             "Xb en nbias pbias vmid vdd vss drill_bias",
             "Xp vmid vmid lo hi nbias vcx vdd vss drill_pump",
             "Xc lo lo lo lo lo nbias pbias vcx vdd vss drill_fllcp",
             "Xl vcx vmid hi lo vdd vss drill_lpf", "Cw_nbias nbias vss 3f", "Cw_pbias pbias vss 1f", "Cw_vcx vcx vss 1f",
             "* preset: vc_mid rises at PRESET_AT from a kit inverter; the filter starts 0.3 V above and below vmid",
             f"Vpm pms 0 PWL(0 {{vdd}} {PRESET_AT_S:.4g} {{vdd}} {PRESET_AT_S + 0.1e-9:.4g} 0)",
             f"Xipm pms vss vss vdd vdd vcmp {INV}"]
    for tag, dv in (("u", PRESET_STEP_V), ("d", -PRESET_STEP_V)):
        lines += [f"Xb{tag} hi nb{tag} pb{tag} vm{tag} vdd vss drill_bias", f"Xl{tag} vp{tag} vm{tag} vcmp lo vdd vss drill_lpf",
                  f"Xp{tag} vm{tag} vm{tag} lo hi nb{tag} vp{tag} vdd vss drill_pump",
                  f"Cw_vp{tag} vp{tag} vss 1f"]
    lines += ["* the gear switch: a filter at rest at 0.9 V (vctrl loaded as in the loop: the V-I gate and the pumps'",
              "* outputs, 50 fF), gear from a kit inverter: closed at GEAR_ON_S, opened at GEAR_OFF_S",
              f"Vgr grs 0 PWL(0 {{vdd}} {GEAR_ON_S:.9g} {{vdd}} {GEAR_ON_S + 0.1e-9:.9g} 0 {GEAR_OFF_S:.9g} 0"
              f" {GEAR_OFF_S + 0.1e-9:.9g} {{vdd}})",
              f"Xigr grs vss vss vdd vdd gear {INV}", "Cw_gear gear vss 6f",
              "Xlg vcg vmid lo gear vdd vss drill_lpf", "Cvcg vcg vss 50f",
              "* the bias is off at the start (en low): its lines at the rails, where the operating point starts from",
              "* (ngspice's first Newton steps otherwise run a kit resistor's expression out of range, in hsa mode)",
              ".nodeset v(nbias)=0 v(pbias)={vdd}",
              f".ic v(vpu)={vmid + PRESET_STEP_V:.5f} v(vpd)={vmid - PRESET_STEP_V:.5f} v(vcg)=0.9 v(xlg.vc1)=0.9"]
    ctl = [f"tran 1n {SETTLE_STOP_S:.4g} 0 20n",
           "wrdata settle.txt v(en) v(nbias) v(pbias) v(vmid) v(vcmp) v(vpu) v(xlu.vc1) v(vmu) v(vpd) v(xld.vc1) v(vmd)"
           " v(gear) v(vcg)"]
    return "\n".join(lines) + "\n" + control(ctl, "settle", f"chgtol={CHGTOL}")


SETTLE_SAVE = ["v(en)", "v(nbias)", "v(pbias)", "v(vmid)", "v(vcmp)", "v(vpu)", "v(xlu.vc1)", "v(vmu)", "v(vpd)",
               "v(xld.vc1)", "v(vmd)", "v(gear)", "v(vcg)"]
GEAR_ON_S = 2.0e-6                # the settle run's gear switch: closed here ...
GEAR_OFF_S = 4.0e-6               # ... and opened here
GEAR_READ_S = 1.0e-6              # the step is read this long after each edge (five times R C2 and more) ...
GEAR_BEFORE_S = 20e-9             # ... against the level this long before it


def gear_step(t, v, t_edge):
    """The lasting step that a switch edge at t_edge leaves on v: v GEAR_READ_S after it less v GEAR_BEFORE_S
    before it (the filter at rest: its leakage moves it by far less over the run)."""
    t, v = _wave(t, v, "gear step")
    if not (t[0] < t_edge - GEAR_BEFORE_S and t_edge + GEAR_READ_S < t[-1]):
        raise BenchError("gear step: the run does not hold the edge and the read after it")
    return float(np.interp(t_edge + GEAR_READ_S, t, v) - np.interp(t_edge - GEAR_BEFORE_S, t, v))


def settle_time(t, v, t0, band, what):
    """The last time after t0 at which v lies farther than band x |final| from its final value (the mean of its
    last 5 % of the run, which must itself be flat to a tenth of the band), less t0."""
    t, v = _wave(t, v, what)
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    if tail.sum() < 3:
        raise BenchError(f"{what}: too few points at the end of the run")
    final = float(np.mean(v[tail]))
    tol = band * abs(final)
    if not tol > 0:
        raise BenchError(f"{what}: a final value of 0 has no relative band")
    if np.ptp(v[tail]) > 0.1 * tol:
        raise BenchError(f"{what}: not settled at the end of the run ({np.ptp(v[tail]) * 1e3:.2f} mV over its last 5 %)")
    out = np.flatnonzero((t >= t0) & (np.abs(v - final) > tol))
    if out.size == 0:
        return 0.0, final
    i = out[-1]
    if i + 1 >= t.size:
        raise BenchError(f"{what}: outside its band at the end of the run")
    # the crossing into the band, between the last point outside and the next
    a, b = abs(v[i] - final) - tol, abs(v[i + 1] - final) - tol
    tc = t[i] + a / (a - b) * (t[i + 1] - t[i]) if a != b else t[i + 1]
    return float(tc - t0), final


def decay_time(t, v, target, t0, frac=math.exp(-1)):
    """The first time after t0 at which |v - target| falls to frac of |v(t0) - target| for good (from then on it
    stays below), less t0: the time constant of a first-order approach for frac = 1/e."""
    t, v = _wave(t, v, "decay")
    d0 = abs(float(np.interp(t0, t, v)) - target)
    if not d0 > 0:
        raise BenchError("decay: no distance to decay from")
    lim = frac * d0
    above = np.flatnonzero((t >= t0) & (np.abs(v - target) > lim))
    if above.size == 0:
        raise BenchError("decay: already inside at the start")
    i = above[-1]
    if i + 1 >= t.size:
        raise BenchError("decay: not inside its band by the end of the run")
    a, b = abs(v[i] - target) - lim, abs(v[i + 1] - target) - lim
    return float(t[i] + a / (a - b) * (t[i + 1] - t[i]) - t0)


def slowest(values):
    """The largest of (name, value) pairs: the worst settling."""
    if not values:
        raise BenchError("slowest: nothing to compare")
    return max(values, key=lambda nv: nv[1])


def settle_stage(run, vmid):
    run.run("settle", settle_deck(run, vmid))
    w = run.wave("settle.txt", SETTLE_SAVE)
    t = w["time"]
    ten = crossings(t, w["v(en)"], run.vdd / 2, "rise")
    if ten.size != 1:
        raise BenchError(f"settle: en rises {ten.size} times")
    times = []
    for n in ("v(nbias)", "v(pbias)", "v(vmid)"):
        times.append((n, settle_time(t, w[n], ten[0], VMID_BAND, n)[0]))
    name, bias_settle = slowest(times)
    tp = crossings(t, w["v(vcmp)"], run.vdd / 2, "rise")
    if tp.size != 1:
        raise BenchError(f"settle: vc_mid rises {tp.size} times")
    taus = []
    for tag in ("u", "d"):
        target = float(np.mean(w[f"v(vm{tag})"][t >= t[-1] - 0.05 * (t[-1] - t[0])]))
        for n in (f"v(vp{tag})", f"v(xl{tag}.vc1)"):
            taus.append((n, decay_time(t, w[n], target, tp[0])))
    pname, preset = slowest(taus)
    ge_r = crossings(t, w["v(gear)"], run.vdd / 2, "rise")
    ge_f = crossings(t, w["v(gear)"], run.vdd / 2, "fall")
    if ge_r.size != 1 or ge_f.size != 1 or not ge_r[0] < ge_f[0]:
        raise BenchError(f"settle: gear rises {ge_r.size} and falls {ge_f.size} times")
    on_step, off_step = gear_step(t, w["v(vcg)"], ge_r[0]), gear_step(t, w["v(vcg)"], ge_f[0])
    run.note(f"settle: bias within {100 * VMID_BAND:.0f} % {bias_settle * 1e6:.3f} us after en ({name} last); preset time"
             f" constant {preset * 1e9:.1f} ns ({pname}; " + ", ".join(f"{n} {x * 1e9:.1f}" for n, x in taus) + " ns);"
             f" the gear switch's step on vctrl at 0.9 V: {on_step * 1e3:+.3f} mV closing, {off_step * 1e3:+.3f} mV"
             f" opening")
    return {"bias_settle_s": bias_settle, "preset_tau_s": preset, "gear_step_v": off_step, "gear_on_step_v": on_step}


# ---------------------------------------------------------------- the ring-like edge and the detector

T_OSC = 1 / F_CAL
LOAD_C_F = 1.82e-12               # vctrl's MIM in the detector run (30 x 30 um at 2 fF/um^2, nominal)
SRC_EDGE_S = 40e-12               # the edge source's corners: 40 ps ramps
REF_T0_S = 5e-9                   # the first reference edge of the detector run


def vtrip_standin(level):
    """vtrip as the pump sees it: the ring's replica level measured on the ring (oscillator run, at channel 30),
    held on a 1.8 pF MIM (the replica's own capacitor is 2 pF of MIM) through a kit resistor of about the
    replica's output resistance (3 kohm); its wire as drill_core's (the pump's and the window detector's gates)."""
    return (f"* vtrip: the ring's replica level at channel 30 ({level:.5f} V, oscillator run), held as the replica holds it\n"
            f"Vvt vts 0 dc {level:.6f}\nXRvt vts vtrip vss sky130_fd_pr__res_high_po w=1 l=10\n"
            "XCvt vtrip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\nCw_vtrip vtrip vss 3f\n")


def edge_periods(t_start, t_fall, t_stop, duty, stretch=0.0):
    """(fall, rise) times of the ring-like edge's source for one window: periods of T_OSC from t_start on, one
    falling edge at t_fall (osc's falling crossing follows it by the edge's delay), its low phase stretched by
    `stretch` periods (so that osc keeps falling past its usual lowest point), and periods on to t_stop."""
    out = []
    n0 = math.floor((t_fall - t_start) / T_OSC + 1e-9)
    for n in range(n0, 0, -1):
        tf = t_fall - n * T_OSC
        out.append((tf, tf + (1 - duty) * T_OSC))
    tf = t_fall
    tr = tf + (1 - duty + stretch) * T_OSC
    out.append((tf, tr))
    while tr < t_stop:
        tf = tr + duty * T_OSC
        tr = tf + (1 - duty) * T_OSC
        out.append((tf, tr))
    return out


def edge_source(name, periods, t_end, vdd):
    """A PWL source, high outside the given (fall, rise) pairs and low inside each, 40 ps ramps."""
    pts = [(0.0, vdd)]
    e = SRC_EDGE_S / 2
    for tf, tr in periods:
        if tf - e <= pts[-1][0] + 1e-13 or tr - tf < 2 * e:
            raise BenchError("edge source: overlapping edges")
        pts += [(tf - e, vdd), (tf + e, 0.0), (tr - e, 0.0), (tr + e, vdd)]
    pts.append((max(t_end, pts[-1][0] + 1e-12), vdd))
    return f"V{name} {name} 0 PWL(" + " ".join(f"{a * 1e9:.6f}n {b:.5g}" for a, b in pts) + ")"


def edge_driver(tag, src, cload):
    """The ring-like osc: the source -> kit inv_1 -> kit nand2_1 with its inputs tied -> osc{tag} with cload."""
    return (f"Xpd{tag} {src} vss vss vdd vdd od{tag} {INV}\n"
            f"Xdr{tag} od{tag} od{tag} vss vss vdd vdd osc{tag} {NAND2}\n"
            f"Cosc{tag} osc{tag} vss {cload * 1e15:.4g}f\nCw_osc{tag} osc{tag} vss 2f\n")


def edge_deck(run, vtrip_level):
    ref_t0 = 2e-9
    lines = [run.head("edge: the ring-like edge at three loads; pulse widths of codes 0 and 15"), vtrip_standin(vtrip_level),
             "Xbias hi nbias pbias vmid vdd vss drill_bias", "Cw_nbias nbias vss 6f",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {ref_t0 * 1e9:.4g}n 0.5n 0.5n 12n 25n)", "Rref refsrc ref_in 50",
             "Xrb ref_in smp ref_clk vdd vss drill_refbuf", "Cref ref_clk vss 25f", "Cw_smp smp vss 4f",
             "Xpu0 smp hi lo lo lo lo pul0 vdd vss drill_pulser", "Xpu15 smp hi hi hi hi hi pul15 vdd vss drill_pulser",
             "Cw_pul0 pul0 vss 2f", "Cw_pul15 pul15 vss 2f", "Xss vtrip smp vsx vdd vss drill_sampler", "Cw_vsx vsx vss 5f"]
    t_end = 11e-9
    for k, cl in enumerate(EDGE_LOADS_F):
        lines += [edge_source(f"src{k}", edge_periods(1e-9, 1e-9, t_end - T_OSC, EDGE_DUTY0), t_end, run.vdd),
                  edge_driver(str(k), f"src{k}", cl).rstrip(),
                  f"Xs{k} osc{k} lo vsam{k} vdd vss drill_sampler", f"Cw_vsam{k} vsam{k} vss 1f",
                  f"Xp{k} vsam{k} vtrip lo hi nbias vcp{k} vdd vss drill_pump", f"Vcp{k} vcp{k} 0 dc 0.9"]
    save = ["v(ref_in)", "v(smp)", "v(pul0)", "v(pul15)", "v(vtrip)"] + [f"v(osc{k})" for k in range(len(EDGE_LOADS_F))]
    ctl = [f"tran 1p {t_end:.4g} 0 {DET_TMAX_S:.4g}", f"wrdata edge.txt {' '.join(save)}"]
    return "\n".join(lines) + "\n" + control(ctl, "edge", f"chgtol={CHGTOL}"), save, ref_t0


def kit_edge_figures(t, osc, vt, t_src0, t_from):
    """A ring-like edge's falling slope through vtrip, rising slope, share above vtrip, the delay from its source's
    falling mid-edge (at t_src0 + k T_OSC) to osc's falling crossing, and the phases (in periods after the falling
    crossing) of its highest and lowest point; means over its periods after t_from."""
    d = osc - vt
    falls = crossings(t, d, 0.0, "fall")
    rises = crossings(t, d, 0.0, "rise")
    falls = falls[falls > t_from]
    if falls.size < 4:
        raise BenchError(f"ring-like edge: {falls.size} falling crossings of vtrip")
    rows = []
    for a, b in zip(falls, falls[1:]):
        r = rises[(rises > a) & (rises < b)]
        if r.size != 1:
            raise BenchError("ring-like edge: not one rising crossing of vtrip in a period")
        sel = (t >= a) & (t <= b)
        ts, ds = t[sel], d[sel]
        k = math.floor((a - t_src0) / T_OSC)
        rows.append((slope_at(t, d, a), slope_at(t, d, r[0]), (b - r[0]) / (b - a), a - (t_src0 + k * T_OSC),
                     (ts[np.argmax(ds)] - a) / (b - a), (ts[np.argmin(ds)] - a) / (b - a), ds.max(), ds.min()))
    m = np.mean(np.array(rows), axis=0)
    return dict(zip(("sr_fall", "sr_rise", "high", "delay", "ph_max", "ph_min", "max", "min"), m))


def match_load(loads, inv_slopes, target):
    """The load at which a parabola through (load, 1/|slope|) of the trial loads reaches target (1/|slope| of
    the ring); raises outside the trial loads."""
    c2, c1, c0 = np.polyfit(loads, inv_slopes, 2)
    roots = [r.real for r in np.roots([c2, c1, c0 - target]) if abs(r.imag) < 1e-30 and loads[0] <= r.real <= loads[-1]]
    if not roots:
        raise BenchError(f"the ring-like edge reaches the ring's falling slope ({1 / target * 1e-9:.2f} V/ns) at no load in"
                         f" {loads[0] * 1e15:.0f}..{loads[-1] * 1e15:.0f} fF")
    return float(min(roots, key=lambda r: abs(r - loads[1])))


def edge_stage(run, ring):
    """Stage 4: the load and the input duty of the ring-like edge that match the ring at channel 30, the
    source-to-crossing delay, and the pulse widths of codes 0 and 15 (to size the detector run)."""
    text, save, ref_t0 = edge_deck(run, ring["vtrip"])
    run.run("edge", text)
    w = run.wave("edge.txt", save)
    t = w["time"]
    figs, cl = [], []
    for k, load in enumerate(EDGE_LOADS_F):
        try:
            figs.append(kit_edge_figures(t, w[f"v(osc{k})"], w["v(vtrip)"], 1e-9, 5e-9))
            cl.append(load)
        except BenchError as e:          # a load too heavy to swing through vtrip at this corner: not a trial
            run.note(f"edge: the {load * 1e15:.0f} fF trial gives no edge ({e})")
    if len(figs) < 3:
        raise BenchError(f"the ring-like edge swings through vtrip at only {len(figs)} of its trial loads")
    cl = np.array(cl)
    inv = np.array([1 / abs(f["sr_fall"]) for f in figs])
    if np.any(np.diff(inv) <= 0):
        raise BenchError("the ring-like edge does not slow down with its load")
    target = 1 / abs(ring["sr_fall"])
    # the three trial loads about the target
    j = int(np.clip(np.searchsorted(inv, target) - 1, 0, len(cl) - 3))
    sel = slice(j, j + 3)
    c_star = match_load(cl[sel], inv[sel], target)
    at = {k: float(np.polyval(np.polyfit(cl[sel], [f[k] for f in figs[sel]], 2), c_star)) for k in figs[0]}
    duty = EDGE_DUTY0
    smp = crossings(t, w["v(smp)"], run.vdd / 2, "rise")
    ref = crossings(t, w["v(ref_in)"], run.vdd / 2, "rise")
    if smp.size != 1 or ref.size != 1:
        raise BenchError("edge run: not one reference edge")
    pul = {}
    for code in (0, 15):
        r = crossings(t, w[f"v(pul{code})"], run.vdd / 2, "rise")
        f = crossings(t, w[f"v(pul{code})"], run.vdd / 2, "fall")
        r, f = r[r > smp[0]], f[f > smp[0]]
        if not r.size or not f.size:
            raise BenchError(f"edge run: no pulse of code {code}")
        pul[code] = (r[0] - smp[0], f[0] - r[0])
    return {"cload": float(c_star), "duty": float(duty), "kit": at, "ref_to_smp": float(smp[0] - ref[0]), "pul": pul}


def detector_plan(ring, edge, ref_t0=REF_T0_S, codes=range(16), sat_codes=None, center=0.0, cycles=None, lead=2):
    """The detector run's cycles (trim code changed during the track phase before each): every code
    DELTA_PERIOD early and late of the lateness `center` at which the sample is zero, in two passes each
    after `lead` settling cycles at the pass's phase, then for SAT_CODES osc at the ring's highest and its
    lowest held level, each twice. Each: (code, lateness in periods, stretch of the low phase, used, kind), its
    sampling time and the windows in which the ring-like edge runs."""
    codes = list(codes)
    sat_codes = SAT_CODES if sat_codes is None else sat_codes
    kit = edge["kit"]
    t_smp = 0.25e-9 + edge["ref_to_smp"]          # ref_in's mid-edge is 0.25 ns after the source's start
    th_max = kit["ph_max"] - 1.0                  # the edge's highest point, before the crossing
    th_min = ring["min"] / ring["sr_fall"] / T_OSC   # the ring's lowest level, on a falling edge kept falling
    # the edge falls from its source's falling edge (osc crosses vtrip kit["delay"] later) until its rising
    # edge: to be still falling th_min periods after the crossing, the low phase is stretched
    stretch_min = th_min + 0.15 + kit["delay"] / T_OSC - (1 - edge["duty"])
    # the near pair alternates its order from code to code, so that each code's first cycle follows a sample
    # at its own phase (a sampler whose vsam keeps part of the last sample then starts it near its value);
    # after the saturating pair a cycle at the near phase (not used) lets vsam come back
    c0 = center / T_OSC                           # the near pair straddles the lateness of zero sample
    if cycles is None:
        # two passes over the codes, the first DELTA_PERIOD early of the zero sample, the second as late: the
        # phase stays for sixteen cycles, so that every sample is one that the phase settles to (a sampler
        # whose vsam keeps part of the last sample, and the pump's input after it, have no step to follow),
        # and each code follows the same code in both passes (the pulse width's own after-effect is common)
        a, b = c0 - DELTA_PERIOD, c0 + DELTA_PERIOD
        last = codes[-1]
        cycles = [(last, a, 0.0, False, "near")] * lead + [(k, a, 0.0, True, "near") for k in codes]
        cycles += [(last, b, 0.0, False, "near")] * lead + [(k, b, 0.0, True, "near") for k in codes]
        # the saturating phases come last, each twice (the first not used), so that a vsam that keeps part
        # of the last sample reaches well past the pump's knee and no near cycle follows them
        for code in [k for k in codes if k in sat_codes]:
            hi = (code, th_max, 0.0, True, "sat")
            lo = (code, th_min, max(0.0, stretch_min), True, "sat")
            cycles += [hi[:3] + (False, "sat"), hi, lo[:3] + (False, "sat"), lo]
    w0, w15 = edge["pul"][0][1], edge["pul"][15][1]
    start = max(edge["pul"][0][0], edge["pul"][15][0])
    plan = []
    for k, (code, th, st, use, kind) in enumerate(cycles):
        ts = ref_t0 + k * T_REF + t_smp
        if kind == "near":
            # osc runs through the pulse: the pump sees what the held node picks up from it
            end = ts + start + 1.15 * (w0 + (w15 - w0) * code / 15) + OSC_TAIL_S
        else:
            # a saturated pump does not feel that: osc stops (high) just after the sampling edge
            end = ts + SAT_TAIL_S
        t_fall = ts - th * T_OSC - kit["delay"]
        plan.append({"code": code, "theta": th, "stretch": st, "t_smp": ts, "use": use, "kind": kind,
                     "periods": edge_periods(ts - OSC_LEAD_S, t_fall, end, edge["duty"], st)})
    return plan


def detector_deck(run, ring, edge, v30, plan):
    periods = [p for c in plan for p in c["periods"]]
    t_end = plan[-1]["t_smp"] + T_REF - 0.5e-9
    lines = [run.head("detector: refbuf, sampler on a ring-like edge, pulser at trim 0..15, pump into a filter-like node"),
             vtrip_standin(ring["vtrip"]),
             "Xbias hi nbias pbias vmid vdd vss drill_bias", "Cw_nbias nbias vss 3f",
             "* 40 MHz reference through 50 ohm, 0.5 ns edges; ref_clk loaded by the PFD clock, the logic's clock",
             "* buffer input and 20 fF of wire (a capacitor: its edge does not reach smp)",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {REF_T0_S * 1e9:.4g}n 0.5n 0.5n 12n 25n)", "Rref refsrc ref_in 50",
             "Xrb ref_in smp ref_clk vdd vss drill_refbuf", "Cref ref_clk vss 25f", "Cw_smp smp vss 5f",
             f"* the ring-like edge on osc ({edge['cload'] * 1e15:.1f} fF: the ring's falling slope at vtrip)",
             edge_source("src", periods, t_end, run.vdd), edge_driver("", "src", edge["cload"]).rstrip(),
             "Xs osc smp vsam vdd vss drill_sampler", "Cw_vsam vsam vss 3f",
             "* the window detector on vsam and vtrip, as in the loop (its outputs into a logic input each)",
             "Xld vsam vtrip smp hi wh wl vdd vss drill_lockdet", f"Xlwh wh vss vss vdd vdd lwh {INV}",
             f"Xlwl wl vss vss vdd vdd lwl {INV}", "Cw_wh wh vss 1f", "Cw_wl wl vss 1f",
             "* trim code from kit inverters, changed 15 ns after each sampling edge (in the track phase)"]
    for b in range(4):
        pts = [(0.0, run.vdd * (1 - bits(plan[0]["code"])[b]))]
        for prev, cur in zip(plan, plan[1:]):
            v0, v1 = run.vdd * (1 - bits(prev["code"])[b]), run.vdd * (1 - bits(cur["code"])[b])
            if v0 != v1:
                tsw = prev["t_smp"] + 15e-9
                pts += [(tsw, v0), (tsw + 0.1e-9, v1)]
        lines += [f"Btn{b} tn{b} 0 V = {pwl_expr(pts)}", f"Xit{b} tn{b} vss vss vdd vdd trim{b} {INV}",
                  f"Cw_trim{b} trim{b} vss 1f"]
    lines += ["Xpu smp hi trim0 trim1 trim2 trim3 pul vdd vss drill_pulser", "Cw_pul pul vss 2f",
              "Xp vsam vtrip pul hi nbias vctrl vdd vss drill_pump", "Cw_vctrl vctrl vss 1f",
              "* vctrl: a 1.8 pF MIM (as C2) and 1 kohm of kit resistor to the channel-30 control voltage",
              "XCl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30", "XRl vctrl vl vss sky130_fd_pr__res_high_po w=1 l=3",
              f"Vl vl 0 dc {v30:.6f}"]
    ctl = [f"tran 1p {t_end:.6g} 0 {DET_TMAX_S:.4g}", f"wrdata detector.txt {' '.join(det_save(run))}"]
    return "\n".join(lines) + "\n" + control(ctl, "detector", f"chgtol={CHGTOL}")


DET_SAVE = ["v(ref_in)", "v(smp)", "v(osc)", "v(vtrip)", "v(vsam)", "v(pul)", "v(vctrl)", "i(vl)", "v(wh)", "v(wl)"]
SAMPLE_NODE = "a"                 # drill_sampler's sampling capacitor node, when vsam is a transfer node


def sampler_has_node(netlist_text, node=SAMPLE_NODE):
    """Whether drill_sampler's subcircuit has an inner node of that name (a sampler whose vsam is written
    from its sampling capacitor through a transfer switch): its value at the sampling edge is the sample that
    vsam settles to when the phase stays, whatever vsam held before."""
    m = re.search(r"(?ims)^\.subckt\s+drill_sampler\s.*?^\.ends", netlist_text)
    if not m:
        raise BenchError("no drill_sampler in the netlist")
    body = [ln.split() for ln in m[0].splitlines()[1:] if ln.strip() and not ln.lstrip().startswith(("*", "+", "."))]
    return any(node in tok[1:] for tok in body)


def det_save(run):
    return DET_SAVE + (["v(xs.a)"] if run.sample_node else [])


def detector_cycles(w, plan, vdd, sample_node=False, memory=None):
    """Per cycle of the detector run: sampling edge, sampling lateness (smp's edge less osc's nearest falling
    crossing of vtrip), the held vsam - vtrip, osc - vtrip on the same edge (for the aperture), the charge into
    vctrl over the cycle, and pul's start and width.
    The sample: with the sampler's memory m given (fit_memory), the settled value of the cycle's sample,
    (held_k - m held_{k-1}) / (1 - m): the value that vsam settles to if the phase stays, whatever it held
    before (the first cycle, which has no cycle before it, may not be used); without it, the sampling
    capacitor's node a read SAMPLE_READ_S after the sampling edge (sample_node), or the held value."""
    t = w["time"]
    h = vdd / 2
    smp = crossings(t, w["v(smp)"], h, "rise")
    ref = crossings(t, w["v(ref_in)"], h, "rise")
    d = w["v(osc)"] - w["v(vtrip)"]
    falls = crossings(t, d, 0.0, "fall")
    pr = crossings(t, w["v(pul)"], h, "rise")
    pf = crossings(t, w["v(pul)"], h, "fall")
    held = w["v(vsam)"] - w["v(vtrip)"]
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (w["i(vl)"][1:] + w["i(vl)"][:-1]) * np.diff(t))])
    out = []
    for c in plan:
        s = smp[np.abs(smp - c["t_smp"]) < 1e-9]
        if s.size != 1:
            raise BenchError(f"detector: {s.size} sampling edges near {c['t_smp'] * 1e9:.2f} ns")
        ts = float(s[0])
        r = ref[(ref < ts) & (ref > ts - 3e-9)]
        if r.size != 1:
            raise BenchError(f"detector: no reference edge before the sampling edge at {ts * 1e9:.2f} ns")
        fc = nearest(falls, ts)
        p0 = pr[(pr > ts) & (pr < ts + 3e-9)]
        if p0.size != 1:
            raise BenchError(f"detector: {p0.size} pulses after the sampling edge at {ts * 1e9:.2f} ns")
        p1 = pf[pf > p0[0]]
        if p1.size == 0:
            raise BenchError(f"detector: the pulse at {p0[0] * 1e9:.2f} ns does not end")
        if p0[0] < ts + SAMPLE_READ_S + HOLD_BEFORE_PUL_S:
            raise BenchError(f"detector: the pulse starts {(p0[0] - ts) * 1e12:.0f} ps after the sampling edge, before the sample is read")
        window_end = c["periods"][-1][1]
        if p1[0] > window_end and c["kind"] == "near":
            raise BenchError(f"detector: the pulse of code {c['code']} ends after the ring-like edge stops")
        a, b = ts - 1e-9, ts + T_REF - 1e-9
        if b > t[-1]:
            raise BenchError("detector: the run ends inside a cycle")
        q = float(np.interp(b, t, cum) - np.interp(a, t, cum))
        held_at = p0[0] - HOLD_BEFORE_PUL_S
        samp = (float(np.interp(ts + SAMPLE_READ_S, t, w["v(xs.a)"] - w["v(vtrip)"])) if sample_node
                else float(np.interp(held_at, t, held)))
        out.append({"code": c["code"], "theta": c["theta"], "t_smp": ts, "ref_to_smp": ts - r[0], "err": ts - fc,
                    "sample": samp, "use": c["use"], "kind": c["kind"],
                    "sr": float(np.mean([slope_at(t, d, x) for x in falls[(falls > ts - OSC_LEAD_S + 1.6e-9) & (falls < ts - 0.3e-9)]]))
                    if np.any((falls > ts - OSC_LEAD_S + 1.6e-9) & (falls < ts - 0.3e-9)) else float("nan"),
                    "held": float(np.interp(held_at, t, held)), "before": float(np.interp(ts - BEFORE_SAMPLE_S, t, held)),
                    "q": q, "pul_start": p0[0] - ts,
                    "tau": p1[0] - p0[0], "vdrift": float(np.interp(b, t, w["v(vctrl)"]) - np.interp(a, t, w["v(vctrl)"]))})
    if memory is not None:
        if out and out[0]["use"]:
            raise BenchError("detector: the first cycle has no cycle before it and can't be used")
        for r, v in zip(out, settled_samples([r["held"] for r in out], memory)):
            r["sample"] = v
    return out


def settled_samples(held, memory):
    """The settled sample of each cycle from vsam as the pump sees it (held, in cycle order) and the sampler's
    memory m: v_k = (u_k - m u_{k-1}) / (1 - m), the value that u settles to if the phase stays (the first
    cycle, which has no cycle before it, as it is held)."""
    u = _arr(held, "settled samples: held values", 1)
    m = float(memory)
    if not (math.isfinite(m) and 0 <= m < 1):
        raise BenchError(f"the sampler's memory {memory!r} is not a share of vsam's old value (0 <= m < 1)")
    out = u.copy()
    out[1:] = (u[1:] - m * u[:-1]) / (1 - m)
    return [float(x) for x in out]


def code_gains(rows, sr_ring):
    """One trim code's figures from its cycles (used ones: the two near ones, early and late of the zero sample,
    and none or two saturating ones), the edge's falling slope matched to the ring's (sr_ring):
        G    = dQ / d(held)          the charge per volt at the pump's input (C/V)
        kpd  = -G d(sample)/d(lateness)   (C/s), the sample being what the phase settles vsam to
        q0   = the charge at zero lateness on that line
        qsat_pos, qsat_neg: the charges of the cycles that hold the most positive and the most negative value.
    Also the edge's own settled slope before the sampling edge, and how much faster than osc the sample moves
    between the near cycles, for the notes."""
    rows = [r for r in rows if r.get("use", True)]
    near = sorted((r for r in rows if r.get("kind", "near") == "near"), key=lambda r: r["err"])
    sat = [r for r in rows if r.get("kind") == "sat"]
    if len(near) != 2 or len(sat) not in (0, 2):
        raise BenchError(f"code {rows[0]['code']}: {len(near)} near and {len(sat)} saturating cycles, 2 and 0 or 2 due")
    e, l = near                                         # early (sample higher) and late
    if not (e["err"] < l["err"] and e["sample"] > l["sample"]) or max(abs(e["sample"]), abs(l["sample"])) > NEAR_MAX_V:
        raise BenchError(f"code {rows[0]['code']}: the near cycles are not on the linear stretch about the zero"
                         f" sample (lateness {e['err'] * 1e12:.1f} and {l['err'] * 1e12:.1f} ps, samples"
                         f" {e['sample'] * 1e3:.1f} and {l['sample'] * 1e3:.1f} mV)")
    if not e["held"] > l["held"]:
        raise BenchError(f"code {rows[0]['code']}: the pump's inputs {e['held']:.4f} and {l['held']:.4f} V do not follow the samples")
    de = l["err"] - e["err"]
    g = (e["q"] - l["q"]) / (e["held"] - l["held"])          # C per volt at the pump's input
    ds = (l["sample"] - e["sample"]) / de                    # the sample's slope against lateness (V/s)
    s0 = e["sample"] - e["err"] * ds                         # the sample at zero lateness
    kpd = -g * ds
    q0 = e["q"] + g * (s0 - e["held"])
    slope_q = -(l["q"] - e["q"]) / de
    sr_edge = 0.5 * (e["sr"] + l["sr"])        # the edge's falling slope before the sampling edge (no kick)
    amp = ds / sr_edge
    if not (math.isfinite(sr_edge) and sr_edge < 0 and amp > 0):
        raise BenchError(f"code {rows[0]['code']}: the edge falls at {sr_edge * 1e-9:.2f} V/ns, sample slope x{amp:.2f}")
    out = {"kpd": kpd, "kpd_edge": slope_q, "q0": q0, "amp": amp, "sr_edge": sr_edge,
           "tau": float(np.mean([r["tau"] for r in rows])), "pul_start": float(np.mean([r["pul_start"] for r in rows]))}
    if not kpd > 0:
        raise BenchError(f"code {rows[0]['code']}: the charge does not fall with lateness (kpd = {kpd:.3e} C/s)")
    if not sat:
        return out
    hi = max(sat, key=lambda r: r["sample"])
    lo = min(sat, key=lambda r: r["sample"])
    if not (hi["held"] > 0 > lo["held"]):
        raise BenchError(f"code {rows[0]['code']}: the saturating cycles hold {hi['held']:.3f} and {lo['held']:.3f} V")
    qpos, qneg = hi["q"], lo["q"]
    if not (qpos > max(e["q"], l["q"]) and qneg < min(e["q"], l["q"])):
        raise BenchError(f"code {rows[0]['code']}: the saturating charges {qpos:.3e}, {qneg:.3e} C do not bound the near ones")
    out.update({"qsat_pos": qpos, "qsat_neg": qneg, "held_sat": (hi["held"], lo["held"])})
    return out


def sat_codes_of(codes):
    """The trim codes whose saturating charges the detector run measures among the codes it measures: SAT_CODES
    when every code is measured, else the first, the last and the one nearest their middle (all of them when
    there are three or fewer); fill_saturation interpolates the others on the pulse width."""
    codes = sorted(set(codes))
    if not codes or not all(0 <= k < 16 for k in codes):
        raise BenchError(f"trim codes {codes}: one or more of 0..15 due")
    if codes == list(range(16)):
        return tuple(SAT_CODES)
    if len(codes) <= 3:
        return tuple(codes)
    mid = min(codes[1:-1], key=lambda k: abs(k - 0.5 * (codes[0] + codes[-1])))
    return (codes[0], mid, codes[-1])


def fill_saturation(codes):
    """qsat_pos and qsat_neg of every measured code (a list of 16: a code's figures, or None for a code that the
    run did not measure): the codes with saturating cycles (sat_codes_of) as they are, the others by monotone
    cubic interpolation on the pulse width between them (the saturated pump gives I0 for the pulse's window, so
    its charge follows the width). The first and the last measured code must have them, and one between when
    more than two are measured."""
    measured = [k for k, c in enumerate(codes) if c is not None]
    have = [k for k in measured if "qsat_pos" in codes[k]]
    if (not measured or len(have) < min(3, len(measured)) or have[0] != measured[0]
            or have[-1] != measured[-1]):
        raise BenchError(f"saturating charges measured at codes {have} of {measured}: the first, the last and one "
                         f"between are due")
    tau = np.array([codes[k]["tau"] for k in have])
    if np.any(np.diff(tau) <= 0):
        raise BenchError("pulse widths of the saturating codes do not rise with the code")
    for key in ("qsat_pos", "qsat_neg"):
        y = np.array([codes[k][key] for k in have])
        for k in measured:
            c = codes[k]
            if key not in c:
                c[key] = float(pchip(tau, y, c["tau"])[0])
                c[key + "_interpolated"] = True
    return codes


def wave_from_shape(shape, n=N_WAVE):
    """wave_v: osc - vtrip of the ring (one period from its falling crossing, evenly sampled) at the phases
    2 pi k / n: the value that the sampling edge meets (and the sampler holds, through the aperture that kpd
    measures), so that wave(0) = 0 and the model's G = kpd / |sr_lock| acts on it with the measured slope."""
    shape = _arr(shape, "ring shape", 8)
    ps = np.arange(shape.size) / shape.size
    return np.interp(np.arange(n) / n, ps, shape, period=1.0)


def zero_between(x, y, what):
    """Where y (falling as x rises) crosses zero: linear between the two neighbouring points that bracket it,
    or beyond the nearest end by no more than one spacing; raises if y does not fall."""
    x = _arr(x, f"{what} x")
    y = _arr(y, f"{what} y")
    o = np.argsort(x)
    x, y = x[o], y[o]
    if np.any(np.diff(y) >= 0):
        raise BenchError(f"{what} does not fall with lateness: {np.round(y, 4).tolist()} V")
    j = int(np.clip(np.searchsorted(-y, 0.0), 1, x.size - 1))
    z = x[j - 1] - y[j - 1] * (x[j] - x[j - 1]) / (y[j] - y[j - 1])
    span = x[j] - x[j - 1]
    if not x[0] - span <= z <= x[-1] + span:
        raise BenchError(f"{what} crosses zero at {z * 1e12:.0f} ps, beyond the points by more than their spacing")
    return float(z)


def fit_memory(held, group, err=None, before=None):
    """The sampler's memory from consecutive cycles: vsam after each transfer, u_k (held, V, in cycle order),
    follows u_k = (1 - m) v_k + m w_k, v_k the new sample and w_k vsam's old value as the transfer finds it
    (before: vsam read just before each cycle's sampling edge); without `before`, w_k = u_{k-1}. The two differ:
    after the read vsam steps by about -40 mV as the transfer switch opens, and at ff_cold it fell 7 and 13 mV
    more over one hold and the track after it where vsam - vtrip first rose past about -190 mV (cause not
    traced; the aperture run of the CI run at commit 3755403: fitted on u_{k-1} that one cycle left 7 mV and
    the fit 2.99 mV rms; on w_k 1.9 mV, with m 0.388 against 0.392). The cycles come at a few planned phases
    (group: one label a cycle); each phase's sample is a level of its own (no shape of the edge assumed, and an
    offset of the transfer is in it), and if err (the cycles' lateness, s) is given the sample moves with the
    lateness about each phase's mean at one slope common to all. Least squares over k = 1..N-1 of
        u_k = a_group(k) [+ b (err_k - mean err of the group)] + m w_k
    (a = (1 - m) times the phase's sample). Returns {'m', 'levels' (the held value that each group settles to,
    V: (a + m d) / (1 - m), d the mean of w_k - u_{k-1}), 'resid' (rms, V), 'n'}. Raises BenchError when the
    cycles can't tell m (too few, a phase never follows another, the held values span less than
    MEMORY_SPAN_MIN), when the fit leaves more than MEMORY_RESID_MAX rms, or when m is not a share of the old
    value (0 <= m < 1: a vsam that overshoots, or that keeps more than all of its old value, is not this
    sampler)."""
    u = _arr(held, "memory: held values", 4)
    labels = list(group)
    if len(labels) != u.size:
        raise BenchError(f"memory: {u.size} held values, {len(labels)} phase labels")
    if before is None:
        old = u[:-1]
    else:
        wb = _arr(before, "memory: values before the transfers", u.size)
        if wb.size != u.size:
            raise BenchError(f"memory: {u.size} held values, {wb.size} values before the transfers")
        old = wb[1:]
    names = sorted(set(labels), key=labels.index)
    idx = np.array([names.index(g) for g in labels])
    if len(names) < 2:
        raise BenchError("memory: the cycles hold one phase: vsam never steps")
    if np.ptp(u) < MEMORY_SPAN_MIN:
        raise BenchError(f"memory: the held values span {np.ptp(u) * 1e3:.1f} mV, less than {MEMORY_SPAN_MIN * 1e3:.0f} mV")
    cols = [(idx[1:] == j).astype(float) for j in range(len(names))]
    if err is not None:
        e = _arr(err, "memory: lateness", u.size)
        if e.size != u.size:
            raise BenchError(f"memory: {u.size} held values, {e.size} lateness values")
        dev = e - np.array([e[idx == j].mean() for j in idx])
        if np.ptp(dev[1:]) > 0:
            cols.append(dev[1:] / np.max(np.abs(dev[1:])))     # scaled to the others' size (conditioning)
    cols.append(old)
    a = np.column_stack(cols)
    y = u[1:]
    if a.shape[0] < a.shape[1] + 2:
        raise BenchError(f"memory: {a.shape[0]} cycle pairs for {a.shape[1]} unknowns")
    sol, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise BenchError("memory: the cycles can't tell vsam's old value from the new sample (the fit is singular)")
    m = float(sol[-1])
    resid = float(np.sqrt(np.mean((a @ sol - y) ** 2)))
    if resid > MEMORY_RESID_MAX:
        raise BenchError(f"memory: u_k = (1 - m) v_k + m w_k leaves {resid * 1e3:.2f} mV rms (at most"
                         f" {MEMORY_RESID_MAX * 1e3:.1f} mV): vsam does not follow the transfer's recursion")
    if not 0 <= m < 1:
        raise BenchError(f"memory: the fit gives m = {m:.4f}, not a share of vsam's old value (0 <= m < 1)")
    shift = float(np.mean(old - u[:-1]))
    levels = {g: float((sol[j] + m * shift) / (1 - m)) for j, g in enumerate(names)}
    return {"m": m, "levels": levels, "resid": resid, "n": int(a.shape[0])}


def aperture_stage(run, ring, edge, v30, found=None):
    """Where the sample crosses zero: the detector's chain at one code, three cycles each at osc's falling
    crossing on the sampling edge and at APERTURE_PHASES - 1 phases APERTURE_STEP of a period apart before it
    (a sampler whose vsam keeps part of the last sample settles in a few cycles at one phase); the held values
    of the last cycle at each, interpolated, give the lateness at which it is zero. Returns the planned
    lateness that lands there (s): the detector's near cycles straddle it.
    The same run then gives the sampler's memory: MEMORY_PHASES more cycles, each at one of the aperture's
    phases after another phase, and fit_memory over all its cycles in order (vsam after each transfer, read as
    the pump sees it, HOLD_BEFORE_PUL_S before pul). If `found` is a dict, it receives 'memory' (fit_memory's
    answer)."""
    code = 3
    cyc = []
    for k in range(APERTURE_PHASES):
        cyc += [(code, -k * APERTURE_STEP, 0.0, True, "near")] * 3
    if any(not 0 <= k < APERTURE_PHASES for k in MEMORY_PHASES):
        raise BenchError(f"MEMORY_PHASES {MEMORY_PHASES}: each an index of the aperture's phases")
    cyc += [(code, -k * APERTURE_STEP, 0.0, True, "near") for k in MEMORY_PHASES]
    plan = detector_plan(ring, edge, cycles=cyc)
    run.run("aperture", detector_deck(run, ring, edge, v30, plan).replace("gains_detector_done", "gains_aperture_done")
            .replace("wrdata detector.txt", "wrdata aperture.txt"))
    w = run.wave("aperture.txt", det_save(run))
    rows = detector_cycles(w, plan, run.vdd, run.sample_node)
    last = sorted((rows[3 * k + 2] for k in range(APERTURE_PHASES)), key=lambda r: r["err"])   # settled, by lateness
    x = zero_between([r["err"] for r in last], [r["held"] for r in last], "aperture: the held value")
    a, b = last[0], last[-1]
    # the detector's deck is this deck with other phases: its lateness lands off its plan as this one's does
    # (the edge's delay in these decks differs from the edge run's by the instances' own mismatch)
    off = float(np.mean([r["err"] - r["theta"] * T_OSC for r in rows]))
    if np.ptp([r["err"] - r["theta"] * T_OSC for r in rows]) > 5e-12:
        raise BenchError("aperture: the cycles' lateness lands off their plan by unequal amounts")
    if abs(x) > 0.25 * T_OSC:
        raise BenchError(f"aperture: the held value crosses zero {x * 1e12:.0f} ps from osc's crossing")
    mem = fit_memory([r["held"] for r in rows], [round(r["theta"] / APERTURE_STEP) for r in rows],
                     [r["err"] for r in rows], [r["before"] for r in rows])
    if found is not None:
        found["memory"] = mem
        # the aperture: the smp edge leads osc's crossing by this much when the held value crosses zero
        found["aperture"] = -x
    run.note(f"memory: vsam keeps m = {mem['m']:.4f} of its old value at each transfer (u_k = (1 - m) v_k + m w_k, w_k"
             f" vsam before the transfer,"
             f" over {mem['n']} cycle pairs at code {code}, {mem['resid'] * 1e3:.2f} mV rms left; settled vsam - vtrip "
             + ", ".join(f"{v * 1e3:+.1f} mV" for v in mem["levels"].values()) + " at the phases)")
    run.note(f"aperture: the held value crosses zero at a lateness of {x * 1e12:+.1f} ps ({a['held'] * 1e3:+.1f} mV at"
             f" {a['err'] * 1e12:+.1f} ps, {b['held'] * 1e3:+.1f} mV at {b['err'] * 1e12:+.1f} ps); the edge lands"
             f" {off * 1e12:+.1f} ps off its plan")
    return x - off


def detector_stage(run, ring, edge, v30, center=0.0, memory=None, codes=range(16)):
    """The detector's gains at the trim codes `codes` (detector_plan, code_gains; every code by default): a list
    of 16, None at a code not measured. With the sampler's memory m (aperture run), each cycle's sample is the
    value that vsam settles to at its phase, (held_k - m held_{k-1}) / (1 - m), so that kpd_c_per_s and q0_c are
    the settled figures even for a cycle whose vsam still carries part of an earlier phase; each pass starts
    after DET_LEAD settling cycles at its phase, since the charge itself settles more slowly than that."""
    codes = sorted(set(codes))
    plan = detector_plan(ring, edge, codes=codes, sat_codes=sat_codes_of(codes), center=center, lead=DET_LEAD)
    run.run("detector", detector_deck(run, ring, edge, v30, plan))
    w = run.wave("detector.txt", det_save(run))
    rows = detector_cycles(w, plan, run.vdd, run.sample_node, memory=memory)
    for r in rows:
        # the charge left on (or taken from) the 1.8 pF MIM between a cycle's window ends is not in its Q
        left = abs(r["vdrift"]) * LOAD_C_F
        if r["use"] and left > max(0.01 * abs(r["q"]), 0.02e-15):
            raise BenchError(f"detector: {left * 1e15:.3f} fC of code {r['code']}'s cycle at {r['t_smp'] * 1e9:.1f} ns is"
                             f" still on vctrl's capacitor at the cycle's end ({r['q'] * 1e15:.3f} fC in the cycle)")

    def per_code(cycles):
        return [code_gains([r for r in cycles if r["code"] == k], ring["sr_fall"]) if k in codes else None
                for k in range(16)]

    table = fill_saturation(per_code(rows))
    got = [cd for cd in table if cd is not None]
    if memory is not None:
        # against the sample read on C_sam (node a, SAMPLE_READ_S after the sampling edge, while the transfer
        # is already under way) or the held value: how far that figure was from the settled one
        was = [o for o in per_code(detector_cycles(w, plan, run.vdd, run.sample_node)) if o is not None]
        dk = [cd["kpd"] / o["kpd"] - 1 for cd, o in zip(got, was)]
        dq = [(cd["q0"] - o["q0"]) / cd["kpd"] for cd, o in zip(got, was)]
        low = [(k, table[k]) for k in codes if k < 4]
        high = [table[k] for k in codes if k >= 4]
        run.note(f"detector: with the settled samples (memory {memory:.4f}) kpd moves by {min(dk) * 100:+.2f}.."
                 f"{max(dk) * 100:+.2f} % and the lock point q0 / kpd by {min(dq) * 1e12:+.2f}..{max(dq) * 1e12:+.2f} ps"
                 f" against the samples read {'on C_sam' if run.sample_node else 'on vsam'}; the charge's own slope"
                 f" between the passes (kpd_edge, the dc gain only where vsam has settled) differs from kpd by "
                 + (", ".join(f"{(cd['kpd_edge'] / cd['kpd'] - 1) * 100:+.1f} % at code {k}" for k, cd in low) or "-")
                 + (f" and by {max(abs(cd['kpd_edge'] / cd['kpd'] - 1) for cd in high) * 100:.2f} % at most from code 4"
                    f" on" if high else "")
                 + ("" if len(codes) == 16 else f" (codes {', '.join(str(k) for k in codes)} measured)"))
    for c in got:
        if not (c["qsat_pos"] > 0 > c["qsat_neg"]):
            raise BenchError("saturating charges of both signs are due at every code")
    wave = wave_from_shape(ring["shape"])
    starts = [c["pul_start"] for c in got]
    r2s = [r["ref_to_smp"] for r in rows]
    if np.ptp(starts) > 20e-12 or np.ptp(r2s) > 5e-12:
        raise BenchError(f"detector: pul's start spreads over {np.ptp(starts) * 1e12:.0f} ps or smp's delay over {np.ptp(r2s) * 1e12:.1f} ps")
    amp = np.array([c["amp"] for c in got])
    sre = np.array([c["sr_edge"] for c in got])
    sat0 = table[sat_codes_of(codes)[0]]
    run.note(f"detector: ring-like edge {edge['cload'] * 1e15:.1f} fF, falling {sre.mean() * 1e-9:.3f} V/ns at the samples"
             f" (ring {ring['sr_fall'] * 1e-9:.3f}), rising {edge['kit']['sr_rise'] * 1e-9:.2f} V/ns (ring"
             f" {ring['sr_rise'] * 1e-9:.2f}); the sample moves x{amp.mean():.2f} as fast as osc between the near"
             f" cycles;"
             f" saturating cycles hold {sat0['held_sat'][0]:+.3f} / {sat0['held_sat'][1]:+.3f} V (ring's osc"
             f" {ring['max']:+.3f} / {ring['min']:+.3f} V about vtrip)")
    return {"codes": table, "wave": wave, "pul_start": float(np.mean(starts)), "ref_to_smp": float(np.mean(r2s)),
            "rows": rows}


# ---------------------------------------------------------------- PFD: dead zone and slope

def pfd_deck(run, name, dts, offset):
    """drill_pfd between the reference path (drill_refbuf's ref_clk, loaded as in the loop) and a div_out with
    the divider's output edges (kit inv_1 then clkinv_2, the size of drill_tspc23's output driver), up and dn
    loading drill_fllcp (its current copies held off by tie cells: only its logic inputs load up and dn), and the
    stretched pulses upl and dnl a logic input each, as drill_core loads them.
    Cycle k puts div_out's rising edge dts[k] after ref_clk's (offset: the delay of the div path
    less the reference path, from an earlier run)."""
    edge = 0.1e-9
    pts = [(0.0, 0.0)]
    for k, dt in enumerate(dts):
        t_ref = REF_T0_S + k * T_REF + 0.25e-9
        tr = t_ref + dt - offset
        tf = tr + T_REF / 2
        if tr - edge / 2 <= pts[-1][0] + 1e-12:
            raise BenchError("pfd: the div_out edges overlap")
        pts += [(tr - edge / 2, 0.0), (tr + edge / 2, run.vdd), (tf - edge / 2, run.vdd), (tf + edge / 2, 0.0)]
    t_end = REF_T0_S + len(dts) * T_REF
    pts.append((t_end, 0.0))
    lines = [run.head("pfd: dead zone and width slope of drill_pfd"),
             f"Vref refsrc 0 PULSE(0 {{vdd}} {REF_T0_S * 1e9:.4g}n 0.5n 0.5n 12n 25n)", "Rref refsrc ref_in 50",
             "Xrb ref_in smp ref_clk vdd vss drill_refbuf",
             "* smp: the sampler's gates, the pulser's input and the window detector's clock gate (a capacitor:",
             "* smp's chain does not reach ref_clk)",
             "Csmp smp vss 16f", "Cw_smp smp vss 5f",
             f"Xlref ref_clk vss vss vdd vdd lref {CLKBUF4}", "Clref ref_clk vss 20f", "Cw_refclk ref_clk vss 1f",
             "Vdv dvs 0 PWL(" + " ".join(f"{a * 1e9:.6f}n {b:.5g}" for a, b in pts) + ")",
             f"Xd1 dvs vss vss vdd vdd dvb {INV}", f"Xd2 dvb vss vss vdd vdd div_out {CLKINV2}",
             f"Xldiv div_out vss vss vdd vdd ldiv {INV}", "Cw_divout div_out vss 1f",
             "Xpfd ref_clk div_out hi up dn upl dnl vdd vss drill_pfd",
             "Xcp up dn hi lo lo lo hi vcp vdd vss drill_fllcp", "Vcp vcp 0 dc 0.9", "Cw_up up vss 1f", "Cw_dn dn vss 1f",
             f"Xlup upl vss vss vdd vdd lup {INV}", f"Xldn dnl vss vss vdd vdd ldn {INV}", "Cw_upl upl vss 2f",
             "Cw_dnl dnl vss 2f"]
    ctl = [f"tran 1p {t_end:.6g} 0 {PFD_TMAX_S:.4g}", f"wrdata {name}.txt {' '.join(PFD_SAVE)}"]
    return "\n".join(lines) + "\n" + control(ctl, name, f"chgtol={CHGTOL}")


PFD_SAVE = ["v(ref_in)", "v(ref_clk)", "v(div_out)", "v(up)", "v(dn)"]


def pfd_cycles(w, n, vdd):
    """Per cycle: the error dt = div_out's rising edge less ref_clk's (vdd/2, at the PFD's pins), and for up and
    dn the peak and the width at vdd/2 of the pulse after the later edge (width 0 when none crosses)."""
    t = w["time"]
    h = vdd / 2
    rc = crossings(t, w["v(ref_clk)"], h, "rise")
    dc = crossings(t, w["v(div_out)"], h, "rise")
    ri = crossings(t, w["v(ref_in)"], h, "rise")
    out = []
    for k in range(n):
        t0 = REF_T0_S + k * T_REF
        r = rc[(rc > t0 - 6e-9) & (rc < t0 + 8e-9)]
        d = dc[(dc > t0 - 6e-9) & (dc < t0 + 8e-9)]
        i = ri[(ri > t0 - 1e-9) & (ri < t0 + 2e-9)]
        if r.size != 1 or d.size != 1 or i.size != 1:
            raise BenchError(f"pfd: cycle {k} has {r.size} ref_clk, {d.size} div_out and {i.size} ref_in edges")
        a = min(r[0], d[0])
        sel = (t >= a) & (t <= a + 10e-9)
        row = {"dt": float(d[0] - r[0]), "ref_to_clk": float(r[0] - i[0])}
        for s in ("up", "dn"):
            v = w[f"v({s})"]
            row[f"{s}_peak"] = float(v[sel].max())
            up_r = crossings(t, v, h, "rise")
            up_f = crossings(t, v, h, "fall")
            rr = up_r[(up_r >= a) & (up_r <= a + 10e-9)]
            ff = up_f[(up_f >= a) & (up_f <= a + 12e-9)]
            row[f"{s}_w"] = float(ff[ff > rr[0]][0] - rr[0]) if rr.size and ff[ff > rr[0]].size else 0.0
        out.append(row)
    return out


def width_line(rows, side):
    """Slope and zero-width error of a side's pulse widths against |dt| (a line through its cycles)."""
    x = np.array([abs(r["dt"]) for r in rows])
    y = np.array([r[f"{side}_w"] for r in rows])
    if x.size < 2 or np.any(y <= 0):
        raise BenchError(f"pfd: the far errors give no {side} pulse in every cycle")
    s, c = np.polyfit(x, y, 1)
    return float(s), float(-c / s)


def dead_zone(rows, side, vdd):
    """The least |dt| whose `side` pulse crosses vdd/2: the peaks of the cycles (in order of |dt|) interpolated
    at vdd/2 between the last cycle below and the first above; raises unless the cycles bracket it."""
    rows = sorted(rows, key=lambda r: abs(r["dt"]))
    pk = np.array([r[f"{side}_peak"] for r in rows])
    x = np.array([abs(r["dt"]) for r in rows])
    h = vdd / 2
    above = np.flatnonzero(pk >= h)
    if above.size == 0 or above[0] == 0:
        raise BenchError(f"pfd: the {side} pulses' peaks ({pk.min():.2f}..{pk.max():.2f} V) do not bracket vdd/2 over"
                         f" |dt| {x.min() * 1e9:.3f}..{x.max() * 1e9:.3f} ns")
    j = above[0]
    if np.any(pk[j:] < h):
        raise BenchError(f"pfd: the {side} pulse comes and goes as |dt| grows")
    return float(x[j - 1] + (h - pk[j - 1]) * (x[j] - x[j - 1]) / (pk[j] - pk[j - 1]))


def pfd_stage(run):
    far = [2.0e-9] + [d for d in PFD_FAR_S] + [-d for d in PFD_FAR_S]
    run.run("pfd1", pfd_deck(run, "pfd1", far, 0.0))
    w = run.wave("pfd1.txt", PFD_SAVE)
    rows = pfd_cycles(w, len(far), run.vdd)[1:]
    offset = float(np.mean([r["dt"] - d for r, d in zip(rows, far[1:])]))
    su, zu = width_line([r for r in rows if r["dt"] > 0], "up")
    sd, zd = width_line([r for r in rows if r["dt"] < 0], "dn")
    for r in rows:
        other = "dn" if r["dt"] > 0 else "up"
        if r[f"{other}_peak"] > run.vdd / 2:
            raise BenchError(f"pfd: a {other} pulse at dt = {r['dt'] * 1e9:+.2f} ns")
    # the least pulse that crosses vdd/2 is a few gate delays longer than zero: the steps scale with ref_clk's
    # delay through drill_refbuf's kit gates at this corner
    r2c = float(np.mean([r["ref_to_clk"] for r in rows]))
    above = [r2c * f for f in PFD_ABOVE]
    steps = [zu + a for a in above]
    steps_dn = [-(zd + a) for a in above]
    dts = [2.0e-9] + steps + steps_dn
    run.run("pfd2", pfd_deck(run, "pfd2", dts, offset))
    w2 = run.wave("pfd2.txt", PFD_SAVE)
    rows2 = pfd_cycles(w2, len(dts), run.vdd)[1:]
    dz_up = dead_zone([r for r in rows2 if r["dt"] > 0], "up", run.vdd)
    dz_dn = dead_zone([r for r in rows2 if r["dt"] < 0], "dn", run.vdd)
    r2c = [r["ref_to_clk"] for r in rows + rows2]
    if np.ptp(r2c) > 20e-12:          # the pfd runs' time steps leave a few ps of timing noise, no more
        raise BenchError(f"pfd: ref_clk's delay spreads over {np.ptp(r2c) * 1e12:.1f} ps")
    # the narrowest pulse: the width that the far errors' line gives at the dead zone's edge (the pulses vanish
    # there, before the line reaches zero width: the step that the model's pulse width takes at the edge)
    wmin = 0.5 * (su * (dz_up - zu) + sd * (dz_dn - zd))
    if not 0 < wmin < 1e-9:
        raise BenchError(f"pfd: the narrowest pulse comes out {wmin * 1e12:.1f} ps (the zone's edge against the width"
                         f" line's zero)")
    run.note(f"pfd: narrowest pulse {wmin * 1e12:.1f} ps (the width line at the zone's edges)")
    run.note(f"pfd: dead zone {dz_up * 1e9:.3f} ns (up) / {dz_dn * 1e9:.3f} ns (dn); widths |dt| - {zu * 1e9:.3f} ns"
             f" x {su:.3f} (up), |dt| - {zd * 1e9:.3f} ns x {sd:.3f} (dn); ref_clk {np.mean(r2c) * 1e12:.0f} ps after ref_in"
             f" (+-{0.5 * np.ptp(r2c) * 1e12:.1f} ps over the cycles: the runs' timing noise)")
    return {"pfd_dz_up_s": dz_up, "pfd_dz_dn_s": dz_dn, "pfd_slope": 0.5 * (su + sd), "ref_to_clk_s": float(np.mean(r2c)),
            "pfd_wmin_s": wmin,
            "slopes": (su, sd), "zero_width": (zu, zd)}


# ---------------------------------------------------------------- the window detector's thresholds

# The window run: the detector's chain at WIN_CODE with the smp edge stepped over two short regions of the sampling
# lateness, one about each edge of drill_lockdet's window. drill_lockdet decides at smp's falling edge on vsam as it
# stands then (z: vsam - vtrip just before that edge; the pump's read u, HOLD_BEFORE_PUL_S before pul, is the
# transfer's value 1 ns into the hold, which at the high levels of the early edge is still rising: a cycle that
# follows a lower one read u = +306 mV and decided on z = +404 mV, bench model's window run at tt, commit 7c0b405).
# Each cycle gives two things: the decision on its z, which brackets each comparator's threshold on z
# (window_threshold: the highest z of one output state below the lowest of the other), and the value that z settles
# to at the cycle's phase, (z_k - m z_(k-1)) / (1 - m) with the sampler's memory m (settled_samples), which traces
# the settled z against the cycles' own lateness. Each edge is where that settled curve meets its threshold
# (curve_crossing). A cycle's decision stands whatever vsam held before it, so the cycles need not have settled and
# the regions need not start far before their edges: the sweeps before this one held each region's lag steady
# (33 cycles, 29 of them used, against 20 and 16 here) and took it off as m / (1 - m) planned steps, where the early
# edge's cycles land about 2.2 ps apart for 3 planned (the sampler's switch moves osc's crossing there), so that
# their early edge lay 0.65..0.8 ps early (their own data at tt, ss_hot and ff_cold analysed this way, design runs at
# commit 7c0b405; the late edges within 0.2 ps). m is the pump's read's memory (sam_memory); fitted on z in the
# aperture run it is 0.436 against 0.455 at tt (0.399 against 0.419 at ss_hot), which moves the edges by 0.1..0.2 ps.
WIN_REGIONS_S = ((-42e-12, -21e-12), (25e-12, 46e-12))   # the window run's two regions of planned sampling
                                  # lateness, from the held value's zero (center): about the early edge and the late
                                  # one. The early edge's cycles land late of their plan (the sampler moves osc's
                                  # crossing there: by +12 ps at a planned -60 ps and +7 ps at -36 ps at tt, +8 and
                                  # +2.5 ps at ss_hot), so the edges lie at about -35 / +38.5 ps planned at tt,
                                  # -28.5 / +32.5 ps at ss_hot and -31.5 / +35.5 ps at ff_cold (bench model's window
                                  # runs, design runs at commit 7c0b405), 27.0..31.0 ps before the zero and 31.1..36.0
                                  # ps after it in the cycles' own lateness; each region held them with 6 ps or more
                                  # to spare there. On the tree at commit eec5e1c the early edge lies at about -37.5
                                  # ps planned at tt, where the region's first cycles, the deck's first, still climb
                                  # from its start and miss win_hi (docs/failures/window_first_region_start.md). When
                                  # an edge is not bracketed a second run covers that edge's region of WIN_WIDE_S
                                  # alone (window_stage)
WIN_WIDE_S = ((-60e-12, -15e-12), (16e-12, 52e-12))   # the wider regions of the run before this one: the early
                                  # one 16 used cycles and two lead, the late one 13 and two (33 cycles for both)
WIN_STEP_S = 3e-12                # one step a cycle (each region after WIN_LEAD cycles at its first lateness): z
                                  # moves 25..30 mV a step about the edges, the bracket of each threshold on z
WIN_LEAD = 2                      # cycles at a region's first lateness before its used ones: z within about 0.1 V
WIN_CODE = 3                      # the pulser's code in that run (the window is decided before the pump acts)
WIN_READ_BEFORE_S = 0.6e-9        # the outputs are read this long before the next sampling edge (the run
                                  # ends 0.5 ns before the cycle after its last)
WIN_DECIDE_BEFORE_S = 50e-12      # z, the value drill_lockdet decides on, is read this long before smp's falling edge
WIN_JUMP_MAX_V = 0.08             # a cycle's settled value is traced only when z moved at most this from the cycle
                                  # before: the settled value takes vsam's step from one strobe to the next
                                  # transfer (-22..-26 mV over the window run's levels at tt) for the old level's,
                                  # and the transfer's own share m for a constant one
WIN_BRACKET_MAX_V = 0.06          # a threshold's bracket on z may be at most this wide (about 2 steps)


def window_cycles(center, regions=WIN_REGIONS_S, step=WIN_STEP_S):
    """The window run's cycles for detector_plan (code, lateness in periods, stretch, used, kind): each region
    about `center`, WIN_LEAD cycles at its first lateness (not used), then one a step to its end."""
    out = []
    for a, b in regions:
        n = int(round((b - a) / step))
        out += [(WIN_CODE, (center + a) / T_OSC, 0.0, False, "near")] * WIN_LEAD
        out += [(WIN_CODE, (center + a + k * step) / T_OSC, 0.0, True, "near") for k in range(n + 1)]
    return out


def window_reads(w, rows, vdd):
    """Every cycle of the window run in order (lead cycles too): {'err' (lateness), 'z' (vsam - vtrip
    WIN_DECIDE_BEFORE_S before smp's falling edge: what drill_lockdet decides on), 'use', 'hi', 'lo'} with the
    outputs read just before the next sampling edge; and the latest time after a sampling edge at which an output
    changed."""
    t = w["time"]
    h = vdd / 2
    falls = crossings(t, w["v(smp)"], h, "fall")
    held = w["v(vsam)"] - w["v(vtrip)"]
    out, late = [], 0.0
    for r in rows:
        t0, t1 = r["t_smp"], r["t_smp"] + T_REF - WIN_READ_BEFORE_S
        if t1 > t[-1]:
            raise BenchError("window run: the run ends inside a cycle")
        f = falls[(falls > t0) & (falls < t1)]
        if f.size != 1:
            raise BenchError(f"window run: {f.size} falling smp edges in the cycle at {t0 * 1e9:.2f} ns")
        bits = []
        for o in ("wh", "wl"):
            v = w[f"v({o})"]
            bits.append(bool(float(np.interp(t1, t, v)) > h))
            ch = np.concatenate([crossings(t, v, h, "rise"), crossings(t, v, h, "fall")])
            ch = ch[(ch > t0) & (ch < t1)]
            if ch.size > 1:
                raise BenchError(f"window run: {o} changes {ch.size} times in the cycle at {t0 * 1e9:.2f} ns")
            if ch.size:
                late = max(late, float(ch[0] - t0))
        out.append({"err": r["err"], "z": float(np.interp(f[0] - WIN_DECIDE_BEFORE_S, t, held)), "use": r["use"],
                    "hi": bits[0], "lo": bits[1]})
    return out, late


class NotBracketed(BenchError):
    """The window run's cycles do not bracket an edge: a wider run can."""


def window_threshold(reads, out, max_bracket=WIN_BRACKET_MAX_V):
    """A comparator's threshold on z (the value it decides on) from every cycle's (z, decision): 'hi' is on above
    it, 'lo' below it. The threshold lies between the highest z of the lower state and the lowest z of the upper one
    (the midpoint is returned, and the bracket); raises NotBracketed when one state is missing or the bracket is
    wider than max_bracket, BenchError when the states overlap (no one threshold decides them)."""
    if out not in ("hi", "lo"):
        raise BenchError(f"window: output {out!r}")
    u = np.array([float(r["z"]) for r in reads])
    on = np.array([bool(r[out]) for r in reads])
    if u.size == 0 or not np.all(np.isfinite(u)):
        raise BenchError("window: no cycles, or a value z that is not finite")
    upper = on if out == "hi" else ~on            # the state of the cycles above the threshold
    if upper.all() or not upper.any():
        raise NotBracketed(f"window: win_{out} is {'on' if on.all() else 'off'} in every cycle ({u.min() * 1e3:+.0f}.."
                           f"{u.max() * 1e3:+.0f} mV)")
    below, above = float(u[~upper].max()), float(u[upper].min())
    if not below < above:
        raise BenchError(f"window: win_{out} is not decided by one threshold on z (its states overlap"
                         f" over {above * 1e3:+.1f}..{below * 1e3:+.1f} mV)")
    if above - below > max_bracket:
        raise NotBracketed(f"window: win_{out}'s threshold is bracketed only within {below * 1e3:+.1f}..{above * 1e3:+.1f}"
                           f" mV (at most {max_bracket * 1e3:.0f} mV wide)")
    return 0.5 * (below + above), (below, above)


def settled_curve(reads, memory, jump_max=WIN_JUMP_MAX_V):
    """The settled z against lateness from the window run's cycles in order: (lateness, (z_k - m z_(k-1)) / (1 - m))
    of each used cycle whose z moved at most jump_max from the cycle before it, sorted by lateness."""
    u = [float(r["z"]) for r in reads]
    if len(u) < 2:
        raise BenchError("window: fewer than two cycles")
    v = settled_samples(u, memory)
    pts = [(float(r["err"]), v[k]) for k, r in enumerate(reads)
           if k and r["use"] and abs(u[k] - u[k - 1]) <= jump_max]
    return sorted(pts)


def curve_crossing(points, level, what):
    """The lateness at which a settled curve (lateness, value) falls through level: linear between the two
    points either side; raises NotBracketed unless it does exactly once and never rises through it."""
    pts = sorted(points)
    x = np.array([p[0] for p in pts])
    y = np.array([p[1] for p in pts])
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise NotBracketed(f"window: {x.size} points of the settled curve about {what}, or two at one lateness")
    above = y > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if falls.size != 1 or rises.size:
        raise NotBracketed(f"window: the settled z crosses {what} ({level * 1e3:+.1f} mV) falling {falls.size}"
                           f" and rising {rises.size} times over {x[0] * 1e12:+.1f}..{x[-1] * 1e12:+.1f} ps (once,"
                           f" falling, due)")
    i = int(falls[0])
    return float(x[i] + (y[i] - level) * (x[i + 1] - x[i]) / (y[i] - y[i + 1]))


WIN_SIDES = ("hi", "lo")          # the window's edges in the order of the regions (WIN_REGIONS_S, WIN_WIDE_S)


def window_side(reads, memory, split, out):
    """One edge of the window from a window run's cycles in order: the lateness at which the settled z meets the
    comparator's threshold (window_threshold over every cycle of the run, settled_curve, curve_crossing), on the
    cycles earlier than `split` (a lateness inside the window: the held value's zero) for win_hi, which turns off
    there, and on the later ones for win_lo, which turns on. Returns (lateness, threshold); raises NotBracketed
    where that edge lies outside the cycles."""
    if out not in WIN_SIDES:
        raise BenchError(f"window: output {out!r}")
    thr, _ = window_threshold(reads, out)
    curve = settled_curve(reads, memory)
    pts = [p for p in curve if (p[0] < split if out == "hi" else p[0] > split)]
    return curve_crossing(pts, thr, f"win_{out}'s threshold"), thr


def window_outputs_apart(reads):
    """Raises unless a window run has enough cycles and never has win_hi and win_lo on together."""
    if len(reads) < 4:
        raise BenchError("window run: too few cycles")
    if any(r["hi"] and r["lo"] for r in reads):
        raise BenchError("window run: win_hi and win_lo on together")


def window_check(l_hi, l_lo, thr_hi, thr_lo, split):
    """Raises unless the window is a window: win_hi's threshold above win_lo's, the edges either side of split."""
    if not thr_hi > thr_lo:
        raise BenchError(f"window run: the window is empty (win_hi above {thr_hi * 1e3:+.1f} mV, win_lo below"
                         f" {thr_lo * 1e3:+.1f} mV)")
    if not l_hi < split < l_lo:
        raise BenchError("window run: the window's edges do not lie either side of the held value's zero")


def window_edges(reads, memory, split):
    """The lateness at which win_hi turns off (on for an earlier smp edge: osc still high) and at which win_lo turns
    on (later), both from one run's cycles (window_sides, as the window stage reads them). Returns (l_hi, l_lo,
    thr_hi, thr_lo). Raises when the outputs are ever on together or the window is empty, NotBracketed where an edge
    lies outside the cycles."""
    got, missed = window_sides(reads, memory, split)
    if missed:
        raise next(iter(missed.values()))
    (l_hi, thr_hi), (l_lo, thr_lo) = got["hi"], got["lo"]
    window_check(l_hi, l_lo, thr_hi, thr_lo, split)
    return l_hi, l_lo, thr_hi, thr_lo


def window_sides(reads, memory, split, sides=WIN_SIDES):
    """Each edge of `sides` from one run's cycles: ({side: (lateness, threshold)} of those the cycles bracket,
    {side: the NotBracketed error} of the others). Raises when the outputs are ever on together."""
    reads = list(reads)
    window_outputs_apart(reads)
    got, missed = {}, {}
    for side in sides:
        try:
            got[side] = window_side(reads, memory, split, side)
        except NotBracketed as e:
            missed[side] = e
    return got, missed


def wide_regions(missed, wide=WIN_WIDE_S):
    """The regions of the second window run: the wide region of each edge that the first run did not bracket,
    in the regions' order (WIN_SIDES); raises for an edge that is not one of the window's."""
    bad = [s for s in missed if s not in WIN_SIDES]
    if bad or not missed:
        raise BenchError(f"window: no wide region for the edges {sorted(missed)}")
    return tuple(wide[k] for k, s in enumerate(WIN_SIDES) if s in missed)


def wave_value(wave, phase):
    """The model's wave (osc - vtrip against the phase in cycles after the locking crossing, periodic) at
    phase, linearly interpolated: as the model reads it."""
    wave = np.asarray(wave, dtype=float)
    x = (phase % 1.0) * wave.size
    i = int(math.floor(x))
    f = x - i
    return float(wave[i % wave.size] + f * (wave[(i + 1) % wave.size] - wave[i % wave.size]))


def window_run(run, name, ring, edge, v30, center, regions):
    """One window run over `regions` about center: (its cycles read in order, the latest output change)."""
    plan = detector_plan(ring, edge, cycles=window_cycles(center, regions))
    run.run(name, detector_deck(run, ring, edge, v30, plan).replace("gains_detector_done", f"gains_{name}_done")
            .replace("wrdata detector.txt", f"wrdata {name}.txt"))
    w = run.wave(f"{name}.txt", det_save(run))
    rows = detector_cycles(w, plan, run.vdd, run.sample_node)
    return window_reads(w, rows, run.vdd)


def window_stage(run, ring, edge, v30, center, memory):
    """drill_lockdet's window on the sampling time: the detector's chain (the sampler on the ring-like edge, as
    the aperture and detector runs) with the smp edge stepped over the regions of WIN_REGIONS_S about the held
    value's zero (center, the planned lateness that lands there); each edge where the settled held value meets its
    comparator's threshold (window_side), and the decision time (window_reads). An edge that its region does not
    bracket is taken from a second run over that edge's region of WIN_WIDE_S alone (wide_regions); the other edge
    stays the first run's. The cycles land off their plan as the aperture run's do: the held value's zero at about
    center."""
    reads, late = window_run(run, "window", ring, edge, v30, center, WIN_REGIONS_S)
    got, missed = window_sides(reads, memory, center)
    cycles, runs = len(reads), ["window"]
    if missed:
        regions = wide_regions(missed)
        run.note("window: " + "; ".join(str(e) for e in missed.values()) + "; run again over "
                 + ", ".join(f"{a * 1e12:+.0f}..{b * 1e12:+.0f}" for a, b in regions)
                 + f" ps of the held value's zero for win_{' and win_'.join(missed)} alone")
        wide, late_wide = window_run(run, "window_wide", ring, edge, v30, center, regions)
        more, still = window_sides(wide, memory, center, sides=tuple(missed))
        if still:
            raise next(iter(still.values()))
        got.update(more)
        late = max(late, late_wide)
        cycles, runs = cycles + len(wide), runs + ["window_wide"]
    (l_hi, thr_hi), (l_lo, thr_lo) = got["hi"], got["lo"]
    window_check(l_hi, l_lo, thr_hi, thr_lo, center)
    if not 0 < late < T_REF - WIN_READ_BEFORE_S:
        raise BenchError(f"window run: an output changes {late * 1e9:.2f} ns after the sampling edge")
    return {"l_hi": l_hi, "l_lo": l_lo, "strobe_s": late, "thr_hi": thr_hi, "thr_lo": thr_lo,
            "cycles": cycles, "runs": runs}


def window_in_wave(l_hi, l_lo, aperture, wave, f_cal=F_CAL):
    """The window's edges on the sampling time carried onto the model's sample u: the wave one aperture after the
    smp edge at each edge's lateness (at f_cal). Returns (win_hi_v, win_lo_v)."""
    u_hi, u_lo = wave_value(wave, (l_hi + aperture) * f_cal), wave_value(wave, (l_lo + aperture) * f_cal)
    if not u_hi > u_lo:
        raise BenchError(f"window: carried onto the wave it is empty ({u_hi:.4f} .. {u_lo:.4f} V)")
    return u_hi, u_lo


# ---------------------------------------------------------------- the window detector after a handover

# The handover run: drill_lockdet wired as drill_core wires it, its enables stepped as the logic steps them at a hop,
# its bits read as drill_acq reads them. The deck takes drill_core's own instance lines of the blocks on vsam's path
# (HO_BLOCKS: drill_refbuf, drill_bias, drill_pulser, drill_sampler, drill_pump, drill_lockdet) and drill_core's wire
# loads on their nets, so that whichever core net feeds a block's enable in drill_core feeds it here. Around them:
# the reference through 50 ohm with 0.5 ns edges; en and ss_en from kit buf_2 cells (the logic's outputs), their
# inputs stepped HO_EN_DELAY_S after the reference's mid-edge; the trim code from tie cells; osc a level through
# 1 kohm of kit resistor onto the ring node's 15 fF (the ring is not run: only the held level matters here), stepped
# in the track phase; vtrip a stand-in of the replica (vtrip_standin); vctrl a 1.8 pF MIM and 1 kohm of kit resistor
# to a source. ref_clk drives a kit clkbuf_4 (the logic's clock tree) that clocks a kit dfxtp_1 on each window bit:
# the flip-flop's Q after a rising ref_clk edge is what the logic reads there, the decision on the sample of the
# edge before.
# The plan (handover_plan): HO_LOCKED cycles of a locked channel (en = ss_en = 1, osc at vtrip: the held sample in
# the window, so the detector's last decision before the hop is "in the window"), then two hops: ss_en low for
# HO_FLL cycles (a hop's FLL phase, about a microsecond), osc stepped out of the window HO_LEAD cycles before the
# handover (so that vsam, which keeps part of its last sample, stands well outside by then: above for the first hop,
# below for the second, HO_LEVEL_V from vtrip), ss_en high again (the handover), and HO_READS reads after it. Read j
# (j = 0 at the first rising ref_clk edge after the handover's) reports the sample of the edge before it, so read 0
# judges the sample taken at the handover's own edge (smp rises just before ref_clk, and ss_en a flip-flop's delay
# after it). Each read must be (1, 0) after the first hop and (0, 1) after the second: a read that is not misreports
# the held sample (handover_figures).
HO_BLOCKS = ("drill_refbuf", "drill_bias", "drill_pulser", "drill_sampler", "drill_pump", "drill_lockdet")
HO_T0_S = 5e-9                    # the reference source's first rising edge starts here (its mid-edge 0.25 ns later)
HO_LOCKED = 6                     # cycles of a locked channel from the start (the operating point has en = ss_en = 1)
HO_FLL = 40                       # cycles with ss_en low before each handover: a hop's FLL phase (1 us)
HO_LEAD = 4                       # osc steps out of the window this many cycles before the handover
HO_READS = 72                     # reads judged after each handover
HO_LEVEL_V = 0.5                  # osc this far above (first hop) or below (second) vtrip: past either threshold
HO_CODE = 3                       # the pulser's trim code (the detector decides before the pump acts)
HO_EN_DELAY_S = 1.0e-9            # the enables' input edges this long after the reference's mid-edge (ref_clk, the
                                  # logic's clock tree and a flip-flop), 0.1 ns ramps
HO_OSC_AT_S = 18e-9               # osc's level steps this long after the reference's mid-edge (smp low: tracking)
HO_RING_C_F = 15e-15              # the ring node's own capacitance on osc (drill_vco's wire estimate of a ring node)
HO_READ_AFTER_S = 3e-9            # a flip-flop's Q is read this long after ref_clk's rising crossing of vdd/2
HO_TMAX_S = 0.25e-9               # the run's largest time step
HO_SIDES = (("hi", (1, 0)), ("lo", (0, 1)))   # each hop's held side and the reads (win_hi, win_lo) due after it


def handover_plan(reads=HO_READS, fll=HO_FLL, locked=HO_LOCKED, lead=HO_LEAD):
    """The handover run's cycles: {'hops': [{'side', 'due', 'fall', 'rise', 'step'} each: the cycles whose
    reference edge takes ss_en low and high again and the one in whose track phase osc steps out of the window],
    'back': the cycles in whose track phase osc returns to vtrip, 'cycles': the cycles in all (the last read's
    edge is the last)}."""
    if not (reads >= 1 and fll > lead >= 1 and locked >= 1):
        raise BenchError(f"handover plan: reads {reads}, FLL cycles {fll}, lead {lead}, locked cycles {locked}")
    hops, back, start = [], [], locked
    for side, due in HO_SIDES:
        rise = start + fll
        hops.append({"side": side, "due": due, "fall": start, "rise": rise, "step": rise - lead - 1})
        start = rise + reads
        back.append(start)
    return {"hops": hops, "back": back[:-1], "cycles": start + 1, "reads": reads}


def ref_mid(k):
    """The reference's mid-edge of cycle k in the handover run (s)."""
    return HO_T0_S + 0.25e-9 + k * T_REF


def core_lines(core_text, blocks=HO_BLOCKS):
    """drill_core's own lines for the blocks named: (instance lines, wire-load lines on their nets), each line as
    drill_core gives it (continuations joined). Every block must have one instance there."""
    m = re.search(r"(?ims)^\.subckt\s+drill_core\s.*?^\.ends", core_text)
    if not m:
        raise BenchError("no drill_core subcircuit in blocks/drill_core.spice")
    body = re.sub(r"\n\+", " ", m[0]).splitlines()[1:-1]
    cards = [ln.split() for ln in body if ln.strip() and not ln.lstrip().startswith(("*", "."))]
    inst = {}
    for tok in cards:
        if tok[0][0] in "xX" and len(tok) >= 3 and tok[-1] in blocks:
            if tok[-1] in inst:
                raise BenchError(f"drill_core: two instances of {tok[-1]}")
            inst[tok[-1]] = tok
    missing = [b for b in blocks if b not in inst]
    if missing:
        raise BenchError(f"drill_core has no instance of {', '.join(missing)}")
    nets = {n.lower() for tok in inst.values() for n in tok[1:-1]}
    wires = [tok for tok in cards if tok[0][0] in "cC" and len(tok) == 4 and tok[1].lower() in nets]
    return [" ".join(inst[b]) for b in blocks], [" ".join(t) for t in wires]


def handover_deck(run, core_text, vtrip_level, vctrl_level, plan):
    """The handover run's deck (see above) and the vectors that it writes."""
    vdd = run.vdd
    instances, wires = core_lines(core_text)
    nets = {n.lower() for line in instances for n in line.split()[1:-1]}
    for need in ("ref_in", "en", "ss_en", "osc", "vtrip", "vctrl", "win_hi", "win_lo", "trim0", "trim1", "trim2", "trim3"):
        if need not in nets:
            raise BenchError(f"handover run: drill_core's blocks {', '.join(HO_BLOCKS)} have no net {need}")
    t_end = ref_mid(plan["cycles"] - 1) + 2 * HO_READ_AFTER_S
    ss = [(0.0, vdd)]
    for h in plan["hops"]:
        for k, level in ((h["fall"], 0.0), (h["rise"], vdd)):
            t = ref_mid(k) + HO_EN_DELAY_S
            ss += [(t - 0.05e-9, ss[-1][1]), (t + 0.05e-9, level)]
    ss.append((t_end, ss[-1][1]))
    osc = [(0.0, vtrip_level)]
    steps = [(h["step"], vtrip_level + (HO_LEVEL_V if h["side"] == "hi" else -HO_LEVEL_V)) for h in plan["hops"]]
    for k, level in sorted(steps + [(k, vtrip_level) for k in plan["back"]]):
        t = ref_mid(k) + HO_OSC_AT_S
        osc += [(t - 0.25e-9, osc[-1][1]), (t + 0.25e-9, level)]
    osc.append((t_end, osc[-1][1]))
    code = bits(HO_CODE)
    lines = [run.head("handover: drill_lockdet as drill_core wires it, ss_en low for a hop's FLL phase and high again"),
             "* drill_core's own lines of the blocks on vsam's path (blocks/drill_core.spice), and its wire loads on their nets",
             *instances, *wires,
             vtrip_standin(vtrip_level).replace("Cw_vtrip vtrip vss 3f\n", "").rstrip(),
             "* 40 MHz reference through 50 ohm, 0.5 ns edges",
             f"Vref refsrc 0 PULSE(0 {{vdd}} {HO_T0_S * 1e9:.4g}n 0.5n 0.5n 12n 25n)", "Rref refsrc ref_in 50",
             "* ref_clk: the logic's clock tree (a clkbuf_4) and 20 fF of wire; it clocks a flip-flop on each window bit",
             f"Xlref ref_clk vss vss vdd vdd lclk {CLKBUF4}", "Clref ref_clk vss 20f", "Cw_lclk lclk vss 5f",
             f"Xfwh lclk win_hi vss vss vdd vdd qwh {DFF}", f"Xfwl lclk win_lo vss vss vdd vdd qwl {DFF}",
             "Cw_whl win_hi vss 5f", "Cw_wll win_lo vss 5f",
             "* en and ss_en from kit buf_2 cells, as the logic's outputs drive them",
             f"Xben hi vss vss vdd vdd en {BUF2}",
             f"Vssi ssi 0 PWL(" + " ".join(f"{a * 1e9:.6f}n {b:.5g}" for a, b in ss) + ")",
             f"Xbss ssi vss vss vdd vdd ss_en {BUF2}", "Cw_en en vss 3f", "Cw_ss_en ss_en vss 3f",
             f"* trim code {HO_CODE} from tie cells",
             *[f"Xtt{b} vss vss vdd vdd " + (f"trim{b} ttl{b}" if code[b] else f"tth{b} trim{b}") + f" {TIE}" for b in range(4)],
             "* osc: a level through 1 kohm of kit resistor onto the ring node's capacitance",
             f"Vosc oscs 0 PWL(" + " ".join(f"{a * 1e9:.6f}n {b:.6f}" for a, b in osc) + ")",
             "XRosc oscs osc vss sky130_fd_pr__res_high_po w=1 l=3", f"Cring osc vss {HO_RING_C_F * 1e15:.4g}f",
             "* vmid: drill_lpf's preset switch and 5 fF of wire",
             "Cw_vmid vmid vss 6f",
             "* vctrl: a 1.8 pF MIM and 1 kohm of kit resistor to the control voltage",
             "XCl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30", "XRl vctrl vl vss sky130_fd_pr__res_high_po w=1 l=3",
             f"Vl vl 0 dc {vctrl_level:.6f}"]
    save = ["v(ref_in)", "v(ref_clk)", "v(lclk)", "v(smp)", "v(en)", "v(ss_en)", "v(osc)", "v(vsam)", "v(vtrip)",
            "v(win_hi)", "v(win_lo)", "v(qwh)", "v(qwl)"]
    ctl = [f"tran 1p {t_end:.6g} 0 {HO_TMAX_S:.4g}", f"wrdata handover.txt {' '.join(save)}"]
    return "\n".join(lines) + "\n" + control(ctl, "handover"), save


def handover_reads(t, w, plan, vdd):
    """Each hop's reads from the handover run's waves (t, and w[name] for v(ref_in), v(ref_clk), v(ss_en), v(qwh),
    v(qwl)): {'side', 'due', 'rise_s' (ss_en's rising crossing of vdd/2), 'reads': [(win_hi, win_lo) read j]}.
    Read j is the flip-flops' Q HO_READ_AFTER_S after the (j+1)-th rising ref_clk crossing after ss_en's rise,
    which must be a clean level (below 0.2 or above 0.8 of vdd); the run must hold the plan's reference edges
    and ss_en's edges as planned."""
    t = _arr(t, "handover run: time")
    ref = crossings(t, _arr(w["v(ref_in)"], "ref_in"), vdd / 2, "rise")
    clk = crossings(t, _arr(w["v(ref_clk)"], "ref_clk"), vdd / 2, "rise")
    if ref.size != plan["cycles"] or clk.size != plan["cycles"]:
        raise BenchError(f"handover run: {ref.size} reference and {clk.size} ref_clk edges, {plan['cycles']} planned")
    if np.any(np.abs(ref - np.array([ref_mid(k) for k in range(plan["cycles"])])) > 0.2e-9):
        raise BenchError("handover run: the reference edges are not where the plan puts them")
    ss = _arr(w["v(ss_en)"], "ss_en")
    rises, falls = crossings(t, ss, vdd / 2, "rise"), crossings(t, ss, vdd / 2, "fall")
    if rises.size != len(plan["hops"]) or falls.size != len(plan["hops"]):
        raise BenchError(f"handover run: ss_en rises {rises.size} and falls {falls.size} times, {len(plan['hops'])} hops planned")
    q = {"hi": _arr(w["v(qwh)"], "qwh"), "lo": _arr(w["v(qwl)"], "qwl")}
    out = []
    for h, up in zip(plan["hops"], rises):
        if not clk[h["rise"]] < up < clk[h["rise"]] + HO_EN_DELAY_S + 1e-9:
            raise BenchError(f"handover run: ss_en rises at {up * 1e9:.2f} ns, not just after ref_clk's edge of cycle {h['rise']}")
        reads = []
        for j in range(plan["reads"]):
            at = clk[h["rise"] + 1 + j] + HO_READ_AFTER_S
            bit = []
            for side in ("hi", "lo"):
                v = float(np.interp(at, t, q[side])) / vdd
                if 0.2 <= v <= 0.8:
                    raise BenchError(f"handover run: win_{side}'s flip-flop at {v * vdd:.3f} V at {at * 1e9:.2f} ns (read {j} "
                                     f"after the {h['side']} hop): no logic level")
                bit.append(int(v > 0.5))
            reads.append(tuple(bit))
        out.append({"side": h["side"], "due": tuple(h["due"]), "rise_s": float(up), "reads": reads})
    return out


def handover_figures(hops):
    """From handover_reads: {'misreads': reads in all that do not give the due (win_hi, win_lo), 'blind': {side:
    the number of reads before the first from which every read of that hop is due (0: all due), or None when its
    last read is not due}, 'blind_samples': the largest of those, or None when one is None}."""
    if not hops:
        raise BenchError("handover figures: no hops")
    misreads, blind = 0, {}
    for h in hops:
        if not h["reads"] or any(len(r) != 2 or any(b not in (0, 1) for b in r) for r in h["reads"]):
            raise BenchError(f"handover figures: the {h.get('side')} hop's reads are not pairs of bits")
        ok = [tuple(r) == tuple(h["due"]) for r in h["reads"]]
        misreads += ok.count(False)
        if not ok[-1]:
            blind[h["side"]] = None
        else:
            n = len(ok)
            while n > 0 and ok[n - 1]:
                n -= 1
            blind[h["side"]] = n
    worst = None if any(n is None for n in blind.values()) else max(blind.values())
    return {"misreads": misreads, "blind": blind, "blind_samples": worst}


def handover_stage(run, vtrip_level, vctrl_level, plan=None):
    """The handover run (see above) at this corner: {'misreads', 'blind' (handover_figures), 'hops' (the reads),
    'blind_samples' (the larger of the two hops' blind counts, or None when a hop never gives its due read)}."""
    plan = plan or handover_plan()
    core = benchlib.ROOT / "blocks" / "drill_core.spice"
    if not core.is_file():
        raise BenchError(f"no {core}: the handover run takes drill_core's own wiring")
    text, save = handover_deck(run, core.read_text(), vtrip_level, vctrl_level, plan)
    run.run("handover", text)
    w = run.wave("handover.txt", save)
    hops = handover_reads(w["time"], w, plan, run.vdd)
    figs = handover_figures(hops)
    figs["hops"] = hops
    for h in hops:
        n = figs["blind"][h["side"]]
        run.note(f"handover: the {h['side']} hop's reads " + ("every one due" if n == 0 else
                 f"due from read {n} on (its sample taken {n * T_REF * 1e9:.0f} ns after the handover's)" if n is not None
                 else f"not due by its last read ({len(h['reads'])} reads)")
                 + f"; first read (win_hi, win_lo) {h['reads'][0]}, due {h['due']}")
    return figs


# ---------------------------------------------------------------- the whole measurement

def measure(c, source="schematic", info=None, note=None, run=None, scope="all", codes=range(16)):
    """Every block measurement at corner c (benchlib.corner()); returns the parameter dict of model/PARAMS.md.
    `source` says what the netlists are (schematic until a block is drawn). If `info` is a dict, it receives what
    else the runs found (the channel-30 band and control voltage, the ring's edge, the dc stage, run times) for
    notes. `run`: a Run to measure in (its folder and decks), else a new one.
    scope="calibration": only what the logic's calibration and an FLL-only acquisition use (the dc stage, every
    band's curve with the ring's edge at channel 30, the PFD, the settling times); the sampler's keys, the window
    detector's and every trim code's detector entries are left not measured (None: a partial file, written with
    complete=False, that the model refuses to sample with). sampler_stages adds them to such a dict later (its
    `info` must then be given). scope="all": those stages, then sampler_stages at the trim codes `codes` (every
    code by default; the others' entries left not measured)."""
    if scope not in ("all", "calibration"):
        raise BenchError(f"measure: scope {scope!r} is neither 'all' nor 'calibration'")
    t0 = time.time()
    run = run if run is not None else Run(c, note)
    dc = dc_stage(run)
    osc = oscillator(run, dc["vmid_v"])
    pfd = pfd_stage(run)
    st = settle_stage(run, dc["vmid_v"])
    params = {
        "corner": c["name"], "source": source, "vdd_v": float(c["vdd"]), "temp_c": float(c["temp"]), "f_ref_hz": F_REF,
        "bias_settle_s": st["bias_settle_s"], "vmid_v": dc["vmid_v"], "preset_tau_s": st["preset_tau_s"],
        "r_ohm": dc["r_ohm"], "c1_f": dc["c1_f"], "c2_f": dc["c2_f"], "leak_a": dc["leak_a"],
        "vctrl_grid_v": list(VCTRL_GRID),
        **{f"fvco_hz_b{b:02d}": [float(x) for x in osc["curves"][b]] for b in range(16)},
        "kpd_cal_f_hz": F_CAL, "sr_lock_v_per_s": osc["edge"]["sr_fall"],
        "wave_v": [float(x) for x in wave_from_shape(osc["edge"]["shape"])],   # as the detector stage gives it
        "icp_up_a": dc["icp_up_a"], "icp_dn_a": dc["icp_dn_a"], "pfd_dz_up_s": pfd["pfd_dz_up_s"],
        "pfd_dz_dn_s": pfd["pfd_dz_dn_s"], "pfd_slope": pfd["pfd_slope"], "div_delay_s": osc["div_delay"],
        "ref_to_clk_s": pfd["ref_to_clk_s"],
        "r_gear_ohm": dc["r_gear_ohm"], "gear_step_v": st["gear_step_v"], "icp_gear_up_a": dc["icp_gear_up_a"],
        "icp_gear_dn_a": dc["icp_gear_dn_a"], "icp_fine_up_a": dc["icp_fine_up_a"], "icp_fine_dn_a": dc["icp_fine_dn_a"],
        "pfd_wmin_s": pfd["pfd_wmin_s"],
        **{k: None for k in SAMPLER_KEYS + WINDOW_KEYS}, **{k: [None] * 16 for k in CODE_KEYS},
    }
    params = check_params(params, complete=False)
    run.note(f"gains: corner {c['name']}, the calibration stages, {time.time() - t0:.0f} s in all ("
             + ", ".join(f"{k} {v:.0f} s" for k, v in run.times.items()) + ")")
    mine = info if info is not None else {}
    mine.update({"band": osc["band"], "v30": osc["v30"], "ring": {k: v for k, v in osc["edge"].items() if k != "shape"},
                 "f_check": osc["f_check"], "times": dict(run.times), "seconds": time.time() - t0,
                 "lags": osc["lags"], "pfd": pfd, "dc": dc, "settle": st, "osc": osc, "run": run})
    if scope == "all":
        params = sampler_stages(mine, params, codes)
    return params


def sampler_stages(info, params, codes=range(16)):
    """The sampler's stages added to a calibration-scope parameter dict (measure's, whose `info` this is, in the
    same Run): the ring-like edge, the aperture run (the sampler's memory and aperture), the detector and pump at
    the trim codes `codes` (the others' entries stay not measured: a partial dict, which check_params(complete=
    False) and write_params(complete=False) take), the window run and the handover run. Returns the dict; `info`
    receives 'edge', 'memory', 'lockdet', 'window_lateness', 'handover' and the run times."""
    run, osc = info["run"], info["osc"]
    codes = sorted(set(codes))
    t0 = time.time()
    before = set(run.times)
    found = {}
    edge = edge_stage(run, osc["edge"])
    center = aperture_stage(run, osc["edge"], edge, osc["v30"], found)
    det = detector_stage(run, osc["edge"], edge, osc["v30"], center, memory=found["memory"]["m"], codes=codes)
    ld = window_stage(run, osc["edge"], edge, osc["v30"], center, found["memory"]["m"])
    l_hi, l_lo = ld["l_hi"], ld["l_lo"]
    win_hi, win_lo = window_in_wave(l_hi, l_lo, found["aperture"], det["wave"])
    run.note(f"window: win_hi for a smp edge earlier than {l_hi * 1e12:+.1f} ps, win_lo later than"
             f" {l_lo * 1e12:+.1f} ps of osc's crossing ({(l_lo - l_hi) * 1e12:.1f} ps wide at {F_CAL / 1e6:.0f} MHz,"
             f" {(-found['aperture'] - l_hi) * 1e12:.1f} / {(l_lo + found['aperture']) * 1e12:.1f} ps either side of"
             f" the held value's zero at {-found['aperture'] * 1e12:+.1f} ps); in the model's sample u"
             f" {win_hi * 1e3:+.1f} / {win_lo * 1e3:+.1f} mV; the outputs settle {ld['strobe_s'] * 1e9:.2f} ns after the"
             f" sampling edge at the latest")
    ho = handover_stage(run, osc["edge"]["vtrip"], osc["v30"])
    if ho["blind_samples"] is None:
        raise BenchError(f"handover: the window bits do not give the held sample by the last of {HO_READS} reads after a"
                         f" handover ({ho['misreads']} misreads): the model has no start-up for the window detector")
    table = det["codes"]

    def per_code(key):
        return [None if cd is None else cd[key] for cd in table]

    out = dict(params)
    out.update({"tau_pul_s": per_code("tau"), "pul_start_s": det["pul_start"], "kpd_c_per_s": per_code("kpd"),
                "q0_c": per_code("q0"), "qsat_pos_c": per_code("qsat_pos"), "qsat_neg_c": per_code("qsat_neg"),
                "sam_memory": found["memory"]["m"], "ref_to_smp_s": det["ref_to_smp"],
                "aperture_s": found["aperture"], "win_hi_v": win_hi, "win_lo_v": win_lo, "win_strobe_s": ld["strobe_s"],
                "win_blind_samples": float(ho["blind_samples"]), "wave_v": [float(x) for x in det["wave"]]})
    out = check_params(out, complete=(codes == list(range(16))))
    times = {k: v for k, v in run.times.items() if k not in before}
    run.note(f"gains: corner {out['corner']}, the sampler's stages at trim code"
             f"{'s 0..15' if len(codes) == 16 else ('s ' if len(codes) > 1 else ' ') + ', '.join(str(k) for k in codes)},"
             f" {time.time() - t0:.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()) + ")")
    info.update({"edge": edge, "memory": found["memory"], "lockdet": ld, "window_lateness": (l_hi, l_lo), "handover": ho,
                 "times": dict(run.times), "seconds": info.get("seconds", 0.0) + time.time() - t0})
    return out


def main():
    c = benchlib.corner()
    info = {}
    params = measure(c, info=info)
    path = write_params(params, Path(c["dir"]) / "drill_params.txt",
                        comments=[f"DRILL model parameters at corner {c['name']} ({params['vdd_v']:g} V, {params['temp_c']:g} C),"
                                  f" measured by benches/gains.py on the {params['source']} netlists of this run",
                                  f"channel {CHANNEL}: band {info['band']}, vctrl {info['v30']:.4f} V"])
    print(f"note: wrote {path}", flush=True)


if __name__ == "__main__":
    benchlib.main_guard(main)
