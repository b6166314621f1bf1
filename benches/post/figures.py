"""Figures of the rudbias benches, from the measurements that each deck writes.

Each whole-circuit deck measures plain quantities with ngspice (means of pin currents over a window,
ac magnitudes, noise densities) and writes them to meas.txt in its run folder, one "key value" pair a
line. This module turns them into the figures that the sign-off rows judge and prints them as
"name = number". It is run after each deck as `python3 benches/post/figures.py BENCH`, reading
$SIGNOFF_DIR/meas.txt (or the file given as a second argument).

Any missing, repeated or garbled entry, or a start state that the checks below refuse, is an error:
the script then prints no figure and exits non-zero.
"""

import math
import os
import sys

# The eight outputs in SEL order, with their nominal currents in A and whether each is a sink.
OUTPUTS = [
    ("isnk50_0", 50e-6, True),
    ("isnk50_1", 50e-6, True),
    ("isnk50_2", 50e-6, True),
    ("isnk50_3", 50e-6, True),
    ("isnk100", 100e-6, True),
    ("isrc50", 50e-6, False),
    ("isrc20_0", 20e-6, False),
    ("isrc20_1", 20e-6, False),
]
NAMES = [o[0] for o in OUTPUTS]
NOMINAL = {o[0]: o[1] for o in OUTPUTS}
SINKS = [o[0] for o in OUTPUTS if o[2]]
SINKS50 = ["isnk50_0", "isnk50_1", "isnk50_2", "isnk50_3"]
COMPLIANCE_VOLTS = ["1.5", "1.75", "2.0", "2.5", "3.0"]
REPLICA_RATIO = 10.0


class MeasError(Exception):
    """A measurement file that can't be read, or a run whose result can't be trusted."""


def parse(text):
    """Reads "key value" lines into a dict of floats; refuses anything else."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasError(f"line {number}: expected 'key value', got {line!r}")
        key, raw = fields
        try:
            value = float(raw)
        except ValueError:
            raise MeasError(f"line {number}: {key} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise MeasError(f"line {number}: {key} is not finite: {raw!r}")
        if key in values:
            raise MeasError(f"line {number}: {key} given twice")
        values[key] = value
    if not values:
        raise MeasError("no measurement at all")
    return values


def need(m, key):
    if key not in m:
        raise MeasError(f"missing measurement {key}")
    return m[key]


def positive(m, key):
    value = need(m, key)
    if value <= 0:
        raise MeasError(f"{key} = {value}: an output current must flow in its own direction")
    return value


def worst_abs(figures):
    """The entry of largest magnitude, keeping its sign."""
    return max(figures.values(), key=abs)


def linereg(m):
    span = need(m, "vhi") - need(m, "vlo")
    if span <= 0:
        raise MeasError("vhi must lie above vlo")
    out = {}
    for name in NAMES:
        mid = positive(m, f"mid.{name}")
        out[f"pct_per_v_{name}"] = (need(m, f"hi.{name}") - need(m, f"lo.{name}")) / mid / span * 100
    out["worst_pct_per_v"] = max(abs(v) for v in out.values())
    return out


def rejection(m):
    vdd = need(m, "vdd")
    out = {}
    for name in NAMES:
        ratio = need(m, f"ac.{name}") / positive(m, f"dc.{name}") * vdd
        if ratio <= 0:
            raise MeasError(f"ac.{name} must be a positive magnitude")
        out[f"db_{name}"] = 20 * math.log10(ratio)
    out["worst_db"] = max(out.values())
    return out


def working_op(m, folder):
    """An operating point from the seeds: no transient-op fallback, and every output carries current."""
    op_log(folder)
    for name in NAMES:
        positive(m, f"dc.{name}")


def psrr_op(m, folder):
    working_op(m, folder)
    return rejection(m)


def compliance(m):
    out = {}
    for name in SINKS:
        ref = positive(m, f"i.{name}.2.0")
        changes = [abs(need(m, f"i.{name}.{v}") - ref) / ref * 100 for v in COMPLIANCE_VOLTS]
        out[f"pct_{name}"] = max(changes)
    out["worst_pct"] = max(out.values())
    return out


def pair(m):
    sink = positive(m, "isnk100")
    source = positive(m, "isrc50")
    return {"ratio_error_pct": (sink / (2 * source) - 1) * 100}


def atest_ratio(m):
    """Ten times the ATEST current against the selected branch, for every SEL code.

    ATEST reads current into the pad for a sink's replica and out of it for a source's, so the sign of
    the reading is part of the check: a reading of the wrong sign is an error of about -200 %.
    """
    out = {}
    for code, (name, _, is_sink) in enumerate(OUTPUTS):
        reading = need(m, f"atest.{code}")
        branch = positive(m, f"out.{code}.{name}")
        sign = 1.0 if is_sink else -1.0
        out[f"error_pct_sel{code}"] = (REPLICA_RATIO * sign * reading - branch) / branch * 100
    out["worst_error_pct"] = max(abs(v) for v in out.values())
    return out


def atest(m):
    """The ATEST ratio, and every output in test mode against its value before test mode."""
    out = atest_ratio(m)
    pre = {name: positive(m, f"pre.{name}") for name in NAMES}
    disturb = []
    for code in range(len(OUTPUTS)):
        for other in NAMES:
            disturb.append(abs(need(m, f"out.{code}.{other}") - pre[other]) / pre[other] * 100)
    out["worst_disturb_pct"] = max(disturb)
    return out


# The start-up detectors of rudbias_startup, each a copy against its load (benches/startup.sp).
DETECTORS = {"s": "sense", "n": "msn", "p": "msp"}


def startup(m):
    """Each output 20 us after the supply reaches 3.0 V against its final value; its peak during start-up
    against its final value (overshoot, review D2); when settle opened; the detectors' margins (D1).

    settle_fall is the time of settle's last fall, -1 when settle was still high at the end of the run
    (then settle_opened is 0 and settle_open_us is the whole run after tcross), 0 when it never rose.
    settle_end, settle's level at the end as a share of VDD, must agree with settle_fall.
    copy.<d> and load.<d> are the currents of a bench copy of each detector's copy device and of all
    that opposes it while it reads no current; ratio_<d> is their quotient.
    time_to_1pct_us: the last time any output lay outside 1 % of its final value, after tcross (0 when
    all were inside by then), from t1pct.<out>.
    For the datasheet (no row holds them): final_ua_<out>, each output's final current in uA, and
    gm_us_<out>, the gm of the bias-diode load on that output in uS (gm.<out> in S).
    """
    out = {}
    errors = {}
    overshoots = {}
    for name in NAMES:
        final = positive(m, f"final.{name}")
        errors[name] = abs(need(m, f"at20.{name}") - final) / final * 100
        overshoots[name] = (need(m, f"peak.{name}") - final) / final * 100
    for name in NAMES:
        out[f"error_pct_{name}"] = errors[name]
    out["worst_error_pct"] = max(errors.values())
    for name in NAMES:
        out[f"overshoot_pct_{name}"] = overshoots[name]
    out["worst_overshoot_pct"] = max(overshoots.values())
    tcross = need(m, "tcross")
    if tcross <= 0:
        raise MeasError(f"tcross = {tcross}: the supply must cross 3.0 V after t = 0")
    fall = need(m, "settle_fall")
    level = need(m, "settle_end")
    if not 0 <= level <= 1.05:
        raise MeasError(f"settle_end = {level}: a share of VDD is between 0 and 1")
    if fall == -1:
        if level < 0.5:
            raise MeasError("settle_fall says settle stayed high, but settle_end is low")
        out["settle_opened"] = 0
        out["settle_open_us"] = (need(m, "tend") - tcross) * 1e6
    elif fall >= 0:
        if level >= 0.5:
            raise MeasError(f"settle_fall = {fall} says settle fell, but settle_end is high")
        out["settle_opened"] = 1
        out["settle_open_us"] = (fall - tcross) * 1e6
    else:
        raise MeasError(f"settle_fall = {fall}: a time, or -1 for no fall")
    ratios = {}
    for key, det in DETECTORS.items():
        copy = need(m, f"copy.{key}")
        load = need(m, f"load.{key}")
        if copy < 0 or load <= 0:
            raise MeasError(f"detector {det}: copy {copy} A and load {load} A must flow in their own directions")
        ratios[det] = copy / load
        out[f"ratio_{det}"] = ratios[det]
    out["least_copy_ratio"] = min(ratios.values())
    # time to 1 %: t1pct.<out> is the last time that output lay outside 1 % of its final value (its last
    # crossing of the band's edge); the figure is the latest of them after tcross, in us, 0 when every
    # output was already inside the band by tcross (slow ramps)
    last = max(t1pct(m, name, tcross) for name in NAMES)
    out["time_to_1pct_us"] = max(0.0, last - tcross) * 1e6
    for name in NAMES:
        out[f"final_ua_{name}"] = need(m, f"final.{name}") * 1e6
    for name in NAMES:
        gm = need(m, f"gm.{name}")
        if gm <= 0:
            raise MeasError(f"gm.{name} = {gm}: a conducting diode load has a positive gm")
        out[f"gm_us_{name}"] = gm * 1e6
    return out


def t1pct(m, name, tcross):
    """The last time output name lay outside 1 % of its final value; it must fall inside the run."""
    t = need(m, f"t1pct.{name}")
    tend = need(m, "tend")
    if not 0 < t <= tend:
        raise MeasError(f"t1pct.{name} = {t}: the last exit from the 1 % band must lie inside the run (0, {tend}]")
    return t


def atest_powerup(m):
    """Outputs 20 us after 3.0 V against their final values, with ATEST forced during the ramp (review D4),
    and the current into the ATEST pin: its largest value of either sign, and its value at 20 us."""
    out = {}
    errors = {}
    for name in NAMES:
        final = positive(m, f"final.{name}")
        errors[name] = abs(need(m, f"at20.{name}") - final) / final * 100
        out[f"error_pct_{name}"] = errors[name]
    out["worst_error_pct"] = max(errors.values())
    need(m, "tcross")
    out["atest_peak_ua"] = need(m, "atest.peak") * 1e6
    out["atest_at20_ua"] = need(m, "atest.at20") * 1e6
    return out


def iq(m):
    """Supply current less the sourced output currents, which leave through the pins.

    The sinks' currents come from their loads, which are fed beside the IP's own supply pin.
    """
    sourced = sum(positive(m, f"out.{name}") for name, _, is_sink in OUTPUTS if not is_sink)
    total = need(m, "idd") + need(m, "iddd")
    value = total - sourced
    if value <= 0:
        raise MeasError(f"quiescent current {value} A is not positive: the supply reading is wrong")
    return {"iq_ua": value * 1e6}


def noise(m, folder):
    working_op(m, folder)
    out = {}
    for name in SINKS50:
        density = need(m, f"noise.{name}")
        if density <= 0:
            raise MeasError(f"noise.{name} must be a positive density")
        out[f"pa_rthz_{name}"] = density * 1e12
    out["worst_pa_rthz"] = max(out.values())
    return out


def ripple(m):
    """Means over the last 1 us of the 2 us with the aggressor, against nominal and against the
    designed multiple of the four 50 uA sinks' mean; and each output's peak-to-peak ripple."""
    means = {name: positive(m, f"mean.{name}") for name in NAMES}
    ref50 = sum(means[name] for name in SINKS50) / len(SINKS50)
    out = {}
    errors = {}
    shares = {}
    ripples = {}
    for name in NAMES:
        errors[name] = (means[name] - NOMINAL[name]) / NOMINAL[name] * 100
        shares[name] = (means[name] / (ref50 * NOMINAL[name] / 50e-6) - 1) * 100
        span = need(m, f"pp.{name}")
        if span < 0:
            raise MeasError(f"pp.{name} must not be negative")
        ripples[name] = span / means[name] * 100
        out[f"error_pct_{name}"] = errors[name]
        out[f"ripple_pp_pct_{name}"] = ripples[name]
    out["worst_error_pct"] = max(abs(v) for v in errors.values())
    out["worst_share_error_pct"] = max(abs(v) for v in shares.values())
    out["worst_ripple_pp_pct"] = max(ripples.values())
    return out


# Loops opened in the IP as wired (design review F2), by figure name and deck key (loop_<key>_*.txt).
IN_PLACE = {"master_n": "in_mn", "master_p": "in_mp"}
# Loops opened on bench copies: the feeder, the outputs and the replicas.
LOOPS = ["fd", "s50", "s100", "p50", "p20", "r50a", "r50d", "r100a", "q5a", "q5d", "q2a", "q2d"]
# M2 margins, all on bench copies (the extraction's devices have no names).
M2_CELLS = ["mn", "mp"] + LOOPS
# The masters' and feeder's copies stand for the IP's cells only at the same X (dx.<copy>) and diode
# (dd.mn on nb, dd.mp on pb) voltages, within this many volts: 5 mV of M2 margins of about 200 mV.
COPY_TOLERANCE = 5e-3


def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file, each with the given number of columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two frequencies")
    return rows


def loop_gain(v_rows, i_rows):
    """Middlebrook's double injection at a break X / XS (XS = X + Vp, Ip into XS, 1 each).

    v_rows: f, v(X) re, im, f, v(XS) re, im from the voltage injection; i_rows: f, i(Vp) re, im from
    the current injection. Returns (f, T) pairs with T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    if len(v_rows) != len(i_rows):
        raise MeasError("the two injections have different frequency lists")
    out = []
    for v, i in zip(v_rows, i_rows):
        if not (v[0] == v[3] == i[0]):
            raise MeasError(f"frequencies differ: {v[0]}, {v[3]}, {i[0]}")
        vx, vxs, ip = complex(v[1], v[2]), complex(v[4], v[5]), complex(i[1], i[2])
        tv = -vx / vxs
        ti = ip / (1 - ip)
        out.append((v[0], (tv * ti - 1) / (tv + ti + 2)))
    return out


def phase_margin(points):
    """Phase margin in degrees at the first fall of |T| through 1, and that frequency.

    T of a negative-feedback loop is positive and real at low frequency; its phase is unwrapped from
    there. A loop whose gain is below 1 at the lowest frequency (open or railed), that never falls
    through 1, or whose low-frequency phase is not near 0 (positive feedback) is an error.
    """
    freqs = [f for f, _ in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasError("frequencies are not rising")
    mags = [abs(t) for _, t in points]
    if mags[0] <= 1:
        raise MeasError(f"loop gain {mags[0]:.3g} at {freqs[0]:.3g} Hz: the loop is open or railed")
    phases = []
    previous = None
    for _, t in points:
        angle = math.degrees(math.atan2(t.imag, t.real))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phases.append(angle)
        previous = angle
    if abs(phases[0]) > 45:
        raise MeasError(f"low-frequency phase {phases[0]:.1f} deg: not a negative-feedback loop")
    for k in range(1, len(points)):
        if mags[k] < 1 <= mags[k - 1]:
            a = math.log(mags[k - 1])
            b = math.log(mags[k])
            share = a / (a - b)
            lf = math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180 + phase, math.exp(lf)
    raise MeasError("the loop gain never falls through 1")


def open_loop(m, folder, key):
    """Phase margin and crossing frequency of the loop whose .ac runs the deck wrote as loop_<key>_*."""
    need(m, f"loop.{key}")
    v_rows = read_columns(os.path.join(folder, f"loop_{key}_v.txt"), 6)
    i_rows = read_columns(os.path.join(folder, f"loop_{key}_i.txt"), 3)
    return phase_margin(loop_gain(v_rows, i_rows))


def stability(m, folder):
    working_op(m, folder)
    for key in ("dx.mn", "dx.fd", "dx.mp", "dd.mn", "dd.mp"):
        if abs(need(m, key)) > COPY_TOLERANCE:
            raise MeasError(f"{key} = {m[key]:.4g} V: the copy is not at the IP's operating point")
    margins = {cell: need(m, f"m2.{cell}") for cell in M2_CELLS}
    out = {}
    for cell, value in margins.items():
        out[f"m2_margin_mv_{cell}"] = value * 1e3
    pms = []
    for name, key in IN_PLACE.items():
        pm, fc = open_loop(m, folder, key)
        out[f"pm_{name}_deg"] = pm
        out[f"fc_{name}_mhz"] = fc / 1e6
        pms.append(pm)
    for loop in LOOPS:
        pm, fc = open_loop(m, folder, loop)
        out[f"pm_deg_{loop}"] = pm
        out[f"fc_mhz_{loop}"] = fc / 1e6
        pms.append(pm)
    out["min_m2_margin_mv"] = min(margins.values()) * 1e3
    out["worst_pm_deg"] = min(pms)
    return out


# What ngspice 45 prints when an .op fails and it falls back to a transient one, whose end need not be
# the operating point (a latch can stop half-way).
OPTRAN = "Transient op started"


def op_log(folder):
    """The operating-point decks' own logs beside meas.txt (run.log, or a two-pass bench's pass1.log and
    pass2.log) must show an analysis and no transient fallback."""
    paths = [os.path.join(folder, name) for name in ("run.log", "pass1.log", "pass2.log")]
    texts = []
    for path in paths:
        if os.path.isfile(path):
            with open(path) as handle:
                texts.append((path, handle.read()))
    if not texts:
        raise MeasError(f"no ngspice log (run.log, pass1.log, pass2.log) in {folder}")
    if not any("Doing analysis" in text for _, text in texts):
        raise MeasError(f"the logs in {folder} show no analysis")
    for path, text in texts:
        if OPTRAN in text:
            raise MeasError(f"{path}: an .op failed and ngspice fell back to a transient op")


def atestmc(m, folder):
    op_log(folder)
    return atest_ratio(m)


def pair_op(m, folder):
    op_log(folder)
    return pair(m)


BENCHES = {
    "linereg": linereg,
    "psrr": psrr_op,
    "compliance": compliance,
    "pair": pair_op,
    "pair_tran": pair,
    "atest": atest,
    "atestmc": atestmc,
    "atestmc_tran": atest_ratio,
    "startup": startup,
    "atest_powerup": atest_powerup,
    "iq": iq,
    "noise": noise,
    "ripple": ripple,
    "stability": stability,
}
# Benches whose figures also read files that the deck wrote beside meas.txt.
NEEDS_FOLDER = {"stability", "atestmc", "pair", "psrr", "noise"}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}} [meas.txt]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("figures.py: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "meas.txt")
    try:
        with open(path) as handle:
            values = parse(handle.read())
        if argv[1] in NEEDS_FOLDER:
            figures = BENCHES[argv[1]](values, os.path.dirname(os.path.abspath(path)))
        else:
            figures = BENCHES[argv[1]](values)
    except (OSError, MeasError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
