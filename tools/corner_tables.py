"""Writes the datasheet's per-corner tables of sign-off's rows from the spec/values.csv of sign-off runs.

usage: python3 tools/corner_tables.py [--commit REV] [--command TEXT] [--table NAME ...] [--file FILE]
                                     RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER is the folder of a `signoff run` or `signoff sim` (build/signoff/drill, build/signoff/ring, or a
make target's build/runs/NAME): its spec/values.csv, which sign-off leaves for datasheets (`signoff help spec`),
holds one line a value (row, where, value, unit, netlist). The tables below (TABLES: which rows of which
configuration, in which unit, laid out by point or by row) go between the markers `<!-- corners:NAME:begin -->`
and `<!-- corners:NAME:end -->` of FILE (default docs/datasheet.md), each under a line that names the run folder,
the date of its values, the commit (REV where the run was made in another checkout), the command that made it
(TEXT, where given) and what the figures come from: the values' netlist column read for the table's
configuration (kind models: its netlists, as benches/benchlib.py names them, the drawn cells extracted; kind
analog: the extracted layout, or the schematic). A run made with `--schematic` writes the same words as one on
the configured netlists, so fill the datasheet from a run on the configured netlists only.

A point is sign-off's `where`: a corner, with the conditions a row sets (`temp=-40`), a mismatch sample, or a
statistic over a corner's samples; it is labelled with the corner's process, supply and temperature from
signoff/drill.limits.toml. A row that a point does not judge shows '-'; a row with two values or more at a point
(a statistic's two ends, a figure printed twice) shows the least and the greatest.

Every table whose markers FILE holds is written (or those that --table names, each of which FILE must hold);
several folders may serve one table (one corner each, say) but never give the same row at the same point. A
missing or garbled values file (its header, a short line, a value that is not a finite number, an unknown corner
or condition, a netlist word that sign-off does not write or that another kind of configuration writes, a unit
other than the table's), a table row that no folder holds, an unknown table name in FILE or a FILE without a
named table's markers is an error, and FILE is left as it was. Generated text: edit this script, not the tables.
"""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from benchlib import BenchError, netlist_source  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
from results_table import commit, shown_folder  # noqa: E402

LIMITS = ROOT / "signoff" / "drill.limits.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "layout", "schematic")
MARKER = re.compile(r"<!-- corners:([\w-]+):begin -->.*?<!-- corners:\1:end -->", re.S)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    title: str                  # what the table shows, for its introductory line
    rows: tuple                 # (row name, column or line title, unit)
    by_point: bool = True       # True: a line a point and a column a row; False: a line a row, a column a point
    config: str = "signoff/drill.toml"   # the configuration whose rows these are


TABLES = {
    "tuning": Table("the band bank's rows, bench tuning (the ring loaded as in the loop, every band at vctrl 0.4, "
                    "0.9 and 1.4 V, at both ends of the temperature range)",
                    (("tuning_channels", "channels missed", "channels"), ("tuning_low", "lowest (MHz)", "MHz"),
                     ("tuning_high", "highest (MHz)", "MHz"), ("tuning_overlap", "least overlap (MHz)", "MHz"))),
    "ring": Table("the drawn ring alone, bench ring (band 15 at vctrl 1.4 V, its ports loaded as in the loop)",
                  (("ring_top", "band 15 at vctrl 1.4 V (MHz)", "MHz"),), config="signoff/ring.toml"),
    "loop": Table("the closed transistor loop at channel 30, bench loop (the band and trim that the logic chooses "
                  "at the corner; the model's step response on the same run's block measurements)",
                  (("lock_corners", "frequency error (ppm)", "ppm"), ("hold_corners", "wander, last 20 cycles (ps)", "ps"),
                   ("spur", "reference spur (dBc)", "dBc"), ("power", "power (mW)", "mW"),
                   ("duty", "duty (%)", "%"), ("model_agreement", "model against transistors (% of the step)", "%"))),
    "model": Table("the model's rows, bench model (the logic around the real-number model, the linear model and "
                   "the noise estimate, on the block benches' gains of the same run at the corner)",
                   (("hop_time", "worst hop, settled (us)", "us"), ("bandwidth_low", "least bandwidth, channels 16..30 (MHz)", "MHz"),
                    ("bandwidth_high", "greatest bandwidth (MHz)", "MHz"), ("peaking", "greatest peaking (dB)", "dB"),
                    ("jitter", "rms jitter at 1200 MHz, 10 kHz..20 MHz (ps, estimate)", "ps"),
                    ("fom", "FoM (dB, estimate)", "dB"), ("cold_start", "cold start to lock (us)", "us"),
                    ("model_assertions", "assertions fired", "failures")),
                   by_point=False),
    "handover": Table("the window detector after a handover, bench handover (drill_lockdet as drill_core wires it, ss_en "
                      "low for a hop's FLL phase and high again, twice, 72 reads after each handover)",
                      (("handover_window", "reads that misreport the held sample, of 144", "reads"),)),
}


def corners(path=LIMITS):
    """{name: (order, process, vdd, temp)} of the [[corner]] entries of the locked limits."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
        return {c["name"]: (k, c["process"], float(c["vdd"]), float(c["temp"])) for k, c in enumerate(entries)}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"the corners of {path} can't be read: {error}") from None


def point(where, known):
    """(sort key, label) of one of sign-off's `where` texts: 'CORNER[ NAME=VALUE ...][ sample K][, STAT of N
    samples]'."""
    head, _, stat = where.partition(", ")
    words = head.split()
    if not words or words[0] not in known:
        raise TableError(f"where {where!r}: no corner of {LIMITS.name} ({', '.join(known)})")
    order, process, vdd, temp = known[words[0]]
    changes, sample = {}, ""
    if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
        words, sample = words[:-2], f", sample {words[-1]}"
    for word in words[1:]:
        name, eq, value = word.partition("=")
        if not eq or name not in ("temp", "vdd"):
            raise TableError(f"where {where!r}: {word!r} is not a temp= or vdd= condition")
        try:
            changes[name] = float(value)
        except ValueError:
            raise TableError(f"where {where!r}: {word!r} is not a number") from None
    if stat and not re.fullmatch(r"(mean|sigma|sigma/mean|3sigma) of \d+ samples", stat):
        raise TableError(f"where {where!r}: {stat!r} is not a statistic over samples")
    v, t = changes.get("vdd", vdd), changes.get("temp", temp)
    label = f"{words[0]} ({v:.2f} V, {t:g} C)" if not changes else f"{process} {v:.2f} V, {t:g} C"
    return (order, v, t, stat, int(sample[9:] or 0)), label + sample + (f", {stat}" if stat else "")


def read_values(folder, known):
    """{(row, point key): [values]}, {row: unit}, {row: netlist}, labels {point key: label} and the date of one
    run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} does not exist (run `signoff run` or `signoff sim` first)")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: not sign-off's values (its header is not {','.join(HEADER)})")
    if len(lines) < 2:
        raise TableError(f"{path}: no value")
    values, units, netlists, labels = {}, {}, {}, {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or not all(line[:2]) or not line[4]:
            raise TableError(f"{path}:{number}: not a line of {len(HEADER)} fields: {line!r}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {text!r} is not a finite number")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        if units.setdefault(row, unit) != unit or netlists.setdefault(row, netlist) != netlist:
            raise TableError(f"{path}:{number}: row {row} in two units or on two netlists")
        key, labels[key] = point(where, known)
        values.setdefault((row, key), []).append(value)
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return values, units, netlists, labels, stamp


def netlist_words(netlist, config):
    """What a row's values come from, by the values' netlist word and the configuration of the table: a
    configuration of kind models writes 'schematic' (some cells from their schematics) or 'configured' (no cell
    on its schematic), one of kind analog 'layout' or 'schematic'; another word is a run of another kind."""
    path = ROOT / config
    try:
        conf = tomllib.loads(path.read_text())
        kind = conf.get("kind") or tomllib.loads((ROOT / conf.get("include", config)).read_text()).get("kind")
        if kind == "models" and netlist in ("schematic", "configured"):
            return netlist_source(path) if netlist == "schematic" else "the configured netlists"
    except (OSError, tomllib.TOMLDecodeError, BenchError) as error:
        raise TableError(f"the configuration {config} can't be read: {error}") from None
    if kind == "analog" and netlist in ("layout", "schematic"):
        return {"layout": "the extracted layout", "schematic": "the schematic"}[netlist]
    raise TableError(f"a value on {netlist!r} netlists is no row of {config} (kind {kind})")


def cell(numbers):
    if not numbers:
        return "-"
    lo, hi = min(numbers), max(numbers)
    return f"{lo:.5g}" if lo == hi else f"{lo:.5g} .. {hi:.5g}"


def block(name, runs, rev=None, command=None):
    """The text of table `name` between its markers, from runs: [(folder, read_values(folder))]; command, where
    given, names the sign-off command that made the runs."""
    table = TABLES[name]
    got, used = {}, []
    for folder, (values, units, netlists, labels, stamp) in runs:
        mine = {(row, key): v for (row, key), v in values.items() if row in {r for r, _, _ in table.rows}}
        if not mine:
            continue
        for (row, key), v in mine.items():
            if (row, key) in got:
                raise TableError(f"table {name}: row {row} at {labels[key]} in two run folders")
            got[(row, key)] = (v, labels[key])
        for row, _, unit in table.rows:
            if row in units and units[row] != unit:
                raise TableError(f"table {name}: row {row} is in {units[row]!r} in {folder}, the table's unit is {unit!r}")
        words = " and ".join(sorted({netlist_words(netlists[row], table.config) for row, _ in mine}))
        used.append((f"`{shown_folder(folder)}` (values of {stamp})", words))
    missing = [row for row, _, _ in table.rows if not any(r == row for r, _ in got)]
    if missing:
        raise TableError(f"table {name}: no value of {', '.join(missing)} in {', '.join(str(f) for f, _ in runs)}")
    points = sorted({key for _, key in got}, key=lambda key: key)
    label = {key: lab for (_, key), (_, lab) in got.items()}
    if table.by_point:
        lines = ["| corner | " + " | ".join(title for _, title, _ in table.rows) + " |", "|---" * (len(table.rows) + 1) + "|"]
        lines += ["| " + label[key] + " | " + " | ".join(cell(got.get((row, key), ((), ""))[0]) for row, _, _ in table.rows)
                  + " |" for key in points]
    else:
        lines = ["| figure | " + " | ".join(label[key] for key in points) + " |", "|---" * (len(points) + 1) + "|"]
        lines += ["| " + title + " | " + " | ".join(cell(got.get((row, key), ((), ""))[0]) for key in points) + " |"
                  for row, title, _ in table.rows]
    dash = any(line.startswith("| ") and " - |" in line for line in lines[2:])
    if len({words for _, words in used}) == 1:
        source = f"run folder{'s' * (len(used) > 1)} {', '.join(f for f, _ in used)}"
        whence = f"; figures from {used[0][1]}"
    else:
        source, whence = "; ".join(f"run folder {f} (figures from {words})" for f, words in used), ""
    intro = (f"Sign-off's rows of {table.config}: {table.title}. From sign-off's spec/values.csv of {source}, commit "
             f"{rev or commit()}" + (f", made by {command}" if command else "") + whence + "."
             + (" '-': a row not judged at that point." if dash else "") + " Written by tools/corner_tables.py.")
    return "\n".join([f"<!-- corners:{name}:begin -->", intro, "", *lines, f"<!-- corners:{name}:end -->"])


def fill(path, folders, names=(), rev=None, command=None):
    """Writes the tables into the file at path (every table it marks, or those named)."""
    path = Path(path)
    try:
        body = path.read_text()
    except OSError as error:
        raise TableError(f"{path} can't be read: {error}") from None
    marked = [m.group(1) for m in MARKER.finditer(body)]
    unknown = [n for n in list(marked) + list(names) if n not in TABLES]
    if unknown:
        raise TableError(f"{path}: no table {', '.join(unknown)} in tools/corner_tables.py ({', '.join(TABLES)})")
    if len(set(marked)) != len(marked):
        raise TableError(f"{path}: a table's markers stand twice")
    absent = [n for n in names if n not in marked]
    if absent or not marked:
        raise TableError(f"{path} has no <!-- corners:NAME:begin --> ... <!-- corners:NAME:end --> markers for "
                         f"{', '.join(absent) or 'any table'}")
    known = corners()
    runs = [(folder, read_values(folder, known)) for folder in folders]
    chosen = list(names) or marked
    texts = {name: block(name, runs, rev, command) for name in chosen}
    path.write_text(MARKER.sub(lambda m: texts.get(m.group(1), m.group(0)), body))
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER")
    parser.add_argument("--commit", help="the commit of the run, where it was made in another checkout")
    parser.add_argument("--table", action="append", default=[], help="only this table (again for more)")
    parser.add_argument("--command", help="the sign-off command that made the runs, for the tables' lines")
    parser.add_argument("--file", default=str(ROOT / "docs" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        done = fill(args.file, args.folders, args.table, args.commit, args.command)
    except TableError as error:
        raise SystemExit(f"corner_tables: {error}") from None
    print(f"corner_tables: wrote {', '.join(done)} into {args.file}")


if __name__ == "__main__":
    main()
