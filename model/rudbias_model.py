"""rudbias: a small-signal and statistical model of the bias generator's errors and noise.

Each function below is one relation of the circuit. Its parameters come from the block runs of bench
`model` at one corner (benches/model_bench.py writes them to params.json; model/params.py reads and validates
them), never from a figure typed in here. Voltages are referred to the rail that each node follows:
nb and nbf (the sink family's gate lines) and the source pins to VSS; pb and pbf (the source family's
lines) and the sink pins to VDD. u_pb = v(pb) - v(VDD), u_pbf = v(pbf) - v(VDD). All small-signal
quantities are per volt of die VDD; w = 2 pi f.

Symbols: gm1, gds1 (mirror device M1), gm2, gds2 (cascode M2), gm3, gds3 (aux amplifier M3), gds4 (its
load M4), cgg1 (M1's gate capacitance), R and C (filter resistor and cap_cmim), I_k (output current),
n_k (the output's number of unit devices), sigma_u (one unit's relative current sigma).
Y_a,b(f): the output mirror array's admittance from port b to port a (the current into port a, or
port a's output current, per volt on port b, the other ports held at their rails), and Y_a,dd(f) the
same with 1 V on VDD: measured on the drawn array's extraction, so they hold its wiring capacitance.
They stand for named quantities: Y_nb,nb = master_n's diode (gm1 + jwC of the line), Y_pb,nb = the
feeder's gm1, Y_pb,pb = master_p's diode, Y_k,nbf = a sink's gm_k = n_k gm1(unit), Y_k,pbf = -gm_k of a
source, Y_k,pb (sinks) and Y_k,nb (sources) = the feed-through of the other family's line through the
cell's M4, Y_k,dd = the output's own capacitance and conductance to the rail that its load does not
follow, Y_<line>,dd = the line's coupling to that rail.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
# The eight outputs in SEL order: whether each is a sink, and its number of mirror units
# (ip/rudbias_mirrors.sp: NMOS unit 5 uA, PMOS unit 1 uA).
OUTPUTS = {
    "isnk50_0": {"sink": True, "units": 10},
    "isnk50_1": {"sink": True, "units": 10},
    "isnk50_2": {"sink": True, "units": 10},
    "isnk50_3": {"sink": True, "units": 10},
    "isnk100": {"sink": True, "units": 20},
    "isrc50": {"sink": False, "units": 50},
    "isrc20_0": {"sink": False, "units": 20},
    "isrc20_1": {"sink": False, "units": 20},
}
OUTPUT_NAMES = list(OUTPUTS)
# The one-tenth replicas (SEL order), each on the same gate line as its branch.
REPLICAS = {"isnk50_0": 1, "isnk50_1": 1, "isnk50_2": 1, "isnk50_3": 1, "isnk100": 2,
            "isrc50": 5, "isrc20_0": 2, "isrc20_1": 2}
# The masters and the feeder: units of master_n, feeder (NMOS) and master_p (PMOS).
MASTER_N_UNITS = 2
FEEDER_UNITS = 2
MASTER_P_UNITS = 10
# The specification's bounds for the ratio yields (pair: 2 %, ATEST x 10: 1 %).
PAIR_LIMIT_PCT = 2.0
ATEST_LIMIT_PCT = 1.0
# The model's rejection curve: 1 kHz to 100 MHz, 10 points a decade (as the transistors' .ac).
CURVE_FREQS = np.logspace(3, 8, 51)
F_REJECTION = 1e6
YIELD_SAMPLES = 1000
YIELD_SEED = 1


def omega(f):
    return 2 * math.pi * f


# ---- core ------------------------------------------------------------------------------------------

def core_supply_admittance(core, f):
    """dIref/dVDD of the core's cascoded copy into nb: Y = G + jwC / (1 + jf/f_c).

    A cascoded PMOS source seen from its supply: its output conductance (G, dIref/dVDD at DC) and a
    capacitance C that couples VDD into the core's own gate line, which answers with its pole f_c (the
    coupling turns into a conductance C 2 pi f_c above it). C and f_c follow from the complex value at
    1 MHz, Y1 - G = a + jb: C = (a^2 + b^2) / (w1 b), f_c = 1 MHz b / a (f_c infinite when a <= 0).
    Source: the core block run (benches/model_blocks/core.sp, .ac at 100 Hz and 1 MHz, nb held).
    """
    c, f_c = core_coupling(core)
    return core["g_dd"] + 1j * omega(f) * c / (1 + 1j * f / f_c)


def core_coupling(core):
    """C and f_c of the core's supply coupling from its admittance at DC and at 1 MHz (see above)."""
    a = core["y_dd_1meg"][0] - core["g_dd"]
    b = core["y_dd_1meg"][1]
    if b <= 0:
        raise ValueError(f"the core's supply admittance at 1 MHz has no capacitive part ({b} S)")
    w1 = omega(F_REJECTION)
    if a <= 0:
        return b / w1, math.inf
    return (a * a + b * b) / (w1 * b), F_REJECTION * b / a


def core_output_admittance(core, f):
    """The current that the core's copy loses per volt on nb: Y_o = g_o + jwC_o (same block run)."""
    return core["g_out"] + 1j * omega(f) * core["c_out"]


# ---- the array's measured admittances --------------------------------------------------------------

PORTS = ["nb", "nbf", "pb", "pbf"]


def array_admittance(p, to, column, f):
    """Y_to,column(f) of the array (see the module's note), interpolated on log f between the block
    run's frequencies (1 Hz to 100 MHz, 10 a decade); f = 0 takes the 1 Hz point (DC)."""
    table = p["array"]
    freqs = np.asarray(table["freq_hz"])
    values = np.asarray(table["columns"][column][to])
    y = values[:, 0] + 1j * values[:, 1]
    if f <= freqs[0]:
        return complex(y[0])
    if f > freqs[-1] * (1 + 1e-9):
        raise ValueError(f"{f} Hz is above the block run's last frequency")
    x = math.log(f)
    lf = np.log(freqs)
    return complex(np.interp(x, lf, y.real) + 1j * np.interp(x, lf, y.imag))


# ---- cells (schematic copies in the array block run) ------------------------------------------------

def unit_gm(cell):
    """gm1 of one unit: M1 carries m = n on its device line, so gm1(cell) = n gm1(unit).

    Source: the schematic copies of the cells in the array block run (benches/model_blocks/array.sp).
    """
    return cell["gm1"] / cell["units"]


def mirror_gm(cell, units):
    """Transconductance of a mirror of `units` unit devices from its gate line: gm = n gm1(unit)."""
    return units * unit_gm(cell)


def aux_gain(cell):
    """DC gain of the regulated cascode's auxiliary amplifier M3 into its load M4: A3 = gm3/(gds3 + gds4).

    Razavi, Design of Analog CMOS Integrated Circuits, Operational Amplifiers: Gain Boosting.
    """
    return cell["gm3"] / (cell["gds3"] + cell["gds4"])


def regulated_cascode_gout(cell, units):
    """Output conductance of a regulated cascode of `units` units: g_out = gds1 gds2 / (gm2 (1 + A3)).

    Razavi, Design of Analog CMOS Integrated Circuits, Operational Amplifiers: Gain Boosting (R_out =
    gm2 r_o2 r_o1 (1 + A3), body effect left out). Every device of a cell scales with n (m = n, ng = n),
    so g_out scales with n from the copy's value. model/report.py sets it beside the array's measured
    Y_k,dd at DC, which the rejection uses (the relation leaves out every path but the cascode's own).
    """
    g = cell["gds1"] * cell["gds2"] / (cell["gm2"] * (1 + aux_gain(cell)))
    return g * units / cell["units"]


# ---- gate lines: KCL at nb, nbf, pb, pbf -----------------------------------------------------------

def gate_line_system(p, f):
    """Nodal equations A x = b v_dd of the four gate-line nodes, x = (v_nb, v_nbf, u_pb, u_pbf).

    Kirchhoff's current law at each node, the currents leaving it on the left:
      sum_b Y_a,b x_b                      the array (masters, feeder, gates, wiring)
      + (x_a - x_other end) / R            the filter resistor (nb-nbf, pb-pbf)
      + jw C_f,vss (v_a) + jw C_f,vdd (v_a - v_dd)   the filter's cap_cmim and switches (nbf, pbf)
      + Y_o v_nb                           the core's output admittance (nb)
      = Y_core v_dd (nb) - Y_a,dd v_dd      the core's supply coupling into nb; each line's own
    with v_a the absolute voltage (x_a for nb, nbf; x_a + v_dd for pb, pbf). The sink filter holds nbf
    to its cap's rail (VSS), the source filter holds pbf to VDD: the filter's C to the other rail, or a
    cap on the wrong rail, drives its line with the full supply.
    """
    w = omega(f)
    core, filt = p["core"], p["filters"]
    a = np.zeros((4, 4), dtype=complex)
    b = np.zeros(4, dtype=complex)
    for i, port in enumerate(PORTS):
        for j, column in enumerate(PORTS):
            a[i, j] = array_admittance(p, port, column, f)
        b[i] = -array_admittance(p, port, "dd", f)
    for (i, j), key in (((0, 1), "n"), ((2, 3), "p")):
        g = 1 / filt[key]["r"]
        a[i, i] += g
        a[j, j] += g
        a[i, j] -= g
        a[j, i] -= g
        a[j, j] += 1j * w * (filt[key]["c_vss"] + filt[key]["c_vdd"])
    # the filters' caps: nbf is VSS-referred (v = x), pbf VDD-referred (v = x + v_dd)
    b[1] += 1j * w * filt["n"]["c_vdd"]
    b[3] -= 1j * w * filt["p"]["c_vss"]
    a[0, 0] += core_output_admittance(core, f)
    b[0] += core_supply_admittance(core, f)
    return a, b


def gate_lines(p, f):
    """The four rail-referred gate-line voltages per volt of VDD: x = A^-1 b."""
    a, b = gate_line_system(p, f)
    return np.linalg.solve(a, b)


# ---- outputs ---------------------------------------------------------------------------------------

def output_currents(p, f):
    """Each output's current per volt of VDD (a sink's into its pin, a source's out of it):

      i_k = Y_k,dd v_dd + Y_k,nbf v_nbf + Y_k,pbf u_pbf + Y_k,nb v_nb + Y_k,pb u_pb
    (a sink: gm_k v_nbf, its M4 on pb, its own capacitance to VSS; a source: -gm_k u_pbf, its M4 on nb,
    its own capacitance to VDD). The load diode holds each pin at its rail: 1/gm of the load (about
    2 kohm) against the pin's own admittance (under 1 uS at 1 MHz) leaves the pin's own move below 0.1 %.
    """
    x = gate_lines(p, f)
    out = {}
    for name in OUTPUT_NAMES:
        i = array_admittance(p, name, "dd", f)
        for j, column in enumerate(PORTS):
            i += array_admittance(p, name, column, f) * x[j]
        out[name] = i
    return out


def rejection_db(i_ac, i_dc, vdd):
    """Supply rejection 20 log10((dI/I)/(dV/V)) of one output (the specification's definition)."""
    return 20 * math.log10(abs(i_ac) / i_dc * vdd)


def rejection(p, f):
    """Each output's rejection at f (dB)."""
    currents = output_currents(p, f)
    return {name: rejection_db(currents[name], p["outputs"][name]["current"], p["vdd"]) for name in OUTPUT_NAMES}


def line_regulation(p):
    """DC line regulation of each output (%/V): 100 (dI/dVDD)/I at f = 0 (the array's 1 Hz point)."""
    currents = output_currents(p, 0.0)
    return {name: 100 * currents[name].real / p["outputs"][name]["current"] for name in OUTPUT_NAMES}


# ---- noise -----------------------------------------------------------------------------------------

def johnson_current(r, temp_c):
    """Thermal noise current density of a resistor: sqrt(4kT/R) (Johnson-Nyquist), A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / r)


def sink_noise(p, name="isnk50_0", f=F_REJECTION):
    """Output current noise of a sink at f (A/rtHz): its cell's own noise and its gate line's.

    i_n^2 = i_cell^2 + gm_k^2 |v_n,nbf|^2, with v_n,nbf from the gate-line equations driven by the
    uncorrelated current sources at nb and nbf: the core's noise into nb (core block run, .noise),
    master_n's cell noise (its copy, array block run) and the filter resistor's Johnson current between
    nb and nbf. The cell's own noise is that of the 50 uA sink copy, scaled by sqrt(n/10) (n parallel
    units, uncorrelated).
    """
    a, _ = gate_line_system(p, f)
    inv = np.linalg.inv(a)
    units = OUTPUTS[name]["units"]
    gm = mirror_gm(p["cells"]["sink"], units)
    i_r = johnson_current(p["filters"]["n"]["r"], p["temp"])
    sources = [
        (p["core"]["noise_1meg"], np.array([1, 0, 0, 0])),            # into nb
        (p["noise"]["master_n_cell_1meg"], np.array([-1, 0, 0, 0])),  # out of nb
        (i_r, np.array([-1, 1, 0, 0])),                               # nb to nbf
    ]
    line = sum(abs(gm * (inv @ vector)[1] * density) ** 2 for density, vector in sources)
    cell = p["noise"]["sink50_cell_1meg"] ** 2 * units / p["cells"]["sink"]["units"]
    return math.sqrt(cell + line)


# ---- mismatch --------------------------------------------------------------------------------------

def unit_sigma(currents):
    """Relative sigma of one unit's drain current, from fixed-seed samples: s/mean (n - 1 in s)."""
    values = np.asarray(currents, dtype=float)
    if values.size < 2:
        raise ValueError("a sigma needs two samples at least")
    return float(np.std(values, ddof=1) / np.mean(values))


def ratio_sigma(sigma_u, n_a, n_b):
    """Sigma of the ratio of two mirrors of n_a and n_b independent units: sigma_u sqrt(1/n_a + 1/n_b).

    Pelgrom, Duinmaijer and Welbers, Matching properties of MOS transistors (area law: each mirror's
    relative sigma is sigma_u / sqrt(n)).
    """
    return sigma_u * math.sqrt(1 / n_a + 1 / n_b)


def pair_sigma(sigma_n, sigma_p):
    """Sigma of ISNK100 / (2 ISRC50): two matched pairs, ISNK100 against the feeder (NMOS, 20 and 2
    units: both mirror nbf / nb from master_n) and ISRC50 against master_p (PMOS, 50 and 10 units)."""
    return math.hypot(ratio_sigma(sigma_n, 20, FEEDER_UNITS), ratio_sigma(sigma_p, 50, MASTER_P_UNITS))


def replica_sigmas(sigma_n, sigma_p):
    """Sigma of ten times each replica against its branch (same gate line): ratio_sigma(n_rep, n_k)."""
    return {name: ratio_sigma(sigma_n if OUTPUTS[name]["sink"] else sigma_p, REPLICAS[name],
                              OUTPUTS[name]["units"]) for name in OUTPUT_NAMES}


def pair_mean(p):
    """Systematic error of ISNK100 / (2 ISRC50) from the array block run's operating point."""
    return p["outputs"]["isnk100"]["current"] / (2 * p["outputs"]["isrc50"]["current"]) - 1


def ratio_yield(p, samples=YIELD_SAMPLES, seed=YIELD_SEED):
    """Share of `samples` draws (fixed seed) within the pair's 2 % and, every code, ATEST's 1 %.

    Each mirror's relative error is drawn as N(0, sigma_u / sqrt(n)); the pair's error is
    e_s100 - e_fd - e_p50 + e_mp (plus its systematic mean), each replica's e_rep - e_branch.
    """
    sigma_n = unit_sigma(p["mismatch"]["units_n"])
    sigma_p = unit_sigma(p["mismatch"]["units_p"])
    rng = np.random.default_rng(seed)

    def draw(sigma, units):
        return rng.normal(0.0, sigma / math.sqrt(units), samples)

    e = {name: draw(sigma_n if OUTPUTS[name]["sink"] else sigma_p, OUTPUTS[name]["units"]) for name in OUTPUT_NAMES}
    e_fd = draw(sigma_n, FEEDER_UNITS)
    e_mp = draw(sigma_p, MASTER_P_UNITS)
    pair = 100 * (pair_mean(p) + e["isnk100"] - e_fd - e["isrc50"] + e_mp)
    atest_ok = np.ones(samples, dtype=bool)
    for name in OUTPUT_NAMES:
        sigma = sigma_n if OUTPUTS[name]["sink"] else sigma_p
        rep = draw(sigma, REPLICAS[name])
        atest_ok &= np.abs(100 * (rep - e[name])) <= ATEST_LIMIT_PCT
    return {
        "pair_yield_pct": 100 * float(np.mean(np.abs(pair) <= PAIR_LIMIT_PCT)),
        "atest_yield_pct": 100 * float(np.mean(atest_ok)),
        "pair_samples_pct": pair,
    }


# ---- the model's figures ---------------------------------------------------------------------------

def worst(values):
    """The output with the highest (worst) rejection, and its value."""
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def predict(p):
    """Every figure of the model at its corner."""
    rej = rejection(p, F_REJECTION)
    reg = line_regulation(p)
    sigma_n = unit_sigma(p["mismatch"]["units_n"])
    sigma_p = unit_sigma(p["mismatch"]["units_p"])
    replicas = replica_sigmas(sigma_n, sigma_p)
    yields = ratio_yield(p)
    return {
        "rejection_db": rej,
        "line_regulation_pct_per_v": reg,
        "sigma_unit_n_pct": 100 * sigma_n,
        "sigma_unit_p_pct": 100 * sigma_p,
        "pair_mean_pct": 100 * pair_mean(p),
        "pair_sigma_pct": 100 * pair_sigma(sigma_n, sigma_p),
        "replica_sigma_pct": {name: 100 * value for name, value in replicas.items()},
        "pair_yield_pct": yields["pair_yield_pct"],
        "atest_yield_pct": yields["atest_yield_pct"],
        "noise_pa_rthz": 1e12 * sink_noise(p),
    }


def curve(p, freqs=CURVE_FREQS):
    """The model's rejection of each output against frequency, for the plot."""
    return {"freq_hz": [float(f) for f in freqs],
            "rejection_db": {name: [rejection(p, f)[name] for f in freqs] for name in OUTPUT_NAMES}}


def compare(prediction, transistors):
    """The bench's figures: the model against the transistors' rejection at 1 MHz, and its own figures.

    psrr_error_db is the largest |model - transistors| over the eight outputs (so also at the worst).
    """
    model_db = prediction["rejection_db"]
    missing = [name for name in OUTPUT_NAMES if name not in transistors]
    if missing:
        raise ValueError(f"no transistor figure for {', '.join(missing)}")
    errors = {name: abs(model_db[name] - transistors[name]) for name in OUTPUT_NAMES}
    _, model_worst = worst(model_db)
    _, tran_worst = worst(transistors)
    reg = prediction["line_regulation_pct_per_v"]
    out = {"psrr_error_db": max(errors.values()),
           "model_worst_db": model_worst,
           "transistor_worst_db": tran_worst}
    for name in OUTPUT_NAMES:
        out[f"model_db_{name}"] = model_db[name]
        out[f"transistor_db_{name}"] = transistors[name]
    out["model_linereg_pct_per_v"] = max(abs(v) for v in reg.values())
    out["model_pair_mean_pct"] = prediction["pair_mean_pct"]
    out["model_pair_sigma_pct"] = prediction["pair_sigma_pct"]
    out["model_atest_sigma_pct"] = max(prediction["replica_sigma_pct"].values())
    out["model_pair_yield_pct"] = prediction["pair_yield_pct"]
    out["model_atest_yield_pct"] = prediction["atest_yield_pct"]
    out["model_unit_sigma_n_pct"] = prediction["sigma_unit_n_pct"]
    out["model_unit_sigma_p_pct"] = prediction["sigma_unit_p_pct"]
    out["model_noise_pa_rthz"] = prediction["noise_pa_rthz"]
    return out
