"""Bench `offset`: DRILL's sampling-point offset from the mismatch of its sampler, pulser and pump, untrimmed,
at channel 30 (1200 MHz) and the pulser trim that the gain calibration picks there at the typical corner.

Run by sign-off once for each fixed-seed mismatch sample of the row sampling_offset (`signoff sim CONFIG offset
--corner tt`: SIGNOFF_SEED is set and the corner's header turns the kit's mismatch on). Every leaf block comes
from $SIGNOFF_NETLIST; the decks go to $SIGNOFF_DIR/gains/. Each sample measures what it uses:

 1. mismatch  an operating point of two identical kit transistors: their currents must differ when a seed is
              set (the kit's mismatch is on in these decks), else the bench fails;
 2. ring      drill_vco in the logic's band for channel 30 (logic_choice), loaded on osc as in the loop (sampler tracking, the pump's input on
              vsam and vtrip), at two control voltages, then at the one that they put at 1200 MHz (a secant),
              then at the one that a second secant puts there:
              the falling slope of osc through vtrip, vtrip, and osc's waveform there;
 3. edge      the ring-like edge of benches/gains.py matched to that slope (a kit nand2_2 at three loads);
 4. detector  drill_refbuf from the 40 MHz reference -> smp -> drill_sampler on the ring-like edge ->
              drill_pump, drill_pulser at the logic's trim for channel 30 (kit inverters), drill_bias: a warm-up cycle, then osc's
              falling crossing 1/64 of a period before and after the sampling edge, taken as benches/gains.py
              takes them (code_gains, each cycle's sample settled for the sampler's memory that the aperture
              run fits, as bench model's gains are): the detector's charge per cycle at zero lateness q0 and its
              slope kpd, so that Q = q0 - kpd x is zero at the offset x = q0 / kpd.

Figure: offset_ps, the sampling lateness at which the detector-and-pump charge per reference cycle is zero, in
ps (positive: the loop settles with the sampling edge after osc's falling crossing). Sign-off takes the mean
and 3 sigma of the samples. Any simulation error, missing or unparsed value raises, and the bench exits 1.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import gains  # noqa: E402
from benchlib import BenchError  # noqa: E402

# The operating point: the band and trim that the control logic picks for channel 30 at the corner, from the
# corner's gain set as bench logic has it (tests/cases/params_CORNER.txt, typed in from bench model's run): the
# logic closed around the model (benches/rtl_model.py) from a cold start, its band table and trim table read
# back (logic_choice). BAND_30 is only the default band of ring_deck.
BAND_30 = 14     # the band whose frequency at vmid lies nearest 1200 MHz at tt (the band search's rule)
GAIN_SETS = Path(__file__).resolve().parents[1] / "tests" / "cases"
V_PROBE = (0.80, 0.90)   # V: the two control voltages of the secant for 1200 MHz
RING_NS = 12.0           # each ring run: start-up and about 8 periods measured from RING_FROM_NS
RING_FROM_NS = 5.0
F_TOL = 0.004            # the secant's point must run within this of 1200 MHz
BLOCKS = ("drill_refbuf", "drill_bias", "drill_pulser", "drill_sampler", "drill_pump", "drill_vco")   # the cells
MISMATCH_MIN = 1e-4      # two identical transistors must differ by at least this share when a seed is set


def mismatch_deck(run):
    return "\n".join([run.head("offset: mismatch check, two identical transistors"),
                      "Vg g 0 dc 0.9", "XM1 d1 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5",
                      "XM2 d2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5", "Vd1 vdd d1 dc 0", "Vd2 vdd d2 dc 0"]) + "\n" + \
        gains.control(["op", "let ga = i(vd1)", "let gb = i(vd2)", "echo gains_mm_a = $&ga", "echo gains_mm_b = $&gb"], "mm")


def mismatch_spread(ia, ib):
    """The relative difference of two currents that would be equal without mismatch."""
    ia, ib = float(ia), float(ib)
    if not (ia > 0 and ib > 0):
        raise BenchError(f"mismatch check: currents {ia:.3g} and {ib:.3g} A")
    return abs(ia - ib) / (0.5 * (ia + ib))


def ring_deck(run, band=None):
    """drill_vco in `band` (BAND_30 by default) with its osc-side loads at V_PROBE, then at the secant's vctrl
    for 1200 MHz."""
    band = BAND_30 if band is None else band
    step = 1 / gains.F_CAL / gains.PLAN_STEPS
    lines = [run.head(f"offset: ring at channel 30, band {band}"), "Vc vcs 0 dc 0.85", "Rvc vcs vctrl 1k"]
    for b, bit in enumerate(gains.bits(band)):
        lines += [f"Xib{b} {'lo' if bit else 'hi'} vss vss vdd vdd band{b} {gains.INV}", f"Cw_band{b} band{b} vss 1f"]
    lines += ["Xvco vctrl band0 band1 band2 band3 osc ck vtrip vdd vss drill_vco", gains.osc_loads(),
              f"Cck ck vss {gains.CK_LOAD_F * 1e15:.3g}f", ".ic v(osc)=0"]
    # vectors made before the first analysis outlive the plots of the analyses
    ctl = ["let f0 = 0", "let f1 = 0", "let f2 = 0", "let v2 = 0", "let vn = 0", "let fn = 0", "let v30 = 0", "let hv = 0"]
    for k, v in enumerate(V_PROBE):
        ctl += [f"alter vc dc={v}", f"tran {step / 10:.4g} {RING_NS * 1e-9:.4g} 0 {step:.4g}", "let hv = v(vdd)[0]/2",
                f"meas tran ta{k} when v(osc)=$&hv fall=1 td={RING_FROM_NS * 1e-9:.4g}",
                f"meas tran tb{k} when v(osc)=$&hv fall=7 td={RING_FROM_NS * 1e-9:.4g}",
                f"let f{k} = 6/(tb{k} - ta{k})", f"echo gains_ring_f{k} = $&f{k}"]
    # a secant for 1200 MHz, then a second secant through its point and the nearer probe
    ctl += [f"let v2 = {V_PROBE[0]} + ({gains.F_CAL:.6g} - f0)*({V_PROBE[1]} - {V_PROBE[0]})/(f1 - f0)",
            "alter vc dc=$&v2", f"tran {step / 10:.4g} {RING_NS * 1e-9:.4g} 0 {step:.4g}", "let hv = v(vdd)[0]/2",
            f"meas tran ta2 when v(osc)=$&hv fall=1 td={RING_FROM_NS * 1e-9:.4g}",
            f"meas tran tb2 when v(osc)=$&hv fall=7 td={RING_FROM_NS * 1e-9:.4g}", "let f2 = 6/(tb2 - ta2)",
            f"let vn = {V_PROBE[0]}", "let fn = f0",
            f"if abs(v2 - {V_PROBE[1]}) < abs(v2 - {V_PROBE[0]})", f"let vn = {V_PROBE[1]}", "let fn = f1", "end",
            f"let v30 = v2 + ({gains.F_CAL:.6g} - f2)*(v2 - vn)/(f2 - fn)",
            "echo gains_ring_v30 = $&v30", "alter vc dc=$&v30",
            f"tran {step / 10:.4g} {RING_NS * 1e-9:.4g} 0 {step:.4g}", "wrdata ring.txt v(osc) v(vtrip)"]
    return "\n".join(lines) + "\n" + gains.control(ctl, "ring")


def ring_figures(t, osc, vt, from_s, n_shape=256):
    """The ring at a fixed control voltage: frequency and, averaged over its periods after from_s, the falling
    and rising slopes of osc through vtrip, its share above vtrip, its extremes about vtrip, vtrip, and the shape
    osc - vtrip against phase from the falling crossing."""
    d = osc - vt
    falls = gains.crossings(t, d, 0.0, "fall")
    falls = falls[falls > from_s]
    if falls.size < 4:
        raise BenchError(f"ring: {falls.size} falling crossings of vtrip after {from_s * 1e9:.1f} ns")
    f = gains.kit_edge_figures(t, osc, vt, falls[0], from_s)
    ph = np.linspace(0, 1, n_shape, endpoint=False)
    shapes = [np.interp(a + ph * (b - a), t, d) for a, b in zip(falls, falls[1:])]
    return {"f": (falls.size - 1) / (falls[-1] - falls[0]), "sr_fall": f["sr_fall"], "sr_rise": f["sr_rise"],
            "high": f["high"], "max": f["max"], "min": f["min"], "vtrip": float(np.mean(np.interp(falls, t, vt))),
            "shape": np.mean(shapes, axis=0)}


def zero_of(q0, kpd):
    """The lateness of zero charge of Q = q0 - kpd x (the detector's line at zero lateness): x = q0 / kpd."""
    if not (kpd > 0):
        raise BenchError(f"offset: kpd = {kpd!r} C/s, positive due")
    return q0 / kpd


def logic_choice(c):
    """(band, trim) that the control logic picks for channel 30 on the corner's gain set."""
    import rtl_model
    path = GAIN_SETS / f"params_{c['name']}.txt"
    if not path.is_file():
        raise BenchError(f"no gain set {path} for corner {c['name']}: the offset is taken at the logic's band and trim")
    try:
        figs = rtl_model.model_figures(path, Path(c["dir"]) / "rtl_model", hops=False)
    except rtl_model.RunError as error:
        raise BenchError(f"the logic around the model: {error}") from None
    band, valid = figs["table"][30]
    if not valid:
        raise BenchError("the logic's band table holds no band for channel 30")
    return int(band), int(figs["trims"][band][0])


def measure(c, note=None):
    t0 = time.time()
    band, trim = logic_choice(c)
    run = gains.Run(c, note, blocks=BLOCKS)
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    log = run.run("mm", mismatch_deck(run))
    spread = mismatch_spread(benchlib.measured(log, "gains_mm_a"), benchlib.measured(log, "gains_mm_b"))
    if seeded and spread < MISMATCH_MIN:
        raise BenchError(f"a mismatch sample (seed {os.environ['SIGNOFF_SEED']}) whose identical transistors differ by"
                         f" only {spread:.2e}: the kit's mismatch is off in these decks")
    log = run.run("ring", ring_deck(run, band))
    v30 = benchlib.measured(log, "gains_ring_v30")
    w = run.wave("ring.txt", ["v(osc)", "v(vtrip)"])
    ring = ring_figures(w["time"], w["v(osc)"], w["v(vtrip)"], RING_FROM_NS * 1e-9)
    if abs(ring["f"] / gains.F_CAL - 1) > F_TOL:
        raise BenchError(f"ring: band {band} at {v30:.4f} V runs at {ring['f'] / 1e6:.2f} MHz, not 1200")
    edge = gains.edge_stage(run, ring)
    found = {}
    center = gains.aperture_stage(run, ring, edge, v30, found)
    memory = found["memory"]["m"]
    plan = gains.detector_plan(ring, edge, codes=[trim], sat_codes=(), center=center)
    run.run("detector", gains.detector_deck(run, ring, edge, v30, plan))
    wd = run.wave("detector.txt", gains.det_save(run))
    rows = gains.detector_cycles(wd, plan, run.vdd, run.sample_node, memory=memory)
    g = gains.code_gains([r for r in rows if r["code"] == trim], ring["sr_fall"])
    x = zero_of(g["q0"], g["kpd"])
    run.note(f"offset: seed {os.environ.get('SIGNOFF_SEED', 'none')}, transistor spread {100 * spread:.2f} %; band {band}"
             f" at {v30:.4f} V ({ring['f'] / 1e6:.2f} MHz), falling slope {ring['sr_fall'] * 1e-9:.3f} V/ns, vtrip"
             f" {ring['vtrip']:.4f} V; sampler memory {memory:.3f}; trim {trim}; {time.time() - t0:.0f} s")
    return x


def main():
    c = benchlib.corner()
    x = measure(c)
    benchlib.say("offset_ps", x * 1e12)


if __name__ == "__main__":
    benchlib.main_guard(main)
