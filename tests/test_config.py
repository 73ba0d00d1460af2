# Configuration files

import pytest

from conftest import ROOT

from ixtrap import config


def write(tmp_path, text, name="case.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_example_and_ci_profiles_load():
    for name in ("configs/example.toml", "configs/ci.toml"):
        loaded = config.load(name)
        print(f"{name}: I_crit {loaded.devices['i_crit_nA']:g} nA, corners {loaded.kit['corners']}")
        assert loaded.devices["idvg_vds_mV"] == 50


def test_key_without_unit_fails(tmp_path):
    path = write(tmp_path, "[devices]\ni_crit = 100\n")
    with pytest.raises(config.ConfigError, match=r"case.toml.*'i_crit' has no unit.*i_crit_nA"):
        config.load(path)


def test_unknown_key_and_section_fail(tmp_path):
    with pytest.raises(config.ConfigError, match="unknown key 'sweep_mV'"):
        config.load(write(tmp_path, "[devices]\nsweep_mV = 5\n"))
    with pytest.raises(config.ConfigError, match=r"unknown section \[device\]"):
        config.load(write(tmp_path, "[device]\ni_crit_nA = 100\n"))


def test_idvg_vds_just_past_100_mV_fails(tmp_path):
    print("abs(Vds) of 100 mV is accepted, 100.1 mV is rejected")
    assert config.load(write(tmp_path, "[devices]\nidvg_vds_mV = 100\n")).devices["idvg_vds_mV"] == 100
    with pytest.raises(config.ConfigError, match="idvg_vds_mV = 100.1 is outside"):
        config.load(write(tmp_path, "[devices]\nidvg_vds_mV = 100.1\n"))
    with pytest.raises(config.ConfigError, match="idvg_vds_mV"):
        config.load(write(tmp_path, "[devices]\nidvg_vds_mV = 0\n"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(config.ConfigError, match="none.toml: configuration file not found"):
        config.load(tmp_path / "none.toml")
    with pytest.raises(config.ConfigError, match="garbled.toml: not valid TOML"):
        config.load(write(tmp_path, "[devices\ni_crit_nA = = 1\n", "garbled.toml"))


def test_wrong_types_fail(tmp_path):
    with pytest.raises(config.ConfigError, match="i_crit_nA must be a finite number"):
        config.load(write(tmp_path, '[devices]\ni_crit_nA = "100"\n'))
    with pytest.raises(config.ConfigError, match="idvd_vgs_V holds"):
        config.load(write(tmp_path, '[devices]\nidvd_vgs_V = [0.1, -0.2]\n'))
    with pytest.raises(config.ConfigError, match="unknown corner 'tf'"):
        config.load(write(tmp_path, '[kit]\ncorners = ["tt", "tf"]\n'))


# Variability tables

CASE = ROOT / "tests" / "cases" / "variability.toml"


def case_with(tmp_path, old, new, name="case.toml"):
    text = CASE.read_text()
    assert old in text, old
    return write(tmp_path, text.replace(old, new, 1), name)


def test_variability_case_loads():
    loaded = config.load(CASE)
    print(f"{CASE.name}: {loaded.variability}")
    assert loaded.variability["nmos"]["B_eta_mV_um2"] == 0.0197
    assert loaded.variability["pmos"]["A_vth_mV_um"] == 2.2
    assert loaded.missions["nominal"]["stress_supply"] == "nominal"
    assert loaded.missions["operating"]["ages_s"] == [31557600.0, 315576000.0]


def test_profiles_carry_the_example_parameters():
    for name in ("configs/example.toml", "configs/ci.toml"):
        loaded = config.load(ROOT / name)
        for polarity, a_vth in (("nmos", 3.9), ("pmos", 2.2)):
            assert loaded.variability[polarity] == {"A_vth_mV_um": a_vth, "B_eta_mV_um2": 0.0197, "g0_mV": 3.31,
                                                    "m": 3.24, "n": 0.2}, f"{name} [variability.{polarity}]"
        assert set(loaded.missions) == {"operating", "nominal"}
        assert loaded.missions["nominal"]["stress_supply"] == "nominal"
        assert loaded.missions["operating"]["stress_supply"] == "operating"


@pytest.mark.parametrize("old, new, message", [
    ("A_vth_mV_um = 3.9", "A_vth = 3.9", r"\[variability.nmos\] key 'A_vth' has no unit; write it as 'A_vth_mV_um'"),
    ("B_eta_mV_um2 = 0.0197", "B_eta = 0.0197", "'B_eta' has no unit; write it as 'B_eta_mV_um2'"),
    ("g0_mV = 3.31", "g0 = 3.31", "'g0' has no unit"),
    ("ages_s = [31557600", "ages = [31557600", r"\[missions.operating\] key 'ages' has no unit; write it as 'ages_s'"),
    ('stress_supply = "operating"', "stress_supply = 0.9", "a voltage is written as stress_supply_V"),
])
def test_variability_key_without_unit_fails(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=r"case.toml: .*" + message):
        config.load(case_with(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("g0_mV = 3.31\n", "", r"\[variability.nmos\] is missing the key 'g0_mV'"),
    ("duty = 0.5\n", "", r"\[missions.operating\] is missing the key 'duty'"),
    ("seed = 20261220\n", "", r"\[sampler\] is missing the key 'seed'"),
    ("[variability.pmos]", "[variability.pfet]", r"\[variability.pfet\] names an unknown polarity"),
    ("[missions.operating]", "[mission.operating]", r"unknown section \[mission\]"),
    ('stress_supply = "operating"', 'stress_supply = "idle"', "stress_supply 'idle' is unknown"),
    ('stress_supply = "operating"', 'stress_supply = "operating"\nstress_supply_V = 0.9', "exactly one of"),
    ('stress_supply = "operating"\n', "", "exactly one of"),
    ("ages_s = [31557600, 315576000]", "ages_s = [315576000, 31557600]", "must rise strictly"),
    ("ages_s = [31557600, 315576000]", "ages_s = [0, 315576000]", "every age must be a positive"),
    ("bench_trap_means = [0.5, 5, 50]", "bench_trap_means = [0.5, -5]", "every trap mean must be positive"),
])
def test_variability_tables_with_a_fault_fail(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=r"case.toml: .*" + message):
        config.load(case_with(tmp_path, old, new))


@pytest.mark.parametrize("old, good, bad, message", [
    ("A_vth_mV_um = 3.9", "A_vth_mV_um = 0", "A_vth_mV_um = -0.001", "A_vth_mV_um must be zero or more"),
    ("B_eta_mV_um2 = 0.0197", "B_eta_mV_um2 = 1e-9", "B_eta_mV_um2 = 0", "B_eta_mV_um2 must be positive"),
    ("m = 3.24", "m = 1e-6", "m = -3.24", "m must be positive"),
    ("n = 0.2", "n = 1e-6", "n = 0", "n must be positive"),
    ("duty = 0.5", "duty = 1", "duty = 1.0001", "duty must lie in"),
    ("duty = 0.5", "duty = 1e-6", "duty = 0", "duty must lie in"),
])
def test_variability_parameter_just_past_its_limit_fails(tmp_path, old, good, bad, message):
    print(f"{good} is accepted, {bad} is rejected")
    config.load(case_with(tmp_path, old, good, "good.toml"))
    with pytest.raises(config.ConfigError, match=r"bad.toml: .*" + message):
        config.load(case_with(tmp_path, old, bad, "bad.toml"))


def test_variability_tables_come_together(tmp_path):
    text = CASE.read_text()
    without_missions = text[:text.index("[missions.operating]")] + text[text.index("[sampler]"):]
    with pytest.raises(config.ConfigError, match=r"part.toml: \[missions\] is missing"):
        config.load(write(tmp_path, without_missions, "part.toml"))
    device_only = config.load(write(tmp_path, "[devices]\ni_crit_nA = 100\n", "devices.toml"))
    with pytest.raises(config.ConfigError, match=r"devices.toml: no \[variability\].*the sampler needs them"):
        device_only.variability_model()


def test_missing_and_garbled_variability_files_fail(tmp_path):
    with pytest.raises(config.ConfigError, match="variability.toml: configuration file not found"):
        config.load(tmp_path / "variability.toml")
    garbled = CASE.read_text().replace("[variability.pmos]", "[variability.pmos", 1)
    with pytest.raises(config.ConfigError, match="garbled.toml: not valid TOML"):
        config.load(write(tmp_path, garbled, "garbled.toml"))
