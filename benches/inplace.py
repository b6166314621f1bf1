"""Loop breaks inside the array: a copy of the run's netlist with the masters' X / XS pairs split, so
that the stability bench opens their loops in the IP as wired (design review F2).

Each cell of rudbias_mirrors ties X (M1 drain = M2 source) to XS (M3 gate) as one net. The copy moves
the M3 gate of master_n and of master_p onto a net of its own, <X>_s; the bench closes it
again through its probe (XS = X + Vp) at top level. Two forms of rudbias_mirrors are known:
  schematic: the cell instance (Xmn ... rudbias_rgcn n=2) gets <X>_s on its XS port;
  extracted: the array's flat extraction, whose M3 devices are the kit devices with their gate on X;
             their gate pin moves to <X>_s. Wiring capacitance stays on X.
Units, model, W and L are checked against the cell; a break that finds no cell, both forms, another
device on the gate or a wrong unit count is an error, never a netlist left closed.

    python3 benches/inplace.py CELLS.spice OUT.spice
"""

import re
import sys

SUBCKT = "rudbias_mirrors"


class BreakError(Exception):
    """A netlist in which a loop can't be opened as expected."""


class Break:
    def __init__(self, instance, net, cell, model, w, l, units):
        self.instance = instance  # the cell's instance in rudbias_mirrors
        self.net = net            # its X / XS net
        self.cell = cell
        self.model = model        # M3's kit device
        self.w = w
        self.l = l
        self.units = units

    @property
    def opened(self):
        return f"{self.net}_s"


# M3 of each cell as in ip/rudbias_mirrors.sp: NMOS w=1.2u l=19u, PMOS w=0.8u l=12u, m = units.
BREAKS = [
    Break("Xmn", "xmn", "rudbias_rgcn", "sg13_hv_nmos", 1.2e-6, 19e-6, 2),
    Break("Xmp", "xmp", "rudbias_rgcp", "sg13_hv_pmos", 0.8e-6, 12e-6, 10),
]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BreakError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(lines):
    """Groups physical lines into SPICE lines: [first index, count, joined text]."""
    out = []
    for index, line in enumerate(lines):
        if line.startswith("+") and out:
            out[-1][1] += 1
            out[-1][2] += " " + line[1:].strip()
        else:
            out.append([index, 1, line.rstrip()])
    return out


def split_params(fields):
    """Positional fields and name=value parameters (lowercase names) of one element line."""
    positional = [f for f in fields if "=" not in f]
    params = {}
    for field in fields:
        if "=" in field:
            name, _, value = field.partition("=")
            params[name.lower()] = value
    return positional, params


def close(a, b):
    return abs(a - b) <= 1e-6 * abs(b)


def open_schematic(entries, brk):
    """Index and new text of the cell instance, or None when the block has no such instance."""
    found = []
    for k, (_, _, text) in enumerate(entries):
        fields = text.split()
        if fields and fields[0].lower() == brk.instance.lower():
            found.append(k)
    if not found:
        return None
    if len(found) > 1:
        raise BreakError(f"{brk.instance} is instanced {len(found)} times")
    k = found[0]
    positional, params = split_params(entries[k][2].split())
    # Xname D G X XS PB VDD VSS cell
    if len(positional) != 9 or positional[8].lower() != brk.cell:
        raise BreakError(f"{brk.instance} is not a {brk.cell} with 7 ports: {entries[k][2]!r}")
    if positional[3].lower() != brk.net or positional[4].lower() != brk.net:
        raise BreakError(f"{brk.instance}'s X and XS are not both {brk.net}: {entries[k][2]!r}")
    if "n" not in params or not close(number(params["n"]), brk.units):
        raise BreakError(f"{brk.instance} has n={params.get('n')}, expected {brk.units}")
    positional[4] = brk.opened
    rest = [f"{name}={value}" for name, value in split_params(entries[k][2].split())[1].items()]
    return k, " ".join(positional + rest)


def open_extracted(entries, brk):
    """Indices and new texts of the kit devices with their gate on X (M3), or [] when none."""
    changes = []
    units = 0.0
    for k, (_, _, text) in enumerate(entries):
        fields = text.split()
        if len(fields) < 6 or not fields[0][:1].lower() == "x":
            continue
        positional, params = split_params(fields)
        if len(positional) != 6 or not positional[5].lower().startswith("sg13_"):
            continue
        if positional[2].lower() != brk.net:
            continue
        if positional[5].lower() != brk.model:
            raise BreakError(f"a {positional[5]} has its gate on {brk.net}: {text!r}")
        if "w" not in params or "l" not in params:
            raise BreakError(f"no w or l on {text!r}")
        if not (close(number(params["w"]), brk.w) and close(number(params["l"]), brk.l)):
            raise BreakError(f"a device on {brk.net} is not M3 (w={params['w']} l={params['l']}): {text!r}")
        units += number(params["m"]) if "m" in params else 1.0
        fields[2] = brk.opened
        changes.append((k, " ".join(fields)))
    if changes and not close(units, brk.units):
        raise BreakError(f"{len(changes)} M3 devices on {brk.net} make {units:g} units, expected {brk.units}")
    return changes


def open_loops(text, breaks=BREAKS):
    """The netlist text with every break opened; raises BreakError when one can't be."""
    lines = text.splitlines()
    entries = logical_lines(lines)
    starts = [k for k, e in enumerate(entries)
              if e[2].split()[:2] and e[2].split()[0].lower() == ".subckt" and e[2].split()[1].lower() == SUBCKT]
    if len(starts) != 1:
        raise BreakError(f"{len(starts)} definitions of {SUBCKT}, expected one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(entries)) if entries[k][2].split()[:1]
            and entries[k][2].split()[0].lower() == ".ends"]
    if not ends:
        raise BreakError(f"{SUBCKT} has no .ends")
    body = entries[start + 1:ends[0]]
    if any(e[2].split()[:1] and e[2].split()[0].lower() == ".subckt" for e in body):
        raise BreakError(f"a .subckt inside {SUBCKT}")
    header = entries[start][2].lower().split()
    replaced = {}
    for brk in breaks:
        if brk.opened in header or any(brk.opened in e[2].lower().split() for e in body):
            raise BreakError(f"{brk.opened} is already a net of {SUBCKT}")
        schematic = open_schematic(body, brk)
        extracted = open_extracted(body, brk)
        if schematic and extracted:
            raise BreakError(f"{brk.instance} is both a cell instance and flat devices")
        if not schematic and not extracted:
            raise BreakError(f"no {brk.instance} instance and no device with its gate on {brk.net}")
        for k, new in ([schematic] if schematic else extracted):
            replaced[start + 1 + k] = new
    out = []
    for k, (first, count, _) in enumerate(entries):
        if k in replaced:
            out.append(replaced[k])
        else:
            out.extend(lines[first:first + count])
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: inplace.py CELLS.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = open_loops(handle.read())
        with open(argv[2], "w") as handle:
            handle.write(text)
    except (OSError, BreakError) as error:
        print(f"inplace.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
