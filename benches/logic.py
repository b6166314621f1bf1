"""Logic bench of the test-mode decoder: its self-checking Icarus bench on the RTL and on the cells.

Run by signoff as the command bench `logic`, from the project's root, once (no corner bears on it):
    python3 benches/logic.py --netlist "$SIGNOFF_NETLIST" --out "$SIGNOFF_DIR"
and outside signoff as `make logic` (on ip/rudbias_dec.sp, into build/logic).

Two simulations of one bench, rtl/tb/tb_rudbias_dec.sv, which compares the decoder with its own
behavioural model and runs the reset test (TEST_EN low from time 0, SEL unknown):
  rtl:     the RTL, rtl/rudbias_dec.sv;
  netlist: the rudbias_dec subcircuit that the whole circuit simulates (taken from the netlist given,
           the one signoff hands to every whole-circuit deck), typed into a Verilog module of instances
           of the kit's cell models (libs.ref/sg13g2_stdcell/verilog). Each instance keeps its SPICE
           name and nets; its supply pins must sit on the subcircuit's VDDD and VSS.
Printed, as "name = number": failures and unknown_outputs (the sums of both simulations, which the
rows logic_bench and logic_reset judge), then rtl_failures, rtl_unknown_outputs, netlist_failures,
netlist_unknown_outputs and vectors. It exits non-zero, printing no figure, when a file is missing,
the subcircuit holds a line that it can't type, iverilog or vvp fails, or a simulation's output lacks
a figure, repeats one or never reaches its last line.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "rudbias_dec.sv")
BENCH = os.path.join(ROOT, "rtl", "tb", "tb_rudbias_dec.sv")
CELL = "rudbias_dec"
# The subcircuit's ports, in the order that ip/rudbias.sp instantiates them, and the RTL port bit each
# one is (None: a supply).
PORTS = ["VDDD", "VSS", "TEST_EN", "SEL0", "SEL1", "SEL2"] + [f"en{k}" for k in range(8)]
PORT_BITS = {"VDDD": None, "VSS": None, "TEST_EN": "TEST_EN",
             **{f"SEL{k}": f"SEL[{k}]" for k in range(3)}, **{f"en{k}": f"en[{k}]" for k in range(8)}}
# The kit's cell supplies, and the subcircuit ports that they must be on.
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
FIGURES = ["failures", "unknown_outputs", "vectors"]
TIMEOUT_S = 300


class LogicError(Exception):
    """A netlist that can't be typed, or a simulation that failed or printed no figures."""


def kit_paths():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    base = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    return {"spice": os.path.join(base, "spice", "sg13g2_stdcell.spice"),
            "verilog": [os.path.join(base, "verilog", "sg13g2_stdcell.v"),
                        os.path.join(base, "verilog", "sg13g2_udp.v")]}


def spice_lines(text):
    """Logical SPICE lines: continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise LogicError(f"a continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_pins(text):
    """{cell name (lower case): [pin, ...]} of every .subckt in a SPICE library."""
    pins = {}
    for line in spice_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            pins[fields[1].lower()] = [f for f in fields[2:] if "=" not in f]
    return pins


def read_subckt(text, name=CELL):
    """(ports, [(instance, [nets], cell)]) of subcircuit `name`; refuses any line but an X instance."""
    lines = spice_lines(text)
    starts = [i for i, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise LogicError(f"{len(starts)} definitions of subcircuit {name} in the netlist (need one)")
    ports = lines[starts[0]].split()[2:]
    instances = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if fields[0].lower().startswith(".ends"):
            break
        if not fields[0].lower().startswith("x") or len(fields) < 3 or any("=" in f for f in fields):
            raise LogicError(f"{name}: a line that is not a plain cell instance: {line!r}")
        instances.append((fields[0], fields[1:-1], fields[-1].lower()))
    else:
        raise LogicError(f"subcircuit {name} has no .ends")
    if not instances:
        raise LogicError(f"subcircuit {name} is empty")
    return ports, instances


def verilog_ports(text):
    """{module name: [port, ...]} of every module of a Verilog cell library (port lists in the header)."""
    found = {}
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M):
        found[match.group(1)] = [p.strip() for p in match.group(2).split(",") if p.strip()]
    return found


def verilog_net(net):
    """The Verilog wire of a SPICE net (SPICE is case-blind: nets are compared in lower case)."""
    name = net.lower()
    if re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        return f"n_{name}"
    return "\\n_" + name + " "


def type_verilog(ports, instances, spice_pins, cell_ports, source):
    """A Verilog module rudbias_dec (TEST_EN, SEL[2:0], en[7:0]) of the subcircuit's cell instances."""
    if [p.lower() for p in ports] != [p.lower() for p in PORTS]:
        raise LogicError(f"subcircuit ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    supply_nets = {p.lower(): p for p in ports if PORT_BITS[p_name(p)] is None}
    body = [f"// Typed by benches/logic.py from subcircuit {CELL} of {source}: do not edit.",
            "`timescale 1ns / 1ps",
            f"module {CELL} (",
            "    input  wire       TEST_EN,",
            "    input  wire [2:0] SEL,",
            "    output wire [7:0] en",
            ");"]
    wires = set()
    for port in ports:
        bit = PORT_BITS[p_name(port)]
        if bit is None:
            continue
        wires.add(verilog_net(port))
        if port.lower().startswith("en"):
            body.append(f"  wire {verilog_net(port)}; assign {bit} = {verilog_net(port)};")
        else:
            body.append(f"  wire {verilog_net(port)} = {bit};")
    cells = []
    for inst, nets, cell in instances:
        if cell not in spice_pins:
            raise LogicError(f"{inst}: {cell} is not a cell of the kit's library")
        pins = spice_pins[cell]
        if len(pins) != len(nets):
            raise LogicError(f"{inst}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        logic_pins = cell_ports.get(cell)
        if logic_pins is None:
            raise LogicError(f"{inst}: {cell} has no Verilog model in the kit")
        conns = []
        for pin, net in zip(pins, nets):
            if pin in SUPPLIES:
                if net.lower() != SUPPLIES[pin].lower():
                    raise LogicError(f"{inst}: supply pin {pin} of {cell} on {net}, not {SUPPLIES[pin]}")
                continue
            if pin not in logic_pins:
                raise LogicError(f"{inst}: pin {pin} of {cell} is neither a supply nor a model port")
            if net.lower() in supply_nets:
                raise LogicError(f"{inst}: logic pin {pin} of {cell} on supply {net}")
            conns.append(f".{pin}({verilog_net(net)})")
            if verilog_net(net) not in wires:
                wires.add(verilog_net(net))
                body.append(f"  wire {verilog_net(net)};")
        if len(conns) != len(logic_pins):
            raise LogicError(f"{inst}: {cell}'s model ports {logic_pins} are not all connected")
        cells.append(f"  {cell} {verilog_inst(inst)} ({', '.join(conns)});")
    return "\n".join(body + cells + ["endmodule", ""])


def p_name(port):
    for name in PORTS:
        if name.lower() == port.lower():
            return name
    raise LogicError(f"unknown port {port}")


def verilog_inst(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else "\\" + name + " "


def parse_output(text):
    """The bench's figures from vvp's output; refuses a missing, repeated or garbled figure."""
    values = {}
    done = False
    for line in text.splitlines():
        if line.strip() == "done":
            done = True
            continue
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        key, raw = match.groups()
        if key in values:
            raise LogicError(f"{key} printed twice")
        if not re.fullmatch(r"\d+", raw):
            raise LogicError(f"{key} is not a count: {raw!r}")
        values[key] = int(raw)
    missing = [key for key in FIGURES if key not in values]
    if missing:
        raise LogicError(f"no figure {', '.join(missing)} in the simulation's output")
    if not done:
        raise LogicError("the simulation never reached its last line")
    if values["vectors"] <= 0:
        raise LogicError("the bench applied no vector")
    return values


def simulate(sources, folder, tag):
    """Compiles and runs the bench on `sources`; returns its figures. Logs go to folder/TAG.log."""
    binary = os.path.join(folder, f"{tag}.vvp")
    log = os.path.join(folder, f"{tag}.log")
    text = ""
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "tb_rudbias_dec"] + sources + [BENCH],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        text = comp.stdout + comp.stderr
        if comp.returncode != 0:
            raise LogicError(f"{tag}: iverilog exit {comp.returncode}: {text.strip()[:400]}")
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=TIMEOUT_S)
        text += run.stdout + run.stderr
        if run.returncode != 0:
            raise LogicError(f"{tag}: vvp exit {run.returncode}")
    except FileNotFoundError as error:
        raise LogicError(f"{tag}: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{tag}: ran over {TIMEOUT_S} s") from None
    finally:
        with open(log, "w") as handle:
            handle.write(text)
    try:
        return parse_output(text)
    except LogicError as error:
        raise LogicError(f"{tag}: {error}; see {log}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="SPICE netlist that holds subcircuit rudbias_dec")
    parser.add_argument("--out", required=True, help="folder for the typed module and the logs")
    args = parser.parse_args(argv[1:])
    try:
        if not args.netlist:
            raise LogicError("no netlist given (is $SIGNOFF_NETLIST set?)")
        os.makedirs(args.out, exist_ok=True)
        kit = kit_paths()
        with open(args.netlist) as handle:
            ports, instances = read_subckt(handle.read())
        with open(kit["spice"]) as handle:
            spice_pins = subckt_pins(handle.read())
        with open(kit["verilog"][0]) as handle:
            cell_ports = verilog_ports(handle.read())
        typed = os.path.join(args.out, "rudbias_dec_cells.v")
        with open(typed, "w") as handle:
            handle.write(type_verilog(ports, instances, spice_pins, cell_ports, args.netlist))
        rtl = simulate([RTL], args.out, "rtl")
        cells = simulate(kit["verilog"] + [typed], args.out, "netlist")
        if rtl["vectors"] != cells["vectors"]:
            raise LogicError(f"the two simulations applied {rtl['vectors']} and {cells['vectors']} vectors")
    except (OSError, LogicError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {rtl['failures'] + cells['failures']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + cells['unknown_outputs']}")
    print(f"rtl_failures = {rtl['failures']}")
    print(f"rtl_unknown_outputs = {rtl['unknown_outputs']}")
    print(f"netlist_failures = {cells['failures']}")
    print(f"netlist_unknown_outputs = {cells['unknown_outputs']}")
    print(f"vectors = {rtl['vectors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
