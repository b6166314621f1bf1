"""Types ip/rudbias_dec.sp, the decoder's transistor-level subcircuit, from the flow's synthesised netlist.

    python3 flow/dec_netlist.py NETLIST.v --write ip/rudbias_dec.sp     (after a flow run: type the file)
    python3 flow/dec_netlist.py NETLIST.v --check ip/rudbias_dec.sp     (fails if the file differs)

NETLIST.v is the flow's 1_2_yosys.v (rtl/rudbias_dec.sv mapped to the kit's sg13g2 cells by Yosys and
ABC). Every cell instance becomes one X line on the kit's SPICE cell of that name, pins in the kit's
order, its supplies on VDDD and VSS; port bits become the subcircuit's pins (SEL[k] to SELk, en[k] to
enk), in the order that ip/rudbias.sp instantiates them. Comments beside each instance give what it
drives: the fanout of its output within the decoder, or the test-mux channel of an enable.

The script refuses a netlist that it can't type faithfully: a constant or an assign between nets (a tie
cell would be needed), a cell that the kit's SPICE library lacks, a pin left open, an unknown port or a
net driven twice. It names no path from the machine it ran on in the file, so that the file is the same
wherever the flow ran.
"""

import argparse
import difflib
import os
import re
import sys

CELL = "rudbias_dec"
PORTS = ["VDDD", "VSS", "TEST_EN", "SEL0", "SEL1", "SEL2"] + [f"en{k}" for k in range(8)]
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
OUTPUT_NAMES = ["ISNK50_0", "ISNK50_1", "ISNK50_2", "ISNK50_3", "ISNK100", "ISRC50", "ISRC20_0", "ISRC20_1"]


class NetlistError(Exception):
    """A synthesised netlist that can't be typed into the subcircuit."""


def kit_files():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    base = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    return os.path.join(base, "spice", "sg13g2_stdcell.spice"), os.path.join(base, "verilog", "sg13g2_stdcell.v")


def kit_spice_pins(text):
    """{cell: [pin, ...]} from the .subckt lines of the kit's SPICE library."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def kit_outputs(text):
    """{cell: set of output pins} from the kit's Verilog cell models."""
    outputs = {}
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\(.*?^\s*endmodule", text, re.M | re.S):
        found = set()
        for decl in re.finditer(r"^\s*output\s+([^;]+);", match.group(0), re.M):
            found.update(p.strip() for p in decl.group(1).split(","))
        outputs[match.group(1)] = found
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_netlist(text):
    """(ports {name: (direction, width)}, [(instance, cell, {pin: net})]) of module rudbias_dec."""
    text = strip_comments(text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    mods = [m for m in mods if m[0] == CELL]
    if len(mods) != 1:
        raise NetlistError(f"{len(mods)} modules {CELL} in the netlist (need one)")
    _, header, body = mods[0]
    ports = {}
    instances = []
    for statement in (s.strip() for s in body.split(";")):
        if not statement:
            continue
        word = statement.split()[0]
        if word in ("input", "output"):
            match = re.fullmatch(r"(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", statement)
            if not match:
                raise NetlistError(f"unreadable port declaration {statement!r}")
            width = int(match.group(2)) - int(match.group(3)) + 1 if match.group(2) else 1
            if match.group(3) not in (None, "0"):
                raise NetlistError(f"port {match.group(4)} does not start at bit 0")
            ports[match.group(4)] = (match.group(1), width)
        elif word == "wire":
            continue
        elif word == "assign":
            raise NetlistError(f"an assign ({statement!r}): the decoder would need a tie cell or a "
                               "short, which the subcircuit does not type")
        else:
            match = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not match:
                raise NetlistError(f"unreadable statement {statement!r}")
            conns = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)):
                if not net or re.search(r"'[bhd]", net):
                    raise NetlistError(f"{match.group(2)}: pin {pin} is {'open' if not net else 'a constant'}")
                conns[pin] = net
            instances.append((match.group(2), match.group(1), conns))
    names = [p.strip() for p in header.split(",")]
    if sorted(names) != sorted(ports):
        raise NetlistError(f"header ports {names} differ from the declared ones {sorted(ports)}")
    return ports, instances


def spice_net(net):
    """SPICE node of a Verilog net: port bits as the subcircuit's pins, yosys's _NN_ as nNN."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match:
        name = f"{match.group(1)}{match.group(2)}"
    else:
        name = net
    for port in PORTS:
        if port == name:
            return port
    if net.startswith("\\"):
        raise NetlistError(f"an escaped net name {net!r}")
    inner = re.fullmatch(r"_(\d+)_", name)
    if inner:
        return f"n{inner.group(1)}"
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise NetlistError(f"a net name that SPICE can't take: {net!r}")
    return f"n_{name}"


def spice_instance(name):
    inner = re.fullmatch(r"_(\d+)_", name)
    if inner:
        return f"X{inner.group(1)}"
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise NetlistError(f"an instance name that SPICE can't take: {name!r}")
    return f"X{name}"


def type_subckt(ports, instances, spice_pins, outputs, source_name):
    """The text of ip/rudbias_dec.sp."""
    want = {"TEST_EN": ("input", 1), "SEL": ("input", 3), "en": ("output", 8)}
    if ports != want:
        raise NetlistError(f"ports {ports} differ from {want}")
    rows = []
    drivers = {}
    loads = {}
    for inst, cell, conns in instances:
        if cell not in spice_pins:
            raise NetlistError(f"{inst}: {cell} is not in the kit's SPICE library")
        if cell not in outputs:
            raise NetlistError(f"{inst}: {cell} has no Verilog model in the kit")
        nets = []
        for pin in spice_pins[cell]:
            if pin in SUPPLIES:
                if pin in conns:
                    raise NetlistError(f"{inst}: supply pin {pin} connected in the netlist")
                nets.append(SUPPLIES[pin])
                continue
            if pin not in conns:
                raise NetlistError(f"{inst}: pin {pin} of {cell} is open")
            node = spice_net(conns[pin])
            nets.append(node)
            if pin in outputs[cell]:
                if node in drivers:
                    raise NetlistError(f"net {node} driven by {drivers[node]} and {inst}")
                drivers[node] = inst
            else:
                loads.setdefault(node, []).append(inst)
        extra = set(conns) - set(spice_pins[cell])
        if extra:
            raise NetlistError(f"{inst}: pins {sorted(extra)} are not pins of the kit's {cell}")
        out = [n for p, n in zip(spice_pins[cell], nets) if p in outputs[cell]]
        rows.append((spice_instance(inst), nets, cell, out))
    for k in range(8):
        if f"en{k}" not in drivers:
            raise NetlistError(f"en{k} has no driver")
    for port in ("TEST_EN", "SEL0", "SEL1", "SEL2"):
        if port not in loads:
            raise NetlistError(f"input {port} drives nothing")

    lines = [
        f"* {CELL}: test-mode decoder on the 1.2 V rail VDDD, kit sg13g2 standard cells.",
        f"* Generated by flow/dec_netlist.py from the flow's synthesised netlist ({source_name}, Yosys and",
        "* ABC on rtl/rudbias_dec.sv in flow/run.sh): do not edit; run the flow and type it again",
        "* (make dec-netlist). The flow bench checks that this file equals what the script types from its run.",
        "* en_k = TEST_EN AND (SEL == k), SEL2 the MSB; every en_k is low while TEST_EN is low, whatever SEL is,",
        "* and low when VDDD is off (all cell outputs sit at VSS then). No state, so no reset is needed.",
        "* Drive: each en_k drives one level-shifter input of the test mux (the gate of a 2/0.45 um hv NMOS",
        "* and one sg13g2_inv_1, about 8 fF with its wire); the x1 cells that synthesis chose for them",
        "* switch that in a fraction of a ns at the slow Liberty corner (1.08 V, 125 C). The cells on nets",
        "* of fanout four are the _2 sizes that synthesis picked for them. The routed block (flow/run.sh)",
        "* adds a buf_1 on each port, which the whole circuit's decks do not hold: there the tester's",
        "* 1 kohm drives the inputs and the mux loads the outputs directly.",
        "* The deck that uses it includes the kit's sg13g2_stdcell.spice.",
        f".subckt {CELL} " + " ".join(PORTS),
    ]
    for inst, nets, cell, out in rows:
        notes = []
        for node in out:
            if node.startswith("en"):
                k = int(node[2:])
                notes.append(f"{node}: mux channel {k} ({OUTPUT_NAMES[k]})")
            else:
                notes.append(f"{node}: fanout {len(loads.get(node, []))}")
        lines.append(f"* {cell}, {'; '.join(notes)}")
        lines.append(f"{inst} {' '.join(nets)} {cell}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def typed_text(netlist_path):
    spice, verilog = kit_files()
    with open(spice) as handle:
        spice_pins = kit_spice_pins(handle.read())
    with open(verilog) as handle:
        outputs = kit_outputs(handle.read())
    with open(netlist_path) as handle:
        ports, instances = read_netlist(handle.read())
    if not instances:
        raise NetlistError("the netlist holds no cell")
    return type_subckt(ports, instances, spice_pins, outputs, os.path.basename(netlist_path))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the flow's 1_2_yosys.v")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--write", metavar="SP", help="write the subcircuit to this file")
    mode.add_argument("--check", metavar="SP", help="fail if this file differs from the typed subcircuit")
    args = parser.parse_args(argv[1:])
    try:
        text = typed_text(args.netlist)
        if args.write:
            with open(args.write, "w") as handle:
                handle.write(text)
            return 0
        with open(args.check) as handle:
            committed = handle.read()
    except (OSError, NetlistError) as error:
        print(f"dec_netlist.py: {error}", file=sys.stderr)
        return 1
    if committed != text:
        diff = difflib.unified_diff(committed.splitlines(), text.splitlines(), args.check, "typed", lineterm="")
        print("\n".join(list(diff)[:40]), file=sys.stderr)
        print(f"dec_netlist.py: {args.check} differs from what the flow's netlist types", file=sys.stderr)
        return 1
    print(f"dec_netlist.py: {args.check} equals the subcircuit typed from {args.netlist}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
