# Figures of the device rows

import numpy as np
import pandas as pd
import pytest

from ixtrap import devices, spice
from test_extract import VGS, exponential


def result(order):
    """A corner result with unequal errors, each worst at one end of its table; order reverses every table, so
    each worst moves to the other end."""
    def arrange(frame):
        return frame if order == "forward" else frame.iloc[::-1].reset_index(drop=True)

    vth = pd.DataFrame({"polarity": ["nmos", "pmos"], "size": [3, 4], "vth_cc_V": [0.4, 0.45], "vth_gm_V": [0.5, 0.55]})
    playback = pd.DataFrame({"table": ["pmos4_tt", "nmos3_tt", "nmos1_tt"],
                             "worst_ratio": [0.9, 0.2, 0.4],
                             "worst_error_pct": [4.5, 1.0, 2.0]})
    shifts = pd.DataFrame({"polarity": ["nmos"] * 3 + ["pmos"] * 3,
                           "error_cc_V": [-3e-4, 1e-5, 2e-5, -2e-4, 1e-4, 4e-4],
                           "error_gm_V": [7e-5, 1e-5, -2e-5, 1e-5, 0.0, -6e-5]})
    delvto = pd.DataFrame({"polarity": ["nmos"] * 2 + ["pmos"] * 2,
                           "vth_cc_delvto_V": [0.45, 0.35, 0.40, 0.5003],
                           "vth_cc_series_V": [0.45, 0.35, 0.4001, 0.50],
                           "distance_V": [2e-6, 1e-6, 3e-4, 8e-4]})
    return devices.CornerResult("tt", None, vth, arrange(shifts), arrange(delvto), arrange(playback))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_is_picked_in_both_orders(order):
    found = devices.figures(result(order))
    print(f"{order}: {found}")
    assert found["table_playback_worst_ratio"] == pytest.approx(0.9)
    assert found["table_playback_worst_pct"] == pytest.approx(4.5)
    assert found["shift_error_nmos_cc_mV"] == pytest.approx(0.3)
    assert found["shift_error_pmos_cc_mV"] == pytest.approx(0.4)
    assert found["shift_error_nmos_gm_mV"] == pytest.approx(0.07)
    assert found["shift_error_pmos_gm_mV"] == pytest.approx(0.06)
    assert found["series_delvto_vth_mV"] == pytest.approx(0.3)
    assert found["series_delvto_curve_nmos_mV"] == pytest.approx(0.002)
    assert found["series_delvto_curve_pmos_mV"] == pytest.approx(0.8)
    assert found["vth_cc_pmos4_mV"] == pytest.approx(450)
    assert found["tables_left_out"] == 0


def test_missing_rows_fail():
    broken = result("forward")
    broken.shifts = broken.shifts[broken.shifts.polarity == "nmos"]
    with pytest.raises(ValueError, match="pmos shift recovery"):
        devices.figures(broken)
    broken = result("forward")
    broken.playback.loc[1, "worst_ratio"] = np.nan
    with pytest.raises(ValueError, match="table playback"):
        devices.figures(broken)


def test_horizontal_distance_by_hand():
    print("a curve shifted by 0.7 mV lies 0.7 mV from the original")
    reference = exponential(VGS)
    assert devices.horizontal_distance(VGS, reference, exponential(VGS, shift=0.0007), 1e-12) == \
        pytest.approx(0.0007, abs=1e-9)


@pytest.mark.parametrize("low_shift, high_shift", [(0.0002, 0.0009), (0.0009, 0.0002)])
def test_horizontal_distance_takes_the_worst_in_both_orders(low_shift, high_shift):
    reference = exponential(VGS)
    other = np.where(VGS < 0.6, exponential(VGS, shift=low_shift), exponential(VGS, shift=high_shift))
    found = devices.horizontal_distance(VGS, reference, other, 1e-12)
    print(f"shifts {low_shift} and {high_shift} V: worst {found} V")
    assert found == pytest.approx(max(low_shift, high_shift), abs=1e-9)


def test_horizontal_distance_ignores_currents_below_the_floor():
    reference = exponential(VGS)
    other = np.where(VGS < 0.2, exponential(VGS, shift=0.01), exponential(VGS, shift=0.0001))
    assert devices.horizontal_distance(VGS, reference, other, 1e-9) == pytest.approx(0.0001, abs=1e-9)


def test_horizontal_distance_without_common_currents_fails():
    reference = exponential(VGS)
    with pytest.raises(ValueError, match="share no current"):
        devices.horizontal_distance(VGS, reference, exponential(VGS), 1e3)
    with pytest.raises(ValueError, match="no crossing"):
        devices.horizontal_distance(VGS, np.where(VGS < 0.5, 0.0, reference), reference, 1e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tables_left_out_count_just_past_the_bound(order):
    missed = result(order)
    missed.playback["worst_ratio"] = [1.0, 1.0001, 0.3] if order == "forward" else [0.3, 1.0001, 1.0]
    assert devices.figures(missed)["tables_left_out"] == 1


# V_th,sup and the threshold file

def vth_table(nmos3, pmos4):
    rows = []
    for polarity, size in devices.devices():
        value = {("nmos", 3): nmos3, ("pmos", 4): pmos4}.get((polarity, size), 0.3 + 0.01 * size)
        width, length = devices.SIZES[size]
        rows.append({"polarity": polarity, "size": size, "w_um": width, "l_um": length,
                     "vth_cc_V": value, "vth_gm_V": value + 0.08})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("nmos3, pmos4, expected", [(0.456486, 0.450212, 0.456), (0.450212, 0.456486, 0.456),
                                                    (0.4565, 0.41, 0.457), (0.41, 0.45649, 0.456)])
def test_threshold_supply_takes_the_larger_in_both_orders(nmos3, pmos4, expected):
    print(f"nmos3 {nmos3} V, pmos4 {pmos4} V: V_th,sup {expected} V")
    assert devices.threshold_supply(vth_table(nmos3, pmos4)) == expected


def test_threshold_supply_ignores_the_other_sizes():
    table = vth_table(0.40, 0.41)
    table.loc[(table.polarity == "nmos") & (table["size"] == 2), "vth_cc_V"] = 0.9
    assert devices.threshold_supply(table) == 0.41


def test_read_vth_round_trip_and_faults(tmp_path):
    path = tmp_path / "vth.csv"
    vth_table(0.4565, 0.4502).to_csv(path, index=False)
    assert devices.threshold_supply(devices.read_vth(path)) == 0.457
    with pytest.raises(spice.SpiceError, match="missing threshold file .*none.csv"):
        devices.read_vth(tmp_path / "none.csv")
    short = vth_table(0.4565, 0.4502)
    short[~((short.polarity == "pmos") & (short["size"] == 4))].to_csv(path, index=False)
    with pytest.raises(spice.SpiceError, match="vth.csv: 0 rows for pmos4"):
        devices.read_vth(path)
    broken = vth_table(0.4565, 0.4502)
    broken["vth_cc_V"] = broken["vth_cc_V"].astype(object)
    broken.loc[0, "vth_cc_V"] = "n/a"
    broken.to_csv(path, index=False)
    with pytest.raises(spice.SpiceError, match="vth.csv: Vth,cc of nmos1 is not a positive number"):
        devices.read_vth(path)
    path.write_text("polarity,size\nnmos,1\n")
    with pytest.raises(spice.SpiceError, match="vth.csv: no column w_um"):
        devices.read_vth(path)


def test_reference_thresholds_need_their_sizes():
    table = vth_table(0.4565, 0.4502)
    assert devices.reference_thresholds(table) == {"nmos": 0.4565, "pmos": 0.4502}
    with pytest.raises(ValueError, match="no single Vth,cc of pmos4"):
        devices.reference_thresholds(table[~((table.polarity == "pmos") & (table["size"] == 4))])
