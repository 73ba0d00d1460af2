# Monte Carlo decks and the Monte Carlo step

import math
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from ixtrap import config as configuration, montecarlo, netlist, opensta, paths, spice, variability
from test_opensta import VNOM, export  # noqa: F401 (the fixture of the exported paths)


@pytest.fixture(scope="module")
def cells(kit):
    return netlist.read_cells(kit.file(kit.cell_netlist), opensta.design_cells())


@pytest.fixture(scope="module")
def box(export):
    return montecarlo.contents(export, ["chain", "nand2"])


# Device sizes and deck contents

def test_spice_numbers():
    assert montecarlo.spice_number("420.00n", "x") == pytest.approx(420e-9)
    assert montecarlo.spice_number("1.12u", "x") == pytest.approx(1.12e-6)
    assert montecarlo.spice_number("2meg", "x") == pytest.approx(2e6)
    assert montecarlo.spice_number("3", "x") == 3.0
    for garbled in ("", "u1", "1.2.3n", "1nx", "n"):
        with pytest.raises(montecarlo.MonteCarloError, match="is not a SPICE number"):
            montecarlo.spice_number(garbled, "cell XN0 w=")


def test_device_sizes_from_the_kit_lines(cells):
    flop = cells["sg13g2_dfrbp_1"]
    sizes = {device.name: montecarlo.device_size(flop, device) for device in flop.transistors}
    assert sizes["XN0"] == pytest.approx((0.42, 0.13, 1))
    assert sizes["XP2"] == pytest.approx((1.12, 0.13, 1))
    buffer = cells["sg13g2_buf_8"]
    # Fingers share one gate area: w is the total width
    assert montecarlo.device_size(buffer, buffer.transistors[1]) == pytest.approx((5.92, 0.13, 1))
    bare = netlist.Transistor("XN9", "a", "b", "c", "d", "sg13_lv_nmos", "l=130n")
    with pytest.raises(montecarlo.MonteCarloError, match="XN9: no w= on the transistor line"):
        montecarlo.device_size(buffer, bare)


def test_contents_of_the_ci_deck(box):
    assert box.names == ("nand2", "chain")
    assert set(box.instances) == {"launch_nand2", "u_nand2", "load_nand2_0", "load_nand2_1", "capture_nand2",
                                  "launch_chain", "chain_nand2", "chain_a21oi", "chain_mux2", "chain_xor2",
                                  "chain_buf8", "capture_chain"} | {f"load_chain_{index}" for index in range(12)}
    assert box.captures == {"capture_nand2", "capture_chain"}


def test_contents_refuse_unknown_paths(export):
    with pytest.raises(montecarlo.MonteCarloError, match="paths nokit are not paths of the export"):
        montecarlo.contents(export, ["chain", "nokit"])
    with pytest.raises(montecarlo.MonteCarloError, match="not paths of the export"):
        montecarlo.contents(export, [])


def test_capture_load_model(cells):
    ports, text = montecarlo.capture_subcircuit(cells["sg13g2_dfrbp_1"])
    assert ports == ("D", "RESET_B", "VDD", "VSS")
    lines = text.splitlines()
    assert lines[0] == (".subckt sg13g2_dfrbp_1_dstage D RESET_B VDD VSS dvt_xn0=0 dvt_xn1=0 dvt_xn4=0 dvt_xp4=0 "
                        "dvt_xp0=0 dvt_xp1=0")
    assert sum(line.startswith("X") for line in lines) == 6
    # The transmission gate is held off, its far side at ground
    assert "vg_xn4 VSS gate_xn4 dc {dvt_xn4}" in lines and "vg_xp4 gate_xp4 VDD dc {dvt_xp4}" in lines
    assert [line for line in lines if line.startswith("XN4 ")][0].split()[1:5] == ["Db", "gate_xn4", "VSS", "VSS"]
    assert [line for line in lines if line.startswith("XP4 ")][0].split()[1:5] == ["Db", "gate_xp4", "VSS", "VDD"]


# Shifts

def draws(box, cells, conditions, sample=0):
    model = variability.Model(
        {polarity: variability.Law(3.9, 0.0197, 3.31, 3.24, 0.2) for polarity in ("nmos", "pmos")}, (), 7)
    devices = variability.Devices.from_rows(montecarlo.device_rows(box, cells))
    mean = np.zeros((len(conditions), len(devices)))
    mean[1:, :] = 5.0
    return devices, model.draw(devices, montecarlo.MONTECARLO_POPULATION, sample, mean)


def test_every_transistor_gets_its_own_shift(box, cells):
    devices, (time_zero, dependent) = draws(box, cells, ["fresh", "aged"])
    assert len(devices) == 232
    fresh = montecarlo.shift_table(devices, time_zero, dependent[0])
    aged = montecarlo.shift_table(devices, time_zero, dependent[1])
    montecarlo.check_shifts(box, cells, fresh)
    montecarlo.check_shifts(box, cells, aged)
    assert fresh["u_nand2"]["XN0"] == pytest.approx(time_zero[devices.paths.index("u_nand2/XN0")] / 1000)
    # A sample's time-zero part is shared by its conditions and its traps only add
    gap = np.array([aged[i][t] - fresh[i][t] for i in fresh for t in fresh[i]])
    assert gap.min() >= 0 and gap.max() > 0
    assert len({value for shifts in fresh.values() for value in shifts.values()}) == 232


def test_missing_and_foreign_shifts_fail(box, cells):
    devices, (time_zero, dependent) = draws(box, cells, ["fresh"])
    shifts = montecarlo.shift_table(devices, time_zero, dependent[0])
    missing = {instance: dict(values) for instance, values in shifts.items()}
    del missing["chain_mux2"]["XP3"]
    with pytest.raises(montecarlo.MonteCarloError, match=r"instance chain_mux2 \(sg13g2_mux2_1\): no shift for XP3"):
        montecarlo.check_shifts(box, cells, missing)
    whole = {instance: dict(values) for instance, values in shifts.items()}
    del whole["load_chain_3"]
    with pytest.raises(montecarlo.MonteCarloError, match="instance load_chain_3 .*no shift for XN0"):
        montecarlo.check_shifts(box, cells, whole)
    foreign = dict(shifts, u_xor2={"XN0": 0.01})
    with pytest.raises(montecarlo.MonteCarloError, match="names instances that the paths lack: u_xor2"):
        montecarlo.check_shifts(box, cells, foreign)
    extra = {instance: dict(values) for instance, values in shifts.items()}
    extra["u_nand2"]["XN7"] = 0.01
    with pytest.raises(montecarlo.MonteCarloError, match="shifts for transistors that it lacks: XN7"):
        montecarlo.check_shifts(box, cells, extra)
    bad = {instance: dict(values) for instance, values in shifts.items()}
    bad["u_nand2"]["XN0"] = math.nan
    with pytest.raises(montecarlo.MonteCarloError, match="shift of XN0 is not a number"):
        montecarlo.check_shifts(box, cells, bad)


def test_composed_deck_holds_the_shifts_and_the_capture_model(box, cells, tmp_path):
    cells_file = tmp_path / "cells.sp"
    cells_file.write_text(montecarlo.cell_library(cells, "kit"))
    devices, (time_zero, dependent) = draws(box, cells, ["fresh"])
    shifts = montecarlo.shift_table(devices, time_zero, dependent[0])
    timing = paths.Timing(VNOM, period=2.6e-9, edge=8e-11, max_step=8e-12)
    lines = montecarlo.compose(box, timing, cells_file, "", shifts).splitlines()
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == len(box.instances)
    capture = [line for line in instances if line.startswith("xcapture_chain ")][0].split()
    assert capture[1:6] == ["c_buf8", "rst_n", "vdd", "0", "sg13g2_dfrbp_1_dstage"]
    assert len(capture) == 12
    nand = [line for line in instances if line.startswith("xu_nand2 ")][0]
    assert f"dvt_xn0={shifts['u_nand2']['XN0']:.9g}" in nand
    whole = montecarlo.compose(box, timing, cells_file, "", shifts, whole_captures=True).splitlines()
    capture = [line for line in whole if line.startswith("xcapture_chain ")][0].split()
    assert capture[8] == "sg13g2_dfrbp_1" and len(capture) == 9 + 34
    assert "write waves.raw" in lines and not any(line.startswith("meas ") for line in lines)
    saved = [line for line in lines if line.startswith(".save ")][0].split()[1:]
    assert "v(c_buf8)" in saved and "v(l_chain)" in saved and "v(y_nand2)" in saved
    assert not any(line.startswith("cw_x_buf8") for line in lines)
    bare = montecarlo.compose(box, timing, cells_file, "", measure=False).splitlines()
    assert "write waves.raw" not in bare and "dvt_" not in " ".join(bare[-40:])
    with pytest.raises(montecarlo.MonteCarloError, match="shifts name instances that the deck lacks: u_xor2"):
        montecarlo.compose(box, timing, cells_file, "", {"u_xor2": {"XN0": 0.01}})


# Crossings read from waveforms

def rc_wave(step, tau=1e-9, start=1e-9, stop=12e-9, sense="rise"):
    """An RC step response from 0 to 1 V (or 1 V to 0) at 'start', sampled every 'step'."""
    times = np.arange(0, stop, step)
    rising = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, rising if sense == "rise" else 1 - rising


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_crossings_against_a_hand_calculation(sense):
    # 50 % at tau ln 2 after the step, 20 % to 80 % in tau ln 4; a step of a third of the slew
    tau, start = 1e-9, 1e-9
    times, values = rc_wave(0.46e-9, tau, start, sense=sense)
    times = times + 0.123e-9
    first, second = (0.2, 0.8) if sense == "rise" else (0.8, 0.2)
    at = {level: montecarlo.crossing_time(times, values, montecarlo.Crossing("out", level, sense, 0.0))
          for level in (first, 0.5, second)}
    assert at[0.5] - start - 0.123e-9 == pytest.approx(tau * math.log(2), rel=0.01)
    assert at[second] - at[first] == pytest.approx(tau * math.log(4), rel=0.01)
    # Linear interpolation of the same points reads the slew more than twice as far off
    linear = {}
    for level in (first, second):
        index = montecarlo.np.nonzero((values[:-1] - level) * (values[1:] - level) <= 0)[0][0]
        linear[level] = times[index] + (level - values[index]) * (times[index + 1] - times[index]) / (
            values[index + 1] - values[index])
    cubic_error = abs((at[second] - at[first]) / (tau * math.log(4)) - 1)
    linear_error = abs((linear[second] - linear[first]) / (tau * math.log(4)) - 1)
    print(f"{sense}: cubic {100 * cubic_error:.3f} %, linear {100 * linear_error:.3f} %")
    assert linear_error > 2 * cubic_error


def test_crossing_after_its_start_and_in_its_sense():
    times = np.arange(0, 20, 0.3)
    values = np.sin(times)

    def at(sense, after):
        return montecarlo.crossing_time(times, values, montecarlo.Crossing("n", 0.5, sense, after))

    assert at("rise", 0.0) == pytest.approx(math.pi / 6, abs=1e-3)
    assert at("fall", 0.0) == pytest.approx(5 * math.pi / 6, abs=1e-3)
    assert at("rise", 1.0) == pytest.approx(math.pi / 6 + 2 * math.pi, abs=1e-3)
    # The bracketing interval straddles the start, but its crossing lies before it
    assert at("rise", 0.55) == pytest.approx(math.pi / 6 + 2 * math.pi, abs=1e-3)
    assert at("fall", 18.0) is None
    # A point exactly on the level counts for the rise that reaches it
    ramp = np.arange(0, 7.0) / 4
    assert montecarlo.crossing_time(np.arange(0, 7.0), ramp, montecarlo.Crossing("n", 0.5, "rise", 0.0)) == \
        pytest.approx(2.0)


def test_measurements_of_a_deck_from_its_waves(box):
    timing = paths.Timing(1.0, period=2e-9, edge=1e-10, max_step=1e-11)
    items = paths.measures(box.export, timing, box.paths)
    times = np.linspace(0, timing.stop, 20001)
    waves = {name: np.zeros_like(times) for name in montecarlo.wave_nodes(box)}
    with pytest.raises(montecarlo.MonteCarloError, match="no waveform of c_buf8"):
        montecarlo.measure_waves(box, timing, times, {k: v for k, v in waves.items() if k != "c_buf8"})
    values = montecarlo.measure_waves(box, timing, times, waves)
    assert set(values) == {item.name.lower() for item in items} | {f"v_{name}_{edge}" for name in ("nand2", "chain")
                                                                   for edge in ("rise", "fall")}
    failed = values[items[0].name.lower()]
    assert failed[0] is None and "does not" in failed[1]
    assert values["v_chain_rise"] == (0.0, None)
    garbled = paths.Measure("d_x", "chain", "rise", 1, "delay", "trig v(a) val=0.5 cross=1")
    with pytest.raises(montecarlo.MonteCarloError, match="d_x: .* is not a trigger and target crossing"):
        montecarlo.crossings_of(garbled)


def test_waves_read_back_and_refuse_a_missing_node(kit, ngspice, tmp_path):
    deck = """* ixtrap test: RC step for the waveform reader
vin in 0 pwl(0 0 1n 0 1.001n 1 20n 1)
r1 in out 10k
c1 out 0 100f
.save v(in) v(out)
.control
tran 1e-11 12n 0 0.46n
write waves.raw
.endc
.end
"""
    raw, = spice.run(deck, tmp_path, kit, name="rc", outputs=("waves.raw",))
    times, waves = montecarlo.read_waves(raw, ["out", "in"])
    assert np.all(np.diff(times) > 0)
    # A second method: the cubic crossing against the RC law, tau = 1 ns
    rise = montecarlo.crossing_time(times, waves["out"], montecarlo.Crossing("out", 0.5, "rise", 0.0))
    assert rise - 1.0005e-9 == pytest.approx(1e-9 * math.log(2), rel=0.01)
    with pytest.raises(montecarlo.MonteCarloError, match="no waveform of nokit"):
        montecarlo.read_waves(raw, ["nokit"])
    raw.write_text("garbled")
    with pytest.raises(spice.SpiceError, match="unreadable raw file|holds no plot"):
        montecarlo.read_waves(raw, ["out"])


# Stimulus

def pwl(text, name):
    body = text.split(f"{name} pwl(")[1].split("+ )")[0]
    return [tuple(float(word) for word in line.split()[1:]) for line in body.splitlines() if line.strip()]


def crossings(points, level):
    """Times at which a PWL waveform passes a level, with its direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


@pytest.mark.parametrize("periods", [(100e-9, 340e-9), (340e-9, 100e-9)])
def test_stimulus_keeps_reset_recovery_and_data_away_from_the_clock(periods):
    for period in periods:
        timing = paths.Timing(0.456, period=period, edge=8e-9, max_step=1e-9)
        text = paths.stimulus(timing)
        clock, data, reset = pwl(text, "vclk clk 0"), pwl(text, "vd d 0"), pwl(text, "vrst rst_n 0")
        half = 0.228
        rising = [at for at, sense in crossings(clock, half) if sense == "rise"]
        assert rising == pytest.approx([timing.events["rise"], timing.events["fall"]])
        # The reset's ramp ends a whole period before the first launch ramp begins
        release_end = max(at for at, value in reset if value == 0) + timing.edge
        assert rising[0] - timing.edge / 2 - release_end >= period * (1 - 1e-9)
        changes = crossings(data, half)
        assert len(changes) == 1
        for edge in rising:
            assert abs(changes[0][0] - edge) >= period / 2 * (1 - 1e-9)
        assert timing.stop == pytest.approx(rising[1] + period)
        assert timing.settle_times["rise"] < rising[1] - timing.edge / 2
        assert timing.settle_times["fall"] < timing.stop


# Settling

def fake_values(box, timing, late=()):
    """Measurements of a deck in which every path settles except the late ones."""
    values = {item.name: (1e-9, None) for item in paths.measures(box.export, timing, box.paths)}
    for name, path, _, _ in montecarlo.settle_measures(box, timing):
        final = timing.supply if path.edge == "rise" else 0.0
        values[name] = (abs(final - 0.5 * timing.supply) if (path.name, path.edge) in late else final, None)
    return values


def test_settle_check_at_the_share_of_the_swing(box):
    timing = paths.Timing(1.0, period=2e-9, edge=1e-10, max_step=1e-11)
    values = fake_values(box, timing)
    values["v_chain_rise"] = (0.899, None)
    values["v_nand2_fall"] = (0.099, None)
    rows, unsettled = montecarlo.judge(box, timing, values)
    assert set(unsettled) == {("chain", "rise")}
    assert "capture pin at 0.899 V" in unsettled[("chain", "rise")] and "period of 2e-09 s" in unsettled[("chain", "rise")]
    assert (rows["period_s"] == 2e-9).all()
    values["v_chain_rise"] = (None, "measurement v_chain_rise failed: out of interval")
    _, unsettled = montecarlo.judge(box, timing, values)
    assert "not read before the next launch edge" in unsettled[("chain", "rise")]


def test_unsettled_sample_runs_again_at_twice_the_period(box, monkeypatch, tmp_path):
    periods = []

    def deck(contents, timing, *arguments, **keywords):
        periods.append(timing.period)
        late = {("chain", "rise")} if timing.period < 3e-9 else set()
        return montecarlo.judge(contents, timing, fake_values(contents, timing, late))

    monkeypatch.setattr(montecarlo, "run_deck", deck)
    timing = paths.Timing(1.0, period=2e-9, edge=1e-10, max_step=1e-11)
    rows = montecarlo.run_sample(box, timing, "cells", "", None, tmp_path, {})
    assert periods == [2e-9, 4e-9]
    assert (rows["status"] == "ok").all() and (rows["period_s"] == 4e-9).all()

    # A path that never settles fails alone, with the reason, and keeps no number
    periods.clear()
    monkeypatch.setattr(montecarlo, "run_deck", lambda contents, timing, *a, **k: montecarlo.judge(
        contents, timing, fake_values(contents, timing, {("nand2", "fall")})))
    rows = montecarlo.run_sample(box, timing, "cells", "", None, tmp_path, {})
    failed = rows[rows["status"] == "failed"]
    assert set(zip(failed["path"], failed["edge"])) == {("nand2", "fall")}
    assert failed["delay_s"].isna().all() and failed["slew_s"].isna().all()
    assert failed["reason"].str.contains("before the next launch edge").all()
    assert (rows["period_s"] == 4e-9).all()


def test_short_period_settles_on_its_rerun_in_ngspice(kit, ngspice, box, cells, tmp_path):
    cells_file = tmp_path / "cells.sp"
    cells_file.write_text(montecarlo.cell_library(cells, "kit"))
    # At V_nom the chain takes about 0.86 ns and the nand2 path 0.29 ns
    timing = paths.Timing(VNOM, period=0.7e-9, edge=6.3e-11, max_step=8e-12)
    rows, unsettled = montecarlo.run_deck(box, timing, cells_file, kit.corner_lib("tt"), kit, tmp_path / "short")
    print(unsettled)
    assert ("chain", "rise") in unsettled or ("chain", "fall") in unsettled
    assert not any(name == "nand2" for name, _ in unsettled)
    rows = montecarlo.run_sample(box, timing, cells_file, kit.corner_lib("tt"), kit, tmp_path / "sample", {})
    assert (rows["status"] == "ok").all()
    assert rows["period_s"].tolist() == pytest.approx([1.4e-9] * len(rows))


# Step and period

def mean_rows(scale):
    """Rows of mean-shifted paths whose delays and slews all grow with scale."""
    return pd.DataFrame({"path": ["chain", "chain", "chain", "nand2", "nand2"], "edge": ["rise"] * 5,
                         "stage": [0, 1, 2, 0, 1], "delay_s": [scale * 70e-9, scale * 20e-9, scale * 3.4e-9,
                                                               scale * 24e-9, scale * 7e-9],
                         "slew_s": [math.nan, scale * 1.4e-9, scale * 2.3e-9, math.nan, scale * 8e-9],
                         "status": ["ok"] * 5, "reason": [""] * 5})


@pytest.mark.parametrize("scales", [(1.0, 3.4), (3.4, 1.0)])
def test_step_and_period_per_condition(scales):
    for scale in scales:
        timing = montecarlo.step_and_period(0.456, 8e-9, mean_rows(scale))
        assert timing.period == pytest.approx(montecarlo.PERIOD_PER_PATH * scale * 70e-9)
        # The fastest slew sets the step here: 1.4 ns / 3 against 3.4 ns / 6
        assert timing.max_step == pytest.approx(0.98 * scale * 1.4e-9 / 3)
        assert timing.edge == 8e-9
        montecarlo.check_resolution(timing, mean_rows(scale))


@pytest.mark.parametrize("order", [(0.0, 0.03), (0.03, 0.0)])
def test_each_condition_takes_its_own_timing_in_either_order(box, monkeypatch, tmp_path, order):
    runs = []

    def deck(contents, timing, cells_file, model_lines, kit, folder, shifts, title="", whole=False):
        # Paths slow down by a factor 1 + 80 per volt of mean shift, and settle within 1.2 slowest paths
        shift = shifts["u_nand2"]["XN0"]
        scale = 1 + 80 * shift
        runs.append((shift, timing.period))
        rows = mean_rows(scale)
        unsettled = {} if timing.period >= 1.2 * scale * 70e-9 else {("chain", "rise"): "late"}
        return rows, unsettled

    monkeypatch.setattr(montecarlo, "run_deck", deck)
    start = paths.Timing(0.456, period=100e-9, edge=8e-9, max_step=1e-9)
    found = {}
    for shift in order:
        shifts = {instance: {"XN0": shift} for instance in box.instances}
        found[shift] = montecarlo.condition_timing(box, start, "cells", "", None, tmp_path, shifts, f"shift {shift}",
                                                   say=print)
    for shift, timing in found.items():
        scale = 1 + 80 * shift
        assert timing.timing.period == pytest.approx(2 * scale * 70e-9)
        assert timing.timing.max_step == pytest.approx(0.98 * scale * 1.4e-9 / 3)
    # The aged condition doubled its first period once: 100 ns is short of 1.2 x 3.4 x 70 ns
    assert found[0.03].passes == 3 and found[0.0].passes == 1


def test_step_follows_the_fastest_stage_when_slews_are_slow():
    rows = mean_rows(1.0)
    rows.loc[[1, 2, 4], "slew_s"] = 30e-9
    timing = montecarlo.step_and_period(0.456, 8e-9, rows)
    assert timing.max_step == pytest.approx(0.98 * 3.4e-9 / 6)


def test_resolution_check_just_past_its_limits():
    rows = mean_rows(1.0)
    inside = paths.Timing(0.456, period=1e-7, edge=8e-9, max_step=1.4e-9 / 3)
    montecarlo.check_resolution(inside, rows)
    with pytest.raises(montecarlo.MonteCarloError, match="exceeds 1/3 of the fastest stage slew"):
        montecarlo.check_resolution(paths.Timing(0.456, 1e-7, 8e-9, 1.4e-9 / 3 * 1.001), rows)
    rows.loc[[1, 2, 4], "slew_s"] = 30e-9
    with pytest.raises(montecarlo.MonteCarloError, match="exceeds 1/6 of the fastest stage delay"):
        montecarlo.check_resolution(paths.Timing(0.456, 1e-7, 8e-9, 3.4e-9 / 6 * 1.001), rows)


def test_step_and_period_refuse_a_failed_path():
    rows = mean_rows(1.0)
    rows.loc[3, "status"], rows.loc[3, "reason"] = "failed", "measurement p_nand2_rise failed"
    with pytest.raises(montecarlo.MonteCarloError, match="path nand2 rise failed at 0.456 V"):
        montecarlo.step_and_period(0.456, 8e-9, rows)


def test_reference_timing_halves_the_step_and_triples_the_slowest_path():
    timing = montecarlo.step_and_period(0.456, 8e-9, mean_rows(1.0))
    reference = montecarlo.reference_timing(timing, mean_rows(1.0))
    assert reference.max_step == pytest.approx(timing.max_step / 2)
    assert reference.period == pytest.approx(3 * 70e-9)


# The second simulation

def sample_rows(delays, status="ok"):
    rows = mean_rows(1.0)
    rows["delay_s"] = delays
    rows["status"] = status
    return rows


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_pick_least_median_and_greatest_in_any_order(order):
    delays = {10: 5.0, 11: 7.0, 12: 6.0, 13: 9.0}
    keys = list(delays)
    chosen = montecarlo.pick_samples({keys[index]: delays[keys[index]] for index in order})
    assert chosen == {"least": 10, "median": 11, "greatest": 13}


def test_pick_leaves_out_failed_samples_and_refuses_an_empty_set():
    assert montecarlo.pick_samples({3: 1.0, 4: math.inf, 5: 2.0}) == {"least": 3, "median": 5, "greatest": 5}
    with pytest.raises(montecarlo.MonteCarloError, match="none of 1 samples has a chain delay"):
        montecarlo.pick_samples({4: math.inf})
    with pytest.raises(montecarlo.MonteCarloError, match="none of 0 samples"):
        montecarlo.pick_samples({})


def test_chain_delay_is_the_mean_of_both_edges():
    rows = pd.DataFrame({"path": ["chain", "chain", "chain"], "edge": ["rise", "fall", "rise"], "stage": [0, 0, 1],
                         "delay_s": [60e-9, 70e-9, 5e-9], "status": ["ok"] * 3})
    assert montecarlo.chain_delay(rows) == pytest.approx(65e-9)
    rows.loc[1, "status"] = "failed"
    assert montecarlo.chain_delay(rows) == math.inf
    with pytest.raises(montecarlo.MonteCarloError, match="no rise and fall delay of path chain"):
        montecarlo.chain_delay(rows[rows["edge"] == "rise"])


@pytest.mark.parametrize("kind,row,column,bound", [("path", 0, "delay_s", 0.5), ("stage", 2, "delay_s", 1.0),
                                                   ("slew", 4, "slew_s", 2.0)])
def test_second_errors_just_inside_and_just_past(kind, row, column, bound):
    reference = mean_rows(1.0)
    for share, past in ((0.999, False), (1.001, True)):
        for sign in (1, -1):
            rows = reference.copy()
            rows.loc[row, column] *= 1 + sign * share * bound / 100
            worst = montecarlo.worst_errors(montecarlo.second_errors(rows, reference))
            figure = abs(float(worst[kind]["error_pct"]))
            assert (figure > bound) == past, (kind, share, sign, figure)
            assert figure == pytest.approx(share * bound, rel=1e-6)


def test_worst_error_in_both_orders():
    reference = mean_rows(1.0)
    rows = reference.copy()
    rows.loc[1, "delay_s"] *= 1.004
    rows.loc[2, "delay_s"] *= 0.993
    for frame in (montecarlo.second_errors(rows, reference), montecarlo.second_errors(rows, reference)[::-1]):
        worst = montecarlo.worst_errors(frame)
        assert worst["stage"]["stage"] == 2 and float(worst["stage"]["error_pct"]) == pytest.approx(-0.7)


def test_second_errors_refuse_failed_or_unmatched_rows():
    reference = mean_rows(1.0)
    with pytest.raises(montecarlo.MonteCarloError, match="measured different stages"):
        montecarlo.second_errors(reference.iloc[:4], reference)
    rows = reference.copy()
    rows.loc[3, "status"], rows.loc[3, "reason"] = "failed", "no crossing"
    with pytest.raises(montecarlo.MonteCarloError, match="nand2 rise stage 0 failed: no crossing"):
        montecarlo.second_errors(rows, reference)


# Configuration

BASE = """
[variability.nmos]
A_vth_mV_um = 3.9
B_eta_mV_um2 = 0.0197
g0_mV = 3.31
m = 3.24
n = 0.2
[variability.pmos]
A_vth_mV_um = 2.2
B_eta_mV_um2 = 0.0197
g0_mV = 3.31
m = 3.24
n = 0.2
[missions.nominal]
stress_supply = "nominal"
duty = 0.5
ages_s = [31557600, 315576000]
[sampler]
seed = 1
"""


def parse(text):
    import tomllib
    return configuration.parse(tomllib.loads(BASE + text), "mc.toml")


def test_profile_in_the_configuration():
    profile = parse('[montecarlo]\npaths = ["chain"]\nsupply_factors = [1, 1.5]\nconditions = ["fresh", "nominal_10y"]\n')
    assert profile.montecarlo_profile() == {"paths": ["chain"], "supply_factors": [1.0, 1.5],
                                            "conditions": ["fresh", "nominal_10y"], "second_simulation_samples": 20}
    for text, message in (
            ('paths = ["chain"]\nsupply_factors = [1]\nconditions = ["operating_1y"]', "unknown condition 'operating_1y'"),
            ('paths = ["chain"]\nsupply_factors = [0]\nconditions = ["fresh"]', "every factor of V_th,sup must be positive"),
            ('paths = ["chain", "chain"]\nsupply_factors = [1]\nconditions = ["fresh"]', "lists a name twice"),
            ('paths = ["chain"]\nconditions = ["fresh"]', "missing the key 'supply_factors'"),
            ('paths = ["chain"]\nsupply_factors = [1]\nconditions = ["fresh"]\nsecond_simulation_samples = 0',
             "must be 1 or more")):
        with pytest.raises(configuration.ConfigError, match=f"mc.toml: \\[montecarlo\\].*{message}"):
            parse("[montecarlo]\n" + text + "\n")
    with pytest.raises(configuration.ConfigError, match="no \\[montecarlo\\] table"):
        parse("").montecarlo_profile()


def test_conditions_of_a_profile():
    model = variability.Model({polarity: variability.Law(3.9, 0.0197, 3.31, 3.24, 0.2) for polarity in ("nmos", "pmos")},
                              (variability.Mission("nominal", "nominal", 0.0, 0.5, (3.15576e7, 3.15576e8)),), 1)
    found = montecarlo.conditions_of(model, [0.456, 0.684], 1.2, ["fresh", "nominal_10y"])
    assert [(condition.supply_V, condition.name) for condition in found] == [
        (0.456, "fresh"), (0.456, "nominal_10y"), (0.684, "fresh"), (0.684, "nominal_10y")]
    with pytest.raises(montecarlo.MonteCarloError, match="conditions nominal_2y are unknown"):
        montecarlo.conditions_of(model, [0.456], 1.2, ["nominal_2y"])


# Sample count

@pytest.mark.parametrize("comparisons,count", [(16, 319), (240, 426)])
def test_sample_count_against_a_hand_calculation(comparisons, count):
    # 0.975^319 = 3.11e-4 <= 0.01/32 = 3.125e-4 < 0.975^318 = 3.19e-4; 0.975^426 = 2.07e-5 <= 2.083e-5 < 0.975^425
    assert montecarlo.sample_count(comparisons) == count
    limit = 0.01 / (2 * comparisons)
    assert 0.975 ** count <= limit < 0.975 ** (count - 1)


def test_sample_count_refuses_no_comparison():
    with pytest.raises(montecarlo.MonteCarloError, match="0 comparisons"):
        montecarlo.sample_count(0)


# The Monte Carlo step

MISSION = variability.Mission("nominal", "nominal", 0.0, 0.5, (3.15576e7, 3.15576e8))
LAWS = {polarity: variability.Law(3.9 if polarity == "nmos" else 2.2, 0.0197, 3.31, 3.24, 0.2)
        for polarity in ("nmos", "pmos")}
VTH_CC = {"nmos": 0.456, "pmos": 0.45}


@pytest.fixture(scope="module")
def small_setup(kit, box, cells, tmp_path_factory):
    """The chain and the nand2 path at V_nom, fresh and after ten years under nominal, with a fixed timing."""
    folder = tmp_path_factory.mktemp("small_setup")
    cells_file = folder / "cells.sp"
    cells_file.write_text(montecarlo.cell_library(cells, "kit"))
    model = variability.Model(LAWS, (MISSION,), 20261220)
    conditions = montecarlo.conditions_of(model, [VNOM], VNOM, ["fresh", "nominal_10y"])
    devices = variability.Devices.from_rows(montecarlo.device_rows(box, cells))
    timing = paths.Timing(VNOM, period=2e-9, edge=6.3e-11, max_step=1e-11)
    timings = {condition: montecarlo.ConditionTiming(condition, timing, timing, 1, None) for condition in conditions}
    return montecarlo.Setup(box, cells, cells_file, model, devices, conditions, timings, VTH_CC, kit.corner_lib("tt"),
                            kit, folder)


def plan_of(count, population=montecarlo.MONTECARLO_POPULATION):
    return [montecarlo.SampleId(population, sample) for sample in range(count)]


def test_sample_plan_holds_out_fifty_of_another_population():
    plan = montecarlo.sample_plan(319)
    assert len(plan) == 319
    assert sum(sample.population == montecarlo.MONTECARLO_POPULATION for sample in plan) == 269
    assert [sample.sample for sample in plan if sample.population == montecarlo.HELD_OUT_POPULATION] == list(range(50))
    with pytest.raises(montecarlo.MonteCarloError, match="50 samples leave none for training"):
        montecarlo.sample_plan(50)


def test_comparisons_of_both_profiles(box, export):
    model = variability.Model(LAWS, (MISSION,), 1)
    ci = montecarlo.conditions_of(model, [0.456], VNOM, ["fresh", "nominal_10y"])
    assert montecarlo.comparisons(box, ci) == 16
    assert montecarlo.sample_count(montecarlo.comparisons(box, ci)) == 319


def test_two_populations_draw_different_shifts(small_setup):
    first = small_setup.shifts(montecarlo.SampleId(6, 0))
    again = small_setup.shifts(montecarlo.SampleId(6, 0))
    other = small_setup.shifts(montecarlo.SampleId(7, 0))
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.allclose(first[0], other[0])


def outcome_of(rows=None, error=None, seconds=1.0):
    return variability_free_outcome(rows, error, seconds)


def variability_free_outcome(rows, error, seconds):
    from ixtrap.progress import Outcome
    return Outcome(result=None if error else (rows, seconds), error=error)


def ok_rows(setup_, delay=1e-9):
    timing = next(iter(setup_.timings.values())).timing
    values = {item.name.lower(): (delay, None) for item in paths.measures(setup_.contents.export, timing,
                                                                         setup_.contents.paths)}
    rows = paths.results(setup_.contents.export, values, setup_.contents.paths)
    rows["period_s"] = timing.period
    return rows


def test_a_rejected_deck_fails_every_path_of_its_sample_and_reuse_counts_it_twice(small_setup):
    fresh, aged = small_setup.conditions
    plan = plan_of(3)
    keys = [(fresh, plan[0]), (fresh, plan[1]), (fresh, plan[2]), (aged, plan[0]), (aged, plan[2])]
    outcomes = [outcome_of(ok_rows(small_setup)),
                outcome_of(error=spice.SpiceError("sample.cir: ngspice failed: timestep too small")),
                outcome_of(ok_rows(small_setup)), outcome_of(ok_rows(small_setup)), outcome_of(ok_rows(small_setup))]
    # The aged deck of sample 1 had no trap, so it is the failed fresh deck
    reused = {(aged, plan[1]): (fresh, plan[1])}
    tables, seconds = montecarlo.assemble(small_setup, plan, keys, outcomes, reused)
    for condition in (fresh, aged):
        table = tables[condition]
        mine = table[table["sample"] == 1]
        assert (mine["status"] == "failed").all() and mine["delay_s"].isna().all()
        assert mine["reason"].str.contains("timestep too small").all()
        assert (table[table["sample"] != 1]["status"] == "ok").all()
    assert tables[aged][tables[aged]["sample"] == 1]["from_fresh"].all()
    assert not tables[aged][tables[aged]["sample"] != 1]["from_fresh"].any()
    counts = montecarlo.failure_counts(tables)
    assert counts["failed"].tolist() == [1, 1, 1, 1]
    assert set(counts["first_failed"]) == {"p6_s0001"}
    # Any other error is a fault of the step, never a failed sample
    outcomes[1] = outcome_of(error=KeyError("d_chain_rise_2"))
    with pytest.raises(KeyError):
        montecarlo.assemble(small_setup, plan, keys, outcomes, reused)


def test_a_measurement_that_never_crosses_fails_its_sample_with_no_number(small_setup):
    fresh, _ = small_setup.conditions
    timing = small_setup.timings[fresh].timing
    values = {item.name.lower(): (1e-9, None) for item in paths.measures(small_setup.contents.export, timing,
                                                                         small_setup.contents.paths)}
    values["d_chain_fall_4"] = (None, "measurement d_chain_fall_4 failed: v(c_mux2) does not fall through 0.6 V")
    for name, path, _, _ in montecarlo.settle_measures(small_setup.contents, timing):
        values[name] = (timing.supply if path.edge == "rise" else 0.0, None)
    rows, unsettled = montecarlo.judge(small_setup.contents, timing, values)
    failed = rows[rows["status"] == "failed"]
    assert not unsettled and set(zip(failed["path"], failed["edge"])) == {("chain", "fall")}
    assert failed["delay_s"].isna().all() and failed["reason"].str.contains("does not fall").all()


@pytest.mark.parametrize("order", [("chain", "nand2"), ("nand2", "chain")])
def test_failure_counts_on_two_paths_in_either_order(small_setup, order):
    fresh, _ = small_setup.conditions
    frames = []
    for sample in range(5):
        rows = ok_rows(small_setup)
        # chain fails in samples 0, 1 and 3, nand2 in sample 4 only, on one edge each
        for path, failing in (("chain", {0, 1, 3}), ("nand2", {4})):
            if sample in failing:
                mine = (rows["path"] == path) & (rows["edge"] == "rise")
                rows.loc[mine, ["delay_s", "slew_s"]] = math.nan
                rows.loc[mine, "status"], rows.loc[mine, "reason"] = "failed", f"{path} failed in {sample}"
        frames.append(rows.assign(sample=sample, population=6, from_fresh=False))
    table = pd.concat(frames, ignore_index=True)
    table = pd.concat([table[table["path"] == order[0]], table[table["path"] == order[1]]], ignore_index=True)
    counts = montecarlo.failure_counts({fresh: table}).set_index("path")
    assert counts.loc["chain", "failed"] == 3 and counts.loc["nand2", "failed"] == 1
    assert counts.loc["chain", "first_failed"] == "p6_s0000" and counts.loc["nand2", "reason"] == "nand2 failed in 4"
    assert (counts["samples"] == 5).all()


def test_deck_jobs_reuse_a_fresh_deck_only_without_traps(small_setup):
    plan = plan_of(2)
    jobs, keys, reused = montecarlo.deck_jobs(small_setup, plan)
    # Ten years under nominal bring traps to every sample here
    assert len(jobs) == 4 and not reused
    quiet = montecarlo.Setup(**{**small_setup.__dict__, "vth_cc_V": {"nmos": 2.0, "pmos": 2.0}})
    jobs, keys, reused = montecarlo.deck_jobs(quiet, plan)
    fresh, aged = quiet.conditions
    assert len(jobs) == 2 and reused == {(aged, plan[0]): (fresh, plan[0]), (aged, plan[1]): (fresh, plan[1])}


# Results tables

def written_table(small_setup, tmp_path):
    fresh, _ = small_setup.conditions
    frames = [ok_rows(small_setup).assign(sample=sample, population=6, from_fresh=sample == 1) for sample in range(3)]
    table = pd.concat(frames, ignore_index=True)[list(montecarlo.TABLE_COLUMNS)]
    table.loc[4, ["delay_s", "slew_s"]] = math.nan
    table.loc[4, "status"], table.loc[4, "reason"] = "failed", "no crossing"
    path = tmp_path / "results.csv"
    montecarlo.write_table(path, fresh, table, 3)
    return path, table


def test_results_table_round_trip(small_setup, tmp_path):
    path, table = written_table(small_setup, tmp_path)
    back = montecarlo.read_table(path)
    assert len(back) == len(table) and back["from_fresh"].tolist() == table["from_fresh"].tolist()
    assert back["delay_s"].iloc[0] == pytest.approx(1e-9) and math.isnan(back["delay_s"].iloc[4])


@pytest.mark.parametrize("edit,message", [
    (lambda lines: lines[:-3], "rows where the header names 3 samples"),
    (lambda lines: lines[1:], "not a Monte Carlo results table header"),
    (lambda lines: [lines[0], lines[1].replace("slew_s", "slope_s")] + lines[2:], "columns"),
    (lambda lines: lines[:5] + [lines[5].replace(",ok,", ",fine,")] + lines[6:], "status 'fine'"),
    (lambda lines: lines[:5] + [lines[5].replace("1e-09", "1e-0x", 1)] + lines[6:], "is not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(",False", ",maybe")] + lines[6:], "from_fresh 'maybe'"),
])
def test_garbled_results_tables_fail(small_setup, tmp_path, edit, message):
    path, _ = written_table(small_setup, tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.read_table(path)


def test_missing_results_table_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="missing Monte Carlo results table"):
        montecarlo.read_table(tmp_path / "results.csv")


# Shift read-back

def write_decks(setup_, plan, folder, swap=False):
    """The decks of every sample under both conditions, as the step writes them."""
    fresh, aged = setup_.conditions
    decks = {}
    for sample_id in plan:
        time_zero, dependent = setup_.shifts(sample_id)
        for row, condition in enumerate(setup_.conditions):
            shifts = montecarlo.shift_table(setup_.devices, time_zero, dependent[row])
            deck = folder / f"{condition.name}_{sample_id.name}.cir"
            deck.write_text(montecarlo.compose(setup_.contents, setup_.timings[condition].timing, setup_.cells_file,
                                               "", shifts))
            decks[(condition, sample_id)] = deck
    if swap:
        for sample_id in plan:
            decks[(fresh, sample_id)], decks[(aged, sample_id)] = decks[(aged, sample_id)], decks[(fresh, sample_id)]
    return decks


def test_shift_read_back_holds_the_law_and_catches_swapped_decks(small_setup, tmp_path):
    plan = plan_of(20)
    found = montecarlo.readback(small_setup, plan, write_decks(small_setup, plan, tmp_path))
    print(found.to_string())
    assert found["mean_share"].max() < 1 and found["variance_share"].max() < 1
    assert set(found["condition"]) == {"fresh", "nominal_10y"}
    # One sample's decks of the two conditions swapped
    decks = write_decks(small_setup, plan, tmp_path)
    fresh, aged = small_setup.conditions
    for sample_id in plan:
        decks[(fresh, sample_id)], decks[(aged, sample_id)] = decks[(aged, sample_id)], decks[(fresh, sample_id)]
    swapped = montecarlo.readback(small_setup, plan, decks)
    assert swapped["mean_share"].max() > 1


def test_read_back_of_a_garbled_deck_fails(small_setup, tmp_path):
    plan = plan_of(1)
    decks = write_decks(small_setup, plan, tmp_path)
    deck = next(iter(decks.values()))
    text = deck.read_text()
    deck.write_text(text.replace("dvt_xn0=", "dvt_xn0=x", 1))
    with pytest.raises(montecarlo.MonteCarloError, match="is not a number"):
        montecarlo.readback(small_setup, plan, decks)
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xu_nand2 ")))
    with pytest.raises(montecarlo.MonteCarloError, match="no instance line of u_nand2"):
        montecarlo.readback(small_setup, plan, decks)
    with pytest.raises(montecarlo.MonteCarloError, match="missing deck"):
        montecarlo.read_deck_shifts(tmp_path / "nokit.cir", small_setup.contents)


# Workers

def run_plan(setup_, plan, folder, workers=1, pool=None):
    """Fresh decks of a plan, at a coarse step: the workers must agree, whatever the step."""
    fresh = setup_.conditions[0]
    timing = replace(setup_.timings[fresh].timing, max_step=4e-11)
    setup_ = montecarlo.Setup(**{**setup_.__dict__, "folder": folder, "conditions": [fresh],
                                 "timings": {fresh: montecarlo.ConditionTiming(fresh, timing, timing, 1, None)}})
    jobs, keys, reused = montecarlo.deck_jobs(setup_, plan)
    from ixtrap import progress
    outcomes = progress.outcomes(montecarlo._sample_job, jobs, "test samples", print, workers, pool)
    tables, _ = montecarlo.assemble(setup_, plan, keys, outcomes, reused)
    return tables


def test_one_worker_and_four_give_identical_delays(small_setup, tmp_path):
    plan = plan_of(4)
    one = run_plan(small_setup, plan, tmp_path / "one", workers=1)
    four = run_plan(small_setup, plan, tmp_path / "four", workers=4)
    for condition in one:
        assert (one[condition]["status"] == "ok").all()
        pd.testing.assert_frame_equal(one[condition], four[condition])


def test_a_dask_cluster_of_two_workers_gives_the_local_results(small_setup, tmp_path):
    from dask.distributed import Client, LocalCluster

    plan = plan_of(5)
    local = run_plan(small_setup, plan, tmp_path / "local", workers=2)
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        with spice.executor(cluster.scheduler_address) as pool:
            remote = run_plan(small_setup, plan, tmp_path / "dask", pool=pool)
    for condition in local:
        assert (local[condition]["status"] == "ok").all()
        pd.testing.assert_frame_equal(local[condition], remote[condition])


# The delvto deck and the read-back by hand

def path_rows(delays, status="ok"):
    return pd.DataFrame({"path": ["chain", "chain", "nand2", "nand2"], "edge": ["rise", "fall", "rise", "fall"],
                         "stage": [0, 0, 0, 0], "delay_s": delays, "status": status, "reason": ""})


def test_delvto_share_just_inside_and_just_past_both_bounds():
    # 5 % of 100 ns, and 2 ps where 5 % of a 10 ps delay is smaller
    for reference, step in ((100e-9, 5e-9), (10e-12, 2e-12)):
        for share, past in ((0.999, False), (1.001, True)):
            delvto = path_rows([reference] * 4)
            rows = path_rows([reference + share * step, reference, reference, reference - share * step / 2])
            found = montecarlo.delvto_shares(rows, delvto)
            assert (found["share"].max() > 1) == past
            assert found["share"].max() == pytest.approx(share)


def test_delvto_worst_in_both_orders_and_refusals():
    delvto = path_rows([60e-9, 60e-9, 20e-9, 20e-9])
    rows = path_rows([60.6e-9, 60e-9, 20e-9, 19.7e-9])
    for frame in (rows, rows[::-1]):
        found = montecarlo.delvto_shares(frame, delvto)
        worst = found.loc[found["share"].idxmax()]
        assert (worst["path"], worst["edge"]) == ("nand2", "fall") and worst["share"] == pytest.approx(0.3)
    with pytest.raises(montecarlo.MonteCarloError, match="measured different paths"):
        montecarlo.delvto_shares(rows.iloc[:3], delvto)
    failed = path_rows([60e-9, 60e-9, math.nan, 20e-9], status=["ok", "ok", "failed", "ok"])
    failed.loc[2, "reason"] = "no crossing"
    with pytest.raises(montecarlo.MonteCarloError, match="nand2 rise failed: no crossing"):
        montecarlo.delvto_shares(failed, delvto)


def test_read_back_shares_by_hand(small_setup, tmp_path):
    # Every transistor of every deck gets the same shift, 3 mV fresh and 40 mV aged: a hand calculation per size
    plan = plan_of(2)
    decks = {}
    for condition, value in zip(small_setup.conditions, (0.003, 0.040)):
        for sample_id in plan:
            shifts = {instance: {device.name: value + 0.001 * sample_id.sample
                                 for device in small_setup.cells[small_setup.contents.export.instances[instance]].transistors}
                      for instance in small_setup.contents.instances}
            deck = tmp_path / f"{condition.name}_{sample_id.name}.cir"
            deck.write_text(montecarlo.compose(small_setup.contents, small_setup.timings[condition].timing,
                                               small_setup.cells_file, "", shifts))
            decks[(condition, sample_id)] = deck
    found = montecarlo.readback(small_setup, plan, decks)
    row = found[(found["condition"] == "nominal_10y") & (found["polarity"] == "nmos") & (found["w_um"] == 0.74)].iloc[0]
    area = 0.74 * 0.13
    mean = small_setup.model.mean_shift_mV("nmos", small_setup.conditions[1], small_setup.vth_cc_V)
    eta = 0.0197 / area
    variance = (3.9 / math.sqrt(area)) ** 2 + 2 * eta * mean
    count = row["devices"]
    # Shifts of 40 and 41 mV in equal numbers
    assert row["mean_mV"] == pytest.approx(40.5)
    assert row["mean_share"] == pytest.approx(abs(40.5 - mean) / (5 * math.sqrt(variance / count)))
    kappa4 = 24 * (mean / eta) * eta ** 4
    spread = np.var([40.0] * (count // 2) + [41.0] * (count // 2), ddof=1)
    assert row["variance_share"] == pytest.approx(abs(spread - variance) / (5 * math.sqrt((kappa4 + 2 * variance ** 2) / count)))
