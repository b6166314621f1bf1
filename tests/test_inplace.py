"""Tests of benches/inplace.py: the loop breaks of the masters inside the array."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import inplace  # noqa: E402
import twopass  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("*")}


def test_extracted_moves_only_the_m3_gates():
    before = read("inplace_extracted.spice")
    after = lines_by_name(inplace.open_loops(before))
    assert after["X1"].split()[:5] == ["X1", "VSS", "xmn_s", "xmn_g2", "VSS"]
    assert after["X3"].split()[:5] == ["X3", "VSS", "xmn_s", "xmn_g2", "VSS"]
    assert after["X3"].endswith("w=1.2u l=19u pre_layout=0")
    assert after["X4"].split()[:5] == ["X4", "VDD", "xmp_s", "xmp_g2", "VDD"]
    # M1, M2, the wiring, the feeder and other cells stay closed
    old = lines_by_name(before)
    for name in ("X0", "X2", "X5", "X6", "X7", "X8", "X9", "Cw1", "Cw2"):
        assert after[name] == old[name]
    text = inplace.open_loops(before)
    assert "xfd_s" not in text and "xs0_s" not in text


def test_schematic_moves_the_xs_ports():
    after = lines_by_name(inplace.open_loops(read("inplace_schematic.spice")))
    assert after["Xmn"].split() == "Xmn nb nb xmn xmn_s pb VDD VSS rudbias_rgcn n=2".split()
    assert after["Xmp"].split() == "Xmp pb pb xmp xmp_s nb VDD VSS rudbias_rgcp n=10".split()
    old = lines_by_name(read("inplace_schematic.spice"))
    for name in ("Xfd", "Xs0", "XMsn"):
        assert after[name] == old[name]


def test_the_project_array_opens():
    with open(os.path.join(ROOT, "ip", "rudbias_mirrors.sp")) as handle:
        after = inplace.open_loops(handle.read())
    assert after.count("xmn_s") == 1 and after.count("xmp_s") == 1 and "xfd_s" not in after


def refuses(text):
    with pytest.raises(inplace.BreakError):
        inplace.open_loops(text)


def test_refuses_wrong_counts_and_missing_devices():
    text = read("inplace_extracted.spice")
    refuses(text.replace("X1 VSS xmn xmn_g2", "X1 VSS nb xmn_g2"))        # one unit of two
    refuses(text.replace("X1 VSS xmn xmn_g2", "X10 VSS xmn xmn_g2 VSS sg13_hv_nmos w=1.2u l=19u\nX1 VSS xmn xmn_g2"))
    refuses(text.replace("m=10\nX5", "m=5\nX5"))                            # 5 units of 10
    refuses(text.replace(" xmn xmn_g2", " nb xmn_g2"))                      # no M3 of master_n
    refuses(text.replace("X4 VDD xmp xmp_g2 VDD sg13_hv_pmos", "X4 VDD xmp xmp_g2 VDD sg13_hv_nmos"))
    refuses(text.replace("X4 VDD xmp xmp_g2 VDD sg13_hv_pmos w=0.8u", "X4 VDD xmp xmp_g2 VDD sg13_hv_pmos w=1.6u"))
    refuses(text.replace("xmn_g2 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=19u pre",
                         "xmn_g2 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u pre"))


def test_refuses_schematic_surprises():
    text = read("inplace_schematic.spice")
    refuses(text.replace("rudbias_rgcn n=2\nXfd", "rudbias_rgcn n=4\nXfd"))    # master_n of 4 units
    refuses(text.replace("Xmn nb nb xmn xmn", "Xmn nb nb xmn xmn2"))            # X and XS differ
    refuses(text.replace("Xmp pb pb xmp", "Xmp pb pb xmp xmp nb VDD VSS rudbias_rgcn n=10\nXmq pb pb xmp"))
    refuses(text.replace("Xmn ", "Xmn0 "))                                      # no master_n
    refuses(text.replace("Xs0 ", "Xmn "))                                       # two of them
    # both forms at once
    refuses(text.replace("XMsn msn nb", "X99 VSS xmn xmn_g2 VSS sg13_hv_nmos w=1.2u l=19u m=2\nXMsn msn nb"))


def test_refuses_a_netlist_without_one_array():
    refuses("")
    refuses(".subckt rudbias_core VDD VSS nb kick sense\nR1 nb 0 1k\n.ends\n")
    refuses(read("inplace_schematic.spice") + read("inplace_schematic.spice"))
    refuses(read("inplace_schematic.spice").replace(".ends rudbias_mirrors", ""))
    refuses(read("inplace_schematic.spice").replace("Xs0 ", "Xs0 xmn_s "))   # the new net exists


def test_twopass_opens_only_the_stability_netlist(tmp_path):
    cells = os.path.join(CASES, "inplace_extracted.spice")
    assert twopass.netlist_for("psrr", cells, str(tmp_path)) == cells
    path = twopass.netlist_for("stability", cells, str(tmp_path))
    assert os.path.dirname(path) == str(tmp_path)
    with open(path) as handle:
        assert handle.read() == inplace.open_loops(read("inplace_extracted.spice"))
    with pytest.raises(inplace.BreakError):
        twopass.netlist_for("stability", os.path.join(CASES, "twopass_deck.sp"), str(tmp_path))
