"""The model's parameter file: one JSON file per run (params.json in the run folder), read and validated.

benches/model_bench.py writes it from the block runs of bench `model` at one corner; the model reads nothing
else. Every entry that a relation uses must be there, a finite number, and of the sign that its
quantity has (a conductance, a capacitance, a density, a current is positive); a missing, garbled or
unphysical entry raises ParamError, so that the bench exits non-zero.
"""

import json
import math

OUTPUT_NAMES = ["isnk50_0", "isnk50_1", "isnk50_2", "isnk50_3", "isnk100", "isrc50", "isrc20_0", "isrc20_1"]
CELLS = ["sink", "source", "master_n", "feeder", "master_p"]
CELL_KEYS = ["units", "gm1", "gds1", "cgg1", "gm2", "gds2", "gm3", "gds3", "gds4"]
PORTS = ["nb", "nbf", "pb", "pbf"]
COLUMNS = ["dd", "nb", "nbf", "pb", "pbf"]


class ParamError(Exception):
    """A parameter file that is missing, garbled, or lacks an entry that the model needs."""


def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamError(f"missing parameter {path}")
        node = node[key]
    return node


def _number(tree, path, positive=False, nonnegative=False):
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{path} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParamError(f"{path} is not finite")
    if positive and value <= 0:
        raise ParamError(f"{path} = {value} must be positive")
    if nonnegative and value < 0:
        raise ParamError(f"{path} = {value} must not be negative")
    return float(value)


def _array(p):
    """The array's admittance table: rising frequencies from 1 Hz or below to 100 MHz or above, and for
    each column a [re, im] pair per frequency at every port and pin."""
    freqs = _get(p, "array.freq_hz")
    if not isinstance(freqs, list) or len(freqs) < 2:
        raise ParamError("array.freq_hz needs two frequencies at least")
    for k, f in enumerate(freqs):
        if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
            raise ParamError(f"array.freq_hz[{k}] is not a frequency: {f!r}")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ParamError("array.freq_hz is not rising")
    if freqs[0] > 1.0 or freqs[-1] < 1e8:
        raise ParamError("array.freq_hz must span 1 Hz to 100 MHz")
    for column in COLUMNS:
        for port in PORTS + OUTPUT_NAMES:
            values = _get(p, f"array.columns.{column}.{port}")
            if not isinstance(values, list) or len(values) != len(freqs):
                raise ParamError(f"array.columns.{column}.{port} needs one value per frequency")
            for k, pair in enumerate(values):
                if (not isinstance(pair, list) or len(pair) != 2 or
                        any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                            for v in pair)):
                    raise ParamError(f"array.columns.{column}.{port}[{k}] is not a [re, im] pair")


def validate(p):
    """Checks every entry that the model's relations read; returns p."""
    if not isinstance(p, dict):
        raise ParamError("the parameter file holds no table")
    _number(p, "vdd", positive=True)
    _number(p, "temp")
    for key in ("iref", "g_dd", "c_dd", "c_out", "g_out"):
        _number(p, f"core.{key}")
    for k in range(2):
        if not isinstance(_get(p, "core.y_dd_1meg"), list) or len(p["core"]["y_dd_1meg"]) != 2:
            raise ParamError("core.y_dd_1meg is not a [re, im] pair")
        value = p["core"]["y_dd_1meg"][k]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamError(f"core.y_dd_1meg[{k}] is not a number")
    _number(p, "core.iref", positive=True)
    _number(p, "core.noise_1meg", positive=True)
    for key in ("n", "p"):
        _number(p, f"filters.{key}.r", positive=True)
        _number(p, f"filters.{key}.c_vss")
        _number(p, f"filters.{key}.c_vdd")
    _array(p)
    for cell in CELLS:
        for key in CELL_KEYS:
            _number(p, f"cells.{cell}.{key}", positive=True)
    for name in OUTPUT_NAMES:
        _number(p, f"outputs.{name}.current", positive=True)
    _number(p, "noise.sink50_cell_1meg", positive=True)
    _number(p, "noise.master_n_cell_1meg", positive=True)
    source = _get(p, "mismatch.source")
    if source not in ("samples", "kit"):
        raise ParamError(f"mismatch.source is {source!r}: samples or kit")
    for family in ("units_n", "units_p"):
        units = _get(p, f"mismatch.{family}")
        if not isinstance(units, list) or len(units) < 10:
            raise ParamError(f"mismatch.{family} needs at least 10 samples")
        for k in range(len(units)):
            value = units[k]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParamError(f"mismatch.{family}[{k}] is not a positive current: {value!r}")
    return p


def load(path):
    """Reads and validates one parameter file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParamError(f"no parameter file {path}") from None
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not JSON ({error})") from None
    return validate(data)
