"""Bench `model`: block runs at one corner, the Python model of errors and noise, and the transistors.

Run by signoff as a command bench, from the project's root, once per corner:
    python3 benches/model_bench.py
with $SIGNOFF_HEADER (the corner's model lines), $SIGNOFF_NETLIST (the cells: the drawn core and array
as their C-only extractions, the other blocks as schematics), $SIGNOFF_DIR (the run folder) and
$SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_TEMP set. Every simulation below runs here, at this corner, on
this netlist; nothing is read from another run.

1. Block runs (decks in benches/model_blocks/, each run in $SIGNOFF_DIR/blocks/):
   core.sp      the core's nb current, dIref/dVDD at 100 Hz and 1 MHz, its output admittance, its noise;
   array.sp     the array's ports (nb, pb, nbf, pbf, the eight pins) as a rail-referred multiport, and
                schematic copies of its cells (device gm, gds, cgg; cell noise);
   filter.sp    each filter's R and its capacitance to each rail, as the top cell wires them;
   mismatch     (deck written here) fixed-seed samples of one NMOS and one PMOS mirror unit.
   Their results go into $SIGNOFF_DIR/params.json, which the model reads and validates.
2. The model (model/rudbias_model.py) predicts each output's supply rejection from 1 kHz to 100 MHz,
   line regulation, pair and ATEST-replica sigma and yield (1000 samples, seed 1), and sink noise; the
   curve goes to $SIGNOFF_DIR/model_curve.json.
3. The whole circuit's rejection (benches/model_blocks/psrr_sweep.sp, one run from the working-state
   seeds, in $SIGNOFF_DIR/whole/): at 1 MHz for each output, and its curve in psrr_curve.txt.

Prints psrr_error_db (the largest |model - transistors| over the outputs at 1 MHz, dB) and the model's
figures beside the transistors'. Exits non-zero when a simulation fails, a measurement is missing or the
parameter file does not validate.
"""

import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
sys.path.insert(0, ROOT)

import figures  # noqa: E402
import twopass  # noqa: E402
from model import params as model_params  # noqa: E402
from model import rudbias_model as model  # noqa: E402

DECKS = os.path.join(HERE, "model_blocks")
MISMATCH_UNITS = 100
# The array deck's column order: the drivers' currents i(V) as ngspice writes them.
COLUMN_VECTORS = ["nb", "pb", "nbf", "pbf"] + model.OUTPUT_NAMES
COLUMNS = ["dd", "nb", "pb", "nbf", "pbf"]
# The array deck's pin nodes, in the order of model.OUTPUT_NAMES.
PINS = dict(zip(model.OUTPUT_NAMES, ["s0", "s1", "s2", "s3", "s4", "p5", "p6", "p7"]))
F_1MEG = 1e6


class BenchError(Exception):
    """A block run that failed or left something missing."""


def fill(template, values):
    """Puts the run's values into a deck's @NAME@ fields; a field left unfilled is an error."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.9g}")
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"deck fields not filled: {', '.join(sorted(set(left)))}")
    return text


def run_block(folder, name, head, deck_text, outputs):
    """Runs one block deck (title line first) with the corner's header and the run's netlist, after
    removing what an earlier run left of its outputs (the decks append to them)."""
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    lines = deck_text.splitlines()
    try:
        twopass.run_pass(folder, name, [lines[0]] + head + lines[1:])
    except twopass.TwoPassError as error:
        raise BenchError(str(error)) from None


def read_pairs(path):
    """A 'key value' file as written by the block decks (figures.parse refuses anything else)."""
    if not os.path.isfile(path):
        raise BenchError(f"the block run wrote no {os.path.basename(path)}")
    with open(path) as handle:
        try:
            return figures.parse(handle.read())
        except figures.MeasError as error:
            raise BenchError(f"{path}: {error}") from None


def need(values, key, where):
    if key not in values:
        raise BenchError(f"{where}: missing {key}")
    return values[key]


def read_column(path):
    """One .ac column of the array deck: frequencies and a complex current i(V) per driver."""
    if not os.path.isfile(path):
        raise BenchError(f"the array block run wrote no {os.path.basename(path)}")
    try:
        rows = figures.read_columns(path, 3 * len(COLUMN_VECTORS))
    except figures.MeasError as error:
        raise BenchError(str(error)) from None
    data = np.array(rows)
    freqs = data[:, 0]
    for k in range(1, len(COLUMN_VECTORS)):
        if not np.allclose(data[:, 3 * k], freqs, rtol=1e-9):
            raise BenchError(f"{path}: frequency columns differ")
    return freqs, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(COLUMN_VECTORS)}


def cell_copies(folder):
    """The two cells of ip/rudbias_mirrors.sp (rudbias_rgcn, rudbias_rgcp) for the schematic copies."""
    with open(os.path.join(ROOT, "ip", "rudbias_mirrors.sp")) as handle:
        text = handle.read()
    out = []
    for cell in ("rudbias_rgcn", "rudbias_rgcp"):
        match = re.search(rf"^\.subckt {cell}\b.*?^\.ends {cell}\s*$", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"ip/rudbias_mirrors.sp has no subcircuit {cell}")
        out.append(match.group(0))
    path = os.path.join(folder, "cell_copies.sp")
    with open(path, "w") as handle:
        handle.write("* Copied by benches/model_bench.py from ip/rudbias_mirrors.sp: the two cells, for bench copies.\n")
        handle.write("\n".join(out) + "\n")
    return path


def mismatch_header(header_path, folder):
    """The corner's header with its MOS lines on the kit's *_mismatch sections (the seed line stays)."""
    with open(header_path) as handle:
        text = handle.read()
    pattern = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_[a-z]+)\s*$", re.M | re.I)
    if len(pattern.findall(text)) != 2:
        raise BenchError("the corner's header has not its two MOS .lib lines")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+", text, re.M | re.I):
        raise BenchError("the corner's header sets no fixed seed")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write("* Written by benches/model_bench.py: the corner's header, MOS lines on *_mismatch sections.\n")
        handle.write(pattern.sub(lambda m: m.group(1) + m.group(2) + "_mismatch", text))
    return path


def mismatch_deck(vgn, vdn, vgp, vdp, units):
    lines = [
        "rudbias model block run: mismatch of one NMOS and one PMOS mirror unit, fixed-seed samples",
        "* Written by benches/model_bench.py at run time. The corner's header with its MOS lines on the kit's",
        f"* *_mismatch sections and its fixed seed: {units} NMOS units (M1 of rudbias_rgcn, w=7.5u l=19u) and",
        f"* {units} PMOS units (M1 of rudbias_rgcp, w=2.5u l=12u), each its own device line (one draw each),",
        "* at the array block run's levels (VGS of nbf, VDS of a 50 uA sink's X; VSG of pbf, VSD of a",
        "* 50 uA source's X). Written to mismatch.txt: each unit's drain current (A).",
        ".options method=gear reltol=1e-4",
        "Vdd VDD 0 dc {vdd}",
        f"Vgn gn 0 dc {vgn:.9g}",
        f"Vdn dn 0 dc {vdn:.9g}",
        f"Vgp gp 0 dc {vgp:.9g}",
        f"Vdp dp 0 dc {vdp:.9g}",
    ]
    for k in range(units):
        lines += [f"Vn{k} dn dn{k} 0", f"XMn{k} dn{k} gn 0 0 sg13_hv_nmos w=7.5u l=19u"]
        lines += [f"Vp{k} dp{k} dp 0", f"XMp{k} dp{k} gp VDD VDD sg13_hv_pmos w=2.5u l=12u"]
    lines += [".control", "set num_threads=1", "op", f'echo "units {units}" > mismatch.txt']
    for k in range(units):
        lines += [f"let in = i(vn{k})", f'echo "n.{k} $&in" >> mismatch.txt',
                  f"let ip = i(vp{k})", f'echo "p.{k} $&ip" >> mismatch.txt']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_runs(env, folder):
    """Runs the four block decks and returns the parameter set (a dict in model/params.py's form)."""
    vdd = float(env["SIGNOFF_VDD"])
    head = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    os.makedirs(folder, exist_ok=True)
    read = lambda name: open(os.path.join(DECKS, name)).read()  # noqa: E731

    # core: nb held at a first guess of master_n's level; its current barely depends on it (cascoded)
    vnb_guess = 1.1
    run_block(folder, "core", head, fill(read("core.sp"), {
        "VNB": vnb_guess, "VSENSE": vdd - 0.07, "VKICK": vdd - 1.27, "VNCB": 1.44, "VPCB": vdd - 1.89}),
              ["core.txt"])
    core = read_pairs(os.path.join(folder, "core.txt"))
    iref = need(core, "i.nb", "core")
    if not 5e-6 < iref < 20e-6:
        raise BenchError(f"core: nb current {iref} A is not a started core (about 10 uA)")

    # array: Iref from the core, its ports held by bias tees; copies of its cells
    copies = cell_copies(folder)
    run_block(folder, "array", head, fill(read("array.sp"), {
        "CELLCOPIES": copies, "IREF": iref, "VNB0": vnb_guess, "VPB0": vdd - 1.25, "VMSP0": vdd - 0.06,
        "USENSE": need(core, "v.sense", "core") - vdd, "UKICK": need(core, "v.kick", "core") - vdd}),
              ["op.txt", "noise.txt"] + [f"col_{col}.txt" for col in COLUMNS])
    op = read_pairs(os.path.join(folder, "op.txt"))
    noise = read_pairs(os.path.join(folder, "noise.txt"))
    freqs = None
    columns = {}
    for col in COLUMNS:
        f, currents = read_column(os.path.join(folder, f"col_{col}.txt"))
        if freqs is not None and (len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9)):
            raise BenchError(f"column {col}: other frequencies than column dd")
        freqs, columns[col] = f, currents
    vnb = need(op, "v.nb", "array")
    vpb = need(op, "v.pb", "array")

    # filters at the array's line levels
    run_block(folder, "filter", head, fill(read("filter.sp"), {"VNB": vnb, "UPB": vpb - vdd}), ["filter.txt"])
    filt = read_pairs(os.path.join(folder, "filter.txt"))

    # mismatch samples at the units' levels in the array
    header_mm = mismatch_header(env["SIGNOFF_HEADER"], folder)
    deck = mismatch_deck(need(op, "v.nbf", "array"), need(op, "v.x_s50", "array"),
                         need(op, "v.pbf", "array"), need(op, "v.x_p50", "array"), MISMATCH_UNITS)
    run_block(folder, "mismatch", [f".include {header_mm}"], deck, ["mismatch.txt"])
    mm = read_pairs(os.path.join(folder, "mismatch.txt"))

    return assemble(env, iref, core, op, noise, freqs, columns, filt, mm)


def assemble(env, iref, core, op, noise, freqs, columns, filt, mm):
    """The parameter set, each entry named as in the model's relations (model/rudbias_model.py)."""
    w1 = 2 * math.pi * F_1MEG
    vdd = float(env["SIGNOFF_VDD"])

    # The array's admittances, rail-referred: into the array at a held port (-i(V) of its driver), and
    # each pin's output current (a sink's into the pin, -i(V); a source's out of it, +i(V)).
    array = {"freq_hz": [float(f) for f in freqs], "columns": {}}
    for col in COLUMNS:
        entries = {}
        for port in ("nb", "pb", "nbf", "pbf"):
            entries[port] = [[float(v.real), float(v.imag)] for v in -columns[col][port]]
        for name in model.OUTPUT_NAMES:
            sign = -1.0 if model.OUTPUTS[name]["sink"] else 1.0
            entries[name] = [[float(v.real), float(v.imag)] for v in sign * columns[col][name]]
        array["columns"][col] = entries
    outputs = {name: {"current": need(op, f"i.{PINS[name]}", "array")} for name in model.OUTPUT_NAMES}

    def dev(cell, device, quantity):
        return abs(need(op, f"dev.{cell}.{device}.{quantity}", "array"))

    def cell_params(cell, units):
        return {
            "units": units,
            "gm1": dev(cell, "xm1", "gm"), "gds1": dev(cell, "xm1", "gds"), "cgg1": dev(cell, "xm1", "cgg"),
            "gm2": dev(cell, "xm2", "gm"), "gds2": dev(cell, "xm2", "gds"),
            "gm3": dev(cell, "xm3", "gm"), "gds3": dev(cell, "xm3", "gds"),
            "gds4": dev(cell, "xm4", "gds"),
        }

    filters = {}
    for key, rail_in, rail_out in (("n", "vin_n", "vout_n"), ("p", "vin_p", "vout_p")):
        # R from the transfer: 1 V on OUT drives -1/R into IN's hold (its i(V) is +1/R)
        g_tr = need(filt, f"out.100.{rail_in}.re", "filter")
        if g_tr <= 0:
            raise BenchError(f"filter {key}: no conductance from OUT to IN ({g_tr} S)")
        c_tot = -need(filt, f"out.1meg.{rail_out}.im", "filter") / w1
        dd = -need(filt, f"dd.1meg.{rail_out}.im", "filter") / w1
        # the sink filter's OUT is held to VSS: VDD drives -jwC_vdd into it; the source filter's OUT
        # moves with VDD: its capacitance to VSS draws +jwC_vss
        c_other = -dd if key == "n" else dd
        if key == "n":
            filters[key] = {"r": 1 / g_tr, "c_vdd": c_other, "c_vss": c_tot - c_other}
        else:
            filters[key] = {"r": 1 / g_tr, "c_vss": c_other, "c_vdd": c_tot - c_other}

    units_n = [need(mm, f"n.{k}", "mismatch") for k in range(MISMATCH_UNITS)]
    units_p = [need(mm, f"p.{k}", "mismatch") for k in range(MISMATCH_UNITS)]
    seed = re.search(r"^\.option\s+seed\s*=\s*(\d+)", open(env["SIGNOFF_HEADER"]).read(), re.M | re.I)

    return {
        "about": "model parameters from the block runs of bench model (benches/model_bench.py), one corner",
        "corner": env["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": float(env["SIGNOFF_TEMP"]),
        "core": {
            "iref": iref,
            "g_dd": need(core, "dd.100.re", "core"),
            "c_dd": need(core, "dd.1meg.im", "core") / w1,
            "y_dd_1meg": [need(core, "dd.1meg.re", "core"), need(core, "dd.1meg.im", "core")],
            "c_out": -need(core, "nb.1meg.im", "core") / w1,
            "g_out": -need(core, "nb.1meg.re", "core"),
            "noise_1meg": need(core, "noise.nb", "core"),
        },
        "filters": filters,
        "array": array,
        "cells": {
            "sink": cell_params("s50", 10),
            "source": cell_params("p50", 50),
            "master_n": cell_params("mn", 2),
            "feeder": cell_params("fd", 2),
            "master_p": cell_params("mp", 10),
        },
        "outputs": outputs,
        "noise": {
            "sink50_cell_1meg": need(noise, "noise.c_s50", "array"),
            "master_n_cell_1meg": need(noise, "noise.c_mn", "array"),
        },
        "mismatch": {
            "source": "samples",
            "seed": int(seed.group(1)) if seed else None,
            "units_n": units_n,
            "units_p": units_p,
        },
    }


def whole_circuit(env, folder):
    """The transistors' rejection: psrr_sweep.sp in one run from the working-state seeds, as bench psrr."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(DECKS, "psrr_sweep.sp")) as handle:
        lines = handle.read().splitlines()
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    body = twopass.rewrite_includes(lines[1:], ROOT)
    for stale in ("meas.txt", "psrr_curve.txt", "run.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    twopass.run_pass(folder, "run", head + body)
    meas = read_pairs(os.path.join(folder, "meas.txt"))
    try:
        db = figures.psrr_op(meas, folder)
    except (OSError, figures.MeasError) as error:
        raise BenchError(f"whole circuit: {error}") from None
    return {name: db[f"db_{name}"] for name in model.OUTPUT_NAMES}


def main():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    env = {key: os.environ.get(key, "") for key in keys}
    missing = [key for key, value in env.items() if not value]
    try:
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        run = env["SIGNOFF_DIR"]
        params = block_runs(env, os.path.join(run, "blocks"))
        path = os.path.join(run, "params.json")
        with open(path, "w") as handle:
            json.dump(params, handle, indent=1)
        params = model_params.load(path)
        prediction = model.predict(params)
        with open(os.path.join(run, "model_curve.json"), "w") as handle:
            json.dump(model.curve(params), handle, indent=1)
        transistors = whole_circuit(env, os.path.join(run, "whole"))
    except (OSError, ValueError, BenchError, twopass.TwoPassError, model_params.ParamError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    figures_out = model.compare(prediction, transistors)
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
