# OpenSTA export and the readers of its reports

import re
import shutil

import pytest

from conftest import ROOT
from ixtrap import netlist, opensta

FIXTURE = ROOT / "tests" / "fixtures" / "opensta_paths"
KEPT = ("nand2", "xor2", "chain")
VNOM = 1.2


@pytest.fixture(scope="module")
def export(kit):
    return opensta.read_export(FIXTURE, kit, VNOM, names=KEPT)


def copy_fixture(tmp_path):
    folder = tmp_path / "export"
    shutil.copytree(FIXTURE, folder)
    return folder


def edit(path, old, new=""):
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name}: '{old}' is not there exactly once"
    path.write_text(text.replace(old, new))


# Path reports

def test_path_report_of_the_chain():
    points = opensta.read_path_report(FIXTURE / "chain_rise.path")
    stages = opensta.path_stages(points)
    print([stage.arc for stage in stages])
    assert [stage.instance for stage in stages] == ["launch_chain", "chain_nand2", "chain_a21oi", "chain_mux2",
                                                    "chain_xor2", "chain_buf8"]
    assert [stage.arc for stage in stages] == ["CLK^->Q^", "A^->Yv", "A1v->Y^", "A0^->X^", "A^->X^", "A^->X^"]
    assert stages[1].delay_ns == pytest.approx(0.0735)
    assert points[-1].pin == "capture_chain/D" and points[-1].time_ns == pytest.approx(0.87775)


def test_garbled_path_report_names_file_and_line(tmp_path):
    text = (FIXTURE / "nand2_rise.path").read_text().replace("u_nand2/A (sg13g2_nand2_1)", "u_nand2/A sg13g2_nand2_1")
    assert "u_nand2/A sg13g2_nand2_1" in text
    (tmp_path / "bad.path").write_text(text)
    with pytest.raises(opensta.PathError, match=r"bad.path:\d+: unreadable path line"):
        opensta.read_path_report(tmp_path / "bad.path")
    cut = (FIXTURE / "nand2_rise.path").read_text().split("data arrival time")[0]
    (tmp_path / "cut.path").write_text(cut.rsplit("\n", 1)[0] + "\n")
    with pytest.raises(opensta.PathError, match="no data arrival time"):
        opensta.read_path_report(tmp_path / "cut.path")
    with pytest.raises(opensta.PathError, match="missing OpenSTA path report"):
        opensta.read_path_report(tmp_path / "none.path")


def test_path_must_start_at_a_flip_flop_clock():
    points = opensta.read_path_report(FIXTURE / "nand2_rise.path")
    with pytest.raises(opensta.PathError, match="must start at the CLK pin"):
        opensta.path_stages(points[1:])


# Delay calculation and nets

def test_dcalc_arcs_and_when_conditions():
    arcs = opensta.read_dcalc(FIXTURE / "xor2_rise.dcalc")
    between = [arc for arc in arcs if arc["from_pin"] == "u_xor2/A" and arc["from_edge"] == "rise"
               and arc["to_edge"] == "rise"]
    # xor2 has an arc from A to X for each state of B; the path's delay picks one
    assert len(between) == 2 and between[0]["delay_ns"] != between[1]["delay_ns"]
    stage = [stage for stage in opensta.path_stages(opensta.read_path_report(FIXTURE / "xor2_rise.path"))
             if stage.instance == "u_xor2"][0]
    picked = opensta._arc(arcs, stage)
    assert picked["delay_ns"] == pytest.approx(stage.delay_ns, abs=2e-5)
    assert picked["load_pF"] > 0


def test_garbled_dcalc_fails(tmp_path):
    text = (FIXTURE / "nand2_rise.dcalc").read_text()
    (tmp_path / "bad.dcalc").write_text(text.replace("Slew = ", "Slow = ", 1))
    with pytest.raises(opensta.PathError, match="has no slew_ns"):
        opensta.read_dcalc(tmp_path / "bad.dcalc")
    (tmp_path / "empty.dcalc").write_text("")
    with pytest.raises(opensta.PathError, match="no arc"):
        opensta.read_dcalc(tmp_path / "empty.dcalc")


def test_net_report():
    nets = opensta.read_nets(FIXTURE / "nets.rpt")
    assert nets["x_buf8"]["wire_pF"] == pytest.approx(0.04)
    assert nets["y_nand2"]["wire_pF"] == pytest.approx(0.004)
    assert nets["y_nand2"]["total_pF"] > nets["y_nand2"]["wire_pF"]


def test_garbled_net_report_fails(tmp_path):
    text = (FIXTURE / "nets.rpt").read_text().replace("Wire capacitance", "Wire cap", 1)
    (tmp_path / "nets.rpt").write_text(text)
    with pytest.raises(opensta.PathError, match="lacks its wire or total capacitance"):
        opensta.read_nets(tmp_path / "nets.rpt")


# Decks of write_path_spice

def test_written_deck_is_read_and_checked(kit, tmp_path):
    ports = {name: cell.ports for name, cell in netlist.read_cells(kit.cell_netlist, opensta.design_cells()).items()}
    written = opensta.read_written(FIXTURE / "nand2_rise.sp_1.sp", ports, VNOM)
    assert written.title == ("launch_nand2/Q", "fall", "capture_nand2/D", "rise")
    assert written.ties["u_nand2/B"] == "1" and written.ties["launch_nand2/D"] == "0"
    assert {"u_nand2/Y", "capture_nand2/D", "load_nand2_0/A"} <= written.nets["y_nand2"]
    text = (FIXTURE / "nand2_rise.sp_1.sp").read_text()
    (tmp_path / "cut.sp").write_text(text.split("* Load pins")[0])
    with pytest.raises(opensta.PathError, match="cut short"):
        opensta.read_written(tmp_path / "cut.sp", ports, VNOM)
    (tmp_path / "tie.sp").write_text(text.replace("v1 u_nand2/B 0 1.200", "v1 u_nand2/B 0 0.900"))
    with pytest.raises(opensta.PathError, match=r"tie.sp:\d+: u_nand2/B tied to 0.9 V"):
        opensta.read_written(tmp_path / "tie.sp", ports, VNOM)
    swapped = text.replace("xu_nand2 u_nand2/Y u_nand2/A u_nand2/B", "xu_nand2 u_nand2/A u_nand2/Y u_nand2/B")
    (tmp_path / "pins.sp").write_text(swapped)
    with pytest.raises(opensta.PathError, match="pins of u_nand2 are not"):
        opensta.read_written(tmp_path / "pins.sp", ports, VNOM)


# The export read back

def test_export_read_from_the_fixture(export):
    assert len(export.paths) == 6
    assert export.instances["capture_chain"] == opensta.FLOP
    assert export.pins["launch_chain/D"] == "d" and export.pins["capture_chain/RESET_B"] == "rst_n"
    assert export.pins["u_nand2/B"] == "vdd" and export.pins["u_xor2/B"] == "0"
    assert export.pins["chain_mux2/S"] == "0" and export.pins["chain_a21oi/A2"] == "vdd"
    assert export.pins["capture_chain/D"] == "c_buf8" and export.pins["chain_buf8/X"] == "c_buf8"
    assert export.path("chain", "fall").launch_edge == "fall"
    print(f"{len(export.instances)} instances, {len(export.nets)} nets")


def test_stage_slew_is_its_own_arcs(export):
    report = [point for point in opensta.read_path_report(FIXTURE / "nand2_rise.path") if point.pin == "u_nand2/Y"]
    stage = [stage for stage in export.path("nand2", "rise").stages if stage.instance == "u_nand2"]
    print(f"u_nand2/Y rising: path report slew {report[0].slew_ns} ns, stage slew {stage[0].slew_ns} ns")
    # The path report holds the worst slew of every arc into Y; the stage takes A falling to Y rising
    assert report[0].slew_ns == pytest.approx(0.06653)
    assert stage[0].slew_ns == pytest.approx(0.05946)


def test_only_outputs_are_left_open(export):
    open_pins = sorted(f"{instance}/{port}" for instance, cell in export.instances.items()
                       for port in export.ports[cell] if f"{instance}/{port}" not in export.pins)
    print(f"{len(open_pins)} open pins, all outputs")
    assert "capture_chain/Q" in open_pins and "launch_chain/Q_N" in open_pins and "load_nand2_0/Y" in open_pins
    for pin in open_pins:
        instance, port = pin.rsplit("/", 1)
        assert port in opensta.OUTPUT_PINS[export.instances[instance]], pin


def test_input_with_nothing_driving_it_fails(kit, tmp_path):
    folder = copy_fixture(tmp_path)
    for edge in ("rise", "fall"):
        edit(folder / f"nand2_{edge}.sp_1.sp", "v1 u_nand2/B 0 1.200\n")
    with pytest.raises(opensta.PathError, match=rf"{re.escape(str(folder))}: input u_nand2/B .*is driven by nothing"):
        opensta.read_export(folder, kit, VNOM, names=KEPT)


def test_load_input_with_nothing_driving_it_fails(kit, tmp_path):
    folder = copy_fixture(tmp_path)
    for edge in ("rise", "fall"):
        edit(folder / f"nand2_{edge}.sp_1.sp", "v4 load_nand2_0/B 0 1.200\n")
    with pytest.raises(opensta.PathError, match="input load_nand2_0/B .*is driven by nothing"):
        opensta.read_export(folder, kit, VNOM, names=KEPT)


def test_input_tied_in_one_deck_only_is_driven(kit, tmp_path):
    folder = copy_fixture(tmp_path)
    edit(folder / "nand2_fall.sp_1.sp", "v1 u_nand2/B 0 1.200\n")
    assert opensta.read_export(folder, kit, VNOM, names=KEPT).pins["u_nand2/B"] == "vdd"


def test_design_cell_without_pin_directions_fails(kit, tmp_path):
    design = tmp_path / "paths.v"
    text = opensta.DESIGN.read_text()
    extra = "  sg13g2_inv_2 u_extra (.A(one), .Y(fan[0]));\nendmodule"
    assert text.count("endmodule") == 1
    design.write_text(text.replace("endmodule", extra))
    with pytest.raises(opensta.PathError, match="sg13g2_inv_2 .*no table of output pins"):
        opensta.read_export(FIXTURE, kit, VNOM, names=KEPT, design=design)


def test_output_pin_that_the_cell_lacks_fails(kit, monkeypatch):
    monkeypatch.setitem(opensta.OUTPUT_PINS, "sg13g2_buf_8", ("Y",))
    with pytest.raises(opensta.PathError, match="sg13g2_buf_8: output pin Y of OUTPUT_PINS is not a port"):
        opensta.read_export(FIXTURE, kit, VNOM, names=KEPT)


def test_output_pins_match_the_kit_verilog(kit):
    path = kit.root / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
    assert path.is_file(), f"missing kit Verilog model {path}"
    text = path.read_text()
    assert set(opensta.design_cells()) <= set(opensta.OUTPUT_PINS)
    for cell in opensta.OUTPUT_PINS:
        bodies = re.findall(rf"^\s*module\s+{cell}\s*\(.*?^\s*endmodule", text, re.S | re.M)
        assert bodies, f"{path}: no module {cell}"
        for body in bodies:
            outputs = {name.strip() for line in re.findall(r"^\s*output\s+([^;]+);", body, re.M)
                       for name in line.split(",")}
            print(f"{cell}: outputs {sorted(outputs)}")
            assert outputs == set(opensta.OUTPUT_PINS[cell]), cell


def test_missing_export_file_fails(kit, tmp_path):
    folder = copy_fixture(tmp_path)
    (folder / "chain_fall.dcalc").unlink()
    with pytest.raises(opensta.PathError, match="missing OpenSTA delay calculation"):
        opensta.read_export(folder, kit, VNOM, names=KEPT)


def test_launch_data_tie_must_follow_the_edge(kit, tmp_path):
    folder = copy_fixture(tmp_path)
    edit(folder / "nand2_rise.sp_1.sp", "v1 launch_nand2/D 0 0.000", "v1 launch_nand2/D 0 1.200")
    with pytest.raises(opensta.PathError, match="data input of launch_nand2 is not tied high for the rising launch"):
        opensta.read_export(folder, kit, VNOM, names=KEPT)


# OpenSTA itself

def test_opensta_warning_fails_the_export(kit, sta, tmp_path):
    sdc = tmp_path / "paths.sdc"
    sdc.write_text(opensta.SDC.read_text() + "set_load 0.001 [get_nets nokit_net]\n")
    with pytest.raises(opensta.PathError, match="OpenSTA on export_paths.tcl: Warning"):
        opensta.export(kit, tmp_path / "export", sdc=sdc)
