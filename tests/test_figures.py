"""Tests of benches/post/figures.py: known answers, worst-picking in both orders, bad input."""

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import figures  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return figures.parse(handle.read())


def nominal(prefix):
    return {f"{prefix}.{name}": value for name, value, _ in figures.OUTPUTS}


# ---- parsing ----

def test_parse_reads_pairs():
    assert figures.parse("a 1.5\n\nb -2e-6\n") == {"a": 1.5, "b": -2e-6}


@pytest.mark.parametrize("name", ["linereg_garbled.meas", "linereg_nan.meas", "empty.meas"])
def test_parse_refuses_bad_files(name):
    with pytest.raises(figures.MeasError):
        case(name)


def test_parse_refuses_repeated_key():
    with pytest.raises(figures.MeasError):
        figures.parse("a 1\na 2\n")


def test_parse_refuses_word_value():
    with pytest.raises(figures.MeasError):
        figures.parse("a no_such_variable\n")


# ---- line regulation ----

def test_linereg_known_answer():
    out = figures.linereg(case("linereg_known.meas"))
    assert out["pct_per_v_isnk50_0"] == pytest.approx(2.0, rel=1e-9)
    assert out["pct_per_v_isrc20_0"] == pytest.approx(-0.5, rel=1e-9)
    assert out["pct_per_v_isnk100"] == 0
    assert out["worst_pct_per_v"] == pytest.approx(2.0, rel=1e-9)


def test_linereg_worst_in_both_orders():
    m = case("linereg_known.meas")
    m["hi.isnk50_0"] = 50e-6
    m["lo.isnk50_0"] = 50e-6
    assert figures.linereg(m)["worst_pct_per_v"] == pytest.approx(0.5, rel=1e-9)
    m["hi.isrc20_0"] = 20e-6
    m["lo.isrc20_0"] = 20e-6
    m["hi.isnk50_3"] = 50.15e-6
    assert figures.linereg(m)["worst_pct_per_v"] == pytest.approx(0.5, rel=1e-9)


def test_linereg_missing_fails():
    with pytest.raises(figures.MeasError):
        figures.linereg(case("linereg_missing.meas"))


def test_linereg_cli_prints_and_fails():
    script = os.path.join(ROOT, "benches", "post", "figures.py")
    good = subprocess.run([sys.executable, script, "linereg", os.path.join(CASES, "linereg_known.meas")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "worst_pct_per_v = 2\n" in good.stdout
    for bad in ["linereg_missing.meas", "linereg_garbled.meas", "no_such_file.meas"]:
        run = subprocess.run([sys.executable, script, "linereg", os.path.join(CASES, bad)],
                             capture_output=True, text=True)
        assert run.returncode != 0
        assert "worst" not in run.stdout
    unknown = subprocess.run([sys.executable, script, "nobench", os.path.join(CASES, "linereg_known.meas")],
                             capture_output=True, text=True)
    assert unknown.returncode != 0


def test_cli_needs_a_folder():
    script = os.path.join(ROOT, "benches", "post", "figures.py")
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, script, "pair"], capture_output=True, text=True, env=env)
    assert run.returncode != 0


# ---- supply rejection ----

@pytest.fixture
def clean(tmp_path):
    shutil.copy(os.path.join(CASES, "ngspice_clean.log"), tmp_path / "run.log")
    return str(tmp_path)


def psrr_meas():
    m = {"vdd": 3.3}
    m.update(nominal("dc"))
    m.update({f"ac.{name}": value * 1e-3 for name, value, _ in figures.OUTPUTS})
    return m


def test_psrr_known_answer(clean):
    m = psrr_meas()
    m["ac.isnk50_2"] = 0.5e-6  # 0.5 uA per V on 50 uA at 3.3 V: 0.033, -29.63 dB
    out = figures.psrr_op(m, clean)
    assert out["db_isnk50_2"] == pytest.approx(20 * math.log10(0.033), abs=1e-9)
    assert out["db_isnk50_2"] == pytest.approx(-29.630, abs=1e-3)
    assert out["db_isnk100"] == pytest.approx(20 * math.log10(3.3e-3), abs=1e-9)
    assert out["worst_db"] == out["db_isnk50_2"]


def test_psrr_worst_in_both_orders(clean):
    m = psrr_meas()
    m["ac.isnk50_0"] = 0.2e-6
    m["ac.isrc20_1"] = 0.1e-6  # 0.1/20 x 3.3 = 0.0165, above 0.2/50 x 3.3 = 0.0132
    assert figures.psrr_op(m, clean)["worst_db"] == pytest.approx(20 * math.log10(0.0165), abs=1e-9)
    m["ac.isnk50_0"] = 0.3e-6  # now 0.0198 leads
    assert figures.psrr_op(m, clean)["worst_db"] == pytest.approx(20 * math.log10(0.0198), abs=1e-9)


def test_psrr_refuses_dead_output_or_transient_op(clean, tmp_path):
    m = psrr_meas()
    m["dc.isrc50"] = 0
    with pytest.raises(figures.MeasError):
        figures.psrr_op(m, clean)
    bad = tmp_path / "optran"
    bad.mkdir()
    shutil.copy(os.path.join(CASES, "ngspice_optran.log"), bad / "run.log")
    with pytest.raises(figures.MeasError, match="transient op"):
        figures.psrr_op(psrr_meas(), str(bad))


def test_psrr_refuses_missing_ac(clean):
    m = psrr_meas()
    del m["ac.isrc20_0"]
    with pytest.raises(figures.MeasError):
        figures.psrr_op(m, clean)


# ---- compliance ----

def compliance_meas():
    m = {}
    for name in figures.SINKS:
        for volts in figures.COMPLIANCE_VOLTS:
            m[f"i.{name}.{volts}"] = figures.NOMINAL[name]
    return m


def test_compliance_known_answer_and_order():
    m = compliance_meas()
    m["i.isnk50_1.1.5"] = 49.6e-6  # 0.8 % low at 1.5 V
    m["i.isnk100.3.0"] = 100.5e-6  # 0.5 % high at 3.0 V
    out = figures.compliance(m)
    assert out["pct_isnk50_1"] == pytest.approx(0.8, rel=1e-9)
    assert out["worst_pct"] == pytest.approx(0.8, rel=1e-9)
    m["i.isnk50_1.1.5"] = 50e-6
    m["i.isnk50_3.2.5"] = 50.2e-6
    assert figures.compliance(m)["worst_pct"] == pytest.approx(0.5, rel=1e-9)


def test_compliance_reference_is_2v():
    m = compliance_meas()
    m["i.isnk50_0.2.0"] = 50.5e-6  # every other point then differs by 0.99 %
    assert figures.compliance(m)["pct_isnk50_0"] == pytest.approx(0.5 / 50.5 * 100, rel=1e-9)


def test_compliance_missing_point_fails():
    m = compliance_meas()
    del m["i.isnk50_2.1.75"]
    with pytest.raises(figures.MeasError):
        figures.compliance(m)


# ---- pair ----

def test_pair_signed_known_answer():
    assert figures.pair({"isnk100": 101e-6, "isrc50": 50e-6})["ratio_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures.pair({"isnk100": 99e-6, "isrc50": 50e-6})["ratio_error_pct"] == pytest.approx(-1.0, rel=1e-9)
    # the source twice, not the sink twice
    assert figures.pair({"isnk100": 100e-6, "isrc50": 50e-6})["ratio_error_pct"] == pytest.approx(0, abs=1e-12)


def test_pair_refuses_missing_or_reversed():
    with pytest.raises(figures.MeasError):
        figures.pair({"isnk100": 100e-6})
    with pytest.raises(figures.MeasError):
        figures.pair({"isnk100": 100e-6, "isrc50": -50e-6})


# ---- ATEST ----

def atest_meas():
    m = nominal("pre")
    for code, (name, value, is_sink) in enumerate(figures.OUTPUTS):
        m[f"atest.{code}"] = (value if is_sink else -value) / 10
        for other, other_value, _ in figures.OUTPUTS:
            m[f"out.{code}.{other}"] = other_value
    return m


def test_atest_exact_is_zero():
    out = figures.atest(atest_meas())
    assert out["worst_error_pct"] == pytest.approx(0, abs=1e-9)
    assert out["worst_disturb_pct"] == pytest.approx(0, abs=1e-9)


def test_atest_known_answer_and_order():
    m = atest_meas()
    m["atest.1"] = 5.05e-6  # a sink's replica reads 1 % high
    m["atest.6"] = -1.99e-6  # a source's replica reads 0.5 % low
    out = figures.atest(m)
    assert out["error_pct_sel1"] == pytest.approx(1.0, rel=1e-9)
    assert out["error_pct_sel6"] == pytest.approx(-0.5, rel=1e-9)
    assert out["worst_error_pct"] == pytest.approx(1.0, rel=1e-9)
    m["atest.1"] = 5e-6
    m["atest.7"] = -2.016e-6  # 0.8 % high, now the worst
    assert figures.atest(m)["worst_error_pct"] == pytest.approx(0.8, rel=1e-9)


def test_atest_wrong_sign_fails_the_row():
    m = atest_meas()
    m["atest.5"] = 5e-6  # a source's replica read as if it sank current
    assert figures.atest(m)["worst_error_pct"] == pytest.approx(200, rel=1e-9)


def test_atest_disturbance_known_answer():
    m = atest_meas()
    m["out.3.isrc20_1"] = 20.03e-6  # 0.15 % with ISNK50_3 selected
    m["out.6.isnk100"] = 99.9e-6  # 0.1 %
    assert figures.atest(m)["worst_disturb_pct"] == pytest.approx(0.15, rel=1e-9)
    m["out.3.isrc20_1"] = 20e-6
    assert figures.atest(m)["worst_disturb_pct"] == pytest.approx(0.1, rel=1e-9)


def test_atest_missing_code_fails():
    m = atest_meas()
    del m["out.7.isnk50_0"]
    with pytest.raises(figures.MeasError):
        figures.atest(m)


# ---- start-up ----

def startup_meas():
    """A start-up run with every output exact, settle open at 11 us after tcross, ratios 4, 5, 4."""
    m = nominal("final")
    m.update(nominal("at20"))
    m.update(nominal("peak"))
    m.update({"tcross": 1e-6, "tend": 151e-6, "settle_end": 0.002, "settle_fall": 12e-6,
              "copy.s": 1e-6, "load.s": 0.25e-6, "copy.p": 0.3e-6, "load.p": 0.06e-6,
              "copy.n": 0.2e-6, "load.n": 0.05e-6})
    # the loads' gm: 235 uS on each 50 uA sink's, 470 uS on ISNK100's, 400, 170, 170 uS on the sources'
    m.update({f"gm.{name}": 235e-6 for name in figures.SINKS50})
    m.update({"gm.isnk100": 470e-6, "gm.isrc50": 400e-6, "gm.isrc20_0": 170e-6, "gm.isrc20_1": 170e-6})
    # each output's last exit from its 1 % band: 9 us, so 8 us after tcross
    m.update({f"t1pct.{name}": 9e-6 for name in figures.NAMES})
    return m


def test_startup_known_answer_and_order():
    m = startup_meas()
    m["at20.isrc50"] = 49.6e-6  # 0.8 % short
    m["at20.isnk50_0"] = 50.25e-6  # 0.5 % over
    out = figures.startup(m)
    assert out["error_pct_isrc50"] == pytest.approx(0.8, rel=1e-9)
    assert out["worst_error_pct"] == pytest.approx(0.8, rel=1e-9)
    m["at20.isrc50"] = 50e-6
    assert figures.startup(m)["worst_error_pct"] == pytest.approx(0.5, rel=1e-9)


def test_startup_dead_output_is_100_pct():
    m = startup_meas()
    m["at20.isrc20_1"] = 0.0
    assert figures.startup(m)["worst_error_pct"] == pytest.approx(100, rel=1e-9)
    del m["final.isrc20_1"]
    with pytest.raises(figures.MeasError):
        figures.startup(m)


def test_startup_known_file():
    out = figures.startup(case("startup_known.meas"))
    assert out["worst_error_pct"] == pytest.approx(0.8, rel=1e-9)
    assert out["overshoot_pct_isrc50"] == pytest.approx(20, rel=1e-9)
    assert out["overshoot_pct_isnk100"] == pytest.approx(10, rel=1e-9)
    assert out["worst_overshoot_pct"] == pytest.approx(20, rel=1e-9)
    assert out["settle_opened"] == 1
    assert out["settle_open_us"] == pytest.approx(11, rel=1e-9)
    assert out["ratio_sense"] == pytest.approx(4, rel=1e-9)
    assert out["ratio_msp"] == pytest.approx(5, rel=1e-9)
    assert out["least_copy_ratio"] == pytest.approx(4, rel=1e-9)
    assert out["gm_us_isrc50"] == pytest.approx(400, rel=1e-9)


def test_startup_overshoot_worst_in_both_orders():
    m = startup_meas()
    m["peak.isnk50_0"] = 60e-6  # +20 %
    m["peak.isrc20_1"] = 22e-6  # +10 %
    assert figures.startup(m)["worst_overshoot_pct"] == pytest.approx(20, rel=1e-9)
    m["peak.isnk50_0"] = 52e-6  # +4 %
    assert figures.startup(m)["worst_overshoot_pct"] == pytest.approx(10, rel=1e-9)


def test_startup_least_ratio_in_both_orders():
    m = startup_meas()
    m["load.p"] = 0.15e-6  # msp 2:1
    assert figures.startup(m)["least_copy_ratio"] == pytest.approx(2, rel=1e-9)
    m["load.p"] = 0.06e-6
    m["load.s"] = 0.5e-6  # sense 2:1, msn 4:1
    m["load.n"] = 0.04e-6  # msn 5:1
    out = figures.startup(m)
    assert out["least_copy_ratio"] == pytest.approx(2, rel=1e-9)
    assert out["ratio_msn"] == pytest.approx(5, rel=1e-9)


def test_startup_settle_never_opened():
    m = startup_meas()
    m["settle_fall"] = -1
    m["settle_end"] = 0.999
    out = figures.startup(m)
    assert out["settle_opened"] == 0
    assert out["settle_open_us"] == pytest.approx(150, rel=1e-9)
    # a fall time that contradicts the end level is refused, both ways
    m["settle_end"] = 0.001
    with pytest.raises(figures.MeasError):
        figures.startup(m)
    m = startup_meas()
    m["settle_end"] = 0.999
    with pytest.raises(figures.MeasError):
        figures.startup(m)


def test_startup_settle_before_the_crossing_is_negative():
    m = startup_meas()
    m["tcross"] = 9.09e-3
    m["settle_fall"] = 5e-3
    assert figures.startup(m)["settle_open_us"] == pytest.approx(-4090, rel=1e-9)


def test_startup_refuses_missing_garbled_and_reversed():
    m = startup_meas()
    del m["copy.n"]
    with pytest.raises(figures.MeasError):
        figures.startup(m)
    with pytest.raises(figures.MeasError):
        case("startup_garbled.meas")
    m = startup_meas()
    m["load.s"] = -0.25e-6  # a load read with the wrong sign
    with pytest.raises(figures.MeasError):
        figures.startup(m)
    m = startup_meas()
    del m["peak.isrc50"]
    with pytest.raises(figures.MeasError):
        figures.startup(m)


def test_startup_datasheet_figures():
    m = startup_meas()
    m["final.isrc20_1"] = 15.2e-6
    m["gm.isnk100"] = 0.47e-3
    out = figures.startup(m)
    assert out["final_ua_isrc20_1"] == pytest.approx(15.2, rel=1e-9)
    assert out["final_ua_isnk100"] == pytest.approx(100, rel=1e-9)
    assert out["gm_us_isnk100"] == pytest.approx(470, rel=1e-9)
    assert out["gm_us_isnk50_2"] == pytest.approx(235, rel=1e-9)
    assert out["gm_us_isrc20_0"] == pytest.approx(170, rel=1e-9)


def test_startup_refuses_missing_or_reversed_gm():
    m = startup_meas()
    del m["gm.isrc50"]
    with pytest.raises(figures.MeasError):
        figures.startup(m)
    m = startup_meas()
    m["gm.isnk50_3"] = -235e-6
    with pytest.raises(figures.MeasError):
        figures.startup(m)


def test_startup_time_to_1pct_known_answer():
    out = figures.startup(startup_meas())
    assert out["time_to_1pct_us"] == pytest.approx(8, rel=1e-9)
    out = figures.startup(case("startup_known.meas"))
    assert out["time_to_1pct_us"] == pytest.approx(14, rel=1e-9)  # isrc50 at 15 us, tcross 1 us


def test_startup_time_to_1pct_latest_in_both_orders():
    m = startup_meas()
    m["t1pct.isnk50_0"] = 17e-6
    m["t1pct.isrc20_1"] = 13e-6
    assert figures.startup(m)["time_to_1pct_us"] == pytest.approx(16, rel=1e-9)
    m["t1pct.isnk50_0"] = 10e-6
    assert figures.startup(m)["time_to_1pct_us"] == pytest.approx(12, rel=1e-9)


def test_startup_time_to_1pct_before_the_crossing_is_zero():
    m = startup_meas()
    m["tcross"] = 9.09e-3
    m["tend"] = 10.15e-3
    m.update({f"t1pct.{name}": 5e-3 for name in figures.NAMES})
    m["settle_fall"] = 5e-3
    assert figures.startup(m)["time_to_1pct_us"] == 0
    m["t1pct.isrc50"] = 9.10e-3
    assert figures.startup(m)["time_to_1pct_us"] == pytest.approx(10, rel=1e-6)


def test_startup_time_to_1pct_refuses_missing_garbled_and_outside():
    m = startup_meas()
    del m["t1pct.isnk100"]
    with pytest.raises(figures.MeasError):
        figures.startup(m)
    with pytest.raises(figures.MeasError):
        case("startup_t1pct_garbled.meas")
    for bad in (-1e-6, 0.0, 200e-6):  # a negative or zero time, a time past the run's end
        m = startup_meas()
        m["t1pct.isrc20_0"] = bad
        with pytest.raises(figures.MeasError):
            figures.startup(m)


# ---- ATEST forced during the supply ramp (review D4) ----

def test_atest_powerup_known_answer_and_missing():
    m = nominal("final")
    m.update(nominal("at20"))
    m.update({"tcross": 1e-6, "atest.peak": -35e-6, "atest.at20": 2e-9})
    m["at20.isnk100"] = 99e-6  # 1 % short
    out = figures.atest_powerup(m)
    assert out["worst_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert out["atest_peak_ua"] == pytest.approx(-35, rel=1e-9)
    assert out["atest_at20_ua"] == pytest.approx(0.002, rel=1e-9)
    m["at20.isnk100"] = 100e-6
    m["at20.isrc20_0"] = 20.1e-6  # 0.5 % over
    assert figures.atest_powerup(m)["worst_error_pct"] == pytest.approx(0.5, rel=1e-9)
    del m["atest.at20"]
    with pytest.raises(figures.MeasError):
        figures.atest_powerup(m)


# ---- quiescent current ----

def test_iq_takes_off_sourced_currents_only():
    m = {"idd": 210e-6, "iddd": 1e-9, "out.isrc50": 50e-6, "out.isrc20_0": 20e-6, "out.isrc20_1": 20e-6}
    assert figures.iq(m)["iq_ua"] == pytest.approx(120.001, rel=1e-9)


def test_iq_refuses_missing_and_negative():
    with pytest.raises(figures.MeasError):
        figures.iq({"idd": 210e-6, "iddd": 0, "out.isrc50": 50e-6, "out.isrc20_0": 20e-6})
    with pytest.raises(figures.MeasError):
        figures.iq({"idd": -210e-6, "iddd": 0, "out.isrc50": 50e-6, "out.isrc20_0": 20e-6,
                    "out.isrc20_1": 20e-6})


# ---- noise ----

def noise_meas():
    m = nominal("dc")
    for name in figures.SINKS50:
        m[f"noise.{name}"] = 3e-12
    return m


def test_noise_known_answer_and_order(clean):
    m = noise_meas()
    m["noise.isnk50_2"] = 4.5e-12
    out = figures.noise(m, clean)
    assert out["pa_rthz_isnk50_2"] == pytest.approx(4.5, rel=1e-9)
    assert out["worst_pa_rthz"] == pytest.approx(4.5, rel=1e-9)
    m["noise.isnk50_2"] = 3e-12
    m["noise.isnk50_0"] = 3.5e-12
    assert figures.noise(m, clean)["worst_pa_rthz"] == pytest.approx(3.5, rel=1e-9)


def test_noise_refuses_dead_output_and_missing(clean):
    m = noise_meas()
    m["dc.isnk50_1"] = 0
    with pytest.raises(figures.MeasError):
        figures.noise(m, clean)
    m = noise_meas()
    del m["noise.isnk50_3"]
    with pytest.raises(figures.MeasError):
        figures.noise(m, clean)


# ---- ripple: the function rows ----

def ripple_meas(scale=1.0):
    m = {f"mean.{name}": value * scale for name, value, _ in figures.OUTPUTS}
    m.update({f"pp.{name}": value * 0.001 for name, value, _ in figures.OUTPUTS})
    return m


def test_ripple_known_answer():
    m = ripple_meas()
    m["mean.isnk100"] = 102e-6
    out = figures.ripple(m)
    assert out["error_pct_isnk100"] == pytest.approx(2.0, rel=1e-9)
    assert out["worst_error_pct"] == pytest.approx(2.0, rel=1e-9)
    assert out["worst_share_error_pct"] == pytest.approx(2.0, rel=1e-9)
    assert out["ripple_pp_pct_isnk100"] == pytest.approx(0.1 / 1.02, rel=1e-9)
    assert out["worst_ripple_pp_pct"] == pytest.approx(0.1, rel=1e-9)


def test_ripple_share_follows_the_sinks():
    # every output 20 % high: the absolute error is 20 %, the share error none
    out = figures.ripple(ripple_meas(1.2))
    assert out["worst_error_pct"] == pytest.approx(20, rel=1e-9)
    assert out["worst_share_error_pct"] == pytest.approx(0, abs=1e-9)
    # ISRC20_0 at half its share
    m = ripple_meas(1.2)
    m["mean.isrc20_0"] = 12e-6
    assert figures.ripple(m)["worst_share_error_pct"] == pytest.approx(50, rel=1e-9)


def test_ripple_worst_in_both_orders():
    m = ripple_meas()
    m["mean.isrc50"] = 49e-6
    m["mean.isrc20_1"] = 20.3e-6
    assert figures.ripple(m)["worst_error_pct"] == pytest.approx(2.0, rel=1e-9)
    m["mean.isrc50"] = 50e-6
    assert figures.ripple(m)["worst_error_pct"] == pytest.approx(1.5, rel=1e-9)


def test_ripple_missing_fails():
    m = ripple_meas()
    del m["pp.isnk50_1"]
    with pytest.raises(figures.MeasError):
        figures.ripple(m)


def test_atest_ratio_alone_needs_no_pre_values():
    m = atest_meas()
    for name in figures.NAMES:
        del m[f"pre.{name}"]
    m["atest.4"] = 10.07e-6  # ISNK100's replica 0.7 % high
    out = figures.atest_ratio(m)
    assert out["worst_error_pct"] == pytest.approx(0.7, rel=1e-9)
    assert "worst_disturb_pct" not in out
    del m["atest.2"]
    with pytest.raises(figures.MeasError):
        figures.atest_ratio(m)


# ---- operating-point decks (atestmc, pair): no transient-op fallback ----

def op_folder(tmp_path, log):
    shutil.copy(os.path.join(CASES, log), tmp_path / "run.log")
    return str(tmp_path)


def test_op_decks_refuse_transient_op(tmp_path):
    folder = op_folder(tmp_path, "ngspice_optran.log")
    with pytest.raises(figures.MeasError, match="transient op"):
        figures.pair_op({"isnk100": 100e-6, "isrc50": 50e-6}, folder)
    with pytest.raises(figures.MeasError, match="transient op"):
        figures.op_log(folder)


def test_op_decks_take_converged_ops(tmp_path):
    folder = op_folder(tmp_path, "ngspice_gmin.log")
    assert figures.pair_op({"isnk100": 101e-6, "isrc50": 50e-6}, folder)["ratio_error_pct"] == pytest.approx(1.0)
    folder = op_folder(tmp_path, "ngspice_clean.log")
    figures.op_log(folder)


def test_op_decks_refuse_missing_or_empty_log(tmp_path):
    with pytest.raises(figures.MeasError, match="no ngspice log"):
        figures.op_log(str(tmp_path))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(figures.MeasError, match="no analysis"):
        figures.op_log(str(tmp_path))


def test_op_log_reads_both_passes(tmp_path):
    shutil.copy(os.path.join(CASES, "ngspice_clean.log"), tmp_path / "pass2.log")
    figures.op_log(str(tmp_path))
    shutil.copy(os.path.join(CASES, "ngspice_optran.log"), tmp_path / "pass1.log")
    with pytest.raises(figures.MeasError, match="pass1.log"):
        figures.op_log(str(tmp_path))
