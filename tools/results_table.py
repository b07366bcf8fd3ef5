"""Writes the table of results of a sign-off run into README.md and docs/datasheet.md.

usage: python3 tools/results_table.py [--commit REV] RUN_FOLDER [FILE ...]

RUN_FOLDER is the folder of a `signoff run` (build/signoff/drill): its spec/table.md, which sign-off leaves
for datasheets, goes between the markers `<!-- results:begin -->` and `<!-- results:end -->` of each FILE
(default README.md and docs/datasheet.md), under a line that names the run (folder, date of its table,
the commit checked out, or REV where the run was made in another checkout of it) and says what the transistor
figures come from (the schematic, and each block extracted from its layout, as signoff/drill.toml gives it) and
that the rows marked (model) come from the loop model. Every row is
copied as sign-off printed it, met, failed or pending alike. A missing or garbled table, or a file without
the markers, is an error.
"""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from benchlib import netlist_source  # noqa: E402
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def read_table(run_folder):
    path = Path(run_folder) / "spec" / "table.md"
    if not path.is_file():
        raise SystemExit(f"results_table: {path} does not exist (run `signoff run` first)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise SystemExit(f"results_table: {path} is not sign-off's table of rows")
    for number, line in enumerate(lines[2:], 3):
        if not (line.startswith("| ") and line.endswith(" |")) or len(re.split(r"(?<!\\)\|", line)) != 10:
            raise SystemExit(f"results_table: {path}:{number}: not a row of 8 cells: {line!r}")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return lines, stamp


def commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def shown_folder(run_folder):
    """The run folder as the docs name it: from this project's root, or from the root of the checkout that holds
    it ("... of another checkout", such as CI's clean clone), never a machine's absolute path."""
    folder = Path(run_folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        pass
    for up in folder.parents:
        if (up / ".git").exists():
            return f"{folder.relative_to(up)} of another checkout"
    return f"{folder.name} (a folder outside any checkout)"


def block(run_folder, rev=None):
    lines, stamp = read_table(run_folder)
    shown = shown_folder(run_folder)
    intro = (f"From `signoff run signoff/drill.toml`, run folder `{shown}`, table of {stamp}, commit {rev or commit()}; "
             f"every transistor figure from {netlist_source()} (as signoff/drill.toml names the netlists), and "
             "the rows marked (model) from the loop model fed by the block benches of the same run. Written by "
             "tools/results_table.py from sign-off's spec/table.md.")
    return "\n".join([BEGIN, intro, "", *lines, END])


def fill(path, text):
    body = Path(path).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(body):
        raise SystemExit(f"results_table: {path} has no {BEGIN} ... {END} markers")
    Path(path).write_text(pattern.sub(lambda _: text, body, count=1))


def main(argv):
    rev = None
    if argv[:1] == ["--commit"]:
        if len(argv) < 2:
            raise SystemExit(__doc__)
        rev, argv = argv[1], argv[2:]
    if not argv:
        raise SystemExit(__doc__)
    text = block(argv[0], rev)
    for path in argv[1:] or [ROOT / "README.md", ROOT / "docs" / "datasheet.md"]:
        fill(path, text)


if __name__ == "__main__":
    main(sys.argv[1:])
