"""Tests of benches/twopass.py and of the stability figures in benches/post/figures.py."""

import cmath
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
import twopass  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- the two-pass driver ----

def test_split_deck_at_the_marker():
    title, netlist, first, second = twopass.split_deck(read("twopass_deck.sp"))
    assert title == "two-pass test deck"
    assert netlist == [".include benches/lib/harness.sp", "V1 a 0 DC 1 PWL(0 0 1u 1)", "R1 a 0 1k"]
    assert first == ["tran 10n 2u"]
    assert second == ["op"]


def test_split_deck_needs_the_marker_and_one_control():
    with pytest.raises(twopass.TwoPassError):
        twopass.split_deck(read("twopass_nomarker.sp"))
    with pytest.raises(twopass.TwoPassError):
        twopass.split_deck(read("twopass_deck.sp") + "\n.control\nop\n.endc\n")
    with pytest.raises(twopass.TwoPassError):
        twopass.split_deck("")


def test_rewrite_includes(monkeypatch):
    monkeypatch.setenv("RUDBIAS_TEST_ROOT", ROOT)
    out = twopass.rewrite_includes([".include benches/lib/harness.sp", "R1 a 0 1k",
                                    ".include $RUDBIAS_TEST_ROOT/benches/lib/testbed_base.inc"], ROOT)
    assert out[0] == f".include {os.path.join(ROOT, 'benches/lib/harness.sp')}"
    assert out[1] == "R1 a 0 1k"
    assert out[2] == f".include {ROOT}/benches/lib/testbed_base.inc"
    with pytest.raises(twopass.TwoPassError):
        twopass.rewrite_includes([".include benches/lib/no_such_file.sp"], ROOT)
    monkeypatch.delenv("RUDBIAS_UNSET_VARIABLE", raising=False)
    with pytest.raises(twopass.TwoPassError):
        twopass.rewrite_includes([".include $RUDBIAS_UNSET_VARIABLE/x.sp"], ROOT)


def test_nodesets_from_state():
    out = twopass.nodesets(read("twopass_state.ic"))
    assert out == [".nodeset v(a)=1", ".nodeset v(xdut.nb)=1.10288", ".nodeset v(xdut.xmir.xs0.x)=0.72"]
    with pytest.raises(twopass.TwoPassError):
        twopass.nodesets(read("twopass_state_garbled.ic"))
    with pytest.raises(twopass.TwoPassError):
        twopass.nodesets("* only a comment\n")


def test_failures_in_logs():
    assert twopass.failures(read("ngspice_clean.log")) == []
    bad = twopass.failures(read("ngspice_failed.log"))
    assert len(bad) == 2
    assert bad[0].startswith("Error")


def test_main_refuses_without_signoff_environment(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert twopass.main(["twopass.py", "psrr"]) == 1
    assert twopass.main(["twopass.py"]) == 2


# ---- loop gain and phase margin ----

def two_pole(f, gain=1000.0, p1=1e3, p2=1e6):
    return gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def exact_pm(loop, lo=1e3, hi=1e9):
    """Bisection for |T| = 1 on a smooth function, for the known answers."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(loop(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 + math.degrees(cmath.phase(loop(lo))), lo


def frequencies(start=1.0, stop=1e9, per_decade=20):
    n = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(n + 1)]


def injections(loop, r):
    """v(X), v(XS) and i(Vp) that a break with source/load impedance ratio r gives for loop gain T."""
    v_rows, i_rows = [], []
    for f in frequencies():
        t = loop(f)
        tv = t * (1 + r) + r
        ti = t * (1 + 1 / r) + 1 / r
        vx = -tv  # with v(XS) = 1
        ip = ti / (1 + ti)
        v_rows.append([f, vx.real, vx.imag, f, 1.0, 0.0])
        i_rows.append([f, ip.real, ip.imag])
    return v_rows, i_rows


def test_middlebrook_recovers_the_loop_gain():
    v_rows, i_rows = injections(two_pole, 0.3 + 0.2j)
    for (f, t) in figures.loop_gain(v_rows, i_rows):
        assert abs(t - two_pole(f)) < 1e-6 * abs(two_pole(f)) + 1e-12


def test_phase_margin_known_answers():
    one_pole = lambda f: 1000.0 / (1 + 1j * f / 1e3)  # noqa: E731
    pm, fc = figures.phase_margin([(f, one_pole(f)) for f in frequencies()])
    assert pm == pytest.approx(90.06, abs=0.1)
    assert fc == pytest.approx(1e6, rel=0.01)
    expected, fexp = exact_pm(two_pole)
    pm, fc = figures.phase_margin([(f, two_pole(f)) for f in frequencies()])
    assert expected == pytest.approx(51.8, abs=0.2)
    assert pm == pytest.approx(expected, abs=0.3)
    assert fc == pytest.approx(fexp, rel=0.02)


def test_phase_margin_refuses_open_positive_and_flat_loops():
    with pytest.raises(figures.MeasError):  # gain below 1 from the start: open or railed
        figures.phase_margin([(f, 0.5 / (1 + 1j * f / 1e3)) for f in frequencies()])
    with pytest.raises(figures.MeasError):  # positive feedback
        figures.phase_margin([(f, -two_pole(f)) for f in frequencies()])
    with pytest.raises(figures.MeasError):  # never falls through 1
        figures.phase_margin([(f, 1000.0 + 0j) for f in frequencies()])


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def stability_case(folder, worst_loop, worst_gain, low_cell, low_margin):
    """Every loop a two-pole T of gain 1000 but worst_loop (a copy's key or an in-place name)."""
    shutil.copy(os.path.join(CASES, "ngspice_clean.log"), os.path.join(folder, "pass2.log"))
    m = {f"dc.{name}": value for name, value, _ in figures.OUTPUTS}
    for cell in figures.M2_CELLS:
        m[f"m2.{cell}"] = low_margin if cell == low_cell else 0.5
    m.update({"dx.mn": 1e-6, "dx.fd": -1e-6, "dx.mp": 0.0, "dd.mn": 2e-6, "dd.mp": -2e-6})
    keys = [(name, key) for name, key in figures.IN_PLACE.items()] + [(loop, loop) for loop in figures.LOOPS]
    for name, key in keys:
        m[f"loop.{key}"] = 1
        gain = worst_gain if name == worst_loop else 1000.0
        v_rows, i_rows = injections(lambda f, g=gain: two_pole(f, gain=g, p2=3e6), 0.1)
        write_rows(os.path.join(folder, f"loop_{key}_v.txt"), v_rows)
        write_rows(os.path.join(folder, f"loop_{key}_i.txt"), i_rows)
    return m


def test_stability_picks_the_worst_in_both_orders(tmp_path):
    slow = lambda f: two_pole(f, p2=3e6)  # noqa: E731
    fast = lambda f: two_pole(f, gain=4000.0, p2=3e6)  # noqa: E731
    pm_slow, _ = exact_pm(slow)
    pm_fast, _ = exact_pm(fast)
    assert pm_fast < pm_slow - 5
    for first, last in [("mn", "q2d"), ("q2d", "mn")]:
        worst = "master_n" if first == "mn" else first
        out = figures.stability(stability_case(str(tmp_path), worst, 4000.0, last, 0.04), str(tmp_path))
        assert out["worst_pm_deg"] == pytest.approx(pm_fast, abs=0.3)
        assert out["min_m2_margin_mv"] == pytest.approx(40.0, rel=1e-9)
        assert out["m2_margin_mv_" + last] == pytest.approx(40.0, rel=1e-9)
    assert out["pm_deg_q2d"] == pytest.approx(pm_fast, abs=0.3)
    assert out["pm_master_n_deg"] == pytest.approx(pm_slow, abs=0.3)


def test_stability_takes_each_master_in_place(tmp_path):
    slow, _ = exact_pm(lambda f: two_pole(f, p2=3e6))
    fast, fc = exact_pm(lambda f: two_pole(f, gain=4000.0, p2=3e6))
    for name in ("master_n", "master_p"):
        out = figures.stability(stability_case(str(tmp_path), name, 4000.0, "s50", 0.2), str(tmp_path))
        assert out[f"pm_{name}_deg"] == pytest.approx(fast, abs=0.3)
        assert out[f"fc_{name}_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
        assert out["worst_pm_deg"] == pytest.approx(fast, abs=0.3)
        others = [n for n in figures.IN_PLACE if n != name]
        assert all(out[f"pm_{n}_deg"] == pytest.approx(slow, abs=0.3) for n in others)
    # the masters' copies are no longer opened; the feeder's is
    assert "pm_deg_mn" not in out and "pm_deg_mp" not in out and "pm_feeder_deg" not in out
    assert out["pm_deg_fd"] == pytest.approx(slow, abs=0.3)


def test_stability_refuses_missing_loop_file_and_wrong_state(tmp_path):
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    os.remove(os.path.join(str(tmp_path), "loop_p20_i.txt"))
    with pytest.raises((figures.MeasError, OSError)):
        figures.stability(m, str(tmp_path))
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    os.remove(os.path.join(str(tmp_path), "loop_in_mp_v.txt"))
    with pytest.raises((figures.MeasError, OSError)):
        figures.stability(m, str(tmp_path))
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    del m["loop.in_mn"]
    with pytest.raises(figures.MeasError):
        figures.stability(m, str(tmp_path))
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    m["dc.isrc50"] = 0
    with pytest.raises(figures.MeasError):
        figures.stability(m, str(tmp_path))
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    del m["m2.fd"]
    with pytest.raises(figures.MeasError):
        figures.stability(m, str(tmp_path))


def test_stability_refuses_an_open_master(tmp_path):
    """A break that left XS floating reads a loop gain far below 1: refused, not a margin."""
    m = stability_case(str(tmp_path), "master_p", 1e-3, "mn", 0.2)
    with pytest.raises(figures.MeasError):
        figures.stability(m, str(tmp_path))


def test_stability_refuses_copies_off_the_ip_operating_point(tmp_path):
    m = stability_case(str(tmp_path), "s50", 1000.0, "mn", 0.2)
    assert figures.stability(m, str(tmp_path))["m2_margin_mv_mn"] == pytest.approx(200.0)
    for key in ("dx.mn", "dx.fd", "dx.mp", "dd.mn", "dd.mp"):
        for off in (0.02, -0.02):
            bad = dict(m)
            bad[key] = off
            with pytest.raises(figures.MeasError):
                figures.stability(bad, str(tmp_path))
        bad = dict(m)
        del bad[key]
        with pytest.raises(figures.MeasError):
            figures.stability(bad, str(tmp_path))
