"""The model's record: docs/model.md and docs/rejection.png from runs of bench `model` (make sweeps).

    python3 model/report.py --md docs/model.md --png docs/rejection.png RUN [RUN ...]

Each RUN is the --out folder of one `signoff sim signoff/rudbias.toml model --corner C` run; the corner
is read from its params.json. From each run it reads params.json (the block runs' parameters), the
whole circuit's measurements (whole/meas.txt, whole/psrr_curve.txt) and the seconds the run took
(RUN/seconds, written by the make target), evaluates the model again on those parameters (its curve
from 1 kHz to 100 MHz and its ratio yield over 1000 samples, seed 1) and draws the model's worst
output against the transistors' at each corner. A run whose files are missing or do not validate is
recorded as failed, and the script then exits non-zero after writing what it has.
"""

import argparse
import glob
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import figures  # noqa: E402
from model import params as model_params  # noqa: E402
from model import rudbias_model as model  # noqa: E402

CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]


def run_folder(out):
    """The bench's own folder inside a signoff --out folder (spec/model/<corner>)."""
    found = sorted(glob.glob(os.path.join(out, "spec", "model", "*", "params.json")))
    if len(found) != 1:
        raise ValueError(f"{out}: expected one spec/model/<corner>/params.json, found {len(found)}")
    return os.path.dirname(found[0])


def transistor_curve(folder):
    """The whole circuit's .ac curve: frequency and each output's rejection (dB) against it."""
    path = os.path.join(folder, "whole", "psrr_curve.txt")
    rows = np.array(figures.read_columns(path, 3 * len(model.OUTPUT_NAMES)))
    meas_path = os.path.join(folder, "whole", "meas.txt")
    with open(meas_path) as handle:
        meas = figures.parse(handle.read())
    freqs = rows[:, 0]
    curves = {}
    for k, name in enumerate(model.OUTPUT_NAMES):
        mag = np.hypot(rows[:, 3 * k + 1], rows[:, 3 * k + 2])
        dc = figures.need(meas, f"dc.{name}")
        curves[name] = 20 * np.log10(mag / dc * figures.need(meas, "vdd"))
    return freqs, curves, figures.psrr_op(meas, os.path.join(folder, "whole"))


def read_run(out):
    folder = run_folder(out)
    p = model_params.load(os.path.join(folder, "params.json"))
    freqs, tran_curves, tran_1m = transistor_curve(folder)
    prediction = model.predict(p)
    compared = model.compare(prediction, {name: tran_1m[f"db_{name}"] for name in model.OUTPUT_NAMES})
    model_curves = model.curve(p, freqs)["rejection_db"]
    seconds = None
    if os.path.isfile(os.path.join(out, "seconds")):
        with open(os.path.join(out, "seconds")) as handle:
            seconds = float(handle.read().strip())
    return {"corner": p["corner"], "out": out, "params": p, "prediction": prediction, "compared": compared,
            "freqs": freqs, "tran": tran_curves, "model": model_curves, "seconds": seconds}


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.6), sharey=True, squeeze=False)
    for ax, run in zip(axes[0], runs):
        worst_name, _ = model.worst({n: run["compared"][f"transistor_db_{n}"] for n in model.OUTPUT_NAMES})
        sink_name = "isnk50_0"
        for name, style in ((worst_name, "-"), (sink_name, "--")):
            ax.semilogx(run["freqs"], run["tran"][name], "k" + style, lw=1.2, label=f"transistors, {name}")
            ax.semilogx(run["freqs"], run["model"][name], "C3" + style, lw=1.0, label=f"model, {name}")
        ax.axhline(-26, color="0.6", lw=0.8, ls=":")
        ax.axvline(1e6, color="0.8", lw=0.6)
        ax.set_title(f"{run['corner']}: error at 1 MHz {run['compared']['psrr_error_db']:.2f} dB", fontsize=9)
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", lw=0.3, color="0.85")
    axes[0][0].set_ylabel("supply rejection (dB)")
    axes[0][-1].legend(fontsize=7, loc="lower right")
    fig.suptitle("rudbias supply rejection: model (block runs) and whole circuit (extracted core and "
                 "array), bench model", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def fmt(value, digits=2):
    return f"{value:.{digits}f}"


def markdown(runs, failed, png, commit):
    lines = [
        "<!-- Written by model/report.py (make sweeps) from the runs named below; do not edit by hand. -->",
        "# The model of errors and noise: results per corner",
        "",
        f"Runs of commit {commit}: `signoff sim signoff/rudbias.toml model --corner C --out build/model_C` for",
        "each corner (bench",
        "`model`, benches/model_bench.py), then `python3 model/report.py` on their folders. Each run made its",
        "own block runs (the drawn core and array as their C-only extractions, the start-up block and the",
        "filters as schematics) and its own whole-circuit rejection (the same netlist, two passes, .ac). The",
        "model's figures are the model's (model/rudbias_model.py on that run's params.json); the transistors'",
        "are the whole circuit's on the extracted core and array.",
        "",
    ]
    if failed:
        lines += ["## Runs that failed", ""]
        lines += [f"- `{out}`: {reason}" for out, reason in failed]
        lines.append("")
    if runs:
        lines += ["## Supply rejection at 1 MHz (dB), model against transistors", "",
                  "| output | " + " | ".join(f"{r['corner']} model | {r['corner']} transistors" for r in runs) + " |",
                  "|---|" + "---|---|" * len(runs)]
        for name in model.OUTPUT_NAMES:
            cells = []
            for r in runs:
                cells += [fmt(r["compared"][f"model_db_{name}"]), fmt(r["compared"][f"transistor_db_{name}"])]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines += ["", "## Figures per corner", "",
                  "| figure | " + " | ".join(r["corner"] for r in runs) + " |",
                  "|---|" + "---|" * len(runs)]
        rows = [
            ("psrr_error_db: largest model - transistors over the outputs, 1 MHz (dB, at most 3)", "psrr_error_db", 2),
            ("model's worst rejection at 1 MHz (dB, row model_rejection: at most -26)", "model_worst_db", 2),
            ("transistors' worst rejection at 1 MHz (dB)", "transistor_worst_db", 2),
            ("model's DC line regulation, worst output (%/V)", "model_linereg_pct_per_v", 4),
            ("unit current sigma, NMOS / PMOS, from 100 fixed-seed samples each (%)", None, 3),
            ("2:1 pair: systematic (%), from the array block run's operating point", "model_pair_mean_pct", 4),
            ("2:1 pair: sigma (%)", "model_pair_sigma_pct", 3),
            ("2:1 pair: yield within 2 %, 1000 model samples, seed 1 (%)", "model_pair_yield_pct", 1),
            ("ATEST replica against branch: worst sigma (%)", "model_atest_sigma_pct", 3),
            ("ATEST: yield with every code within 1 %, 1000 model samples, seed 1 (%)", "model_atest_yield_pct", 1),
            ("noise of a 50 uA sink at 1 MHz (pA/rtHz)", "model_noise_pa_rthz", 2),
        ]
        for label, key, digits in rows:
            if key is None:
                cells = [f"{fmt(r['compared']['model_unit_sigma_n_pct'], digits)} / "
                         f"{fmt(r['compared']['model_unit_sigma_p_pct'], digits)}" for r in runs]
            else:
                cells = [fmt(r["compared"][key], digits) for r in runs]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        for name, cell in (("isnk50_0", "sink"), ("isrc50", "source")):
            label = (f"{name}: output conductance, regulated-cascode relation / array's measured Y_k,dd "
                     "at 1 Hz (nS)")
            cells = [f"{1e9 * model.regulated_cascode_gout(r['params']['cells'][cell], model.OUTPUTS[name]['units']):.4f}"
                     f" / {1e9 * model.array_admittance(r['params'], name, 'dd', 0.0).real:.4f}" for r in runs]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        times = [f"{r['seconds']:.0f}" if r["seconds"] is not None else "not recorded" for r in runs]
        lines.append("| run time of the bench (s, block runs and whole circuit) | " + " | ".join(times) + " |")
        lines += ["", f"![rejection]({os.path.basename(png)})", "",
                  "The plot draws, at each corner, the model's curve and the whole circuit's .ac curve for the",
                  "output whose transistor rejection at 1 MHz is worst (solid) and for ISNK50_0 (dashed); the",
                  "dotted line is the specification's limit of -26 dB, which holds at 1 MHz.", ""]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--md", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--commit", required=True, help="the commit whose tree made the runs")
    args = parser.parse_args(argv[1:])
    runs, failed = [], []
    for out in args.runs:
        try:
            runs.append(read_run(out))
        except (OSError, ValueError, KeyError, model_params.ParamError, figures.MeasError) as error:
            failed.append((out, str(error)))
    runs.sort(key=lambda r: CORNER_ORDER.index(r["corner"]) if r["corner"] in CORNER_ORDER else 99)
    if runs:
        plot(runs, args.png)
    with open(args.md, "w") as handle:
        handle.write(markdown(runs, failed, args.png, args.commit))
    for out, reason in failed:
        print(f"report.py: {out}: {reason}", file=sys.stderr)
    return 1 if failed or not runs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
