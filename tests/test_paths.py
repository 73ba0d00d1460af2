# Deck composition, measurements and the zero-shift comparisons

import math

import numpy as np
import pandas as pd
import pytest

from ixtrap import opensta, paths, spice
from test_opensta import VNOM, export  # noqa: F401 (the fixture of the exported paths)


# The composed deck

def timing():
    return paths.Timing(VNOM, period=2.6e-9, edge=8.3e-11, max_step=8e-12)


def test_composed_deck(export, tmp_path):
    shifts = {"u_nand2": {"XN0": 0.012, "XP1": -0.03}}
    deck = paths.compose(export, timing(), tmp_path / "cells.sp", ".lib cornerMOSlv.lib mos_tt", shifts)
    lines = deck.splitlines()
    assert lines[0].startswith("* ixtrap path deck")
    for instance in export.instances:
        assert sum(line.startswith(f"x{instance} ") for line in lines) == 1, instance
    assert "xu_nand2 y_nand2 l_nand2 vdd vdd 0 sg13g2_nand2_1 dvt_xn0=0.012 dvt_xp1=-0.03" in lines
    assert [line for line in lines if line.startswith("xcapture_chain ")][0].split()[1:6] == \
        ["open_capture_chain_q", "open_capture_chain_q_n", "clk", "c_buf8", "rst_n"]
    assert "tran 8e-13 7.966e-09 0 8e-12" in lines
    assert not any(line.startswith((".print", ".tran")) for line in lines)
    assert "cw_x_buf8 x_buf8 0 0.04p" not in lines and "cw_c_buf8 c_buf8 0 0.04p" in lines
    found = paths.measures(export, timing())
    assert sum(line.startswith("meas tran ") for line in lines) == len(found) == sum(
        2 * len(path.stages) + 1 for path in export.paths)
    with pytest.raises(paths.PathError, match="shifts name instances that the paths lack: u_nokit"):
        paths.compose(export, timing(), tmp_path / "cells.sp", "", {"u_nokit": {"XN0": 0.01}})


def test_measures_follow_each_edge(export):
    found = {measure.name: measure.command for measure in paths.measures(export, timing())}
    start = timing().events["fall"] - timing().edge
    # chain fall: Q falls, nand2 output rises, a21oi output falls
    assert found["d_chain_fall_2"] == (f"trig v(l_chain) val=0.6 fall=1 td={start:.9g} "
                                       f"targ v(c_nand2) val=0.6 rise=1 td={start:.9g}")
    assert found["s_chain_fall_3"].startswith(f"trig v(c_a21oi) val=0.96 fall=1 td={start:.9g} targ v(c_a21oi) val=0.24")
    assert found["p_chain_fall"].startswith("trig v(clk) val=0.6 rise=1")
    assert found["s_chain_rise_1"].startswith("trig v(l_chain) val=0.24 rise=1")


def test_failed_measurement_fails_its_path_only(export):
    values = {measure.name: (1e-10, None) for measure in paths.measures(export, timing())}
    values["s_chain_rise_4"] = (None, "measurement s_chain_rise_4 failed: trig(TARG) : out of interval")
    values["d_nand2_fall_2"] = (-1e-12, None)
    rows = paths.results(export, values)
    failed = rows[rows["status"] == "failed"]
    assert set(zip(failed["path"], failed["edge"])) == {("chain", "rise"), ("nand2", "fall")}
    assert failed["delay_s"].isna().all() and failed["slew_s"].isna().all()
    assert (failed[failed["path"] == "chain"]["reason"] == values["s_chain_rise_4"][1]).all()
    assert (failed[failed["path"] == "nand2"]["reason"] == "measurement d_nand2_fall_2 is not positive").all()
    ok = rows[rows["status"] == "ok"]
    assert len(ok) == len(rows) - len(failed) and (ok["delay_s"] == 1e-10).all()


# Measurements in ngspice

RC = """* RC measurement check
vin in 0 pwl(0 0 1n 0 1.001n 1 11n 1 11.001n 0)
r1 in out 10k
c1 out 0 100f
.control
tran 1p 20n 0 5p
{measures}
.endc
.end
"""


def test_measurements_against_a_hand_calculation(kit, ngspice, tmp_path):
    tau = 10e3 * 100e-15
    timing_ = paths.Timing(1.0, period=10e-9, edge=1e-12, max_step=5e-12)
    lines = []
    for edge, start in (("rise", 0.9e-9), ("fall", 10.9e-9)):
        first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        lines.append(f"meas tran d_{edge} trig v(in) {paths._cross(edge, 0.5, timing_, start)} "
                     f"targ v(out) {paths._cross(edge, 0.5, timing_, start)}")
        lines.append(f"meas tran s_{edge} trig v(out) {paths._cross(edge, first, timing_, start)} "
                     f"targ v(out) {paths._cross(edge, second, timing_, start)}")
    lines.append("meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1")
    spice.run(RC.format(measures="\n".join(lines)), tmp_path, kit, name="rc", measurements=True)
    values = spice.read_measurements(spice.log_path(tmp_path, "rc"), ["d_rise", "s_rise", "d_fall", "s_fall", "never"])
    print({name: value for name, (value, _) in values.items()})
    for edge in ("rise", "fall"):
        # A step of 1 ps into RC: 50 % after tau ln 2, 20 % to 80 % in tau ln 4
        assert values[f"d_{edge}"][0] == pytest.approx(tau * math.log(2), rel=0.01)
        assert values[f"s_{edge}"][0] == pytest.approx(tau * math.log(4), rel=0.01)
    assert values["never"][0] is None and "out of interval" in values["never"][1]


def test_measurement_log_errors(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("d_a                 =  1.000000e-10 targ=  2e-10 trig=  1e-10\n")
    with pytest.raises(spice.SpiceError, match="no result for measurement d_b"):
        spice.read_measurements(log, ["d_a", "d_b"])
    log.write_text("d_a = 1e-10 targ= 2e-10 trig= 1e-10\nd_a = 2e-10 targ= 3e-10 trig= 1e-10\n")
    with pytest.raises(spice.SpiceError, match="given twice"):
        spice.read_measurements(log, ["d_a"])
    log.write_text("d_a = nan0x targ= 2e-10 trig= 1e-10\n")
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.read_measurements(log, ["d_a"])
    with pytest.raises(spice.SpiceError, match="missing ngspice log"):
        spice.read_measurements(tmp_path / "none.log", ["d_a"])


# Comparisons

def frames(composed_delay, alone_delay, composed_slew=1e-10, alone_slew=1e-10):
    composed = pd.DataFrame({"path": ["p", "p"], "edge": ["rise", "rise"], "stage": [0, 1], "instance": ["", "u"],
                             "delay_s": [2e-10, composed_delay], "slew_s": [math.nan, composed_slew],
                             "status": ["ok", "ok"], "reason": ["", ""]})
    alone = pd.DataFrame({"path": ["p"], "edge": ["rise"], "stage": [1], "delay_s": [alone_delay],
                          "slew_s": [alone_slew], "status": ["ok"], "reason": [""]})
    return composed, alone


def share_of(composed_delay, alone_delay):
    shares = paths.alone_share(*frames(composed_delay, alone_delay))
    return float(shares[shares["quantity"] == "delay"]["share"].iloc[0])


def test_alone_bound_five_percent_and_two_ps():
    # 5 % of 1 ns is 50 ps
    assert share_of(1.0500e-9, 1e-9) == pytest.approx(1.0)
    assert share_of(1.0501e-9, 1e-9) > 1 > share_of(1.0499e-9, 1e-9)
    assert share_of(0.9499e-9, 1e-9) > 1
    # below 40 ps the bound is 2 ps
    assert share_of(10.0e-12 + 2.01e-12, 10e-12) > 1 > share_of(10e-12 + 1.99e-12, 10e-12)
    assert share_of(10e-12 - 2.01e-12, 10e-12) > 1


def test_alone_share_refuses_failed_or_unmatched_stages():
    composed, alone = frames(1e-9, 1e-9)
    alone.loc[0, "status"], alone.loc[0, "reason"] = "failed", "measurement d_p_rise_1 failed"
    with pytest.raises(paths.PathError, match="stage 1 of p rise failed: measurement d_p_rise_1 failed"):
        paths.alone_share(composed, alone)
    composed, alone = frames(1e-9, 1e-9)
    alone.loc[0, "stage"] = 2
    with pytest.raises(paths.PathError, match="measured different stages"):
        paths.alone_share(composed, alone)


def test_worst_in_both_orders():
    frame = pd.DataFrame({"name": ["a", "b", "c"], "error_pct": [3.0, -12.0, 7.0]})
    assert paths.worst(frame, "error_pct")["name"] == "b"
    assert paths.worst(frame.iloc[::-1].reset_index(drop=True), "error_pct")["name"] == "b"
    assert paths.worst(frame, "error_pct", absolute=False)["name"] == "c"
    assert paths.worst(frame.iloc[::-1].reset_index(drop=True), "error_pct", absolute=False)["name"] == "c"
    with pytest.raises(paths.PathError, match="not a number"):
        paths.worst(pd.DataFrame({"error_pct": [1.0, math.nan]}), "error_pct")
    with pytest.raises(paths.PathError, match="nothing to pick"):
        paths.worst(frame.iloc[0:0], "error_pct")


def test_opensta_error_by_hand(export):
    path = export.path("nand2", "rise")
    rows = []
    for stage in [opensta.Stage(0, "", "", "", "", "", "", 0, 0)] + path.stages:
        delay = path.arrival_ns * 1.1e-9 if stage.index == 0 else stage.delay_ns * 0.8e-9
        rows.append({"path": "nand2", "edge": "rise", "stage": stage.index, "delay_s": delay, "status": "ok"})
    others = [{"path": other.name, "edge": other.edge, "stage": 0, "delay_s": other.arrival_ns * 1e-9, "status": "ok"}
              for other in export.paths if other is not path]
    others += [{"path": other.name, "edge": other.edge, "stage": stage.index, "delay_s": stage.delay_ns * 1e-9,
                "status": "ok"} for other in export.paths if other is not path for stage in other.stages]
    errors = paths.opensta_errors(export, pd.DataFrame(rows + others))
    mine = errors[(errors["path"] == "nand2") & (errors["edge"] == "rise")]
    assert mine[mine["kind"] == "path"]["error_pct"].iloc[0] == pytest.approx(10.0)
    assert np.allclose(mine[mine["kind"] == "stage"]["error_pct"], -20.0)
    assert paths.worst(errors, "error_pct")["error_pct"] == pytest.approx(-20.0)


# Timing of the decks

def rows_with(fastest, slowest):
    return pd.DataFrame({"path": ["p", "p", "p"], "edge": ["rise"] * 3, "stage": [0, 1, 2],
                         "delay_s": [slowest, fastest, 2 * fastest], "status": ["ok"] * 3})


def test_step_and_period_limits():
    timing_ = paths.Timing(1.2, period=1e-9, edge=1e-11, max_step=1e-11)
    paths.check_timing(timing_, rows_with(6e-11, 0.4e-9))
    with pytest.raises(paths.PathError, match="exceeds a sixth of the fastest stage"):
        paths.check_timing(timing_, rows_with(5.99e-11, 0.4e-9))
    with pytest.raises(paths.PathError, match="exceeds half the period"):
        paths.check_timing(timing_, rows_with(6e-11, 0.5e-9))
    final = paths.final_timing(timing_, rows_with(6e-11, 0.4e-9))
    assert final.max_step == pytest.approx(0.98e-11) and final.period == pytest.approx(1.2e-9)


def test_stimulus_orders_reset_launches_and_data():
    timing_ = paths.Timing(0.5, period=100e-9, edge=2e-9, max_step=1e-9)
    # The reset ramp ends at 3 ns, and the first launch ramp begins a whole period later
    assert timing_.events == {"rise": pytest.approx(104e-9), "fall": pytest.approx(204e-9)}
    assert timing_.stop == pytest.approx(304e-9)
    text = paths.stimulus(timing_)
    assert text.startswith("vdd vdd 0 dc 0.5")
    data = [line for line in text.split("vd d 0 pwl(")[1].split("+ )")[0].splitlines() if line.strip()]
    # D falls half a period after the first launch and half a period before the second
    assert [float(word) for word in data[1].split()[1:]] == [pytest.approx(153e-9), pytest.approx(0.5)]
    assert [float(word) for word in data[2].split()[1:]] == [pytest.approx(155e-9), pytest.approx(0.0)]
    reset = [line for line in text.split("vrst rst_n 0 pwl(")[1].split("+ )")[0].splitlines() if line.strip()]
    assert [float(word) for word in reset[2].split()[1:]] == [pytest.approx(3e-9), pytest.approx(0.5)]


# Recorded waveforms

def test_simplify_keeps_points_past_the_tolerance():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 0.0011, 1.0, 1.0])
    kept_times, kept_values = paths.simplify(times, values, 1e-3)
    assert 2.0 in kept_times
    kept_times, _ = paths.simplify(times, np.array([0.0, 0.0, 0.0009, 0.0, 0.0]), 1e-3)
    assert list(kept_times) == [0.0, 4.0]
    with pytest.raises(paths.PathError, match="must not fall"):
        paths.simplify(np.array([0.0, 2.0, 1.0]), np.zeros(3), 1e-3)
    with pytest.raises(paths.PathError, match="two or more points"):
        paths.simplify(np.array([0.0]), np.zeros(1), 1e-3)
