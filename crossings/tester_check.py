"""The production tester's ATEST limits against the readings of `make tester-limits`.

The limits live in one file, crossings/tester_limits.toml: the per-code limits in uA, the ratio limits
between codes, and the guard band that the per-code limits must leave beyond the spread of the good
dice's readings. This script reads that file, checks that the datasheet's two tables of the production
test (docs/datasheet.md, "Limits per code" and the table of ratios below it) carry the same numbers,
reads the meas.txt that the atest bench wrote at each corner of the run (RUN/spec/atest/CORNER/meas.txt:
atest.<code> is the ATEST current in A, positive into the pad), and prints for every code and corner
the reading, the limits and whether it lies inside; then, for every code, the least and the most
reading with their corners, and for every ratio its reading at each corner against its limits. It also
checks that the datasheet's table of the spread per pair carries the run's code 0 readings and their
deviations from tt, and its limits table the run's reading at tt and each code's least and most reading
with their corners, to the digits printed.

Every corner of the run is a good die at the tester's conditions. The script exits 1 if any reading or
ratio lies outside its limits, if a per-code limit leaves less than the guard band beyond the readings,
if the datasheet's tables differ from the limits file or from the run, or if a corner, a code or a
limit is missing or a line can't be read: a check that can't be made fails.
"""

import argparse
import math
import os
import re
import sys
import tomllib

CODES = range(8)
# Sink codes read current into the pad (positive), source codes out of it (negative).
SINK_CODES = {0, 1, 2, 3, 4}
# Tolerance when comparing numbers printed in the datasheet with the limits file.
PRINT_TOLERANCE = 1e-9


class CheckError(Exception):
    """An input that can't be read, or a table or run that is missing something."""


def parse_meas(text, where="meas.txt"):
    """Reads "key value" lines into a dict of floats; refuses anything else."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CheckError(f"{where}:{number}: expected 'key value', got {line!r}")
        key, raw = fields
        try:
            value = float(raw)
        except ValueError:
            raise CheckError(f"{where}:{number}: {key} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{where}:{number}: {key} is not finite: {raw!r}")
        if key in values:
            raise CheckError(f"{where}:{number}: {key} given twice")
        values[key] = value
    return values


def readings_ua(values, where="meas.txt"):
    """The ATEST reading of every code in uA, from a parsed meas.txt; every code must be there."""
    out = {}
    for code in CODES:
        key = f"atest.{code}"
        if key not in values:
            raise CheckError(f"{where}: no reading for code {code} ({key})")
        out[code] = values[key] * 1e6
    return out


def load_limits(path):
    """The limits file: {'code': {c: (low, high)}, 'ratio': [(nums, den, low, high)], 'guard_pct': g}."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    try:
        guard = float(data["guard_pct"])
        codes = {}
        for entry in data["code"]:
            code = int(entry["code"])
            low, high = float(entry["low_ua"]), float(entry["high_ua"])
            if code in codes:
                raise CheckError(f"{path}: code {code} given twice")
            if not low < high:
                raise CheckError(f"{path}: code {code}: low limit {low} is not below high limit {high}")
            sign = 1 if code in SINK_CODES else -1
            if not (sign * low > 0 and sign * high > 0):
                raise CheckError(f"{path}: code {code}: limits {low}, {high} are not of the code's sign")
            codes[code] = (low, high)
        ratios = []
        for entry in data["ratio"]:
            nums = tuple(int(c) for c in entry["codes"])
            den = int(entry["over"])
            low, high = float(entry["low"]), float(entry["high"])
            if not low < high:
                raise CheckError(f"{path}: ratio {nums} / {den}: low {low} is not below high {high}")
            ratios.append((nums, den, low, high))
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: missing or malformed entry: {error}") from None
    missing = [c for c in CODES if c not in codes]
    if missing:
        raise CheckError(f"{path}: no limits for code(s) {missing}")
    if not ratios:
        raise CheckError(f"{path}: no ratio limits")
    if not 0 <= guard < 50:
        raise CheckError(f"{path}: guard_pct {guard} is not a share in percent")
    return {"code": codes, "ratio": ratios, "guard_pct": guard}


def table_after(text, heading):
    """The rows of the first Markdown table after the line that starts with heading, as lists of cells
    (header row first, the separator row left out)."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith(heading)), None)
    if start is None:
        raise CheckError(f"datasheet: no paragraph starting {heading!r}")
    k = start + 1
    while k < len(lines) and not lines[k].startswith("|"):
        if lines[k].startswith("#"):
            raise CheckError(f"datasheet: no table after {heading!r}")
        k += 1
    rows = []
    while k < len(lines) and lines[k].startswith("|"):
        cells = [cell.strip() for cell in lines[k].strip().strip("|").split("|")]
        if not all(set(cell) <= set("-: ") for cell in cells):
            rows.append(cells)
        k += 1
    if len(rows) < 2:
        raise CheckError(f"datasheet: the table after {heading!r} has no rows")
    return rows


def column(header, name):
    if name not in header:
        raise CheckError(f"datasheet: no column {name!r} in {header}")
    return header.index(name)


def number(cell, what):
    try:
        return float(cell)
    except ValueError:
        raise CheckError(f"datasheet: {what}: {cell!r} is not a number") from None


def codes_of(cell):
    """'0..3' -> [0, 1, 2, 3]; '6, 7' -> [6, 7]; '4' -> [4]."""
    match = re.fullmatch(r"(\d)\.\.(\d)", cell)
    if match:
        return list(range(int(match.group(1)), int(match.group(2)) + 1))
    if re.fullmatch(r"\d(, \d)*", cell):
        return [int(c) for c in cell.split(", ")]
    raise CheckError(f"datasheet: code cell {cell!r} is not a code, a range a..b or a list")


def datasheet_code_limits(text):
    """{code: (low, high)} from the datasheet's "Limits per code" table."""
    rows = table_after(text, "**Limits per code**")
    header = rows[0]
    c_code = column(header, "code")
    c_low = column(header, "low limit (uA)")
    c_high = column(header, "high limit (uA)")
    out = {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise CheckError(f"datasheet: row {row} has {len(row)} cells, the header {len(header)}")
        for code in codes_of(row[c_code]):
            if code in out:
                raise CheckError(f"datasheet: code {code} in two rows")
            out[code] = (number(row[c_low], f"code {code} low"), number(row[c_high], f"code {code} high"))
    return out


def datasheet_ratio_limits(text):
    """[(nums, den, low, high)] from the datasheet's table of ratios ("**Ratio limits**")."""
    rows = table_after(text, "**Ratio limits**")
    header = rows[0]
    c_ratio = column(header, "ratio of readings")
    c_lim = column(header, "limits")
    out = []
    for row in rows[1:]:
        if len(row) != len(header):
            raise CheckError(f"datasheet: row {row} has {len(row)} cells, the header {len(header)}")
        match = re.fullmatch(r"codes? (\d(?:, \d)*) / code (\d)", row[c_ratio])
        if not match:
            raise CheckError(f"datasheet: ratio cell {row[c_ratio]!r} is not 'code(s) a, b / code c'")
        lim = re.fullmatch(r"(-?[\d.]+) to (-?[\d.]+)", row[c_lim])
        if not lim:
            raise CheckError(f"datasheet: limits cell {row[c_lim]!r} is not 'low to high'")
        nums = tuple(int(c) for c in match.group(1).split(", "))
        out.append((nums, int(match.group(2)), number(lim.group(1), "ratio low"),
                    number(lim.group(2), "ratio high")))
    return out


def compare_datasheet(limits, text):
    """Differences between the datasheet's tables and the limits file, as a list of strings."""
    problems = []
    sheet = datasheet_code_limits(text)
    for code in CODES:
        if code not in sheet:
            problems.append(f"datasheet: no limits for code {code}")
            continue
        for got, want, side in zip(sheet[code], limits["code"][code], ("low", "high")):
            if abs(got - want) > PRINT_TOLERANCE:
                problems.append(f"datasheet: code {code} {side} limit {got} uA, limits file {want} uA")
    extra = sorted(set(sheet) - set(CODES))
    if extra:
        problems.append(f"datasheet: codes {extra} do not exist")
    sheet_ratios = sorted(datasheet_ratio_limits(text))
    file_ratios = sorted(limits["ratio"])
    if len(sheet_ratios) != len(file_ratios) or any(
        a[:2] != b[:2] or abs(a[2] - b[2]) > PRINT_TOLERANCE or abs(a[3] - b[3]) > PRINT_TOLERANCE
        for a, b in zip(sheet_ratios, file_ratios)
    ):
        problems.append(f"datasheet: ratio limits {sheet_ratios} differ from the limits file's {file_ratios}")
    return problems


def half_digit(cell):
    """Half a unit of the last digit printed in a number cell: the most that rounding can move it."""
    decimals = len(cell.split(".")[1]) if "." in cell else 0
    return 0.5 * 10 ** -decimals


def compare_readings(text, per_corner):
    """Differences between the datasheet's table of the readings per pair ("**Spread per pair**": one row
    a corner, its code 0 reading in uA and that reading against tt's in %) and the run, as a list of
    strings. Every corner of the run must have its row, and every row's corner must be in the run; each
    printed figure must equal the run's to the digits printed."""
    rows = table_after(text, "**Spread per pair**")
    header = rows[0]
    c_corner = column(header, "corner")
    c_code0 = column(header, "code 0 (uA)")
    c_dev = column(header, "against tt (%)")
    problems = []
    seen = set()
    for row in rows[1:]:
        if len(row) != len(header):
            raise CheckError(f"datasheet: row {row} has {len(row)} cells, the header {len(header)}")
        corner = row[c_corner]
        if corner in seen:
            raise CheckError(f"datasheet: corner {corner} in two rows")
        seen.add(corner)
        if corner not in per_corner:
            problems.append(f"datasheet: corner {corner} is not in the run")
            continue
        got = number(row[c_code0], f"{corner} code 0")
        want = per_corner[corner][0]
        if abs(got - want) > half_digit(row[c_code0]) + PRINT_TOLERANCE:
            problems.append(f"datasheet: {corner} code 0 reads {got} uA, the run {want:.4f} uA")
        if "tt" not in per_corner:
            raise CheckError("the run has no tt corner: no reading against tt")
        dev = number(row[c_dev].lstrip("+"), f"{corner} against tt")
        want_dev = 100 * (want / per_corner["tt"][0] - 1)
        if abs(dev - want_dev) > half_digit(row[c_dev]) + PRINT_TOLERANCE:
            problems.append(f"datasheet: {corner} against tt {dev} %, the run {want_dev:+.3f} %")
    missing = [corner for corner in per_corner if corner not in seen]
    if missing:
        problems.append(f"datasheet: no row for corner(s) {missing} of the run")
    return problems


def compare_extremes(text, per_corner):
    """Differences between the datasheet's "Limits per code" table and the run in the columns that show
    where the limits come from: each row's reading at tt ("typ at tt (uA)") and its least and most
    reading with their corners ("least (uA), at", "most (uA), at", as "4.1335, ff_27_3v0_wcs"), for every
    code of the row, to the digits printed. Returns a list of strings."""
    rows = table_after(text, "**Limits per code**")
    header = rows[0]
    c_code = column(header, "code")
    c_typ = column(header, "typ at tt (uA)")
    c_least = column(header, "least (uA), at")
    c_most = column(header, "most (uA), at")
    if "tt" not in per_corner:
        raise CheckError("the run has no tt corner: no typical reading")
    problems = []
    for row in rows[1:]:
        if len(row) != len(header):
            raise CheckError(f"datasheet: row {row} has {len(row)} cells, the header {len(header)}")
        for code in codes_of(row[c_code]):
            if code not in CODES:
                continue
            typ = number(row[c_typ], f"code {code} typ")
            want_typ = per_corner["tt"][code]
            if abs(typ - want_typ) > half_digit(row[c_typ]) + PRINT_TOLERANCE:
                problems.append(f"datasheet: code {code} typ {typ} uA, the run's tt {want_typ:.4f} uA")
            at_least, least, at_most, most = extremes(per_corner, code)
            for cell, corner, value, side in ((row[c_least], at_least, least, "least"),
                                              (row[c_most], at_most, most, "most")):
                match = re.fullmatch(r"(-?[\d.]+), (\S+)", cell)
                if not match:
                    raise CheckError(f"datasheet: code {code} {side} cell {cell!r} is not 'reading, corner'")
                got = number(match.group(1), f"code {code} {side}")
                off = abs(got - value) > half_digit(match.group(1)) + PRINT_TOLERANCE
                if match.group(2) != corner or off:
                    problems.append(f"datasheet: code {code} {side} {got} uA at {match.group(2)}, the run "
                                    f"{value:.4f} uA at {corner}")
    return problems


def inside(reading, low, high):
    return low <= reading <= high


def extremes(per_corner, code):
    """(least corner, least reading, most corner, most reading) of one code over the corners, by
    magnitude; ties go to the corner that sorts first, so the order of the corners does not matter."""
    least = most = None
    for corner in sorted(per_corner):
        reading = per_corner[corner][code]
        if least is None or abs(reading) < abs(least[1]):
            least = (corner, reading)
        if most is None or abs(reading) > abs(most[1]):
            most = (corner, reading)
    return least[0], least[1], most[0], most[1]


def guard_problems(limits, per_corner):
    """Per-code limits that leave less than guard_pct beyond the least and most readings (by magnitude)."""
    g = limits["guard_pct"] / 100
    problems = []
    for code in CODES:
        low, high = limits["code"][code]
        near, far = sorted((abs(low), abs(high)))
        c_least, least, c_most, most = extremes(per_corner, code)
        if near > abs(least) * (1 - g) + PRINT_TOLERANCE:
            problems.append(f"code {code}: limit {near:g} uA leaves less than {limits['guard_pct']:g} % "
                            f"below the least reading {abs(least):.4f} uA ({c_least})")
        if far < abs(most) * (1 + g) - PRINT_TOLERANCE:
            problems.append(f"code {code}: limit {far:g} uA leaves less than {limits['guard_pct']:g} % "
                            f"above the most reading {abs(most):.4f} uA ({c_most})")
    return problems


def ratio_value(readings, num, den):
    if readings[den] == 0:
        raise CheckError(f"code {den} reads 0: no ratio over it")
    return readings[num] / readings[den]


def read_run(folder, corners):
    """{corner: {code: reading in uA}} from RUN/spec/atest/CORNER/meas.txt; every corner must be there."""
    if not corners:
        raise CheckError("no corners named")
    out = {}
    for corner in corners:
        path = os.path.join(folder, "spec", "atest", corner, "meas.txt")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise CheckError(f"corner {corner}: no run ({error})") from None
        out[corner] = readings_ua(parse_meas(text, path), path)
    return out


def report(limits, per_corner, out=None):
    """Prints the table of readings and ratios; returns the list of readings or ratios outside."""
    out = out or sys.stdout
    failures = []
    print("code  corner            reading (uA)  low (uA)  high (uA)  inside", file=out)
    for code in CODES:
        low, high = limits["code"][code]
        for corner, readings in per_corner.items():
            r = readings[code]
            ok = inside(r, low, high)
            print(f"{code:<5d} {corner:<17s} {r:12.4f} {low:9.2f} {high:10.2f}  {'yes' if ok else 'NO'}",
                  file=out)
            if not ok:
                failures.append(f"code {code} at {corner}: {r:.4f} uA outside {low} to {high} uA")
    print("\ncode  least (uA) at               most (uA) at                limits (uA)       margin (%): "
          "of the reading, to each limit", file=out)
    for code in CODES:
        low, high = limits["code"][code]
        c_least, least, c_most, most = extremes(per_corner, code)
        near, far = sorted((abs(low), abs(high)))
        m_least = (1 - near / abs(least)) * 100
        m_most = (far / abs(most) - 1) * 100
        print(f"{code:<5d} {least:10.4f} {c_least:<16s} {most:10.4f} {c_most:<16s} {low:7.2f} to {high:6.2f}"
              f"  {m_least:+6.2f} {m_most:+6.2f}", file=out)
    print("\nratio         corner            reading    limits", file=out)
    for nums, den, low, high in limits["ratio"]:
        for num in nums:
            for corner, readings in per_corner.items():
                value = ratio_value(readings, num, den)
                ok = inside(value, low, high)
                print(f"{num} / {den}         {corner:<17s} {value:9.5f}  {low} to {high}  "
                      f"{'yes' if ok else 'NO'}", file=out)
                if not ok:
                    failures.append(f"ratio {num} / {den} at {corner}: {value:.5f} outside {low} to {high}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", required=True, help="the limits file (crossings/tester_limits.toml)")
    parser.add_argument("--datasheet", required=True, help="the datasheet whose tables must agree")
    parser.add_argument("--corners", required=True, help="comma-separated corners that the run must hold")
    parser.add_argument("run", help="signoff sim's output folder of the atest run")
    args = parser.parse_args(argv)
    try:
        limits = load_limits(args.limits)
        with open(args.datasheet) as handle:
            sheet = handle.read()
        problems = compare_datasheet(limits, sheet)
        corners = [c for c in args.corners.split(",") if c]
        per_corner = read_run(args.run, corners)
        failures = report(limits, per_corner)
        problems += guard_problems(limits, per_corner)
        problems += compare_readings(sheet, per_corner)
        problems += compare_extremes(sheet, per_corner)
    except (OSError, CheckError) as error:
        print(f"tester_check: {error}", file=sys.stderr)
        return 1
    for line in failures + problems:
        print(f"FAIL: {line}")
    if failures or problems:
        print(f"tester_check: FAIL ({len(failures)} outside, {len(problems)} other)")
        return 1
    print(f"tester_check: PASS ({len(per_corner)} corners, every code and ratio inside, guard band "
          f"{limits['guard_pct']:g} % held)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
