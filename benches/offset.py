"""Bench `offset`: DRILL's sampling-point offset from the mismatch of its sampler, pulser and pump, untrimmed,
at channel 30 (1200 MHz) and the pulser trim that the gain calibration picks there at the typical corner.

Run by sign-off once for each fixed-seed mismatch sample of the row sampling_offset (`signoff sim CONFIG offset
--corner tt`: SIGNOFF_SEED is set and the corner's header turns the kit's mismatch on). Every leaf block comes
from $SIGNOFF_NETLIST; the decks go to $SIGNOFF_DIR/gains/. Each sample measures what it uses:

 1. mismatch  an operating point of two identical kit transistors: their currents must differ when a seed is
              set (the kit's mismatch is on in these decks), else the bench fails;
 2. ring, edge and detector at the logic's band and trim for channel 30 (logic_choice), by
              channel30.operating_point: drill_vco in that band at the control voltage of 1200 MHz with the
              sampler's loads, the ring-like edge of benches/gains.py matched to its falling slope, and drill_refbuf
              -> smp -> drill_sampler on that edge -> drill_pump with drill_pulser at the trim and drill_bias: two
              near cycles each DELTA_PERIOD (1/64 of a period) before and after the nominal zero-charge point
              (the gain set's q0 / kpd at the trim), each after two settling cycles at its phase, settled for the
              gain set's sampler memory as bench model's gains are (code_gains): the charge per cycle at zero
              lateness q0 and its slope kpd, so that Q = q0 - kpd x is zero at the offset x = q0 / kpd. The line
              uses each cycle's measured lateness, so the zero does not lean on where the nominal point put the
              cycles (within the pump's linear stretch, which code_gains checks); no aperture run is made.

Figure: offset_ps, the sampling lateness at which the detector-and-pump charge per reference cycle is zero, in
ps (positive: the loop settles with the sampling edge after osc's falling crossing). Sign-off takes the mean
and 3 sigma of the samples. Any simulation error, missing or unparsed value raises, and the bench exits 1.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import channel30  # noqa: E402
import gains  # noqa: E402
from benchlib import BenchError  # noqa: E402

# The operating point: the band and trim that the control logic picks for channel 30 at the corner, from the
# corner's gain set as bench logic has it (benches/logic/gain_sets/params_CORNER.txt, from bench model's run): the
# logic closed around the model (benches/rtl_model.py) from a cold start, its band table and trim table read
# back (logic_choice). The same gain set gives the nominal zero-charge point and the sampler's memory.
GAIN_SETS = Path(__file__).resolve().parents[1] / "benches" / "logic" / "gain_sets"
BLOCKS = ("drill_refbuf", "drill_bias", "drill_pulser", "drill_sampler", "drill_pump", "drill_vco",
          "drill_lockdet")   # the cells (drill_lockdet: the window detector on vsam, as in the loop)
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


def zero_of(q0, kpd):
    """The lateness of zero charge of Q = q0 - kpd x (the detector's line at zero lateness): x = q0 / kpd."""
    if not (kpd > 0):
        raise BenchError(f"offset: kpd = {kpd!r} C/s, positive due")
    return q0 / kpd


def logic_choice(c):
    """(band, trim) that the control logic picks for channel 30 on the corner's gain set, and the gain set's
    parameters (gains.read_params)."""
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
    return int(band), int(figs["trims"][band][0]), gains.read_params(path)


def nominal_point(params, trim):
    """The gain set's zero-charge lateness at `trim` (s) and its sampler memory: where the near cycles go."""
    try:
        q0, kpd, memory = params["q0_c"][trim], params["kpd_c_per_s"][trim], float(params["sam_memory"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"the gain set lacks q0_c, kpd_c_per_s at trim {trim} or sam_memory: {error!r}") from None
    if not 0 <= memory < 1:
        raise BenchError(f"the gain set's sam_memory {memory!r} is not a share (0 <= m < 1)")
    return zero_of(q0, kpd), memory


def measure(c, note=None):
    t0 = time.time()
    band, trim, params = logic_choice(c)
    center, memory = nominal_point(params, trim)
    run = gains.Run(c, note, blocks=BLOCKS)
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    log = run.run("mm", mismatch_deck(run))
    spread = mismatch_spread(benchlib.measured(log, "gains_mm_a"), benchlib.measured(log, "gains_mm_b"))
    if seeded and spread < MISMATCH_MIN:
        raise BenchError(f"a mismatch sample (seed {os.environ['SIGNOFF_SEED']}) whose identical transistors differ by"
                         f" only {spread:.2e}: the kit's mismatch is off in these decks")
    op = channel30.operating_point(run, band, trim, center=center, memory=memory)
    g, ring = op["gains"], op["ring"]
    x = zero_of(g["q0"], g["kpd"])
    run.note(f"offset: seed {os.environ.get('SIGNOFF_SEED', 'none')}, transistor spread {100 * spread:.2f} %; band {band}"
             f" at {op['v30']:.4f} V ({ring['f'] / 1e6:.2f} MHz), falling slope {ring['sr_fall'] * 1e-9:.3f} V/ns, vtrip"
             f" {ring['vtrip']:.4f} V; trim {trim}, near cycles about {center * 1e12:+.1f} ps (the gain set's zero),"
             f" memory {memory:.3f}; kpd {g['kpd']:.4g} C/s, zero at {x * 1e12:+.2f} ps; {time.time() - t0:.0f} s")
    return x


def main():
    c = benchlib.corner()
    x = measure(c)
    benchlib.say("offset_ps", x * 1e12)


if __name__ == "__main__":
    benchlib.main_guard(main)
