"""Bench `loop`: DRILL's whole transistor loop at channel 30 (1200 MHz), locked from a preset band and
control voltage with a phase error, at the corner that sign-off gives.

Run by sign-off from the project's root (`signoff sim signoff/drill.toml loop --corner tt`, or whole in
`signoff run`). Every leaf block comes from $SIGNOFF_NETLIST, the levels above (drill_div, drill_core) are
included from blocks/. The codes (band, trim, nsel and the enables) are held by kit tie cells, as the logic holds
them after handover: ss_en = 1, fll_en = 0 (the FLL pump present and off), en = 1 (bias, divider and PFD running),
clk_en = 1, vc_mid = 0. The reference is a 40 MHz square through 50 ohm with 0.5 ns edges; clk_out drives one
sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire; ref_clk, div_out, up and dn drive kit cells standing for
the logic's inputs. The tie cells, the load and the logic's inputs draw from their own supplies, so that
power_mw is DRILL's alone.

Steps, each a transient of the same deck (all of drill_core as transistors):
 1. band: open loop (ss_en = 0) at vctrl = 0.9 V, bands 15 and 8, then the band that the bank's law
    (1/f linear in the code) puts nearest 1200 MHz from below, measured at 0.9 and 1.0 V (two runs at a time);
 2. preset: open loop, two secant steps on the preset vctrl for 1200 MHz in that band (the measured
    oscillator gain of this corner, not an intended one);
 3. phase: a short closed-loop run to the first sampling edge measures where it falls on the ring's
    waveform; the reference's start is then moved so that the first sample lands an eighth of a VCO period
    after the locking (falling) crossing of osc: a phase error of 104 ps at 1200 MHz (the least allowed is
    a tenth, 83 ps);
 4. lock: the closed loop from those presets for RUN_US, with every figure taken from it.

Figures (the locked rows' definitions): freq_error_ppm (mean clk_out frequency over the last 1 us against 30 x
the reference), phase_wander_ps (peak-to-peak of clk_out's rising crossing less the sampling edge over the last
20 reference cycles), spur_dbc (reference spur of clk_out from its crossing times over the last 1 us),
power_mw (DRILL's supply over the last 1 us), duty_pct (clk_out over the last 1 us), and lock_time_us,
vctrl_settled_v, phase_error_start_ps, kvco_mhz_per_v, band and trim.

`python3 benches/loop.py --plot RUN_FOLDER PNG` draws the lock transient from a run's loop.csv.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import drill_meas  # noqa: E402

CHANNEL = 30
F_REF = 40e6
T_REF = 1 / F_REF
F_OUT = CHANNEL * F_REF
RUN_US = 1.5           # the closed-loop run; the figures take its last 1 us (and last 20 reference cycles)
WINDOW_US = 1.0
TRIM = 3               # pulser trim code held in this run (tau_pul = 0.5 ns + 0.25 ns x code at tt)
VCTRL_SEARCH = 0.9     # band search level: the middle of the 0.4..1.4 V control range
STEP_PS = 16           # largest time step: 52 a VCO period at 1200 MHz
OPEN_NS = 30           # open-loop runs: the ring starts from the preset at once ...
OPEN_FROM_NS = 10      # ... and its mean frequency is counted from here to OPEN_NS (about 24 periods)
JOBS = 2               # open-loop runs at a time
REF_DELAY_NS = 5.0     # first reference edge of the phase run (moved by step 3)
START_ERROR = 0.125    # of a VCO period: where the first sample lands after the locking crossing
TIE_CELL, LOGIC_IN, REF_LOAD, TILE_LOAD = ("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1",
                                           "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16")
LOCK_TOL = 5e-12       # s: the sampling point is locked once it stays this close to its settled mean
MIN_START_ERROR = 0.1  # of a VCO period: the least phase error that the run must start from


def bits(value, count=4):
    return [(value >> k) & 1 for k in range(count)]


def deck(c, *, band, vc0, ss_en, ref_delay_ns, stop_ns, data, save):
    """The deck of one transient. vc0 presets vctrl and the filter's capacitors (the preset that vc_mid gives in use)."""
    nsel = bits(CHANNEL - 16)
    codes = {f"band{k}": b for k, b in enumerate(bits(band))} | {f"trim{k}": b for k, b in enumerate(bits(TRIM))} | \
            {f"nsel{k}": b for k, b in enumerate(nsel)} | {"fll_en": 0, "ss_en": ss_en, "clk_en": 1, "vc_mid": 0, "en": 1}
    ties = "\n".join(f"Xtie_{name} vss vss vlog vlog {name}_hi {name}_lo {TIE_CELL}" for name in codes)
    core_ports = ("ref_in clk_out ref_clk div_out up dn "
                  + " ".join(f"{name}_{'hi' if codes[name] else 'lo'}" for name in
                             [*(f"band{k}" for k in range(4)), *(f"trim{k}" for k in range(4)), *(f"nsel{k}" for k in range(4)),
                              "fll_en", "ss_en", "clk_en", "vc_mid", "en"])
                  + " vctrl vdd vss")
    return f"""* DRILL loop bench: channel {CHANNEL}, band {band}, trim {TRIM}, ss_en {ss_en}, corner {c['name']}
.include {c['header']}
.include {c['netlist']}
.include {c['dir'] / 'bench_cells.spice'}
.include {benchlib.ROOT / 'blocks/drill_div.spice'}
.include {benchlib.ROOT / 'blocks/drill_core.spice'}
* DRILL's supply (measured), and the supply of what stands around it (tie cells, load, logic inputs)
Vdd vdd 0 {{vdd}}
Vlog vlog 0 {{vdd}}
Vss vss 0 0
* 40 MHz reference: square through 50 ohm, 0.5 ns edges
Vref refsrc 0 pulse(0 {{vdd}} {ref_delay_ns}n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
* the codes as the logic holds them after handover
{ties}
Xcore {core_ports} drill_core
* the tile clock's load: one clkbuf_16 input and 200 fF of wire
Xtile clk_out vss vss vlog vlog tile_clk {TILE_LOAD}
Ctile clk_out 0 200f
* the logic's inputs on ref_clk (its clock tree), div_out, up and dn
Xlref ref_clk vss vss vlog vlog lref {REF_LOAD}
Clref ref_clk 0 20f
Xldiv div_out vss vss vlog vlog ldiv {LOGIC_IN}
Xlup up vss vss vlog vlog lup {LOGIC_IN}
Xldn dn vss vss vlog vlog ldn {LOGIC_IN}
* presets: the filter at vc0; one ring node kicked so that the ring starts at once
.ic v(vctrl)={vc0:.5f} {ic_filter(vc0)} v(xcore.osc)=0
.control
set num_threads=1
set wr_singlescale
option method=trap klu
save {save}
tran 1p {stop_ns}n 0 {STEP_PS}p
wrdata {data} {save}
.endc
.end
"""


def ic_filter(vc0):
    """The inner filter node that holds C1 (behind R) starts where vctrl does: a settled preset."""
    return f"v(xcore.xlpf.vc1)={vc0:.5f}"


def simulate(c, name, keep=False, **kwargs):
    """Writes and runs one deck; returns its waveforms, its log and the data file. The data file is removed
    once read (the figures keep what matters) unless keep is set: the caller removes it after measuring,
    so that a run whose measurement fails leaves its waveforms to look at."""
    path = c["dir"] / f"{name}.sp"
    data = c["dir"] / f"{name}.dat"
    path.write_text(deck(c, data=data.name, **kwargs))
    log = benchlib.run_ngspice(path, c["dir"] / f"{name}.log")
    names = kwargs["save"].split()
    wave = drill_meas.read_wrdata(data, names)
    if not keep:
        data.unlink()
    return wave, log, data


def open_loop_frequency(c, band, vc0, tag):
    """Frequency of ck, open loop (ss_en = 0), with vctrl held by the filter at vc0."""
    wave, _, _ = simulate(c, f"open_{tag}", band=band, vc0=vc0, ss_en=0, ref_delay_ns=REF_DELAY_NS,
                       stop_ns=OPEN_NS, save="v(xcore.ck) v(vctrl)")
    t, ck = wave["time"], wave["v(xcore.ck)"]
    rises = drill_meas.crossings(t, ck, c["vdd"] / 2, "rise")
    f = drill_meas.mean_frequency(rises, OPEN_FROM_NS * 1e-9, OPEN_NS * 1e-9)
    print(f"note: open loop, band {band}, vctrl {vc0:.4f} V: {f / 1e6:.2f} MHz", flush=True)
    return f


def open_loop_many(c, points):
    """open_loop_frequency at each (band, vctrl) of points, JOBS at a time; returns the list of frequencies."""
    with ThreadPoolExecutor(JOBS) as pool:
        runs = [pool.submit(open_loop_frequency, c, band, vc, f"b{band}_v{vc:.4f}") for band, vc in points]
        return [run.result() for run in runs]


def search_band(c):
    """The highest band whose frequency at VCTRL_SEARCH is at most 1200 MHz, so that the channel sits in the
    upper half of that band's curve. Two bands are measured first; the bank's law, 1/f linear in the code
    (f = I / (C_p + (15 - code) C_u)), predicts the band; it is then measured at VCTRL_SEARCH and 0.1 V above,
    and stepped by one code while the prediction was off. Returns (band, f at VCTRL_SEARCH, f at 0.1 V above)."""
    hi, lo = 15, 8
    f_hi, f_lo = open_loop_many(c, [(hi, VCTRL_SEARCH), (lo, VCTRL_SEARCH)])
    slope = (1 / f_lo - 1 / f_hi) / (hi - lo)
    if not slope > 0:
        raise benchlib.BenchError(f"the band bank does not speed the ring up with the code ({f_lo:.4g} Hz at band {lo}, {f_hi:.4g} Hz at band {hi})")
    band = int(np.clip(np.floor(hi - (1 / F_OUT - 1 / f_hi) / slope + 1e-9), 0, 15))
    seen = {}
    for _ in range(4):
        if band not in seen:
            seen[band] = tuple(open_loop_many(c, [(band, VCTRL_SEARCH), (band, VCTRL_SEARCH + 0.1)]))
        f_mid, f_up = seen[band]
        if f_mid > F_OUT and band > 0:
            band -= 1
            if band in seen:       # measured already, and below: the band to take
                break
        elif band < 15 and band + 1 not in seen and 1 / f_mid - slope >= 1 / F_OUT:
            band += 1
        else:
            break
    if band not in seen:
        raise benchlib.BenchError("the band search did not settle within four steps")
    return band, *seen[band]


def preset_vctrl(c, band, f_mid, f_up):
    """The vctrl for 1200 MHz in the band: a secant step from VCTRL_SEARCH and 0.1 V above, then two points about
    that estimate (measured together) and a parabola through them and the nearer first point. Returns (vctrl,
    K_vco there in Hz/V)."""
    v0, v1 = VCTRL_SEARCH, VCTRL_SEARCH + 0.1
    kvco = (f_up - f_mid) / (v1 - v0)
    if kvco <= 0:
        raise benchlib.BenchError(f"the ring's frequency does not rise with vctrl in band {band} ({f_mid:.4g} Hz at {v0} V, {f_up:.4g} Hz at {v1} V)")
    v2 = float(np.clip(v0 + (F_OUT - f_mid) / kvco, 0.4, 1.37))
    v3 = v2 + 0.03
    f2, f3 = open_loop_many(c, [(band, v2), (band, v3)])
    kvco = (f3 - f2) / (v3 - v2)
    if kvco <= 0:
        raise benchlib.BenchError(f"the ring's frequency does not rise with vctrl in band {band} near {v2:.3f} V")
    # the curve through v2, v3 and the nearer of the first two points (a parabola), solved for 1200 MHz
    # near v2: the curve bends, and a straight secant leaves a few hundred ppm at the slow corner
    vn, fn = (v0, f_mid) if abs(v0 - v2) < abs(v1 - v2) else (v1, f_up)
    a, b, c0 = np.polyfit([vn, v2, v3], [fn, f2, f3], 2)
    roots = [r.real for r in np.roots([a, b, c0 - F_OUT]) if abs(r.imag) < 1e-12 and 0.4 <= r.real <= 1.4]
    vc = min(roots, key=lambda r: abs(r - v2)) if roots else v2 + (F_OUT - f2) / kvco
    vc = float(np.clip(vc, 0.4, 1.4))
    return vc, 2 * a * vc + b


SAVE = "v(ref_in) v(xcore.smp) v(xcore.osc) v(xcore.vtrip) v(clk_out) v(vctrl) i(vdd)"


def first_sample_error(wave, vdd):
    """Signed time from the first sampling edge to the nearest falling crossing of osc through vtrip."""
    t = wave["time"]
    smp = drill_meas.crossings(t, wave["v(xcore.smp)"], vdd / 2, "rise")
    if not len(smp):
        raise benchlib.BenchError("the phase run saw no sampling edge")
    osc = wave["v(xcore.osc)"] - wave["v(xcore.vtrip)"]
    falls = drill_meas.crossings(t, osc, 0.0, "fall")
    falls = falls[falls < smp[0] + 2e-9]
    if not len(falls):
        raise benchlib.BenchError("the ring did not cross vtrip before the first sampling edge")
    nearest = falls[np.argmin(np.abs(falls - smp[0]))]
    return smp[0] - nearest, smp[0]


def run():
    c = benchlib.corner()
    netlist = Path(c["netlist"]).read_text()
    (c["dir"] / "bench_cells.spice").write_text(benchlib.kit_cells([TIE_CELL, LOGIC_IN, REF_LOAD, TILE_LOAD], netlist))

    band, f_mid, f_up = search_band(c)
    vc0, kvco = preset_vctrl(c, band, f_mid, f_up)
    period = 1 / F_OUT

    # 3. where the first sampling edge falls, and the reference start that puts it START_ERROR of a period late
    wave, _, _ = simulate(c, "phase", band=band, vc0=vc0, ss_en=1, ref_delay_ns=REF_DELAY_NS,
                       stop_ns=REF_DELAY_NS + 3, save=SAVE)
    error, _ = first_sample_error(wave, c["vdd"])
    shift = (START_ERROR * period - error) % period
    ref_delay = REF_DELAY_NS + shift * 1e9

    # 4. the closed loop
    wave, _, data = simulate(c, "lock", keep=True, band=band, vc0=vc0, ss_en=1, ref_delay_ns=ref_delay,
                             stop_ns=RUN_US * 1e3, save=SAVE)
    figures = measure(wave, c["vdd"], c["dir"])
    data.unlink()
    start_error = figures.pop("phase_error_start_s")
    if abs(start_error) < MIN_START_ERROR * period:
        raise benchlib.BenchError(f"the run started only {start_error * 1e12:.1f} ps from lock, under a tenth of a period")
    benchlib.say("band", band, "{:d}")
    benchlib.say("trim", TRIM, "{:d}")
    benchlib.say("vctrl_preset_v", vc0)
    benchlib.say("kvco_mhz_per_v", kvco / 1e6)
    benchlib.say("phase_error_start_ps", start_error * 1e12)
    for name, value in figures.items():
        benchlib.say(name, value)


def measure(wave, vdd, folder):
    """Every figure of the lock run, from its waveforms; writes loop.csv (decimated) for the plot."""
    t = wave["time"]
    stop = t[-1]
    start = stop - WINDOW_US * 1e-6
    half = vdd / 2
    ref_edges = drill_meas.crossings(t, wave["v(ref_in)"], half, "rise")
    smp_edges = drill_meas.crossings(t, wave["v(xcore.smp)"], half, "rise")
    out_rises = drill_meas.crossings(t, wave["v(clk_out)"], half, "rise")
    osc_falls = drill_meas.crossings(t, wave["v(xcore.osc)"] - wave["v(xcore.vtrip)"], 0.0, "fall")
    sample_at, sample_errors = drill_meas.sampling_points(smp_edges, osc_falls)
    in_window = (t >= start)
    figures = {
        "freq_error_ppm": drill_meas.freq_error_ppm(out_rises, ref_edges, CHANNEL, start, stop),
        "phase_wander_ps": drill_meas.phase_wander_ps(smp_edges, out_rises, last=20),
        "power_mw": drill_meas.power_mw(t, wave["i(vdd)"], vdd, start, stop),
        "duty_pct": drill_meas.duty_pct(t, wave["v(clk_out)"], half, start, stop),
        "vctrl_settled_v": float(np.trapezoid(wave["v(vctrl)"][in_window], t[in_window]) / (t[-1] - t[in_window][0])),
        "vctrl_ripple_mv": float(np.ptp(wave["v(vctrl)"][in_window]) * 1e3),
        "phase_error_start_s": float(sample_errors[0]),
    }
    try:
        figures["spur_dbc"] = drill_meas.spur_dbc(out_rises, F_REF, start, stop)
    except drill_meas.SpurUnresolved as error:  # below what the run resolves: its bound stands, and says so
        print(f"note: spur_dbc is an upper bound: {error}", flush=True)
        figures["spur_dbc"] = error.bound_dbc
    try:
        figures["lock_time_us"] = drill_meas.lock_time(sample_at, osc_falls, LOCK_TOL) * 1e6
    except ValueError as error:  # not settled within the run: the hold and lock rows say so with their figures
        print(f"note: no lock time: {error}", flush=True)
    # the lock transient, one row a reference cycle: vctrl and the sampling-point error (osc against vtrip)
    vctrl_at = np.interp(sample_at, t, wave["v(vctrl)"])
    np.savetxt(folder / "loop.csv", np.column_stack([sample_at, vctrl_at, sample_errors]),
               delimiter=",", header="time_s,vctrl_v,sampling_error_s", comments="")
    return figures


def plot(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.loadtxt(Path(folder) / "loop.csv", delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{folder}/loop.csv holds too few rows to plot")
    t_us = data[:, 0] * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    settled = data[-1, 1]
    axes[0].plot(t_us, (data[:, 1] - settled) * 1e3, lw=1)
    axes[0].set_ylabel(f"vctrl - {settled:.4f} V (mV)")
    axes[1].plot(t_us, data[:, 2] * 1e12, lw=1)
    axes[1].set_ylabel("sampling-point error (ps)")
    axes[1].set_xlabel("time (us)")
    fig.suptitle(f"DRILL lock at 1200 MHz, transistor loop (schematic), run {folder}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", nargs=2, metavar=("RUN_FOLDER", "PNG"))
    arguments = parser.parse_args()
    if arguments.plot:
        benchlib.main_guard(lambda: plot(*arguments.plot))
    else:
        benchlib.main_guard(run)
