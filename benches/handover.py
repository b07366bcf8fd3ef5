"""Bench handover: drill_lockdet's window bits after a handover, on transistors, wired as drill_core wires it.

The run is benches/gains.py's handover run (handover_stage; its deck and plan are described there): drill_core's own
lines of the blocks on vsam's path, the logic's enables stepped as at a hop (ss_en low for a hop's FLL phase, about
a microsecond, and high again), the held sample outside the window from the handover on (above it after the first
hop, below it after the second), and the bits read by kit flip-flops on ref_clk as drill_acq reads them. vtrip's
stand-in takes the level of drill_vco's replica at its operating point (band 15, vctrl REPLICA_VCTRL_V: the replica
is a stage of its own, so the ring need not run), the pump's node the same control voltage.

Figures:
  window_misreads        reads, over both hops' HO_READS each, that do not give the held sample's side (the row)
  window_blind_samples   the larger of the two hops' count of reads before the first from which every read is
                         due (printed only when both hops reach their due reads within the run)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import gains  # noqa: E402
from benchlib import BenchError  # noqa: E402

REPLICA_VCTRL_V = 0.9             # the control voltage of the replica's operating point and of the pump's node
REPLICA_BAND = 15                 # the band of that operating point (channel 30's bands are the top ones)


def replica_level(run, vctrl=REPLICA_VCTRL_V, band=REPLICA_BAND):
    """vtrip of drill_vco at its operating point (band and vctrl given, the band bits from tie cells)."""
    band_nets = " ".join("hi" if b else "lo" for b in gains.bits(band))
    text = (run.head(f"replica: drill_vco's vtrip at its operating point (band {band}, vctrl {vctrl} V)")
            + f"Vc vctrl 0 dc {vctrl}\nXvco vctrl {band_nets} osc ck vtrip vdd vss drill_vco\n"
            + gains.control(["op", "let vt = v(vtrip)", "echo gains_replica_vtrip = $&vt"], "replica"))
    level = benchlib.measured(run.run("replica", text), "gains_replica_vtrip")
    if not 0.2 * run.vdd < level < 0.8 * run.vdd:
        raise BenchError(f"the replica's vtrip {level:.4f} V is no crossing level at vdd {run.vdd} V")
    return level


def main():
    c = benchlib.corner()
    run = gains.Run(c, blocks=gains.HO_BLOCKS + ("drill_vco",))
    vtrip = replica_level(run)
    print(f"note: corner {c['name']} ({c['vdd']:g} V, {c['temp']:g} C): vtrip {vtrip:.4f} V (drill_vco's replica, band "
          f"{REPLICA_BAND}, vctrl {REPLICA_VCTRL_V} V)", flush=True)
    figs = gains.handover_stage(run, vtrip, REPLICA_VCTRL_V)
    print(f"note: handover run {run.times['handover']:.0f} s", flush=True)
    benchlib.say("window_misreads", figs["misreads"], "{:d}")
    if figs["blind_samples"] is not None:
        benchlib.say("window_blind_samples", figs["blind_samples"], "{:d}")


if __name__ == "__main__":
    benchlib.main_guard(main)
