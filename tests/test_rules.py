"""Tests of layout/rules.py, the project's own measurement of LU.b and the wide-line spacing rules, on
small GDS files typed here (known answers; both orders of a worst; missing and garbled input)."""

import os
import subprocess
import sys

import pytest

import klayout.db as kdb  # noqa: E402  (a missing module fails the tests, never skips them)

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")


def write_gds(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2) in um)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (lay, dt), (x1, y1, x2, y2) in shapes:
        index = layout.layer(lay, dt)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M2, M3, TM2 = (10, 0), (30, 0), (134, 0)


def nplus_and_tie(tmp_path, name, gap):
    """N+ 1 x 1 um at the origin; a tie 1 um wide whose near edge is `gap` um right of x = 0, so the
    N+ area's far edge (x = 0) is `gap` um from it."""
    return write_gds(tmp_path / name, [
        (ACTIV, (0, 0, 1, 1)),
        (ACTIV, (gap, 0, gap + 1, 1)), (PSD, (gap - 0.1, -0.1, gap + 1.1, 1.1)),
    ])


def test_lu_b_tie_at_19_um_passes(tmp_path):
    res = rules.measure(nplus_and_tie(tmp_path, "t19.gds", 19.0))
    assert res["lu_b_worst_um"] == pytest.approx(19.0, abs=0.05)
    assert res["lu_b_worst_um"] <= rules.LU_B_UM


def test_lu_b_tie_at_21_um_fails(tmp_path):
    res = rules.measure(nplus_and_tie(tmp_path, "t21.gds", 21.0))
    assert res["lu_b_worst_um"] == pytest.approx(21.0, abs=0.05)
    assert res["lu_b_worst_um"] > rules.LU_B_UM


def test_lu_b_ignores_nplus_in_a_well(tmp_path):
    # an N+ tap 50 um away inside an n-well does not count; the near N+ area sets the figure
    path = write_gds(tmp_path / "w.gds", [
        (ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1)), (PSD, (4.9, -0.1, 6.1, 1.1)),
        (ACTIV, (55, 0, 56, 1)), (NWELL, (54, -1, 57, 2)),
    ])
    assert rules.measure(path)["lu_b_worst_um"] == pytest.approx(5.0, abs=0.05)


def test_lu_b_without_any_tie_fails(tmp_path):
    path = write_gds(tmp_path / "n.gds", [(ACTIV, (0, 0, 1, 1))])
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def wide_pair(tmp_path, name, layer, wide_w, length, thin_w, gap):
    return write_gds(tmp_path / name, [
        (ACTIV, (0, -3, 1, -2)), (ACTIV, (2, -3, 3, -2)), (PSD, (1.9, -3.1, 3.1, -1.9)),
        (layer, (0, 0, wide_w, length)),
        (layer, (wide_w + gap, 0, wide_w + gap + thin_w, length)),
    ])


@pytest.mark.parametrize("gap,margin", [(0.23, -0.01), (0.25, 0.01)])
def test_metal2_wide_line(tmp_path, gap, margin):
    res = rules.measure(wide_pair(tmp_path, "m2.gds", M2, 0.5, 5.0, 0.2, gap))
    assert res["wide_rules"]["M2.e"] == pytest.approx(margin, abs=0.002)
    assert (res["wide_space_margin_um"] < 0) == (gap < 0.24)


def test_narrow_metal2_lines_are_not_held(tmp_path):
    # two 0.3 um lines at 0.23 um: no line is wider than 0.39 um, so the rule has nothing to hold
    res = rules.measure(wide_pair(tmp_path, "n2.gds", M2, 0.3, 5.0, 0.3, 0.23))
    assert "M2.e" not in res["wide_rules"]


@pytest.mark.parametrize("gap,margin", [(0.55, -0.05), (0.65, 0.05)])
def test_metal3_ten_micron_case(tmp_path, gap, margin):
    res = rules.measure(wide_pair(tmp_path, "m3.gds", M3, 12.0, 12.0, 0.5, gap))
    assert res["wide_rules"]["M3.f"] == pytest.approx(margin, abs=0.002)
    assert res["wide_rules"]["M3.e"] == pytest.approx(gap - 0.24, abs=0.002)
    assert res["wide_space_margin_um"] == pytest.approx(margin, abs=0.002)


@pytest.mark.parametrize("gap,margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2(tmp_path, gap, margin):
    res = rules.measure(wide_pair(tmp_path, "tm2.gds", TM2, 6.0, 60.0, 2.0, gap))
    assert res["wide_rules"]["TM2.bR"] == pytest.approx(margin, abs=0.002)


def test_topmetal2_short_run_is_not_held(tmp_path):
    # a 40 um run is under the rule's 50 um: no pair to hold, the margin is the search window
    res = rules.measure(wide_pair(tmp_path, "tm2s.gds", TM2, 6.0, 40.0, 2.0, 4.9))
    assert res["wide_rules"]["TM2.bR"] == rules.WINDOW_UM


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, check=False)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            key, value = line.split("=")
            out[key.strip()] = float(value)
    return out


def test_worst_of_two_files_in_both_orders(tmp_path):
    near = nplus_and_tie(tmp_path, "near.gds", 10.0)
    far = wide_pair(tmp_path, "far.gds", M2, 0.5, 5.0, 0.2, 0.23)  # its tie is 2 um away, margin -0.01
    for order in ((near, far), (far, near)):
        proc = run_script(*order)
        assert proc.returncode == 0, proc.stderr
        got = figures(proc.stdout)
        assert got["lu_b_worst_um"] == pytest.approx(10.0, abs=0.05)
        assert got["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_check_fails_on_a_miss_and_passes_otherwise(tmp_path):
    far_tie = nplus_and_tie(tmp_path, "t21.gds", 21.0)
    near_tie = nplus_and_tie(tmp_path, "t19.gds", 19.0)
    tight = wide_pair(tmp_path, "m2.gds", M2, 0.5, 5.0, 0.2, 0.23)
    loose = wide_pair(tmp_path, "m2ok.gds", M2, 0.5, 5.0, 0.2, 0.25)
    assert run_script("--check", near_tie, loose).returncode == 0
    assert run_script("--check", far_tie, loose).returncode == 3
    assert run_script("--check", loose, tight).returncode == 3
    assert run_script(far_tie).returncode == 0  # without --check it only prints


def test_missing_gds_fails(tmp_path):
    proc = run_script(str(tmp_path / "absent.gds"))
    assert proc.returncode != 0
    assert "lu_b_worst_um" not in proc.stdout


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream" * 10)
    proc = run_script(str(bad))
    assert proc.returncode != 0
    assert "lu_b_worst_um" not in proc.stdout


def test_no_argument_fails():
    assert run_script().returncode != 0


def no_nplus_block(tmp_path, name, gap):
    """A block with no MOS: a tie and two Metal2 lines (0.5 um wide, 5 um run) `gap` um apart."""
    return write_gds(tmp_path / name, [
        (ACTIV, (0, -3, 1, -2)), (PSD, (-0.1, -3.1, 1.1, -1.9)),
        (M2, (0, 0, 0.5, 5.0)), (M2, (0.5 + gap, 0, 1.0 + gap, 5.0)),
    ])


def test_no_nplus_declared_block_is_measured_for_wide_lines_only(tmp_path):
    block = no_nplus_block(tmp_path, "cap.gds", 0.23)
    proc = run_script("--check", "--no-nplus", block)
    assert proc.returncode == 3  # its wide-line margin, -0.01 um, is still held
    assert "nothing for LU.b to hold" in proc.stdout
    got = figures(proc.stdout)
    assert "lu_b_worst_um" not in got
    assert got["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.002)
    assert run_script("--check", "--no-nplus", no_nplus_block(tmp_path, "ok.gds", 0.25)).returncode == 0


def test_no_nplus_block_beside_measured_ones_in_both_orders(tmp_path):
    near = nplus_and_tie(tmp_path, "near.gds", 12.0)
    far = nplus_and_tie(tmp_path, "far.gds", 21.0)
    block = no_nplus_block(tmp_path, "cap.gds", 0.3)
    for args in ((near, far, "--no-nplus", block), ("--no-nplus", block, far, near)):
        proc = run_script("--check", *args)
        assert proc.returncode == 3, proc.stderr  # far's LU.b, 21 um, is missed
        assert figures(proc.stdout)["lu_b_worst_um"] == pytest.approx(21.0, abs=0.05)
    proc = run_script("--check", near, "--no-nplus", block)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["lu_b_worst_um"] == pytest.approx(12.0, abs=0.05)


def test_undeclared_block_without_nplus_fails(tmp_path):
    proc = run_script("--check", no_nplus_block(tmp_path, "cap.gds", 0.3))
    assert proc.returncode == 1
    assert "--no-nplus" in proc.stderr


def test_declared_block_with_nplus_fails(tmp_path):
    proc = run_script("--check", "--no-nplus", nplus_and_tie(tmp_path, "mos.gds", 5.0))
    assert proc.returncode == 1
    assert "lu_b_worst_um" not in proc.stdout


def test_no_nplus_without_a_file_fails(tmp_path):
    assert run_script("--check", nplus_and_tie(tmp_path, "t.gds", 5.0), "--no-nplus").returncode == 2
