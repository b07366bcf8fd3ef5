"""What DRILL's command benches share: the corner that sign-off hands them, kit cells for the bench's own
instances, and running ngspice so that any error stops the bench.

A command bench runs from the project's root with SIGNOFF_HEADER (the corner's models, .temp and .param vdd),
SIGNOFF_NETLIST (the listed cells' subcircuits, with the kit cells that they use) and SIGNOFF_DIR (its own run
folder) set. It writes its decks there, and exits non-zero when a simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines of ngspice's output that mean the run is void.
ERRORS = re.compile(r"(?im)^\s*(?:error\b.*|.*\bfatal\b.*|.*timestep too small.*|.*singular matrix.*|"
                    r".*could not find a valid modelname.*|.*unknown subckt.*|.*no such vector.*|.*simulation\(s\) aborted.*)$")


class BenchError(RuntimeError):
    """A bench that can't give its figures."""


# drill_pfd's stretchers at rest (up and dn low, no pulse caught): each sense node (ux, dx) held up, each latch
# node (us, ds) down, each level sense (uz, dz) up. A deck that presets the whole drill_core gives them with its
# other presets: held only by weak keepers (0.42 / 2 and 0.42 / 4 um), they let gmin stepping pull the latches
# into the set state, from which no search of the operating point came back at tt and ff_cold
# (docs/failures/pfd_stretcher_operating_point.md). Values in units of the supply.
PFD_IDLE = {"ux": 1, "us": 0, "uz": 1, "dx": 1, "ds": 0, "dz": 1}


def _rest_ic(core, block, levels, vdd):
    """The .ic terms 'v(CORE.BLOCK.NODE)=VOLTS ...' of a block's rest state (levels in units of the supply) inside
    the drill_core instance named core (ngspice's lower-case path, 'xcore'), at supply vdd (volts)."""
    if not re.fullmatch(r"[a-z][a-z0-9_.]*", core or ""):
        raise BenchError(f"no drill_core instance path: {core!r}")
    if not (isinstance(vdd, (int, float)) and 1.0 < vdd < 2.5):
        raise BenchError(f"no supply for {block}'s rest state: {vdd!r}")
    return " ".join(f"v({core}.{block}.{node})={level * vdd:.6g}" for node, level in levels.items())


def pfd_idle_ic(core, vdd):
    """The .ic terms 'v(CORE.xpfd.ux)=1.8 ...' that give drill_pfd's stretchers their rest state (PFD_IDLE)."""
    return _rest_ic(core, "xpfd", PFD_IDLE, vdd)


# drill_lockdet's comparators at rest, decided "in the window" and precharged: each latch's output ohp / olp low and
# ohq / olq high (their buffers bhp / blp high, bhq / blq low), each SR latch reset (qh, ql low; qhb, qlb high), the
# xnor uh / ul low so that the precharge pre is on (preh, prel low) and the integrating nodes dhp, dhq, dlp, dlq
# at the supply. A deck that presets the whole drill_core gives them with its other presets: with drill_lockdet on
# the core's en, a preset that starts in the track phase (smp low, the strobe on) asks the operating point of two
# regenerating latches, where dynamic and true gmin stepping failed and source stepping ended on a spurious root
# with 1486 V on the LO pair's sources (the res_xhigh_po model's body resistance turns negative past about 1.1 kV:
# bench loop at tt, docs/failures/loop_check_lockdet_false_root.md). Values in units of the supply.
LOCKDET_REST = {"ohp": 0, "ohq": 1, "olp": 0, "olq": 1, "bhp": 1, "bhq": 0, "blp": 1, "blq": 0, "qh": 0, "qhb": 1,
                "ql": 0, "qlb": 1, "uh": 0, "ul": 0, "preh": 0, "prel": 0, "dhp": 1, "dhq": 1, "dlp": 1, "dlq": 1}


def lockdet_rest_ic(core, vdd):
    """The .ic terms 'v(CORE.xlockdet.ohp)=0 ...' that give drill_lockdet's comparators their rest state
    (LOCKDET_REST)."""
    return _rest_ic(core, "xlockdet", LOCKDET_REST, vdd)


STATE_MARGIN_V = 1.5              # no node of DRILL's circuits stands this far outside the rails in a sound solution


def physical_state(state, vdd, margin=STATE_MARGIN_V):
    """A run's node voltages (node -> volts, drill_meas.read_state) checked against the rails: returns them, or
    raises BenchError naming the nodes that lie more than `margin` below vss or above vdd (a spurious root of the
    solver, not a circuit's state)."""
    if not (isinstance(vdd, (int, float)) and 1.0 < vdd < 2.5):
        raise BenchError(f"no supply to judge a state by: {vdd!r}")
    if not isinstance(state, dict) or not state:
        raise BenchError("no node voltages in the state")
    bad = {}
    for node, volts in state.items():
        if not isinstance(volts, (int, float)) or volts != volts:
            raise BenchError(f"the state's node {node} holds {volts!r}, no voltage")
        if not -margin <= volts <= vdd + margin:
            bad[node] = volts
    if bad:
        worst = sorted(bad.items(), key=lambda kv: -abs(kv[1]))[:4]
        raise BenchError(f"{len(bad)} nodes outside {-margin:g}..{vdd + margin:g} V, a spurious solution: "
                         + ", ".join(f"{n} {v:.4g} V" for n, v in worst))
    return state


def corner():
    """The corner that sign-off gives: {'header', 'netlist', 'dir', 'vdd', 'temp', 'name'}; every one required."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "name": "SIGNOFF_CORNER"}
    missing = [env for env in names.values() if not os.environ.get(env)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} unset (use signoff sim signoff/drill.toml BENCH)")
    told = {key: os.environ[env] for key, env in names.items()}
    for key in ("header", "netlist"):
        if not Path(told[key]).is_file():
            raise BenchError(f"{names[key]} names no file: {told[key]}")
    try:
        told["vdd"], told["temp"] = float(told["vdd"]), float(told["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {told['vdd']!r}, {told['temp']!r}") from None
    told["dir"] = Path(told["dir"])
    told["dir"].mkdir(parents=True, exist_ok=True)
    told["netlist_given"] = told["netlist"]
    merged, before, after = merge_fingers(Path(told["netlist"]).read_text())
    told["netlist"] = str(told["dir"] / "netlist_merged.spice")
    Path(told["netlist"]).write_text(merged)
    if before != after:
        print(f"note: netlist: {before} transistors as given, {after} instances after parallel fingers were merged "
              f"(same model, W, L, gate, bulk and channel nets; m and mult = the count, junctions summed per net)",
              flush=True)
    return told


# The kit's transistors whose subcircuit uses `mult` only to scale its mismatch (AGAUSS(...)/sqrt(l*w*mult)).
MERGEABLE = re.compile(r"(?i)^sky130_fd_pr__(?:nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt)$")


def merge_fingers(text):
    """The netlist with each subcircuit's parallel fingers merged: transistors of one model, W and L whose gate,
    bulk and pair of channel nets are the same become one instance with m = mult = their count, so that ngspice
    evaluates one device where an extracted layout lists one per finger. The junctions are summed per net (a
    finger's drain on a net adds its ad and pd there, its source its as and ps) and divided by the count, so the
    merged device's junction areas, perimeters and currents are those of the fingers; mult = count gives one
    mismatch draw of the kit's sigma / sqrt(l w mult), the spread of the fingers' sum. Instances that already
    carry m or mult, other devices, and the kit's standard cells (sky130_fd_sc_*: their op points are taken as
    the kit writes them; with their inverters merged, a settling deck of bench loop at ss_hot met a singular
    matrix at its operating point where the kit's netlist did not) are left as they are. In DRILL's netlists
    only the extracted drill_vco has fingers to merge (250 transistors into 62). Returns (text, transistors
    before, after); a transistor line without w or l, or with a size that is not a number, raises BenchError."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, body, inside, kit_cell = [], [], False, False
    before = after = 0
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            out.append(line)
            body, inside = [], True
            kit_cell = low.split()[1].startswith("sky130_fd_sc_") if len(low.split()) > 1 else False
        elif low.startswith(".ends") and inside:
            merged, n0, n1 = (body, 0, 0) if kit_cell else _merge_body(body)
            out += merged + [line]
            before, after, inside = before + n0, after + n1, False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise BenchError("the netlist ends inside a .subckt (no .ends)")
    return "\n".join(out) + "\n", before, after


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix (1.5u, 2meg, 650000u); ValueError if it is none."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not found:
        raise ValueError(f"not a number: {word!r}")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def _merge_body(body):
    groups, order = {}, []
    for k, line in enumerate(body):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            order.append(line)
            continue
        nets = [t for t in tokens[1:] if "=" not in t]
        if len(nets) != 5 or not MERGEABLE.match(nets[4]):
            order.append(line)
            continue
        try:
            values = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        except ValueError:
            raise BenchError(f"a transistor line that can't be read: {line.strip()}") from None
        values = {key.lower(): value for key, value in values.items()}
        if "m" in values or "mult" in values:
            order.append(line)
            continue
        try:
            sizes = {key: spice_number(values[key]) for key in ("w", "l")}
            junction = {key: spice_number(values.get(key, "0")) for key in ("ad", "as", "pd", "ps")}
        except (KeyError, ValueError):
            raise BenchError(f"a transistor line without a size that is a number: {line.strip()}") from None
        d, g, s, b, model = nets
        key = (model.lower(), sizes["w"], sizes["l"], g, b, tuple(sorted((d, s))))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((tokens[0], d, s, values, junction, line))
    out, n_before, n_after = [], 0, 0
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        n_before += len(fingers)
        n_after += 1
        name, d, s, values, _, line = fingers[0]
        if len(fingers) == 1:
            out.append(line)
            continue
        area, perim = {d: 0.0, s: 0.0}, {d: 0.0, s: 0.0}
        for _, fd, fs, _, j, _ in fingers:
            area[fd] += j["ad"]
            perim[fd] += j["pd"]
            area[fs] += j["as"]
            perim[fs] += j["ps"]
        n = len(fingers)
        if d == s:
            area, perim = {d: area[d] / 2}, {d: perim[d] / 2}
        out.append(f"{name} {d} {item[3]} {s} {item[4]} {item[0]} w={values['w']} l={values['l']} "
                   f"ad={area[d] / n:.9g} pd={perim[d] / n:.9g} as={area[s] / n:.9g} ps={perim[s] / n:.9g} "
                   f"m={n} mult={n}")
    return out, n_before, n_after


def defined_subckts(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(names, already=""):
    """The kit's subcircuits of the standard cells named, less those that `already` defines."""
    text = KIT_CELLS.read_text()
    have = defined_subckts(already)
    out = []
    for name in names:
        if name.lower() in have:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise BenchError(f"the kit has no standard cell {name} in {KIT_CELLS}")
        out.append(found[0])
    return "\n".join(out) + "\n"


def run_ngspice(deck_path, log_path):
    """Run one deck in its folder on one thread; raise BenchError on an error line or a crash. No time-out of
    its own: a run that hangs is stopped by sign-off's time-out for the whole bench (the bench's minutes), so
    that no figure depends on how busy the machine is."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [line.strip() for line in ERRORS.findall(log)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path} (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + str(log_path)}")
    return log


def measured(log, name):
    """The value of `name = number` that ngspice printed (meas or print); raise if absent or not a number."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"ngspice printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {found[-1]!r}, not a number") from None


def say(name, value, fmt="{:.6g}"):
    """Print one figure as sign-off reads it."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def main_guard(function):
    """Run a bench's main; any BenchError or ValueError ends it with a message and exit status 1."""
    try:
        function()
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


def netlist_source(config=None):
    """What the transistor figures of a configuration come from, read from it (never a fixed phrase): 'the
    schematic' where no cell has a layout, else 'the schematic, with CELL extracted from its layout' (each cell
    whose [[cell]] entry, or the [library], gives a non-empty `layout`). A configuration that can't be read
    raises BenchError."""
    import tomllib
    path = Path(config) if config else ROOT / "signoff" / "drill.toml"
    try:
        conf = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the configuration {path} can't be read: {error}") from None
    library = conf.get("library", {})
    cells = list(library.get("cells", []))
    entries = {entry.get("name"): entry for entry in conf.get("cell", [])}
    cells += [name for name in entries if name not in cells]
    drawn = [name for name in cells if entries.get(name, {}).get("layout", library.get("layout", ""))]
    if not drawn:
        return "the schematic"
    return f"the schematic, with {', '.join(drawn)} extracted from its layout"


def params_source(config=None):
    """The parameter file's `source` token (model/PARAMS.md) for the netlists of a configuration: 'extracted'
    where a cell of it is drawn (netlist_source names it), else 'schematic'."""
    return "schematic" if netlist_source(config) == "the schematic" else "extracted"


def run_label(folder):
    """How a plot or a table names the run that it comes from, so that anyone can repeat it: the make target
    whose run folder holds it (build/runs/TARGET/...), the bench and corner as sign-off names its folders
    (spec/BENCH/CORNER), and the commit checked out (with '+ changes' where the tree differs from it); never a
    machine's path (a folder outside build/runs is named by its last part alone)."""
    try:
        parts = Path(folder).resolve().relative_to(ROOT).parts
    except ValueError:
        parts = ()
    words = []
    if parts[:2] == ("build", "runs") and len(parts) > 2:
        words.append(f"make {parts[2]}")
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        k = parts.index("spec")
        words.append(" at ".join(parts[k + 1:k + 3]))
    if not words:
        words.append(f"run {Path(folder).name}")
    return ", ".join(words + [f"commit {git_commit()}"])


def git_commit():
    """The commit checked out, short, with ' + changes' where the tree differs from it (the plots in docs/plots,
    which the plotting itself rewrites, aside); 'unknown' without git."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)docs/plots"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" + changes" if dirty else "")
