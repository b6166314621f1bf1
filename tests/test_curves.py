"""Tests of docs/plots/curves.py: the curve reader, the figures read off the curves, and bad input."""

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "docs", "plots"))

import curves  # noqa: E402

CASES = os.path.join(HERE, "cases")


def path(name):
    return os.path.join(CASES, name)


def startup_curve():
    return curves.read_curve(path("curves_startup_known.txt"), curves.STARTUP_VECTORS)


def compliance_curve():
    return curves.read_curve(path("curves_compliance_known.txt"), curves.COMPLIANCE_VECTORS)


# ---- reading ----

def test_read_curve_known_file():
    curve = startup_curve()
    assert len(curve["time"]) == 12
    assert curve["time"][-1] == pytest.approx(45e-6)
    assert curve["v(vdd_ip)"][1] == pytest.approx(3.3)
    assert curve["i(visrc50)"][5] == pytest.approx(52e-6)  # the sample at 11 us
    assert curve["i(visnk100)"][7] == pytest.approx(101.5e-6)  # the sample at 20 us


@pytest.mark.parametrize("name", ["curves_startup_garbled.txt", "curves_startup_swapped.txt",
                                  "curves_no_such_file.txt", "curves_compliance_known.txt"])
def test_read_curve_refuses_garbled_swapped_missing_and_foreign(name):
    with pytest.raises(curves.CurveError):
        curves.read_curve(path(name), curves.STARTUP_VECTORS)


def test_read_curve_refuses_short_rows_backward_time_and_nan(tmp_path):
    header = " time v(vforce) " + " ".join(f"i(v{s})" for s in curves.SINKS)
    good = ["0 0 0 0 0 0 0", "1e-6 2 5e-5 5e-5 5e-5 5e-5 1e-4", "2e-6 2 5e-5 5e-5 5e-5 5e-5 1e-4"]
    cases = {
        "short": good[:2] + ["2e-6 2 5e-5 5e-5 5e-5 1e-4"],
        "backward": good[:2] + ["0.5e-6 2 5e-5 5e-5 5e-5 5e-5 1e-4"],
        "nan": good[:2] + ["2e-6 2 nan 5e-5 5e-5 5e-5 1e-4"],
        "one_row": good[:1],
        "empty": [],
    }
    for name, rows in cases.items():
        target = tmp_path / f"{name}.txt"
        target.write_text("\n".join(([header] if name != "empty" else []) + rows) + "\n")
        with pytest.raises(curves.CurveError):
            curves.read_curve(str(target), curves.COMPLIANCE_VECTORS)
    target = tmp_path / "good.txt"
    target.write_text("\n".join([header] + good) + "\n")
    assert len(curves.read_curve(str(target), curves.COMPLIANCE_VECTORS)["time"]) == 3


# ---- what the curves say ----

def test_window_mean_known_answer():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 6.0])
    assert curves.window_mean(time, values, 0.0, 1.0) == pytest.approx(1.0)
    assert curves.window_mean(time, values, 0.5, 2.0) == pytest.approx((0.75 + 2.0) / 1.5)  # 1 to 2 V over 0.5 s, then 2 V over 1 s
    assert curves.window_mean(time, values, 2.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(curves.CurveError):
        curves.window_mean(time, values, 3.0, 5.0)


def test_plateaus_of_the_known_force():
    curve = compliance_curve()
    levels = curves.plateaus(curve["time"], curve["v(vforce)"])
    assert [level for level, _, _ in levels] == [2.0, 1.5, 3.0]
    assert levels[0][1:] == pytest.approx((1e-6, 10e-6))
    assert levels[2][2] == pytest.approx(30e-6)


def test_compliance_points_known_answer():
    out = curves.compliance_points(compliance_curve(), curves.read_meas(path("curves_compliance_known.meas")))
    assert [v for v, _ in out["isnk50_0"]] == [1.5, 2.0, 3.0]
    assert [a for _, a in out["isnk50_0"]] == pytest.approx([49.9e-6, 50e-6, 50.1e-6], rel=1e-9)
    assert [a for _, a in out["isnk100"]] == pytest.approx([100e-6, 100e-6, 100.2e-6], rel=1e-9)
    assert [a for _, a in out["isnk50_3"]] == pytest.approx([50e-6] * 3, rel=1e-9)


def test_compliance_points_refuse_a_foreign_run():
    meas = curves.read_meas(path("curves_compliance_known.meas"))
    meas["i.isnk50_2.3.0"] = 50.2e-6  # the run measured 0.4 % more than the curve holds
    with pytest.raises(curves.CurveError):
        curves.compliance_points(compliance_curve(), meas)
    meas = curves.read_meas(path("curves_compliance_known.meas"))
    meas["i.isnk50_2.2.5"] = 50e-6  # a plateau that the curve does not have
    with pytest.raises(curves.CurveError):
        curves.compliance_points(compliance_curve(), meas)
    with pytest.raises(curves.CurveError):
        curves.compliance_points(compliance_curve(), {"vref": 2.0})


def test_finals_agree_with_the_run_and_refuse_another():
    meas = curves.read_meas(path("curves_startup_known.meas"))
    final = curves.finals(startup_curve(), meas)
    assert final["isnk100"] == pytest.approx(100e-6)
    meas["final.isrc20_1"] = 40e-6  # twice what the curve ends at
    with pytest.raises(curves.CurveError):
        curves.finals(startup_curve(), meas)
    meas = curves.read_meas(path("curves_startup_known.meas"))
    del meas["final.isnk50_1"]
    with pytest.raises(curves.CurveError):
        curves.finals(startup_curve(), meas)


def test_settle_time_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert curves.settle_time(time, np.array([0.0, 1.2, 0.995, 1.0, 1.0]), 1.0) == 2.0
    assert curves.settle_time(time, np.array([1.0, 1.0, 1.0, 1.0, 1.0]), 1.0) == 0.0
    # a dip below the band counts as an excursion as a rise above it does
    assert curves.settle_time(time, np.array([1.0, 1.0, 0.98, 1.0, 1.0]), 1.0) == 3.0
    with pytest.raises(curves.CurveError):
        curves.settle_time(time, np.array([1.0, 1.0, 1.0, 1.0, 1.05]), 1.0)


def test_startup_times_known_answer_in_both_orders():
    curve = startup_curve()
    final = curves.finals(curve, curves.read_meas(path("curves_startup_known.meas")))
    times, latest = curves.startup_times(curve, final, 1e-6)
    assert times["isrc50"] == pytest.approx(11e-6)  # 4 % over at 11 us, 0.6 % at 12 us
    assert times["isnk100"] == pytest.approx(29e-6)  # 1.5 % over at 20 us, exact at 30 us
    assert times["isnk50_0"] == pytest.approx(4e-6)
    assert latest == "isnk100"
    curve["i(visnk100)"][7] = 100e-6  # ISNK100 now settles at 5 us, so ISRC50 is the latest
    times, latest = curves.startup_times(curve, final, 1e-6)
    assert latest == "isrc50"
    assert times[latest] == pytest.approx(11e-6)


# ---- the whole script on a corner's folders made of the cases ----

def corner_tree(root, corner="tt"):
    base = root / f"curves_{corner}"
    for label in ("1e-06", "0.01"):
        folder = base / "startup" / "spec" / "startup" / f"{corner}_ramp_{label}"
        folder.mkdir(parents=True)
        shutil.copy(path("curves_startup_known.txt"), folder / "startup_curve.txt")
        shutil.copy(path("curves_startup_known.meas"), folder / "meas.txt")
        shutil.copy(path("ngspice_clean.log"), folder / "run.log")
    folder = base / "compliance" / "spec" / "compliance" / corner
    folder.mkdir(parents=True)
    shutil.copy(path("ngspice_clean.log"), folder / "run.log")
    shutil.copy(path("curves_compliance_known.txt"), folder / "compliance_curve.txt")
    shutil.copy(path("curves_compliance_known.meas"), folder / "meas.txt")
    return base


def test_main_draws_and_tabulates(tmp_path, capsys):
    base = corner_tree(tmp_path)
    png = tmp_path / "png"
    assert curves.main(["curves.py", "--png", str(png), "--source", "test", str(base)]) == 0
    for name in ("startup_supply.png", "startup_1us.png", "startup_10ms.png", "compliance.png"):
        size = os.path.getsize(png / name)
        assert 0 < size < 100_000
    out = capsys.readouterr().out
    assert "| ISNK100 | 100.00 | 470.0 |" in out
    assert "| 1us | tt | 29.00 | ISNK100 | 3.30 |" in out


def test_main_fails_on_a_missing_or_garbled_curve(tmp_path, capsys):
    base = corner_tree(tmp_path)
    png = tmp_path / "png"
    os.remove(base / "compliance" / "spec" / "compliance" / "tt" / "compliance_curve.txt")
    assert curves.main(["curves.py", "--png", str(png), str(base)]) == 1
    assert not png.exists()
    base = corner_tree(tmp_path / "again")
    shutil.copy(path("curves_startup_garbled.txt"),
                base / "startup" / "spec" / "startup" / "tt_ramp_0.01" / "startup_curve.txt")
    assert curves.main(["curves.py", "--png", str(png), str(base)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_refuses_a_folder_without_its_corner(tmp_path):
    base = corner_tree(tmp_path)
    os.rename(base, tmp_path / "somewhere")
    assert curves.main(["curves.py", "--png", str(tmp_path / "png"), str(tmp_path / "somewhere")]) == 1


def test_main_fails_on_a_failed_or_short_run(tmp_path):
    base = corner_tree(tmp_path)
    shutil.copy(path("ngspice_failed.log"), base / "startup" / "spec" / "startup" / "tt_ramp_1e-06" / "run.log")
    assert curves.main(["curves.py", "--png", str(tmp_path / "png"), str(base)]) == 1
    base = corner_tree(tmp_path / "again")
    os.remove(base / "compliance" / "spec" / "compliance" / "tt" / "run.log")
    assert curves.main(["curves.py", "--png", str(tmp_path / "png"), str(base)]) == 1
    base = corner_tree(tmp_path / "short")
    meas = base / "startup" / "spec" / "startup" / "tt_ramp_0.01" / "meas.txt"
    meas.write_text(meas.read_text().replace("tend 4.5e-05", "tend 9e-05"))  # the run went on past the curve
    assert curves.main(["curves.py", "--png", str(tmp_path / "png"), str(base)]) == 1
    assert not (tmp_path / "png").exists()
