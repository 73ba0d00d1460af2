# Shifted cell netlists

import re

import pytest

from ixtrap import netlist, opensta

NAND2 = """\
* two cells
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
"""


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_nand2_rewritten_by_hand(tmp_path):
    cells = netlist.read_cells(write(tmp_path, NAND2), ["sg13g2_nand2_1"])
    text = netlist.shifted_subcircuit(cells["sg13g2_nand2_1"])
    print(text)
    expected = """\
.subckt sg13g2_nand2_1 Y A B VDD VSS dvt_xp1=0 dvt_xp0=0 dvt_xn1=0 dvt_xn0=0
vg_xp1 gate_xp1 B dc {dvt_xp1}
XP1 Y gate_xp1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
vg_xp0 gate_xp0 A dc {dvt_xp0}
XP0 Y gate_xp0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
vg_xn1 B gate_xn1 dc {dvt_xn1}
XN1 net1 gate_xn1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
vg_xn0 A gate_xn0 dc {dvt_xn0}
XN0 Y gate_xn0 net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends"""
    assert text == expected


def test_scan_library_calls_stand_ins_and_ends_on_a_named_one(tmp_path):
    cells = netlist.read_cells(write(tmp_path, NAND2), ["sg13g2_nand2_1"])
    text = netlist.scan_library(cells, "cells.spice")
    lines = text.splitlines()
    defined = {line.split()[1] for line in lines if line.startswith(".subckt")}
    # OpenSTA reads the last word of the line after each X line as a called subcircuit
    for number, line in enumerate(lines):
        if line.upper().startswith("X"):
            assert lines[number + 1].split()[-1] in defined, lines[number + 1]
    assert lines.index(".subckt scan_sg13_lv_nmos d g s b") < lines.index(".subckt sg13g2_nand2_1 Y A B VDD VSS")


def test_cell_with_another_device_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"cells.spice:\d+: sg13g2_antennanp: 'XD1 VSS A dantenna .*' is not a four"):
        netlist.read_cells(write(tmp_path, NAND2), ["sg13g2_antennanp"])


def test_missing_cell_and_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no subcircuit sg13g2_nokit_1"):
        netlist.read_cells(write(tmp_path, NAND2), ["sg13g2_nokit_1"])
    with pytest.raises(netlist.NetlistError, match="missing cell netlist"):
        netlist.read_cells(tmp_path / "none.spice", ["sg13g2_nand2_1"])


def test_garbled_netlists_fail(tmp_path):
    cut = NAND2.split(".ends")[0]
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read_cells(write(tmp_path, cut), ["sg13g2_nand2_1"])
    short = NAND2.replace("XN0 Y A net1 VSS sg13_lv_nmos", "XN0 Y A")
    with pytest.raises(netlist.NetlistError, match="is not a four-terminal transistor line"):
        netlist.read_cells(write(tmp_path, short), ["sg13g2_nand2_1"])
    other = NAND2.replace("XN0 Y A net1 VSS sg13_lv_nmos", "XN0 Y A net1 VSS sg13_hv_nmos")
    with pytest.raises(netlist.NetlistError, match=r"cells.spice:6: sg13g2_nand2_1: XN0 is a sg13_hv_nmos, not an lv MOS"):
        netlist.read_cells(write(tmp_path, other), ["sg13g2_nand2_1"])
    twice = NAND2.replace("XN1 net1", "XN0 net1")
    with pytest.raises(netlist.NetlistError, match="repeats a transistor name"):
        netlist.read_cells(write(tmp_path, twice), ["sg13g2_nand2_1"])
    clash = NAND2.replace("net1", "gate_xn0")
    cells = netlist.read_cells(write(tmp_path, clash), ["sg13g2_nand2_1"])
    with pytest.raises(netlist.NetlistError, match="gate_xn0 is already a net"):
        netlist.shifted_subcircuit(cells["sg13g2_nand2_1"])


def _transistors(text):
    """Transistor and gate source lines of one rewritten subcircuit."""
    devices, sources = {}, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("vg_"):
            sources[words[0][3:]] = words[1:]
        elif line[:1].upper() == "X":
            devices[words[0]] = line
    return devices, sources


def test_every_design_cell_matches_the_kit_transistor_by_transistor(kit):
    names = opensta.design_cells()
    assert set(names) >= {"sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_buf_8",
                          "sg13g2_dfrbp_1"}
    cells = netlist.read_cells(kit.cell_netlist, names)
    library = netlist.shifted_library(cells, kit.cell_netlist)
    kit_text = kit.cell_netlist.read_text()
    for name in names:
        kit_lines = re.search(rf"^\.subckt {name} .*?^\.ends", kit_text, re.S | re.M).group(0).splitlines()
        mine = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.S | re.M).group(0)
        devices, sources = _transistors(mine)
        kit_devices = [line for line in kit_lines if line[:1].upper() == "X"]
        assert len(devices) == len(kit_devices) == len(sources), name
        for line in kit_devices:
            words = line.split()
            rewritten = devices[words[0]].split()
            inner = f"gate_{words[0].lower()}"
            assert rewritten[:2] == words[:2] and rewritten[3:] == words[3:], f"{name} {words[0]}"
            assert rewritten[2] == inner
            source = sources[words[0].lower()]
            if words[5] == "sg13_lv_nmos":
                assert source[:2] == [words[2], inner], f"{name} {words[0]}: nMOS gate below its terminal"
            else:
                assert source[:2] == [inner, words[2]], f"{name} {words[0]}: pMOS gate above its terminal"
            assert source[2:] == ["dc", f"{{dvt_{words[0].lower()}}}"]
        print(f"{name}: {len(kit_devices)} transistors as in the kit, each behind its own source")
