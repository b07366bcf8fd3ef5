"""Derives bench logic's two cases of its own from a measured parameter file (model/PARAMS.md), and labels them:

  unreachable  every fvco_hz_bNN table scaled so that the fastest band reaches 1180 MHz at the control range's
               top (V_TOP, 1.4 V) and held there above it (a ring whose bands stop rising at 1.4 V: the loop
               can take vctrl above the range, and a ring that still rose there would reach channel 30 where no
               row allows it): channel 30 (1200 MHz) lies beyond every band at any vctrl, channel 29 (1160 MHz)
               within the top one inside the range. Calibration can't give channel 30 a band and must say so.
  deadpump     the sub-sampling detector-and-pump a thousandth as strong (kpd_c_per_s, q0_c, qsat_pos_c and
               qsat_neg_c times 0.001) against a leak of 0.5 nA into vctrl (leak_a): the sampler can't hold the
               loop (its most charge a cycle is far below the leak's), the FLL can, so the logic must fall back
               to FLL-only.

    python3 benches/logic/derive_params.py SOURCE KIND OUT

Everything else is copied as it stands; the first comment lines name the source file and what was changed.
These are test inputs, not measurements.
"""

import sys
from pathlib import Path

class DeriveError(ValueError):
    """A source file that can't be derived from."""


TOP_HZ = 1180e6
V_TOP = 1.4
PUMP_SCALE = 0.001
LEAK_A = 5e-10


def _interp(xs, ys, x):
    """ys at x, linear between the points of xs (rising), held at the end values outside them."""
    if x <= xs[0]:
        return ys[0]
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def derive(source, kind):
    """The derived file's text, from the parameter file `source`; DeriveError if it can't be made."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise DeriveError(f"can't read {source}: {error}") from None
    tables = {}
    for line in lines:
        tok = line.split()
        if tok and tok[0].startswith("fvco_hz_b"):
            tables[tok[0]] = [float(x) for x in tok[2:]]
    if len(tables) != 16:
        raise DeriveError(f"{source}: {len(tables)} fvco_hz_bNN tables, 16 due")
    if kind == "unreachable":
        grid = next(([float(x) for x in line.split()[2:]] for line in lines if line.split()[:1] == ["vctrl_grid_v"]),
                    None)
        if grid is None or len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
            raise DeriveError(f"{source}: no rising vctrl_grid_v for the tables")
        if any(len(t) != len(grid) for t in tables.values()):
            raise DeriveError(f"{source}: a fvco_hz_bNN table and vctrl_grid_v differ in length")
        at_top = {k: _interp(grid, t, V_TOP) for k, t in tables.items()}
        scale = TOP_HZ / max(at_top.values())
        what = (f"every fvco_hz_bNN times {scale:.6g} and held above {V_TOP:g} V at its value there, so that the "
                f"fastest band tops out at {TOP_HZ / 1e6:.0f} MHz (channel 30 is out of reach of every band)")
        keys = {k: scale for k in tables}
        held = {k: [scale * (at_top[k] if v > V_TOP else f) for v, f in zip(grid, t)] for k, t in tables.items()}
    elif kind == "deadpump":
        held = {}
        what = (f"kpd_c_per_s, q0_c, qsat_pos_c and qsat_neg_c times {PUMP_SCALE:g} and leak_a {LEAK_A:g} A "
                "(a detector-and-pump too weak to hold the loop against the leak)")
        keys = {k: PUMP_SCALE for k in ("kpd_c_per_s", "q0_c", "qsat_pos_c", "qsat_neg_c")}
        keys["leak_a"] = None
    else:
        raise DeriveError(f"unknown kind {kind!r} (unreachable or deadpump)")
    out = [f"# DERIVED test input of bench logic ({kind}), not a measurement: {Path(source).as_posix()} with",
           f"# {what}. Written by benches/logic/derive_params.py."]
    seen = set()
    for line in lines:
        tok = line.split()
        if tok and tok[0] in keys:
            seen.add(tok[0])
            if keys[tok[0]] is None:
                line = f"{tok[0]} {LEAK_A:.9g}"
            elif tok[0] in held:
                line = " ".join([tok[0], tok[1]] + [f"{v:.9g}" for v in held[tok[0]]])
            else:
                vals = [float(x) * keys[tok[0]] for x in tok[2:]]
                line = " ".join([tok[0], tok[1]] + [f"{v:.9g}" for v in vals])
        out.append(line)
    if seen != set(keys):
        raise DeriveError(f"{source}: missing {sorted(set(keys) - seen)}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = derive(argv[1], argv[2])
    except (OSError, DeriveError) as error:
        print(f"derive_params: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
