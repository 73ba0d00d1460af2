# Device array in ngspice at the typical corner

import numpy as np
import pytest

from ixtrap import config, devices, extract, kit, spice

SETTINGS = config.parse({}).devices


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    found = kit.find()
    vnom = kit.nominal_voltage(found.typical_liberty)
    folder = tmp_path_factory.mktemp("tt")
    print("running the device array at tt")
    result = devices.measure_corner(found, "tt", 25.0, SETTINGS, vnom, folder)
    return found, vnom, folder, result


def single_device(found, folder, polarity, size, vgs, vds):
    """abs(Id) of one bare kit device at one operating point, in a deck of its own."""
    width, length = devices.SIZES[size]
    sign = 1 if polarity == "nmos" else -1
    deck = "\n".join([
        "* single device operating point",
        found.corner_lib("tt"), ".temp 25",
        f"vg g 0 dc {sign * vgs:.9g}", f"vd d 0 dc {sign * vds:.9g}",
        f"xm d g 0 0 sg13_lv_{polarity} w={width}u l={length}u ng=1 m=1",
        ".control", "set filetype=binary", "op", "write point.raw i(vd)", ".endc", ".end", ""])
    raw, = spice.run(deck, folder, found, name="op", outputs=("point.raw",))
    return abs(float(spice.read_raw(raw)[0]["i(vd)"][0]))


@pytest.mark.parametrize("polarity, size", [("nmos", 3), ("pmos", 4)])
def test_vth_cc_against_a_second_simulation(typical, polarity, size):
    found, vnom, folder, result = typical
    row = result.vth[(result.vth.polarity == polarity) & (result.vth["size"] == size)].iloc[0]
    width, length = devices.SIZES[size]
    current = single_device(found, folder / f"op_{polarity}{size}", polarity, size, row.vth_cc_V, 0.05)
    target = 100e-9 * width / length
    print(f"{polarity}{size}: Vth,cc {1000 * row.vth_cc_V:.2f} mV gives {current * 1e9:.1f} nA, criterion {target * 1e9:.1f} nA")
    assert current == pytest.approx(target, rel=0.01)


def test_ion_against_a_second_simulation(typical):
    found, vnom, folder, result = typical
    row = result.vth[(result.vth.polarity == "pmos") & (result.vth["size"] == 1)].iloc[0]
    current = single_device(found, folder / "op_ion", "pmos", 1, vnom, vnom)
    print(f"pmos1 Ion {row.ion_A * 1e6:.2f} uA against {current * 1e6:.2f} uA")
    assert row.ion_A == pytest.approx(current, rel=1e-3)


def test_ioff_against_a_second_simulation(typical):
    found, vnom, folder, result = typical
    row = result.vth[(result.vth.polarity == "nmos") & (result.vth["size"] == 3)].iloc[0]
    current = single_device(found, folder / "op_ioff", "nmos", 3, 0.0, vnom)
    print(f"nmos3 Ioff {row.ioff_A * 1e12:.3f} pA against {current * 1e12:.3f} pA")
    assert row.ioff_A == pytest.approx(current, rel=1e-3)


def test_thresholds_within_the_sweep(typical):
    _, _, _, result = typical
    print(result.vth[["polarity", "size", "vth_cc_V", "vth_gm_V"]].to_string(index=False))
    assert len(result.vth) == 16
    assert (result.vth.vth_cc_V > 0.1).all() and (result.vth.vth_cc_V < 0.8).all()


def test_shift_reaches_only_its_own_device(typical, tmp_path):
    found, vnom, _, result = typical
    sweeps = devices.Sweeps.from_config(SETTINGS, vnom)
    deck = devices.array_deck(found, "tt", 25.0, sweeps, shifts={("pmos", 4): 0.020, ("nmos", 2): -0.010})
    raw, = spice.run(deck, tmp_path, found, name="device_array", outputs=("idvg.raw",))
    vgs, currents = devices.read_sweep(raw)
    for polarity, size in devices.devices():
        width, length = devices.SIZES[size]
        fresh = result.vth[(result.vth.polarity == polarity) & (result.vth["size"] == size)].vth_cc_V.iloc[0]
        moved = extract.vth_cc(devices.name(polarity, size), vgs, currents[(polarity, size)], width, length) - fresh
        expected = {("pmos", 4): 0.020, ("nmos", 2): -0.010}.get((polarity, size), 0.0)
        assert moved == pytest.approx(expected, abs=1e-6), devices.name(polarity, size)


def test_missing_and_garbled_result_files_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing result file"):
        devices.read_sweep(tmp_path / "idvg.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nPlotname: DC\nNo. Variables: two\n\x00\x01")
    with pytest.raises(spice.SpiceError, match="garbled.raw"):
        devices.read_sweep(garbled)


def test_grid_off_the_plan_fails(typical):
    _, vnom, folder, _ = typical
    sweeps = devices.Sweeps.from_config(SETTINGS, vnom)
    with pytest.raises(spice.SpiceError, match="off the planned grid|not covered once"):
        devices.read_grid(folder / "array" / "table.raw", sweeps.table_vgs + 0.01, sweeps.table_vds)


def test_failed_ngspice_run_is_an_error(tmp_path):
    found = kit.find()
    deck = "* broken deck\n" + found.corner_lib("tt") + "\nxm d g 0 0 no_such_model w=1u l=1u\n.end\n"
    with pytest.raises(spice.SpiceError, match="broken|ngspice"):
        spice.run(deck, tmp_path, found, name="broken", outputs=("none.raw",))


def test_gate_steps_above_vnom_are_dropped():
    settings = dict(SETTINGS, idvd_vgs_V=[0.4, 1.2, 1.3])
    sweeps = devices.Sweeps.from_config(settings, 1.2)
    assert sweeps.idvd_vgs == [0.4, 1.2] and sweeps.dropped_vgs == [1.3]


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    monkeypatch.setattr(NGspiceSimulator, "spice_exe", [str(tmp_path / "no-ngspice")])
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* empty deck\n.end\n", tmp_path / "run", kit.find(), name="empty", outputs=("x.raw",))


def test_every_run_records_its_processor_time(tmp_path):
    found = kit.find()
    deck = "* processor time\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    spice.run(deck, tmp_path / "run", found, name="timed")
    seconds = spice.cpu_seconds(tmp_path)
    print(f"processor seconds: {seconds}")
    assert list(seconds) == [(tmp_path / "run" / "timed.cir").resolve()] and seconds[list(seconds)[0]] >= 0


@pytest.mark.parametrize("text", ["", "0.5", "0.5 many"])
def test_garbled_processor_time_fails(tmp_path, text):
    (tmp_path / "deck.cpu").write_text(text)
    with pytest.raises(spice.SpiceError, match="deck.cpu: not two numbers of seconds"):
        spice.cpu_seconds(tmp_path)


def test_a_run_past_its_time_out_is_killed_and_fails(tmp_path):
    import subprocess

    deck = tmp_path / "slow.cir"
    process = subprocess.Popen(["sleep", "30"])
    with pytest.raises(spice.SpiceError, match="slow.cir: ngspice did not end within 0.2 s"):
        spice.reap(process, deck, timeout=0.2)
    assert process.returncode == -9 and not deck.with_suffix(".cpu").exists()
