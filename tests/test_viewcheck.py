# Second checks of the Liberty figures

import pytest

from ixtrap import cli, devices, netlist, opensta, spice, viewcheck


@pytest.fixture(scope="module")
def cells(kit):
    return netlist.read_cells(kit.file(kit.cell_netlist), opensta.design_cells())


def test_leakage_against_its_pmos_alone(kit, ngspice, cells, tmp_path):
    found = viewcheck.leakage_check(kit, cells, 0.456, tmp_path, devices.model_lines(kit, "tt"))
    print(found)
    # By hand: the supply times the off currents of both pMOS, each read back from its own run
    off = [viewcheck.device_off_current(kit, device, 0.456, tmp_path / f"again_{device.name}",
                                        devices.model_lines(kit, "tt"))
           for device in cells[viewcheck.LEAKAGE_CELL].transistors if device.polarity == "pmos"]
    assert found["hand_W"] == pytest.approx(0.456 * sum(off), rel=1e-6)
    assert found["error_pct"] == pytest.approx(100 * (found["cell_W"] / found["hand_W"] - 1))
    assert abs(found["error_pct"]) < viewcheck.LEAKAGE_BOUND_PCT


def test_off_currents_of_both_polarities_are_drawn_currents(kit, ngspice, cells, tmp_path):
    devices_ = {device.polarity: device for device in cells[viewcheck.LEAKAGE_CELL].transistors}
    found = {polarity: viewcheck.device_off_current(kit, device, 1.2, tmp_path / polarity,
                                                    devices.model_lines(kit, "tt"))
             for polarity, device in devices_.items()}
    print(found)
    assert all(0 < value < 1e-9 for value in found.values())
    # A device turned on instead would draw microamperes, so the off biasing shows in the figure
    assert found["nmos"] != pytest.approx(found["pmos"], rel=0.01)


def test_energy_against_a_second_run(kit, ngspice, cells, tmp_path):
    found = viewcheck.energy_check(kit, cells, 1.2, tmp_path, devices.model_lines(kit, "tt"))
    print(found)
    assert found["first_J"] > 0 and found["second_J"] > 0
    assert abs(found["error_pct"]) < viewcheck.ENERGY_BOUND_PCT


def test_missing_models_fail_with_their_path(kit, ngspice, cells, tmp_path):
    device = cells[viewcheck.LEAKAGE_CELL].transistors[0]
    with pytest.raises(spice.SpiceError, match="nokit"):
        viewcheck.device_off_current(kit, device, 0.456, tmp_path, ".lib /nonexistent/nokit/cornerMOSlv.lib mos_tt")


def test_liberty_bench_names_a_missing_file(tmp_path, capsys):
    status = cli.main(["bench", "liberty", "--config", "configs/ci.toml", "--corner", "tt", "--temp", "25",
                       "--vdd", "0.456", "--liberty", str(tmp_path / "nokit"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert f"missing Liberty file {tmp_path / 'nokit' / 'ixtrap_sg13g2_tt_0p456V_25C.lib'}" in capsys.readouterr().err
    status = cli.main(["bench", "liberty", "--config", "configs/ci.toml", "--corner", "tt", "--temp", "25",
                       "--liberty", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 2 and "needs --vdd" in capsys.readouterr().err
