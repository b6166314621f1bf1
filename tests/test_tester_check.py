"""Tests of crossings/tester_check.py: known answers on both signs, the worst picked in both orders, a
datasheet that differs from the limits file, and missing or garbled runs, which must fail."""

import io
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import tester_check as tc  # noqa: E402

CASES = os.path.join(HERE, "cases")
RUN = os.path.join(CASES, "tester_run")
LIMITS = os.path.join(CASES, "tester_limits_known.toml")


def case(name):
    return os.path.join(CASES, name)


def limits():
    return tc.load_limits(LIMITS)


def flat(sink, pair, source50, source20):
    """Readings in uA of every code: codes 0..3, 4, 5, then 6 and 7."""
    return {0: sink, 1: sink, 2: sink, 3: sink, 4: pair, 5: source50, 6: source20, 7: source20}


# ---- known answers ----

def test_reading_is_taken_in_ua_with_its_sign():
    values = tc.parse_meas("ratio 10\natest.0 5e-06\natest.1 5e-06\natest.2 5e-06\natest.3 5e-06\n"
                           "atest.4 1e-05\natest.5 -5e-06\natest.6 -2e-06\natest.7 -2e-06\n")
    readings = tc.readings_ua(values)
    assert readings[0] == pytest.approx(5.0)
    assert readings[4] == pytest.approx(10.0)
    assert readings[5] == pytest.approx(-5.0)
    assert readings[6] == pytest.approx(-2.0)


@pytest.mark.parametrize("code, reading, ok", [
    # a sink code (positive, 4.0 to 6.0 uA): just inside and just outside each limit
    (0, 4.001, True), (0, 3.999, False), (0, 5.999, True), (0, 6.001, False),
    # twice the reading, or the wrong sign, is outside
    (0, 10.0, False), (0, -5.0, False),
    # a source code (negative, -6.0 to -4.0 uA): just inside and just outside each limit
    (5, -4.001, True), (5, -3.999, False), (5, -5.999, True), (5, -6.001, False),
    (5, 5.0, False), (5, -10.0, False),
])
def test_inside_on_both_signs(code, reading, ok):
    lim = limits()
    per_corner = {"c": flat(5.0, 10.0, -5.0, -2.0)}
    per_corner["c"][code] = reading
    assert tc.inside(reading, *lim["code"][code]) is ok
    failures = tc.report(lim, per_corner, out=io.StringIO())
    assert any(f.startswith(f"code {code} at c:") for f in failures) is (not ok)


def test_known_run_passes():
    out = io.StringIO()
    lim = limits()
    per_corner = tc.read_run(RUN, ["lo", "hi"])
    assert per_corner["lo"][0] == pytest.approx(4.5)
    assert per_corner["hi"][5] == pytest.approx(-5.5)
    assert tc.report(lim, per_corner, out=out) == []
    assert tc.guard_problems(lim, per_corner) == []
    assert "NO" not in out.getvalue()


def test_known_run_main(capsys):
    rc = tc.main(["--limits", LIMITS, "--datasheet", case("tester_datasheet_known.md"),
                  "--corners", "tt,lo,hi", RUN])
    text = capsys.readouterr().out
    assert rc == 0
    assert "tester_check: PASS (3 corners" in text
    assert "0     lo                      4.5000      4.00       6.00  yes" in text


def test_reading_outside_fails_main(capsys):
    rc = tc.main(["--limits", LIMITS, "--datasheet", case("tester_datasheet_known.md"),
                  "--corners", "tt,lo,hi,out", RUN])
    text = capsys.readouterr().out
    assert rc == 1
    assert "FAIL: code 5 at out: -6.0100 uA outside -6.0 to -4.0 uA" in text
    assert "FAIL: datasheet: no row for corner(s) ['out'] of the run" in text


def test_ratio_outside():
    lim = limits()
    good = flat(5.0, 10.0, -5.0, -2.0)
    assert tc.report(lim, {"c": good}, out=io.StringIO()) == []
    # ISNK100's reading 3 % high: within its absolute limits, but code 4 / code 0 is 2.06, outside 1.96
    # to 2.04, and code 5 / code 4 is -0.485, outside -0.51 to -0.49
    bad = {**good, 4: 10.3}
    failures = tc.report(lim, {"c": bad}, out=io.StringIO())
    assert len(failures) == 2
    assert failures[0].startswith("ratio 4 / 0 at c: 2.06000")
    assert failures[1].startswith("ratio 5 / 4 at c: -0.48544")


# ---- the worst, picked in both orders ----

@pytest.mark.parametrize("order", [["a_low", "b_high", "c_mid"], ["c_mid", "b_high", "a_low"]])
def test_extremes_in_both_orders(order):
    readings = {"a_low": flat(4.2, 8.4, -4.2, -1.7), "b_high": flat(5.8, 11.6, -5.8, -2.3),
                "c_mid": flat(5.0, 10.0, -5.0, -2.0)}
    per_corner = {name: readings[name] for name in order}
    assert tc.extremes(per_corner, 0) == ("a_low", 4.2, "b_high", 5.8)
    assert tc.extremes(per_corner, 5) == ("a_low", -4.2, "b_high", -5.8)


@pytest.mark.parametrize("order", [["x", "y"], ["y", "x"]])
def test_extremes_unequal_codes_in_both_orders(order):
    # corner x holds the least of code 0 and the most of code 6; y the reverse
    readings = {"x": flat(4.5, 10.0, -5.0, -2.2), "y": flat(5.5, 10.0, -5.0, -1.8)}
    per_corner = {name: readings[name] for name in order}
    assert tc.extremes(per_corner, 0) == ("x", 4.5, "y", 5.5)
    assert tc.extremes(per_corner, 6) == ("y", -1.8, "x", -2.2)


def test_guard_band():
    lim = limits()
    # 5.8 uA + 2 % = 5.916 uA, under 6.0: held; 5.9 uA + 2 % = 6.018 uA: not held
    assert tc.guard_problems(lim, {"c": flat(5.8, 10.0, -5.0, -2.0)}) == []
    problems = tc.guard_problems(lim, {"c": flat(5.9, 10.0, -5.0, -2.0)})
    assert len(problems) == 4 and all("above the most reading 5.9000" in p for p in problems)
    # the source side: -1.62 uA less 2 % toward zero is -1.5876 uA, past -1.6: not held
    problems = tc.guard_problems(lim, {"c": flat(5.0, 10.0, -5.0, -1.62)})
    assert len(problems) == 2 and all("below the least reading 1.6200" in p for p in problems)


# ---- the datasheet against the limits file ----

def test_datasheet_agrees():
    text = open(case("tester_datasheet_known.md")).read()
    assert tc.compare_datasheet(limits(), text) == []
    assert tc.datasheet_code_limits(text)[6] == (-2.4, -1.6)


@pytest.mark.parametrize("name", ["tester_datasheet_differs.md", "tester_datasheet_ratio_differs.md"])
def test_datasheet_differs_fails(name, capsys):
    rc = tc.main(["--limits", LIMITS, "--datasheet", case(name), "--corners", "tt,lo,hi", RUN])
    assert rc == 1
    assert "FAIL: datasheet:" in capsys.readouterr().out


def test_datasheet_garbled_fails(capsys):
    rc = tc.main(["--limits", LIMITS, "--datasheet", case("tester_datasheet_garbled.md"),
                  "--corners", "tt,lo,hi", RUN])
    assert rc == 1
    assert "is not a code" in capsys.readouterr().err


# ---- the datasheet's readings per pair against the run ----

def known_sheet():
    return open(case("tester_datasheet_known.md")).read()


def test_readings_agree():
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    assert tc.compare_readings(known_sheet(), per_corner) == []


@pytest.mark.parametrize("old, new, message", [
    # lo's reading 0.01 uA off (the printed 4.500 holds it to 0.0005 uA)
    ("| lo | 4.500 | -10.0 |", "| lo | 4.510 | -10.0 |", "lo code 0 reads 4.51 uA, the run 4.5000 uA"),
    # twice the reading
    ("| hi | 5.5000 | +10.00 |", "| hi | 11.0000 | +10.00 |", "hi code 0 reads 11.0 uA"),
    # the deviation's sign swapped
    ("| lo | 4.500 | -10.0 |", "| lo | 4.500 | +10.0 |", "lo against tt 10.0 %, the run -10.000 %"),
    # a row for a corner that the run doesn't hold, and none for one that it does
    ("| hi | 5.5000 | +10.00 |", "| hx | 5.5000 | +10.00 |", "corner hx is not in the run"),
    ("| hi | 5.5000 | +10.00 |", "| hx | 5.5000 | +10.00 |", "no row for corner(s) ['hi']"),
])
def test_readings_differ(old, new, message):
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    sheet = known_sheet()
    assert old in sheet
    problems = tc.compare_readings(sheet.replace(old, new), per_corner)
    assert any(message in p for p in problems), problems


@pytest.mark.parametrize("old, new, message", [
    ("| lo | 4.500 | -10.0 |", "| lo | 4.500 uA | -10.0 |", "is not a number"),
    ("| lo | 4.500 | -10.0 |", "| lo | 4.500 |", "has 2 cells"),
    ("**Spread per pair**", "**Spread by pair**", "no paragraph starting"),
])
def test_readings_garbled_fail(old, new, message):
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    with pytest.raises(tc.CheckError, match=message):
        tc.compare_readings(known_sheet().replace(old, new), per_corner)


def test_readings_without_tt_fail():
    per_corner = tc.read_run(RUN, ["lo", "hi"])
    with pytest.raises(tc.CheckError, match="no tt corner"):
        tc.compare_readings(known_sheet(), per_corner)


# ---- the limits table's typical, least and most readings against the run ----

def test_extremes_agree():
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    assert tc.compare_extremes(known_sheet(), per_corner) == []


@pytest.mark.parametrize("old, new, message", [
    # code 4's least reading 0.1 uA off (printed to 0.01 uA)
    ("| 9.00, lo | 11.00, hi |", "| 9.10, lo | 11.00, hi |",
     "code 4 least 9.1 uA at lo, the run 9.0000 uA at lo"),
    # least and most swapped: the corners no longer match
    ("| 4.500, lo | 5.500, hi |", "| 5.500, hi | 4.500, lo |", "code 0 least 5.5 uA at hi"),
    # the source code's sign swapped
    ("| -4.500, lo | -5.500, hi |", "| 4.500, lo | -5.500, hi |", "code 5 least 4.5 uA at lo"),
    # the typical reading twice the run's
    ("| ISRC20_0, ISRC20_1 | -2.000 |", "| ISRC20_0, ISRC20_1 | -4.000 |", "code 7 typ -4.0 uA"),
])
def test_extremes_differ(old, new, message):
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    sheet = known_sheet()
    assert old in sheet
    problems = tc.compare_extremes(sheet.replace(old, new), per_corner)
    assert any(message in p for p in problems), problems


@pytest.mark.parametrize("old, new, message", [
    ("| 4.500, lo |", "| 4.500 lo |", "is not 'reading, corner'"),
    ("| 9.00, lo |", "| 9.0.0, lo |", "is not a number"),
    ("least (uA), at", "least (uA)", "no column 'least \\(uA\\), at'"),
])
def test_extremes_garbled_fail(old, new, message):
    per_corner = tc.read_run(RUN, ["tt", "lo", "hi"])
    with pytest.raises(tc.CheckError, match=message):
        tc.compare_extremes(known_sheet().replace(old, new), per_corner)


def test_extremes_without_tt_fail():
    with pytest.raises(tc.CheckError, match="no tt corner"):
        tc.compare_extremes(known_sheet(), tc.read_run(RUN, ["lo", "hi"]))


# ---- missing or garbled inputs ----

@pytest.mark.parametrize("corners, message", [
    (["lo", "absent"], "corner absent: no run"),
    (["lo", "missing"], "no reading for code 7"),
    (["lo", "garbled"], "expected 'key value'"),
    ([], "no corners named"),
])
def test_bad_run_fails(corners, message):
    with pytest.raises(tc.CheckError, match=message):
        tc.read_run(RUN, corners)


@pytest.mark.parametrize("corners", ["lo,absent", "lo,missing", "lo,garbled", ""])
def test_bad_run_fails_main(corners):
    rc = tc.main(["--limits", LIMITS, "--datasheet", case("tester_datasheet_known.md"),
                  "--corners", corners, RUN])
    assert rc == 1


def test_limits_without_a_code_fail():
    with pytest.raises(tc.CheckError, match=r"no limits for code\(s\) \[7\]"):
        tc.load_limits(case("tester_limits_nocode7.toml"))


def test_parse_refuses_nan_and_repeats():
    with pytest.raises(tc.CheckError):
        tc.parse_meas("atest.0 nan\n")
    with pytest.raises(tc.CheckError):
        tc.parse_meas("atest.0 1e-6\natest.0 1e-6\n")
