# Device tables

import numpy as np
import pytest

from ixtrap import tables

VGS = np.array([0.0, 0.025, 0.05, 0.075, 0.1])
VDS = np.array([0.0, 0.0025, 0.005, 0.03, 0.055])


def analytic(vgs, vds):
    """Exponential in Vgs and linear in Vds, so the lookup must be exact; every corner differs."""
    return 1e-9 * np.exp(vgs / 0.03) * (2e-3 + 0.8 * vds)


def table():
    return tables.DeviceTable("nmos3_tt", VGS, VDS, analytic(VGS[:, None], VDS[None, :]))


def test_corners_all_differ():
    corners = table().current[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(np.round(corners, 20))) == 4


@pytest.mark.parametrize("vgs, vds, where", [
    (0.0375, 0.0175, "off the grid in both axes"),
    (0.0625, 0.00125, "in the first Vds interval"),
    (0.0875, 0.04, "in the last Vgs interval"),
    (0.0125, 0.05, "in the last Vds interval"),
    (0.0999, 0.0549, "in the last interval of both axes"),
])
def test_lookup_off_grid(vgs, vds, where):
    print(f"lookup {where}: Vgs {vgs} V, Vds {vds} V")
    assert table().lookup(vgs, vds) == pytest.approx(analytic(vgs, vds), rel=1e-9)


def test_lookup_by_hand():
    print("midway in both axes of the first cell, computed by hand")
    # log-midway along Vgs at Vds 0 and 2.5 mV, then the mean of the two
    low = np.sqrt(analytic(0.0, 0.0) * analytic(0.025, 0.0))
    high = np.sqrt(analytic(0.0, 0.0025) * analytic(0.025, 0.0025))
    assert table().lookup(0.0125, 0.00125) == pytest.approx((low + high) / 2, rel=1e-12)


def test_lookup_on_grid_and_at_the_corners():
    grid = table()
    for i, j in ((0, 0), (0, -1), (-1, 0), (-1, -1), (2, 3)):
        assert grid.lookup(VGS[i], VDS[j]) == pytest.approx(grid.current[i, j], rel=1e-12)


def test_zero_current_column_is_linear():
    current = analytic(VGS[:, None], VDS[None, :])
    current[:, 0] = 0.0
    grid = tables.DeviceTable("pmos1_ff", VGS, VDS, current)
    expected = 0.5 * np.sqrt(current[1, 1] * current[2, 1])
    assert grid.lookup(0.0375, 0.00125) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vgs, vds", [(-0.001, 0.01), (0.1001, 0.01), (0.05, -1e-4), (0.05, 0.0551),
                                      (np.nan, 0.01)])
def test_lookup_outside_fails(vgs, vds):
    print(f"Vgs {vgs} V, Vds {vds} V lies outside the table and must fail")
    with pytest.raises(tables.TableError, match="nmos3_tt.*outside the table"):
        table().lookup(vgs, vds)


def test_bad_tables_fail():
    with pytest.raises(tables.TableError, match="strictly rising"):
        tables.DeviceTable("t", VGS[::-1], VDS, analytic(VGS[:, None], VDS[None, :]))
    with pytest.raises(tables.TableError, match="shape"):
        tables.DeviceTable("t", VGS, VDS, np.ones((3, 3)))
    current = analytic(VGS[:, None], VDS[None, :])
    current[1, 1] = np.nan
    with pytest.raises(tables.TableError, match="non-finite"):
        tables.DeviceTable("t", VGS, VDS, current)


def test_write_and_read_back(tmp_path):
    path = tmp_path / "nmos3_tt.csv"
    table().write(path)
    again = tables.DeviceTable.read(path)
    assert np.allclose(again.current, table().current, rtol=1e-12)
    assert np.allclose(again.vds, VDS) and np.allclose(again.vgs, VGS)


def test_missing_and_garbled_table_files_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing table file"):
        tables.DeviceTable.read(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("vgs_V,0,0.0025\n0,abc,1e-9\n0.025\n")
    with pytest.raises(tables.TableError):
        tables.DeviceTable.read(garbled)


def test_axes():
    vds = tables.vds_axis(0.0025, 0.1, 0.025, 1.2)
    assert len(vds) == 41 + 44 and vds[40] == pytest.approx(0.1) and vds[41] == pytest.approx(0.125)
    assert tables.vgs_axis(0.025, 1.2)[-1] == pytest.approx(1.2)
    with pytest.raises(tables.TableError, match="ends at"):
        tables.vgs_axis(0.025, 1.21)


def test_playback_bound_just_past_each_limit():
    flat = tables.DeviceTable("t", VGS, VDS, np.full((5, 5), 100e-9))
    print("table 100 nA, bound 5 % of ngspice: 95.3 and 105.2 nA pass, 95.2 and 105.3 nA miss")
    _, ratio = tables.playback_error(flat, [0.05] * 4, [0.01] * 4, [95.3e-9, 105.2e-9, 95.2e-9, 105.3e-9], 1.0, 1.0)
    assert ratio[0] < 1 and ratio[1] < 1 and ratio[2] > 1 and ratio[3] > 1
    print("1 nA W/L floor with W/L = 2: 1.9 nA off passes, 2.1 nA off misses")
    small = tables.DeviceTable("t", VGS, VDS, np.full((5, 5), 10e-12))
    _, ratio = tables.playback_error(small, [0.05, 0.05], [0.01, 0.01], [10e-12 + 1.9e-9, 10e-12 + 2.1e-9], 2.0, 1.0)
    assert ratio[0] < 1 < ratio[1]


def test_table_accepted_up_to_its_bound():
    print("worst playback 1.0 of the bound is accepted, 1.0001 is left out")
    assert tables.accepted(1.0) and not tables.accepted(1.0001)
    assert list(tables.accepted(np.array([1.0001, 0.5]))) == [False, True]
