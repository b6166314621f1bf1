"""Tests of the model of errors and noise (model/) and of its bench's readers (benches/model_bench.py).

Each relation against a case worked by hand; the worst output picked in both orders; a missing or
garbled parameter file, which must fail. The small parameter set below is built here (hand-chosen
round numbers), so that the gate-line equations can be solved by hand at DC.
"""

import copy
import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

from model import params as mp  # noqa: E402
from model import rudbias_model as m  # noqa: E402
import model_bench  # noqa: E402
from model import report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def small_params():
    """A hand-made parameter set: master_n 40 uS, feeder 40 uS, master_p 30 uS, each sink 200 uS per
    10 units, each source -160 uS per 50 units; no capacitance anywhere but the filters' when a test
    sets one; the core's DC supply admittance 1 nS; filters 20 kohm."""
    freqs = [1.0, 1e8]
    zero = [[0.0, 0.0], [0.0, 0.0]]

    def const(value):
        return [[value, 0.0], [value, 0.0]]

    columns = {col: {port: copy.deepcopy(zero) for port in mp.PORTS + mp.OUTPUT_NAMES} for col in mp.COLUMNS}
    columns["nb"]["nb"] = const(40e-6)
    columns["nb"]["pb"] = const(40e-6)
    columns["pb"]["pb"] = const(30e-6)
    for name, spec in m.OUTPUTS.items():
        if spec["sink"]:
            columns["nbf"][name] = const(20e-6 * spec["units"])
        else:
            columns["pbf"][name] = const(-3.2e-6 * spec["units"])
    cell = {"units": 10, "gm1": 200e-6, "gds1": 0.3e-6, "cgg1": 4e-12, "gm2": 600e-6, "gds2": 14e-6,
            "gm3": 7e-6, "gds3": 4e-9, "gds4": 1e-9}
    units = {"sink": 10, "source": 50, "master_n": 2, "feeder": 2, "master_p": 10}
    currents = {name: 5e-6 * spec["units"] if spec["sink"] else 1e-6 * spec["units"]
                for name, spec in m.OUTPUTS.items()}
    return {
        "vdd": 3.3, "temp": 27.0,
        "core": {"iref": 10e-6, "g_dd": 1e-9, "c_dd": 0.0, "y_dd_1meg": [1e-9, 2 * math.pi * 1e6 * 10e-15],
                 "c_out": 0.0, "g_out": 0.0, "noise_1meg": 1e-12},
        "filters": {"n": {"r": 20e3, "c_vss": 0.0, "c_vdd": 0.0}, "p": {"r": 20e3, "c_vss": 0.0, "c_vdd": 0.0}},
        "array": {"freq_hz": freqs, "columns": columns},
        "cells": {key: dict(cell, units=n) for key, n in units.items()},
        "outputs": {name: {"current": value} for name, value in currents.items()},
        "noise": {"sink50_cell_1meg": 1.5e-12, "master_n_cell_1meg": 0.7e-12},
        "mismatch": {"source": "samples", "seed": 1, "units_n": [5e-6 * (1 + 0.002 * k) for k in range(-5, 6)],
                     "units_p": [1e-6 * (1 + 0.003 * k) for k in range(-5, 6)]},
    }


# ---- single relations ------------------------------------------------------------------------------

def test_rejection_db_known():
    # 1 uA of a 50 uA output per volt at 3.3 V: 0.066 -> -23.61 dB
    assert m.rejection_db(1e-6, 50e-6, 3.3) == pytest.approx(20 * math.log10(0.066), abs=1e-9)
    assert m.rejection_db(1e-6, 50e-6, 3.3) == pytest.approx(-23.609, abs=1e-3)
    # a complex current counts by its magnitude
    assert m.rejection_db(0.6e-6 + 0.8e-6j, 50e-6, 3.3) == pytest.approx(-23.609, abs=1e-3)


def test_johnson_current_known():
    # 4 k T / R at 300 K and 20 kohm: 8.28e-25 A^2/Hz, 9.10e-13 A/rtHz
    assert m.johnson_current(20e3, 26.85) == pytest.approx(9.100e-13, rel=1e-3)


def test_ratio_and_pair_sigma_known():
    assert m.ratio_sigma(0.25e-2, 20, 2) == pytest.approx(0.25e-2 * math.sqrt(0.55), rel=1e-12)
    # pair: sqrt(s_n^2 (1/20 + 1/2) + s_p^2 (1/50 + 1/10)) with 0.2 % and 0.3 %: 0.1811 %
    assert m.pair_sigma(0.2e-2, 0.3e-2) == pytest.approx(0.1811e-2, rel=1e-3)


def test_replica_sigmas_known():
    sig = m.replica_sigmas(0.2e-2, 0.3e-2)
    assert sig["isnk50_0"] == pytest.approx(0.2e-2 * math.sqrt(1 + 1 / 10))
    assert sig["isrc20_1"] == pytest.approx(0.3e-2 * math.sqrt(1 / 2 + 1 / 20))


def test_unit_sigma_known():
    assert m.unit_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(ValueError):
        m.unit_sigma([1.0])


def test_core_coupling_recovers_a_pole():
    # G = 1 nS, C = 60 fF, f_c = 0.8 MHz: Y(1 MHz) from the relation, then C and f_c back
    c, f_c = 60e-15, 0.8e6
    y1 = 1e-9 + 1j * 2 * math.pi * 1e6 * c / (1 + 1j * 1e6 / f_c)
    core = {"g_dd": 1e-9, "y_dd_1meg": [y1.real, y1.imag]}
    got_c, got_f = m.core_coupling(core)
    assert got_c == pytest.approx(c, rel=1e-9)
    assert got_f == pytest.approx(f_c, rel=1e-9)
    assert m.core_supply_admittance(core, 1e6) == pytest.approx(y1, rel=1e-12)


def test_regulated_cascode_gout_known():
    cell = {"units": 10, "gds1": 0.3e-6, "gds2": 14e-6, "gm2": 600e-6, "gm3": 7e-6, "gds3": 4e-9, "gds4": 1e-9}
    # A3 = 7e-6 / 5e-9 = 1400; g = 0.3e-6 * 14e-6 / (600e-6 * 1401) = 4.997e-12 S for 10 units
    assert m.aux_gain(cell) == pytest.approx(1400)
    assert m.regulated_cascode_gout(cell, 10) == pytest.approx(4.9964e-12, rel=1e-4)
    assert m.regulated_cascode_gout(cell, 20) == pytest.approx(2 * 4.9964e-12, rel=1e-4)


# ---- the gate-line equations, solved by hand at DC -------------------------------------------------

def test_line_regulation_by_hand():
    p = mp.validate(small_params())
    # nb: 40 uS v_nb = 1 nS -> v_nb = 25 uV; nbf = nb (no current in R); sink: 200 uS * 25 uV = 5 nA
    x = m.gate_lines(p, 0.0)
    assert x[0].real == pytest.approx(25e-6, rel=1e-9)
    assert x[1].real == pytest.approx(25e-6, rel=1e-9)
    # pb: 40 uS v_nb + 30 uS u_pb = 0 -> u_pb = -33.3 uV: pb falls against VDD, the sources rise
    assert x[2].real == pytest.approx(-33.333e-6, rel=1e-4)
    reg = m.line_regulation(p)
    assert reg["isnk50_0"] == pytest.approx(100 * 5e-9 / 50e-6, rel=1e-9)
    assert reg["isrc50"] == pytest.approx(100 * 160e-6 * 33.333e-6 / 50e-6, rel=1e-4)
    assert reg["isrc50"] > 0


def test_filter_cap_on_the_wrong_rail_collapses_the_sources():
    good = small_params()
    good["filters"]["p"]["c_vdd"] = 8.5e-12
    bad = copy.deepcopy(good)
    bad["filters"]["p"]["c_vdd"], bad["filters"]["p"]["c_vss"] = 0.0, 8.5e-12
    r_good = m.rejection(mp.validate(good), 1e6)
    r_bad = m.rejection(mp.validate(bad), 1e6)
    # at 1 MHz, Y = jwC = j53.41 uS (8.5 pF), G = 1/R = 50 uS, master_p g = 30 uS (the feeder's part is
    # 0.1 %): pb = G/(g + G) pbf = 0.625 pbf, so u_pbf = -Y / (0.375 G + Y) = -j53.41 / (18.75 + j53.41),
    # 0.944 of v_dd; a source's gm/I = 3.2 /V times VDD 3.3 V: +19.97 dB
    assert r_bad["isrc50"] == pytest.approx(20 * math.log10(3.2 * 3.3 * 53.41 / math.hypot(18.75, 53.41)), abs=0.05)
    assert r_bad["isrc50"] > -10 > -26 > r_good["isrc50"]
    # the sinks' line is not touched
    assert r_bad["isnk50_0"] == pytest.approx(r_good["isnk50_0"], abs=1e-9)


def test_sink_noise_by_hand():
    p = mp.validate(small_params())
    # with no capacitance on nbf: the core's 1 pA and master_n's 0.7 pA into nb give v_n = i / 40 uS
    # on nb and nbf alike; R's Johnson current across R leaves nb still and puts 4kTR on nbf (300.15 K)
    v2 = (1e-12 ** 2 + 0.7e-12 ** 2) / 40e-6 ** 2 + 4 * 1.380649e-23 * 300.15 * 20e3
    expected = math.sqrt(1.5e-12 ** 2 + (200e-6 ** 2) * v2)
    assert m.sink_noise(p) == pytest.approx(expected, rel=1e-6)


def test_array_admittance_interpolates_and_refuses_past_its_range():
    p = small_params()
    p["array"]["freq_hz"] = [1.0, 1e8]
    p["array"]["columns"]["nb"]["nb"] = [[10e-6, 0.0], [90e-6, 0.0]]
    # log-f midpoint of 1 Hz and 100 MHz is 1e4 Hz
    assert m.array_admittance(p, "nb", "nb", 1e4).real == pytest.approx(50e-6)
    assert m.array_admittance(p, "nb", "nb", 0.0).real == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        m.array_admittance(p, "nb", "nb", 1e9)


# ---- the worst output, in both orders --------------------------------------------------------------

def test_worst_in_both_orders():
    assert m.worst({"a": -40.0, "b": -30.0}) == ("b", -30.0)
    assert m.worst({"b": -30.0, "a": -40.0}) == ("b", -30.0)


def test_compare_picks_the_largest_error_in_both_orders():
    tran = {name: -50.0 for name in m.OUTPUT_NAMES}
    model_db = dict(tran)
    model_db["isnk50_1"] = -48.0
    model_db["isrc20_1"] = -53.5
    prediction = {"rejection_db": model_db, "line_regulation_pct_per_v": {n: 0.01 for n in m.OUTPUT_NAMES},
                  "pair_mean_pct": 0.0, "pair_sigma_pct": 0.2, "replica_sigma_pct": {"a": 0.1, "b": 0.3},
                  "pair_yield_pct": 100.0, "atest_yield_pct": 99.0, "sigma_unit_n_pct": 0.2,
                  "sigma_unit_p_pct": 0.3, "noise_pa_rthz": 1.8}
    out = m.compare(prediction, tran)
    assert out["psrr_error_db"] == pytest.approx(3.5)
    assert out["model_worst_db"] == pytest.approx(-48.0)
    assert out["model_atest_sigma_pct"] == pytest.approx(0.3)
    prediction["rejection_db"] = dict(reversed(list(model_db.items())))
    assert m.compare(prediction, dict(reversed(list(tran.items()))))["psrr_error_db"] == pytest.approx(3.5)
    with pytest.raises(ValueError):
        m.compare(prediction, {"isnk50_0": -50.0})


def test_ratio_yield_is_repeatable_and_counts_misses():
    p = mp.validate(small_params())
    a, b = m.ratio_yield(p), m.ratio_yield(p)
    assert a["pair_yield_pct"] == b["pair_yield_pct"]
    assert 99.0 <= a["pair_yield_pct"] <= 100.0
    # ten times the unit sigma: the pair's 3 sigma is far past 2 %, the yield must fall
    wide = copy.deepcopy(p)
    wide["mismatch"]["units_n"] = [5e-6 * (1 + 0.02 * k) for k in range(-5, 6)]
    wide["mismatch"]["units_p"] = [1e-6 * (1 + 0.03 * k) for k in range(-5, 6)]
    assert m.ratio_yield(wide)["pair_yield_pct"] < 90.0


# ---- the parameter file ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(small_params()))
    assert mp.load(str(path))["vdd"] == 3.3


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(mp.ParamError):
        mp.load(str(tmp_path / "none.json"))


def test_params_garbled_file_fails():
    with pytest.raises(mp.ParamError):
        mp.load(os.path.join(CASES, "model_params_garbled.json"))


@pytest.mark.parametrize("path", ["core.iref", "filters.p.r", "cells.sink.gm1", "outputs.isrc50.current",
                                  "array.columns.dd.pbf", "noise.sink50_cell_1meg", "mismatch.units_n"])
def test_params_missing_entry_fails(tmp_path, path):
    p = small_params()
    node = p
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    target = tmp_path / "params.json"
    target.write_text(json.dumps(p))
    with pytest.raises(mp.ParamError):
        mp.load(str(target))


@pytest.mark.parametrize("change", ["nan", "text", "negative_r", "short_column", "bad_source"])
def test_params_unphysical_entry_fails(change):
    p = small_params()
    if change == "nan":
        p["core"]["g_dd"] = float("nan")
    elif change == "text":
        p["cells"]["sink"]["gm1"] = "197u"
    elif change == "negative_r":
        p["filters"]["n"]["r"] = -19e3
    elif change == "short_column":
        p["array"]["columns"]["nbf"]["isnk50_0"] = [[1.0, 0.0]]
    else:
        p["mismatch"]["source"] = "guess"
    with pytest.raises(mp.ParamError):
        mp.validate(p)


# ---- the bench's readers ---------------------------------------------------------------------------

def test_mismatch_header_switches_both_mos_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n"
                      ".lib /k/cornerRES.lib res_typ\n.option seed=1 \n.temp 27\n")
    out = open(model_bench.mismatch_header(str(header), str(tmp_path))).read()
    assert "cornerMOShv.lib mos_tt_mismatch" in out and "cornerMOSlv.lib mos_tt_mismatch" in out
    assert "res_typ_mismatch" not in out


def test_mismatch_header_without_seed_or_mos_lines_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /k/cornerMOShv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(str(header), str(tmp_path))
    header.write_text("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(str(header), str(tmp_path))


def test_fill_refuses_an_unfilled_field():
    assert model_bench.fill("I VDD nb @IREF@", {"IREF": 1e-5}) == "I VDD nb 1e-05"
    with pytest.raises(model_bench.BenchError):
        model_bench.fill("I VDD nb @IREF@ @VNB@", {"IREF": 1e-5})


def test_read_column_known_and_garbled():
    freqs, currents = model_bench.read_column(os.path.join(CASES, "model_col_known.txt"))
    assert list(freqs) == [1.0, 10.0]
    assert currents["nb"][1] == pytest.approx(3e-6 - 4e-6j)
    assert currents["isrc20_1"][0] == pytest.approx(-1e-9 + 2e-9j)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_column(os.path.join(CASES, "model_col_garbled.txt"))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_column(os.path.join(CASES, "model_col_missing.txt"))


# ---- the report's reading of the whole circuit's curve ---------------------------------------------

def _whole(tmp_path, curve_rows, meas_text):
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / "psrr_curve.txt").write_text(curve_rows)
    (whole / "meas.txt").write_text(meas_text)
    shutil.copy(os.path.join(CASES, "ngspice_clean.log"), whole / "run.log")
    return str(tmp_path)


def _meas():
    lines = ["vdd 3.3"]
    for name in m.OUTPUT_NAMES:
        value = 50e-6 if name in ("isnk50_0", "isrc50") else (100e-6 if name == "isnk100" else
                                                              (20e-6 if name.startswith("isrc20") else 50e-6))
        lines += [f"tran.{name} {value}", f"dc.{name} {value}", f"ac.{name} {value * 1e-2}"]
    return "\n".join(lines) + "\n"


def test_transistor_curve_known(tmp_path):
    # at 1 kHz ISNK50_0 reads 0.6 + 0.8j uA per volt: |i| = 1 uA of 50 uA at 3.3 V -> -23.61 dB;
    # at 10 kHz ISRC20_1 reads 2 uA of 20 uA -> 20 log10(0.33) = -9.63 dB
    row1 = " ".join(f"1e3 {0.6e-6 if k == 0 else 1e-9} {0.8e-6 if k == 0 else 0}" for k in range(8))
    row2 = " ".join(f"1e4 {2e-6 if k == 7 else 1e-9} 0" for k in range(8))
    folder = _whole(tmp_path, row1 + "\n" + row2 + "\n", _meas())
    freqs, curves, at_1m = report.transistor_curve(folder)
    assert list(freqs) == [1e3, 1e4]
    assert curves["isnk50_0"][0] == pytest.approx(-23.609, abs=1e-3)
    assert curves["isrc20_1"][1] == pytest.approx(20 * math.log10(0.33), abs=1e-3)
    assert at_1m["db_isnk50_0"] == pytest.approx(20 * math.log10(0.01 * 3.3), abs=1e-6)


def test_transistor_curve_missing_or_garbled_fails(tmp_path):
    row = " ".join("1e3 1e-9 0" for _ in range(8))
    folder = _whole(tmp_path, row + "\n" + row.replace("1e-9", "1e-9A", 1) + "\n", _meas())
    with pytest.raises(figures_error()):
        report.transistor_curve(folder)
    with pytest.raises(OSError):
        report.transistor_curve(str(tmp_path / "none"))


def figures_error():
    import figures
    return figures.MeasError
