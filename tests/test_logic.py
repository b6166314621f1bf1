"""Tests of benches/logic.py (the logic bench) and of its bench rtl/tb/tb_rudbias_dec.sv: typing a
decoder subcircuit into the kit's cell models, reading the simulation's figures, and whole runs that
must count a wrong decoder's failures (Icarus and the kit's Verilog models are needed: a missing one
fails, never skips)."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "benches", "logic.py")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def kit():
    paths = logic.kit_paths()
    with open(paths["spice"]) as handle:
        pins = logic.subckt_pins(handle.read())
    with open(paths["verilog"][0]) as handle:
        ports = logic.verilog_ports(handle.read())
    return pins, ports


def run(netlist, out):
    return subprocess.run([sys.executable, SCRIPT, "--netlist", netlist, "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {k.strip(): int(v) for k, v in (line.split("=") for line in stdout.splitlines())}


# ---- typing the subcircuit ----

def test_read_subckt_joins_continuations_and_drops_comments():
    ports, instances = logic.read_subckt(text("dec_known.sp"))
    assert ports == logic.PORTS
    assert len(instances) == 11
    assert instances[-1] == ("Xa7", ["en7", "TEST_EN", "SEL2", "SEL1", "SEL0", "VDDD", "VSS"], "sg13g2_and4_1")


def test_type_verilog_known_answer():
    pins, ports = kit()
    sub_ports, instances = logic.read_subckt(text("dec_known.sp"))
    typed = logic.type_verilog(sub_ports, instances, pins, ports, "dec_known.sp")
    # pins by name, in the kit's SPICE order (X A B C D VDD VSS), supplies dropped
    assert "sg13g2_and4_1 Xa1 (.X(n_en1), .A(n_test_en), .B(n_s2b), .C(n_s1b), .D(n_sel0));" in typed
    assert "sg13g2_inv_1 Xi2 (.Y(n_s2b), .A(n_sel2));" in typed
    assert "wire n_sel2 = SEL[2];" in typed
    assert "assign en[5] = n_en5;" in typed


@pytest.mark.parametrize("name, words", [("dec_transistor.sp", "not a plain cell instance"),
                                          ("dec_badsupply.sp", "supply pin")])
def test_type_verilog_refuses(name, words):
    pins, ports = kit()
    with pytest.raises(logic.LogicError, match=words):
        sub_ports, instances = logic.read_subckt(text(name))
        logic.type_verilog(sub_ports, instances, pins, ports, name)


def test_read_subckt_refuses_missing_and_open():
    with pytest.raises(logic.LogicError, match="0 definitions"):
        logic.read_subckt("* nothing here\n.subckt other A B\nX1 A B sg13g2_inv_1\n.ends\n")
    with pytest.raises(logic.LogicError, match="no .ends"):
        logic.read_subckt(".subckt rudbias_dec " + " ".join(logic.PORTS) + "\nX1 s0b SEL0 VDDD VSS sg13g2_inv_1\n")


def test_type_verilog_refuses_reordered_ports():
    pins, ports = kit()
    sub_ports, instances = logic.read_subckt(text("dec_known.sp"))
    sub_ports[3], sub_ports[4] = sub_ports[4], sub_ports[3]
    with pytest.raises(logic.LogicError, match="subcircuit ports"):
        logic.type_verilog(sub_ports, instances, pins, ports, "dec_known.sp")


# ---- the simulation's figures ----

def test_parse_output_known_answer():
    assert logic.parse_output(text("logic_out_known.txt")) == {"failures": 2, "unknown_outputs": 1, "vectors": 608}


@pytest.mark.parametrize("name", ["logic_out_missing.txt", "logic_out_nodone.txt", "logic_out_garbled.txt"])
def test_parse_output_refuses(name):
    with pytest.raises(logic.LogicError):
        logic.parse_output(text(name))


def test_parse_output_refuses_repeat_and_empty():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_output(text("logic_out_known.txt") + "failures = 0\n")
    with pytest.raises(logic.LogicError):
        logic.parse_output("")


# ---- whole runs: the bench against its model ----

def test_bench_passes_the_hand_instanced_decoder(tmp_path):
    done = run(os.path.join(CASES, "dec_known.sp"), tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["failures"] == 0 and got["unknown_outputs"] == 0
    assert got["vectors"] == 608


def test_bench_counts_a_swapped_decoder(tmp_path):
    done = run(os.path.join(CASES, "dec_swapped.sp"), tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    # codes 1 and 2 with TEST_EN high, each met from the 15 other known vectors: 2 x 15 misses,
    # and the same vectors again as the second of each pair
    assert got["netlist_failures"] == 60
    assert got["rtl_failures"] == 0
    assert got["failures"] == 60
    assert got["netlist_unknown_outputs"] == 0


def test_bench_fails_on_a_missing_netlist(tmp_path):
    done = run(os.path.join(CASES, "no_such_netlist.sp"), tmp_path)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_bench_counts_an_enable_that_ignores_test_en(tmp_path):
    done = run(os.path.join(CASES, "dec_noenable.sp"), tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    # the reset test sees en0 unknown with TEST_EN low; the function misses code 0 with TEST_EN low
    # (30 applies of the known vector) and the 27 SEL of 0, X and Z alone with TEST_EN low
    assert got["netlist_unknown_outputs"] == 1
    assert got["unknown_outputs"] == 1
    assert got["netlist_failures"] == 57
