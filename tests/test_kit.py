# Kit access

import pytest

from ixtrap import kit


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.find("nokit")


def test_kit_missing_under_pdk_root_fails(tmp_path):
    with pytest.raises(kit.KitError, match=f"kit 'ihp-sg13g2' is not installed under {tmp_path}"):
        kit.find("ihp-sg13g2", pdk_root=tmp_path)


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    with pytest.raises(kit.KitError, match=r"missing file .*ngspice/\.spiceinit"):
        kit.find("ihp-sg13g2", pdk_root=tmp_path)


def test_nominal_voltage_from_the_typical_library():
    found = kit.find()
    vnom = kit.nominal_voltage(found.typical_liberty)
    print(f"V_nom of {found.typical_liberty.name}: {vnom} V")
    assert vnom == 1.2


def test_nominal_voltage_missing_or_garbled(tmp_path):
    with pytest.raises(kit.KitError, match="missing Liberty file"):
        kit.nominal_voltage(tmp_path / "none.lib")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n  cell (a) {\n  nom_voltage : 1.0;\n")
    with pytest.raises(kit.KitError, match="empty.lib: no nom_voltage"):
        kit.nominal_voltage(empty)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  nom_voltage : one;\n")
    with pytest.raises(kit.KitError, match="garbled.lib:2: nom_voltage 'one' is not a number"):
        kit.nominal_voltage(garbled)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'tf'"):
        kit.find().corner_lib("tf")


def test_delvto_subcircuits_keep_the_kit_lines():
    text = kit.delvto_subcircuits(kit.find())
    assert ".subckt delvto_lv_nmos d g s b delvto_v=0" in text
    assert ".subckt delvto_lv_pmos d g s b delvto_v=0" in text
    assert "delvto=0" not in text and text.count("delvto=delvto_v") == 12


def test_mismatch_parameter_missing_or_garbled(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    fake = kit.Kit("ihp-sg13g2", tmp_path / "ihp-sg13g2")
    with pytest.raises(kit.KitError, match="missing file .*sg13g2_moslv_mismatch.lib"):
        kit.mismatch_A_vth(fake)
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(kit.KitError, match="no sg13g2_lv_pmos_delvto_mm"):
        kit.mismatch_A_vth(fake)
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
                                                      ".param sg13g2_lv_pmos_delvto_mm = 2.2m\n")
    with pytest.raises(kit.KitError, match="'2.2m' is not a number"):
        kit.mismatch_A_vth(fake)


def test_mismatch_parameter_of_the_kit():
    found = kit.mismatch_A_vth(kit.find())
    print(f"kit A_Vth {found}")
    assert found == pytest.approx({"nmos": 3.9, "pmos": 2.2})
