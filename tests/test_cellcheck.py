# Shifted cells against delvto

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from ixtrap import cellcheck, cli, devices, netlist, opensta, spice
from test_netlist import NAND2

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "cell_pmos_shift_sign.patch"
# V_th,sup at tt and 25 C in reports/paths.md
SUPPLY = 0.456


def nand2(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NAND2)
    return netlist.read_cells(path, ["sg13g2_nand2_1"])["sg13g2_nand2_1"]


# Pattern

def test_pattern_is_distinct_of_both_signs_and_in_range(kit):
    cells = netlist.read_cells(kit.cell_netlist, opensta.design_cells())
    assert len(cells) == 7
    for name, cell in sorted(cells.items()):
        shifts = cellcheck.pattern(cell)
        print(name, {key: round(1000 * value, 3) for key, value in shifts.items()})
        assert sorted(shifts) == sorted(device.name for device in cell.transistors)
        assert len(set(shifts.values())) == len(shifts)
        assert all(0.010 - 1e-12 <= abs(value) <= 0.040 + 1e-12 for value in shifts.values())
        # Each polarity takes both signs where it has two transistors or more; the inverter takes one of each
        for polarity in ("nmos", "pmos"):
            mine = [shifts[device.name] for device in cell.transistors if device.polarity == polarity]
            assert len(mine) == 1 or min(mine) < 0 < max(mine), f"{name}: {polarity} shifts of one sign"
        assert min(shifts.values()) < 0 < max(shifts.values())


def test_pattern_follows_sorted_names_not_netlist_order(tmp_path):
    cell = nand2(tmp_path)
    shifts = cellcheck.pattern(cell)
    print(shifts)
    assert shifts == {"XN0": 0.010, "XN1": -0.040, "XP0": 0.030, "XP1": -0.020}
    turned = netlist.Cell(cell.name, cell.ports, tuple(reversed(cell.transistors)))
    assert cellcheck.pattern(turned) == shifts


def test_pattern_of_one_transistor_fails(tmp_path):
    cell = nand2(tmp_path)
    with pytest.raises(cellcheck.CellCheckError, match="two transistors or more"):
        cellcheck.pattern(netlist.Cell(cell.name, cell.ports, cell.transistors[:1]))


# Delvto cells

def test_nand2_delvto_cell_by_hand(tmp_path):
    text = netlist.delvto_subcircuit(nand2(tmp_path))
    print(text)
    expected = """\
.subckt delvto_sg13g2_nand2_1 Y A B VDD VSS dvt_xp1=0 dvt_xp0=0 dvt_xn1=0 dvt_xn0=0
XP1 Y B VDD VDD delvto_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 delvto_v={dvt_xp1}
XP0 Y A VDD VDD delvto_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 delvto_v={dvt_xp0}
XN1 net1 B VSS VSS delvto_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 delvto_v={dvt_xn1}
XN0 Y A net1 VSS delvto_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 delvto_v={dvt_xn0}
.ends"""
    assert text == expected


def test_delvto_library_loads_beside_the_shifted_one(tmp_path):
    cells = {"sg13g2_nand2_1": nand2(tmp_path)}
    shifted = netlist.shifted_library(cells, "cells.spice")
    delvto = netlist.delvto_library(cells, "cells.spice")
    names = re.findall(r"^\.subckt (\S+)", shifted + delvto, re.M)
    assert names == ["sg13g2_nand2_1", "delvto_sg13g2_nand2_1"]
    assert delvto.startswith("*")


# Arcs

def test_arcs_of_every_design_cell(kit):
    cells = netlist.read_cells(kit.cell_netlist, opensta.design_cells())
    labels = {name: [(arc.label, tuple(edge.output for edge in arc.edges)) for arc in cellcheck.plan_for(cell).arcs]
              for name, cell in cells.items()}
    for name, found in sorted(labels.items()):
        print(name, found)
    assert labels["sg13g2_nand2_1"] == [("A to Y (B=1)", ("fall", "rise")), ("B to Y (A=1)", ("fall", "rise"))]
    assert [label for label, _ in labels["sg13g2_a21oi_1"]] == [
        "A1 to Y (A2=1, B1=0)", "A2 to Y (A1=1, B1=0)",
        "B1 to Y (A1=0, A2=0)", "B1 to Y (A1=0, A2=1)", "B1 to Y (A1=1, A2=0)"]
    assert labels["sg13g2_mux2_1"] == [
        ("A0 to X (A1=0, S=0)", ("rise", "fall")), ("A0 to X (A1=1, S=0)", ("rise", "fall")),
        ("A1 to X (A0=0, S=1)", ("rise", "fall")), ("A1 to X (A0=1, S=1)", ("rise", "fall")),
        ("S to X (A0=0, A1=1)", ("rise", "fall")), ("S to X (A0=1, A1=0)", ("fall", "rise"))]
    assert labels["sg13g2_xor2_1"] == [
        ("A to X (B=0)", ("rise", "fall")), ("A to X (B=1)", ("fall", "rise")),
        ("B to X (A=0)", ("rise", "fall")), ("B to X (A=1)", ("fall", "rise"))]
    assert labels["sg13g2_buf_8"] == [("A to X", ("rise", "fall"))]
    assert labels["sg13g2_dfrbp_1"] == [
        ("CLK to Q", ("rise", "fall")), ("CLK to Q_N", ("fall", "rise")),
        ("RESET_B to Q", ("fall",)), ("RESET_B to Q_N", ("rise",))]


def test_arcs_of_the_inverter(kit):
    cell = netlist.read_cells(kit.cell_netlist, ["sg13g2_inv_1"])["sg13g2_inv_1"]
    print(cell.ports, [device.name for device in cell.transistors])
    assert list(cell.ports) == ["Y", "A", "VDD", "VSS"]
    arcs = [(arc.label, tuple(edge.output for edge in arc.edges)) for arc in cellcheck.plan_for(cell).arcs]
    assert arcs == [("A to Y", ("fall", "rise"))]


def test_cell_without_known_logic_fails(tmp_path):
    cell = nand2(tmp_path)
    other = netlist.Cell("sg13g2_nokit_1", cell.ports, cell.transistors)
    with pytest.raises(cellcheck.CellCheckError, match="sg13g2_nokit_1: no logic function"):
        cellcheck.plan_for(other)


# Bound and worst

@pytest.mark.parametrize("reference, margin, inside", [
    (1e-9, 50.1e-12, False), (1e-9, 49.9e-12, True), (1e-9, -50.1e-12, False), (1e-9, -49.9e-12, True),
    (20e-12, 2.01e-12, False), (20e-12, 1.99e-12, True), (20e-12, -2.01e-12, False), (20e-12, -1.99e-12, True),
])
def test_bound_just_inside_and_just_past(reference, margin, inside):
    found = cellcheck.share(reference + margin, reference)
    print(f"reference {reference:g} s, off by {margin:g} s: share {found:.4f}")
    assert (found < 1) == inside


def test_bound_is_5_pct_above_40_ps_and_2_ps_below():
    assert cellcheck.bound(40e-12) == pytest.approx(2e-12)
    assert cellcheck.bound(100e-12) == pytest.approx(5e-12)
    assert cellcheck.bound(10e-12) == pytest.approx(2e-12)


def rows(shares):
    return pd.DataFrame([{"cell": "sg13g2_nand2_1", "arc": f"arc {index}", "edge": "rise", "quantity": "delay",
                          "shifted_s": 1e-9, "delvto_s": 1e-9, "bound_s": 5e-11, "share": value}
                         for index, value in enumerate(shares)])


@pytest.mark.parametrize("shares, expected", [([0.3, 0.7], "arc 1"), ([0.7, 0.3], "arc 0")])
def test_worst_is_the_largest_share_in_either_order(shares, expected):
    assert cellcheck.worst(rows(shares))["arc"] == expected


def test_worst_of_nothing_or_of_a_missing_share_fails():
    with pytest.raises(cellcheck.CellCheckError, match="no comparison"):
        cellcheck.worst(rows([]))
    with pytest.raises(cellcheck.CellCheckError, match="not a number"):
        cellcheck.worst(rows([0.3, float("nan")]))


# Measurements

def log_text(values):
    return "\n".join(f"{name:<20}=  {value:e} targ=  1e-08 trig=  5e-09" for name, value in values.items()) + "\n"


def good_values(plan):
    return {name: 3e-9 if name.startswith("d_") else 2e-9 for name in cellcheck.measures(plan, SUPPLY)}


def test_log_of_every_measurement_gives_every_row(tmp_path):
    plan = cellcheck.plan_for(nand2(tmp_path))
    log = tmp_path / "cell.log"
    values = good_values(plan)
    values["d_shifted_1_rise"] = 3.1e-9
    log.write_text(log_text(values))
    found = cellcheck.read(plan, log, SUPPLY)
    print(found.to_string())
    assert len(found) == 8
    assert cellcheck.worst(found)["arc"] == "B to Y (A=1)"
    assert cellcheck.worst(found)["share"] == pytest.approx(0.1e-9 / (0.05 * 3e-9))


def test_missing_measurement_fails(tmp_path):
    plan = cellcheck.plan_for(nand2(tmp_path))
    values = good_values(plan)
    del values["s_delvto_0_fall"]
    log = tmp_path / "cell.log"
    log.write_text(log_text(values))
    with pytest.raises(spice.SpiceError, match="no result for measurement s_delvto_0_fall"):
        cellcheck.read(plan, log, SUPPLY)
    with pytest.raises(cellcheck.CellCheckError, match="A to Y \\(B=1\\), output fall, slew of the delvto cell"):
        cellcheck.compare(plan, {name: (value, "") for name, value in values.items()})


def test_garbled_measurement_fails(tmp_path):
    plan = cellcheck.plan_for(nand2(tmp_path))
    log = tmp_path / "cell.log"
    log.write_text(log_text(good_values(plan)).replace("d_shifted_0_rise    =  3.000000e-09",
                                                             "d_shifted_0_rise    =  3.0O0000e-09"))
    with pytest.raises(spice.SpiceError, match="d_shifted_0_rise is not a number"):
        cellcheck.read(plan, log, SUPPLY)


def test_failed_measurement_names_cell_arc_and_edge(tmp_path):
    plan = cellcheck.plan_for(nand2(tmp_path))
    values = good_values(plan)
    del values["d_shifted_1_rise"]
    log = tmp_path / "cell.log"
    log.write_text(log_text(values)
                   + "Error: measure  d_shifted_1_rise  :  out of interval\n"
                   + "meas tran d_shifted_1_rise trig v(in) val=0.228 fall=1 td=4.5e-08 targ v(s1_y) failed!\n")
    with pytest.raises(cellcheck.CellCheckError,
                       match=r"sg13g2_nand2_1, B to Y \(A=1\), output rise, delay of the shifted cell: .*failed"):
        cellcheck.read(plan, log, SUPPLY)


@pytest.mark.parametrize("value, problem", [(-1e-10, "not a positive time"), (20.1e-9, "exceeds half its window"),
                                            (0.59e-9, "fewer than 6 steps")])
def test_delvto_figure_out_of_its_window_or_step_fails(tmp_path, value, problem):
    plan = cellcheck.plan_for(nand2(tmp_path))
    values = {name: (good, "") for name, good in good_values(plan).items()}
    values["d_delvto_0_fall"] = (value, "")
    where = r"A to Y \(B=1\), output fall, delay of the delvto cell"
    with pytest.raises(cellcheck.CellCheckError, match=f"{where}.*{problem}"):
        cellcheck.compare(plan, values)


def test_delvto_figure_just_inside_its_window_and_step_passes(tmp_path):
    plan = cellcheck.plan_for(nand2(tmp_path))
    for value in (19.9e-9, 0.61e-9):
        values = {name: (found, "") for name, found in good_values(plan).items()}
        values["d_delvto_0_fall"] = (value, "")
        assert len(cellcheck.compare(plan, values)) == 8


def test_bench_refuses_another_corner_or_temperature(tmp_path, capsys):
    for extra in (["--corner", "ss"], ["--corner", "tt", "--temp", "25.5"]):
        status = cli.main(["bench", "shifted-cells", "--config", str(ROOT / "configs" / "ci.toml"), *extra,
                           "--out", str(tmp_path / "bench")])
        message = capsys.readouterr().err
        print(message)
        assert status == 2 and "shifted-cell bench runs at" in message


# ngspice

def test_nand2_rewrite_matches_delvto_in_ngspice(kit, ngspice, tmp_path):
    cells = netlist.read_cells(kit.cell_netlist, ["sg13g2_nand2_1"])
    shifts = cellcheck.pattern(cells["sg13g2_nand2_1"])
    assert min(shifts.values()) < 0 < max(shifts.values())
    shifted_file, delvto_file = cellcheck.libraries(kit, cells, tmp_path)
    found = cellcheck.check_cell(kit, cells["sg13g2_nand2_1"], SUPPLY, tmp_path / "run",
                                 devices.model_lines(kit, "tt"), shifted_file, delvto_file)
    print(found.to_string())
    assert len(found) == 8
    assert cellcheck.worst(found)["share"] < 1


CHECK_NAND2 = """
import sys
from pathlib import Path
import ixtrap
from ixtrap import cellcheck, devices, kit as kits, netlist
assert Path(ixtrap.__file__).resolve().parent == Path.cwd().resolve() / "ixtrap", ixtrap.__file__
kit = kits.find()
cells = netlist.read_cells(kit.cell_netlist, ["sg13g2_nand2_1"])
shifted_file, delvto_file = cellcheck.libraries(kit, cells, Path("run"))
found = cellcheck.check_cell(kit, cells["sg13g2_nand2_1"], float(sys.argv[1]), Path("run") / "nand2",
                             devices.model_lines(kit, "tt"), shifted_file, delvto_file)
print(found.to_string())
print(f"worst share = {float(cellcheck.worst(found)['share'])!r}")
"""


def test_reversed_pmos_source_fails_the_check(kit, ngspice, tmp_path):
    for folder in ("ixtrap", "decks", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    print(patched.stdout + patched.stderr)
    assert patched.returncode == 0
    assert "DELIBERATE TEST BUG" in (tmp_path / "ixtrap" / "netlist.py").read_text()
    print("running the nand2 check on the patched copy")
    result = subprocess.run([sys.executable, "-c", CHECK_NAND2, str(SUPPLY)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    share = float(re.search(r"^worst share = (\S+)$", result.stdout, re.M).group(1))
    assert share > 1
