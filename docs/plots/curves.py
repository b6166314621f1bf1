"""The datasheet's curves of rudbias, drawn from the run folders of `signoff sim`.

`make curves` runs, for each corner C of tt, ss_cold and ff_hot, into build/curves_C/:
    signoff sim signoff/rudbias.toml startup --corner C --at ramp=1e-6,1e-2 --out build/curves_C/startup
    signoff sim signoff/rudbias.toml compliance --corner C --out build/curves_C/compliance
and then this script, which reads from each corner's folder
    startup/spec/startup/C_ramp_1e-06/ and C_ramp_0.01/   startup_curve.txt and meas.txt
    compliance/spec/compliance/C/                          compliance_curve.txt and meas.txt
(the curve files are ngspice wrdata output with one time column and a header of vector names, written by
benches/startup.sp and benches/compliance.sp; meas.txt is what the same run measured) and draws:
    startup_supply.png      each output's current against the die's VDD on the 10 ms ramp
    startup_1us.png         VDD, settle and the outputs against time on the 1 us ramp
    startup_10ms.png        the same on the 10 ms ramp
    compliance.png          each sink's current against its output voltage, 1.5 to 3.0 V
It prints a Markdown table of each output's final current and its load's gm at each corner, with their
change against tt, and the start-up times read from the curves.

A curve file that is missing, has a header other than the expected vectors, a row with a word or the wrong
number of columns, or a time that runs backwards, is an error; so is a curve that does not agree with the
meas.txt of its own run (a stale or foreign file) or ends before it, and a run whose run.log shows an
ngspice error or no finished analysis. The script then draws nothing and exits non-zero. (signoff sim
itself exits 1 on a missed row as well as on a failed run, so `make curves` leaves the runs to this check.)

Usage: python3 docs/plots/curves.py [--png DIR] [--source TEXT] build/curves_tt build/curves_ss_cold ...
"""

import argparse
import glob
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402  (the outputs' names and the meas.txt reader)
import twopass  # noqa: E402  (the lines of an ngspice log that void a run)

OUTPUTS = figures.NAMES
SINKS = figures.SINKS
# The vectors that each deck writes with wrdata, in order, after the time column.
STARTUP_VECTORS = ["v(vdd_ip)", "v(vss_d)", "v(xdut.settle)"] + [f"i(v{o})" for o in OUTPUTS]
COMPLIANCE_VECTORS = ["v(vforce)"] + [f"i(v{o})" for o in SINKS]
# The ramps that `make curves` runs; the files' folders carry them as signoff names them.
RAMPS = {"1us": 1e-6, "10ms": 1e-2}
# The windows of the decks' own measures: final.<out> is the mean over the last 10 us of the start-up run,
# i.<sink>.<volts> the mean over the last 2 us of each 10 us plateau of the forced output voltage.
FINAL_WINDOW = 10e-6
PLATEAU_WINDOW = 2e-6
PLATEAU_HOLD = 5e-6
# A curve's mean over a deck's window against the deck's own measure of it: meas.txt holds six digits,
# and ngspice integrates the same samples; more than this is another run's file.
AGREEMENT = 1e-4
# The start-up time read from the curves: the last moment an output is outside this band of its final value.
SETTLE_BAND = 0.01
KINDS = [
    ("50 uA sinks", ["isnk50_0", "isnk50_1", "isnk50_2", "isnk50_3"]),
    ("100 uA sink", ["isnk100"]),
    ("50 uA source", ["isrc50"]),
    ("20 uA sources", ["isrc20_0", "isrc20_1"]),
]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
KIND_COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:purple"]


class CurveError(Exception):
    """A curve file or run folder that can't be read, or that disagrees with its own run."""


# ---- readers ----

def read_curve(path, vectors):
    """Reads an ngspice wrdata file (wr_singlescale, wr_vecnames) into {name: array}, 'time' first.

    The header must name exactly the time column and then `vectors`; every row holds that many finite
    numbers; time starts at 0 or later, never runs backwards and moves."""
    names = ["time"] + list(vectors)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise CurveError(f"{path}: empty")
    header = [field.lower() for field in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise CurveError(f"{path}: header {' '.join(header)!r}, expected {' '.join(names)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CurveError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CurveError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if time[0] < 0 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise CurveError(f"{path}: time runs backwards or does not move")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_meas(path):
    try:
        with open(path) as handle:
            return figures.parse(handle.read())
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror or error}") from None
    except figures.MeasError as error:
        raise CurveError(f"{path}: {error}") from None


def check_log(folder):
    """The run's ngspice log (run.log, as signoff keeps it) must show a finished analysis and no error."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror or error}") from None
    bad = twopass.failures(text)
    if bad:
        raise CurveError(f"{path}: the run failed: {bad[0]}")
    if "No. of Data Rows" not in text:
        raise CurveError(f"{path}: no analysis finished")


def need(meas, key, where):
    if key not in meas:
        raise CurveError(f"{where}: missing {key}")
    return meas[key]


def startup_folder(root, corner, ramp):
    """The run folder of the start-up bench at this corner and ramp, as signoff names it (C_ramp_1e-06)."""
    base = os.path.join(root, "startup", "spec", "startup")
    found = []
    for path in glob.glob(os.path.join(base, f"{corner}_ramp_*")):
        label = os.path.basename(path)[len(corner) + len("_ramp_"):]
        try:
            value = float(label)
        except ValueError:
            continue
        if math.isclose(value, ramp, rel_tol=1e-9):
            found.append(path)
    if len(found) != 1:
        raise CurveError(f"{base}: {len(found)} run folders for {corner} at ramp {ramp:g} s, expected one")
    return found[0]


def compliance_folder(root, corner):
    path = os.path.join(root, "compliance", "spec", "compliance", corner)
    if not os.path.isdir(path):
        raise CurveError(f"{path}: no such run folder")
    return path


# ---- what the curves say ----

def window_mean(time, values, start, end):
    """Mean of a sampled waveform over [start, end], linear between samples (as ngspice's meas avg)."""
    if not time[0] <= start < end <= time[-1]:
        raise CurveError(f"window {start:g} to {end:g} s is outside the curve's {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def plateaus(time, force, hold=PLATEAU_HOLD, step=1e-6):
    """The plateaus of a forced voltage, in time order: (level, start, end) where it holds one value
    (within `step` volts) for at least `hold` seconds."""
    found = []
    first = 0
    for k in range(1, len(time) + 1):
        if k == len(time) or abs(force[k] - force[first]) > step:
            if time[k - 1] - time[first] >= hold:
                found.append((float(force[first]), float(time[first]), float(time[k - 1])))
            first = k
    return found


def compliance_points(curve, meas, where="compliance"):
    """Each sink's mean current over the last 2 us of each plateau, {sink: [(volts, amps), ...]} sorted by
    volts. Each plateau that the deck measured (i.<sink>.<volts> in its meas.txt) must agree with it, and
    each voltage that it measured must be a plateau of the curve."""
    levels = plateaus(curve["time"], curve["v(vforce)"])
    if len(levels) < 2:
        raise CurveError(f"{where}: {len(levels)} plateaus of the forced voltage, expected several")
    measured = {}
    for key, value in meas.items():
        parts = key.split(".", 2)
        if parts[0] == "i" and len(parts) == 3:
            try:
                measured[(parts[1], float(parts[2]))] = value
            except ValueError:
                raise CurveError(f"{where}: {key} names no voltage") from None
    if not measured:
        raise CurveError(f"{where}: the run measured no plateau")
    out = {}
    for sink in SINKS:
        points = []
        for level, _, end in levels:
            amps = window_mean(curve["time"], curve[f"i(v{sink})"], end - PLATEAU_WINDOW, end)
            for (name, volts), value in measured.items():
                if name == sink and abs(volts - level) < 1e-6:
                    agree(amps, value, f"{where}: i.{sink} at {volts:g} V")
            points.append((level, amps))
        out[sink] = sorted(points)
    lost = sorted({volts for _, volts in measured if all(abs(volts - lv) >= 1e-6 for lv, _, _ in levels)})
    if lost:
        raise CurveError(f"{where}: the run measured {lost} V, at which the curve has no plateau")
    return out


def agree(value, reference, what):
    if abs(value - reference) > AGREEMENT * max(abs(reference), 1e-12):
        raise CurveError(f"{what}: the curve reads {value:.6g}, the run measured {reference:.6g}")


def finals(curve, meas, where="startup"):
    """Each output's final current from meas.txt, checked against the curve's mean over the last 10 us."""
    time = curve["time"]
    out = {}
    for name in OUTPUTS:
        final = need(meas, f"final.{name}", where)
        if final <= 0:
            raise CurveError(f"{where}: final.{name} = {final}: no current")
        agree(window_mean(time, curve[f"i(v{name})"], time[-1] - FINAL_WINDOW, time[-1]), final,
              f"{where}: final.{name}")
        out[name] = final
    return out


def settle_time(time, values, final, band=SETTLE_BAND):
    """The first time after which the waveform stays within band x final of final (the sample after its
    last excursion; the run's start when it never leaves)."""
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise CurveError(f"still outside {band:.0%} of {final:.4g} at the end of the run")
    return float(time[last + 1])


def startup_times(curve, final, tcross):
    """Each output's start-up time to 1 % after the supply's 3.0 V crossing, and the latest of them."""
    out = {name: settle_time(curve["time"], curve[f"i(v{name})"], final[name]) - tcross for name in OUTPUTS}
    latest = max(out, key=out.get)
    return out, latest


# ---- drawing ----

def corner_label(corner):
    return {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 3.0 V, -40 C", "ff_hot": "ff_hot, 3.6 V, 105 C"}.get(
        corner, corner)


# What each plot names under it: the run that made it and the netlist, then the --source text.
NETLIST = "whole circuit, core and mirror array extracted (C only), other blocks schematic"
RUNS = {
    "supply": "signoff sim signoff/rudbias.toml startup --at ramp=1e-2",
    "1us": "signoff sim signoff/rudbias.toml startup --at ramp=1e-6",
    "10ms": "signoff sim signoff/rudbias.toml startup --at ramp=1e-2",
    "compliance": "signoff sim signoff/rudbias.toml compliance",
}


def footer(fig, run, source):
    text = RUNS[run] + (f" ({source})" if source else "") + "\n" + NETLIST
    fig.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom", linespacing=1.2)


def new_figure(plt, rows, cols, **kw):
    fig, axes = plt.subplots(rows, cols, figsize=(6.4, 4.0), dpi=100, squeeze=False, **kw)
    return fig, axes


def save(fig, path):
    fig.savefig(path, dpi=100, metadata={"Description": "Generated by docs/plots/curves.py (make curves) from "
                                                        "signoff sim runs; not drawn by hand"})
    size = os.path.getsize(path)
    if size > 100_000:
        raise CurveError(f"{path}: {size} bytes, over the 100 kB a datasheet plot may take")


def thin(time, *columns, points=1500):
    """At most about `points` samples, evenly in time, for the drawing only (keeps the file small)."""
    if len(time) <= points:
        return (time,) + columns
    grid = np.linspace(time[0], time[-1], points)
    keep = np.unique(np.searchsorted(time, grid).clip(0, len(time) - 1))
    return (time[keep],) + tuple(c[keep] for c in columns)


def draw_supply(plt, runs, path, source):
    """Outputs against the die's VDD during the 10 ms ramp, one panel per kind, corners in colour."""
    fig, axes = new_figure(plt, 2, 2, sharex=True)
    for (kind, names), ax in zip(KINDS, axes.flat):
        for corner, run in runs.items():
            curve = run["10ms"]["curve"]
            vdd = curve["v(vdd_ip)"] - curve["v(vss_d)"]
            top = int(np.argmax(vdd >= 0.999 * vdd[-1]))  # the end of the ramp
            for k, name in enumerate(names):
                t, v, i = thin(curve["time"][:top + 1], vdd[:top + 1], curve[f"i(v{name})"][:top + 1])
                ax.plot(v, i * 1e6, color=CORNER_COLOURS.get(corner), lw=1,
                        label=corner_label(corner) if k == 0 else None)
                ax.plot([vdd[-1]], [run["10ms"]["final"][name] * 1e6], "o", ms=3,
                        color=CORNER_COLOURS.get(corner))
        ax.set_title(kind, fontsize=8)
        ax.set_ylabel("current (uA)", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    for ax in axes[1]:
        ax.set_xlabel("die VDD (V)", fontsize=7)
    axes[0][0].legend(fontsize=6, loc="upper left")
    fig.suptitle("Output current against supply, 10 ms ramp from 0 V (dot: final value)", fontsize=9)
    footer(fig, "supply", source)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)
    plt.close(fig)


def draw_startup(plt, runs, ramp, path, source):
    """VDD, settle and each output, as shares of their final values, against time; one panel per corner."""
    corners = list(runs)
    fig, axes = new_figure(plt, 1, len(corners), sharey=True)
    scale, unit = (1e6, "us") if RAMPS[ramp] < 1e-4 else (1e3, "ms")
    for ax, corner in zip(axes[0], corners):
        run = runs[corner][ramp]
        curve = run["curve"]
        time = curve["time"]
        vdd = curve["v(vdd_ip)"] - curve["v(vss_d)"]
        settle = curve["v(xdut.settle)"] - curve["v(vss_d)"]
        end = time[-1] if unit == "ms" else min(time[-1], RAMPS[ramp] + 40e-6)
        cut = time <= end
        t, v, s = thin(time[cut], vdd[cut], settle[cut])
        ax.plot(t * scale, v / vdd[-1], color="black", lw=1.2, label="VDD")
        ax.plot(t * scale, s / vdd[-1], color="0.5", lw=1, ls="--", label="settle / VDD")
        for (kind, names), colour in zip(KINDS, KIND_COLOURS):
            for k, name in enumerate(names):
                t, i = thin(time[cut], curve[f"i(v{name})"][cut])
                ax.plot(t * scale, i / run["final"][name], color=colour, lw=0.8,
                        label=kind if k == 0 else None)
        ax.axvline(run["tcross"] * scale, color="0.7", lw=0.6, ls=":")
        ax.set_title(corner_label(corner), fontsize=8)
        ax.set_xlabel(f"time ({unit})", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("share of final value", fontsize=7)
    axes[0][-1].legend(fontsize=6, loc="upper right" if ramp == "1us" else "center right")
    name = {"1us": "1 us", "10ms": "10 ms"}[ramp]
    fig.suptitle(f"Start-up on a {name} supply ramp from 0 V (dotted: VDD crosses 3.0 V)", fontsize=9)
    footer(fig, ramp, source)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)
    plt.close(fig)


def draw_compliance(plt, runs, path, source):
    """Each sink's current (left) and its change against its 2.0 V value (right) against output voltage."""
    fig, axes = new_figure(plt, 1, 2)
    left, right = axes[0]
    for corner, run in runs.items():
        colour = CORNER_COLOURS.get(corner)
        for name in SINKS:
            volts, amps = zip(*run["compliance"][name])
            volts, amps = np.array(volts), np.array(amps)
            ref = float(np.interp(2.0, volts, amps))
            style = "-" if name != "isnk100" else "--"
            first = name == SINKS[0]
            left.plot(volts, amps * 1e6, style, marker="o", ms=2.5, lw=1, color=colour,
                      label=corner_label(corner) if first else None)
            right.plot(volts, (amps / ref - 1) * 100, style, marker="o", ms=2.5, lw=1, color=colour,
                       label=("ISNK100 dashed" if name == "isnk100" and corner == list(runs)[0] else None))
    left.set_ylabel("sink current (uA)", fontsize=7)
    right.set_ylabel("change against the 2.0 V value (%)", fontsize=7)
    for ax in (left, right):
        ax.set_xlabel("output voltage (V)", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    left.legend(fontsize=6, loc="center right")
    right.legend(fontsize=6, loc="lower right")
    fig.suptitle("Sink compliance: each sink against its output voltage (mean of each plateau's last 2 us)",
                 fontsize=9)
    footer(fig, "compliance", source)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)
    plt.close(fig)


# ---- tables ----

def table(runs):
    """Markdown: each output's final current and its load's gm at each corner, with their changes against
    tt; then the start-up times read from the curves, and on the 10 ms ramp the die's VDD at that time."""
    corners = list(runs)
    base = "tt" if "tt" in runs else corners[0]
    others = [c for c in corners if c != base]
    head = [f"I {c} (uA)" for c in corners] + [f"gm {c} (uS)" for c in corners]
    head += [f"{c}: I, gm against {base} (%)" for c in others]
    lines = ["| output | " + " | ".join(head) + " |", "|---" * (1 + len(head)) + "|"]
    for name in OUTPUTS:
        amps = {c: runs[c]["1us"]["final"][name] for c in corners}
        gms = {c: runs[c]["1us"]["gm"][name] for c in corners}
        cells = [f"{amps[c] * 1e6:.2f}" for c in corners] + [f"{gms[c] * 1e6:.1f}" for c in corners]
        cells += [f"{(amps[c] / amps[base] - 1) * 100:+.1f}, {(gms[c] / gms[base] - 1) * 100:+.1f}"
                  for c in others]
        lines.append(f"| {name.upper()} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| ramp | corner | every output within 1 % from, after VDD crosses 3.0 V (us) | last in | "
                 "die VDD then (V) |")
    lines.append("|---|---|---|---|---|")
    for ramp in RAMPS:
        for c in corners:
            run = runs[c][ramp]
            lines.append(f"| {ramp} | {c} | {run['latest_us']:.2f} | {run['latest'].upper()} | "
                         f"{run['vdd_at_latest']:.2f} |")
    return "\n".join(lines)


def load_corner(root, corner):
    """Every curve and measure of one corner's runs, checked against each other."""
    run = {}
    for ramp, seconds in RAMPS.items():
        folder = startup_folder(root, corner, seconds)
        check_log(folder)
        curve = read_curve(os.path.join(folder, "startup_curve.txt"), STARTUP_VECTORS)
        meas = read_meas(os.path.join(folder, "meas.txt"))
        tend = need(meas, "tend", folder)
        if abs(curve["time"][-1] - tend) > 1e-6 * tend:
            raise CurveError(f"{folder}: the curve ends at {curve['time'][-1]:g} s, the run at {tend:g} s")
        final = finals(curve, meas, folder)
        gm = {}
        for name in OUTPUTS:
            gm[name] = need(meas, f"gm.{name}", folder)
            if gm[name] <= 0:
                raise CurveError(f"{folder}: gm.{name} = {gm[name]}: a conducting load has a positive gm")
        tcross = need(meas, "tcross", folder)
        times, latest = startup_times(curve, final, tcross)
        vdd = curve["v(vdd_ip)"] - curve["v(vss_d)"]
        run[ramp] = {"curve": curve, "final": final, "gm": gm, "tcross": tcross,
                     "latest": latest, "latest_us": times[latest] * 1e6,
                     "vdd_at_latest": float(np.interp(times[latest] + tcross, curve["time"], vdd))}
    folder = compliance_folder(root, corner)
    check_log(folder)
    curve = read_curve(os.path.join(folder, "compliance_curve.txt"), COMPLIANCE_VECTORS)
    run["compliance"] = compliance_points(curve, read_meas(os.path.join(folder, "meas.txt")), folder)
    return run


def corner_of(root):
    name = os.path.basename(os.path.normpath(root))
    if not name.startswith("curves_") or len(name) == len("curves_"):
        raise CurveError(f"{root}: a corner's folder is named curves_<corner>")
    return name[len("curves_"):]


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim run folders.")
    parser.add_argument("folders", nargs="+", help="build/curves_<corner> folders")
    parser.add_argument("--png", default="docs", help="folder for the PNG files (default docs)")
    parser.add_argument("--source", default="", help="text naming the runs, printed under each plot")
    args = parser.parse_args(argv[1:])
    try:
        runs = {}
        for root in args.folders:
            runs[corner_of(root)] = load_corner(root, corner_of(root))
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        os.makedirs(args.png, exist_ok=True)
        source = args.source
        draw_supply(plt, runs, os.path.join(args.png, "startup_supply.png"), source)
        for ramp in RAMPS:
            draw_startup(plt, runs, ramp, os.path.join(args.png, f"startup_{ramp}.png"), source)
        draw_compliance(plt, runs, os.path.join(args.png, "compliance.png"), source)
    except CurveError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
