# Configuration files

import pytest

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
