# Characterisation of the cells

import math

import numpy as np
import pandas as pd
import pytest

from ixtrap import characterise as ch, cli, liberty, netlist, opensta, timed
from ixtrap.opensta import PathError


@pytest.fixture(scope="module")
def cells(kit):
    return netlist.read_cells(kit.file(kit.cell_netlist), opensta.design_cells())


def test_timing_groups_split_only_where_the_sense_changes(cells):
    groups = {name: [(group.pin, group.sense, group.when, len(group.states))
                     for group in ch.timing_groups(ch.arc_states(cells[name]))]
              for name in ("sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1")}
    print(groups)
    assert groups["sg13g2_nand2_1"] == [("A", "negative_unate", "", 1), ("B", "negative_unate", "", 1)]
    # B1 of the a21oi is sensitised by three states of A1 and A2, all inverting, so one group holds them
    assert ("B1", "negative_unate", "", 3) in groups["sg13g2_a21oi_1"]
    assert ("S", "positive_unate", "!A0&A1", 1) in groups["sg13g2_mux2_1"]
    assert ("S", "negative_unate", "A0&!A1", 1) in groups["sg13g2_mux2_1"]
    assert ("A0", "positive_unate", "", 2) in groups["sg13g2_mux2_1"]
    assert set(groups["sg13g2_xor2_1"]) == {("A", "positive_unate", "!B", 1), ("A", "negative_unate", "B", 1),
                                           ("B", "positive_unate", "!A", 1), ("B", "negative_unate", "A", 1)}


def test_liberty_cells_are_the_path_cells_and_the_inverter(kit):
    cells = cli.library_cells(kit)
    print({name: len(cell.transistors) for name, cell in cells.items()})
    # The inverter is the chain's sixth stage, so the path design holds every cell of the library
    assert sorted(cells) == sorted(opensta.design_cells()) == sorted(liberty.CELLS)
    inverter = cells["sg13g2_inv_1"]
    assert sorted((device.model, device.value("w"), device.value("l")) for device in inverter.transistors) == [
        ("sg13_lv_nmos", "740.00n", "130.00n"), ("sg13_lv_pmos", "1.12u", "130.00n")]
    groups = [(group.pin, group.sense, group.when, len(group.states))
              for group in ch.timing_groups(ch.arc_states(inverter))]
    assert groups == [("A", "negative_unate", "", 1)]
    assert [ch.when_of(state) for state in ch.leakage_states(inverter)] == ["!A", "A"]


def test_path_cell_outside_the_liberty_cells_fails(kit, monkeypatch):
    monkeypatch.setattr(opensta, "design_cells", lambda: ["sg13g2_nand2_1", "sg13g2_nor2_1"])
    with pytest.raises(ValueError, match="paths.v: sg13g2_nor2_1 not among the Liberty cells"):
        cli.library_cells(kit)


def test_combine_takes_the_slowest_state_in_either_order():
    states = ("first", "second")
    slow = {"delay_rise": 3.0, "delay_fall": 1.0}
    fast = {"delay_rise": 2.0, "delay_fall": 4.0}
    for order in ((slow, fast), (fast, slow)):
        assert ch.combine(states, list(order)) == {"delay_rise": 3.0, "delay_fall": 4.0}
    assert ch.combine(("only",), [fast]) is fast


def table():
    """Values whose four corners all differ, on unequal steps in both indices."""
    transitions = (1.0, 2.0, 4.0, 7.0)
    loads = (10.0, 30.0, 35.0)
    values = np.array([[1.0 + 0.5 * slew + 0.1 * load + 0.01 * slew * load for load in loads]
                       for slew in transitions])
    return transitions, loads, values


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    transitions, loads, values = table()

    def law(slew, load):
        return 1.0 + 0.5 * slew + 0.1 * load + 0.01 * slew * load

    # A bilinear law is reproduced exactly between points, here in the first and in the last interval
    for slew, load in ((1.3, 12.0), (6.1, 33.0), (2.0, 30.0), (7.0, 35.0)):
        assert ch.bilinear(transitions, loads, values, slew, load) == pytest.approx(law(slew, load))

    # By hand at the centre of the last interval: the mean of its four corners
    corners = values[2:4, 1:3]
    assert ch.bilinear(transitions, loads, values, 5.5, 32.5) == pytest.approx(corners.mean())
    assert len({float(value) for value in corners.flat}) == 4


def test_interpolation_share_just_inside_and_just_past():
    assert ch.interpolation_share(1.0499e-9, 1e-9) < 1 < ch.interpolation_share(1.0501e-9, 1e-9)
    assert ch.interpolation_share(1e-11 + 1.99e-12, 1e-11) < 1 < ch.interpolation_share(1e-11 + 2.01e-12, 1e-11)


def figures(**values):
    found = {quantity: [1e-9] for quantity in ch.QUANTITIES}
    found.update({quantity: [value] for quantity, value in values.items()})
    return found


def test_unsettled_points_give_their_reason():
    point = ch.Point(1e-10, 1e-15, 10e-9, 1e-11)
    assert ch.unsettled(point, figures(), 0) is None
    # A delay may be negative, but no figure may be missing or outlast half the window
    assert ch.unsettled(point, figures(delay_rise=-2e-10), 0) is None
    assert ch.unsettled(point, figures(delay_fall=None), 0) == "window"
    assert ch.unsettled(point, figures(delay_fall=5.01e-9), 0) == "window"
    assert ch.unsettled(point, figures(delay_fall=4.99e-9), 0) is None
    # A transition of 0.6 STEPS_PER_FIGURE steps or more holds; fewer asks for a finer step from the fastest one
    least = 0.6 * ch.STEPS_PER_FIGURE * point.step
    assert ch.unsettled(point, figures(transition_rise=1.01 * least), 0) is None
    assert ch.unsettled(point, figures(transition_rise=0.99 * least), 0) == "step"
    again = ch.rerun(point, "step", figures(transition_rise=0.99 * least), 0)
    assert again.step == pytest.approx(0.99 * least / ch.STEPS_PER_FIGURE) and again.window == point.window
    assert ch.rerun(point, "window", figures(), 0).window == 2 * point.window


def test_transition_index_spans_every_probe_in_either_order():
    state = ch.ArcState("c", "A", "Y", (), "negative_unate")

    def probe(low, high):
        light = {quantity: 1e-9 for quantity in ch.QUANTITIES}
        heavy = dict(light)
        light.update(transition_rise=low, transition_fall=2 * low)
        heavy.update(transition_rise=high, transition_fall=high / 2)
        return ch.Probe(state, 1e-10, (1e-15, 3e-13), [light, heavy])

    first, second = probe(1e-11, 4e-9), probe(3e-11, 8e-9)
    for order in ((first, second), (second, first)):
        index = ch.transition_index(list(order))
        assert index[0] == pytest.approx(0.5e-11) and index[-1] == pytest.approx(8e-9)
        assert len(index) == ch.GRID_POINTS and all(np.diff(index) > 0)
    with pytest.raises(ch.CharacteriseError, match="give no index"):
        ch.transition_index([probe(5e-9, 1e-9)])


def test_leakage_states_and_their_conditions(cells):
    states = ch.leakage_states(cells["sg13g2_a21oi_1"])
    assert len(states) == 8 and ch.when_of(states[5]) == "A1&!A2&B1"
    assert len(ch.FLOP_LEAKAGE_STATES) == 12
    assert {ch.flop_when(state) for state in ch.FLOP_LEAKAGE_STATES if not state["RESET_B"]} == {
        "!CLK&!D&!RESET_B&!Q&Q_N", "!CLK&D&!RESET_B&!Q&Q_N", "CLK&!D&!RESET_B&!Q&Q_N", "CLK&D&!RESET_B&!Q&Q_N"}


def test_areas_from_the_kit_lef(kit):
    found = ch.areas(kit, ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_dfrbp_1"])
    # The nand2's macro is 1.92 um by 3.78 um, the inverter's 1.44 um by 3.78 um
    assert found["sg13g2_nand2_1"] == pytest.approx(1.92 * 3.78)
    assert found["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78)
    with pytest.raises(ch.CharacteriseError, match="no SIZE for sg13g2_nokit_1"):
        ch.areas(kit, ["sg13g2_nokit_1"])


def composed(delays):
    return pd.DataFrame([{"path": name, "edge": edge, "stage": 0, "delay_s": value, "status": "ok", "reason": ""}
                         for (name, edge), value in delays.items()])


def test_timed_path_errors_just_inside_and_just_past_ten_percent():
    deck = composed({("nand2", "rise"): 10e-9, ("nand2", "fall"): 20e-9})
    rows = timed.errors({("nand2", "rise"): 10.999, ("nand2", "fall"): 18.5}, deck, 0.456)
    worst = timed.worst(rows)
    assert worst["edge"] == "rise" and worst["error_pct"] == pytest.approx(9.99)
    assert abs(worst["error_pct"]) <= timed.BOUND_PCT
    rows = timed.errors({("nand2", "rise"): 10.5, ("nand2", "fall"): 17.998}, deck, 0.456)
    worst = timed.worst(rows)
    assert worst["edge"] == "fall" and worst["error_pct"] == pytest.approx(-10.01)
    assert abs(worst["error_pct"]) > timed.BOUND_PCT


def test_timed_path_refuses_a_failed_or_missing_deck_row():
    deck = composed({("nand2", "rise"): 10e-9})
    with pytest.raises(PathError, match="holds 0 path rows"):
        timed.errors({("nand2", "fall"): 10.0}, deck, 0.456)
    deck.loc[0, ["status", "reason", "delay_s"]] = ["failed", "no crossing", math.nan]
    with pytest.raises(PathError, match="measured no delay"):
        timed.errors({("nand2", "rise"): 10.0}, deck, 0.456)
    with pytest.raises(PathError, match="missing Liberty file"):
        timed.arrivals("/nonexistent/nokit.lib", 0.05, "/tmp/ixtrap_timed_missing")


def test_flop_reset_runs_reach_each_side_state():
    states = ch.reset_states("Q_N")
    assert [(state.clock, state.data) for state in states] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    # From the nodeset start the clock and D hold the state's levels and the reset is asserted once
    text = ch.flop_stimulus(ch.FlopState("sg13g2_dfrbp_1", "Q", "reset", 1, 0), 0.456)
    assert text.splitlines() == ["vclk clk 0 dc 0.456", "vd d 0 dc 0", "vrst rst 0 pwl(0 0.456 {0.1*tw} 0.456 "
                                 "{0.1*tw+tr/0.6} 0)"]
    assert ch.flop_start(states[2]) == {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1} and ch.start_level(states[2]) == 0
    # The full sequence: the clock rises to capture 1 and stays high, D falls, the reset is released, then asserted
    text = ch.flop_stimulus(ch.FlopState("sg13g2_dfrbp_1", "Q", "reset", 1, 0), 0.456, "sequence")
    clock, data, reset = text.splitlines()
    assert clock.count("{") == 2 and "{1.5*tw}" in clock and "{2.5*tw}" not in clock
    assert data.startswith("vd d 0 pwl(0 0.456 {2.5*tw} 0.456")
    assert "{0.5*tw}" in reset and "{3.5*tw}" in reset
    text = ch.flop_stimulus(ch.FlopState("sg13g2_dfrbp_1", "Q", "reset", 0, 1), 0.456, "sequence")
    clock, data, _ = text.splitlines()
    assert "{2.5*tw}" in clock and data == "vd d 0 dc 0.456"


def test_flop_clock_run_starts_with_q_low_and_captures_both_levels():
    state = ch.FlopState("sg13g2_dfrbp_1", "Q_N")
    clock, data, reset = ch.flop_stimulus(state, 1.2).splitlines()
    assert "{0.35*tw}" in clock and "{1.35*tw}" in clock and "{2.35*tw}" in clock
    assert "{1.85*tw}" in data and reset == "vrst rst 0 dc 1.2"
    assert ch.flop_times(1.0, "clock") == pytest.approx((0.35, 2.35, 3.35))
    # Q starts low, so the loaded Q_N starts high, and the nodesets say so
    assert ch.start_level(state) == 1
    nodesets = ch.flop_nodesets(state, 1.2)
    assert "v(xdut.net5)=0 " in nodesets and "v(xdut.net4)=1.2 " in nodesets and nodesets.endswith("v(out)=1.2")


def test_flop_inner_levels_follow_the_latches():
    # Clock low: the master follows D and the slave holds Q
    levels = ch.flop_nodes({"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}, 1.0)
    assert (levels["net5"], levels["net1"], levels["net4"], levels["net6"]) == (1.0, 0.0, 0.0, 1.0)
    # Clock high: the master holds what the slave shows, whatever D is
    levels = ch.flop_nodes({"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}, 1.0)
    assert (levels["net4"], levels["net6"], levels["clkpos"]) == (1.0, 0.0, 1.0)
    # Reset: both latches clear
    levels = ch.flop_nodes({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, 1.0)
    assert (levels["net5"], levels["net4"], levels["net2"], levels["Db"]) == (0.0, 0.0, 1.0, 1.0)


def test_constraint_timings_in_library_units(monkeypatch):
    from ixtrap import constraints

    index = (1e-9, 2e-9, 4e-9)

    def grid(kind, pin, edges):
        return constraints.Constraint(kind, pin, index, index,
                                      {edge: [[(row + 1) * 1e-9 + column * 1e-10 for column in range(3)]
                                              for row in range(3)] for edge in edges})

    # Stub the nominal run and record which nominal delays every step is given
    runs, given = [], []
    monkeypatch.setattr(constraints, "check_inputs", lambda kit, model_lines: None)
    monkeypatch.setattr(constraints, "nominal_delays", lambda kit, supply, clock, reset, *a, **k: (
        runs.append((tuple(clock), tuple(reset))) or constraints.Nominal({clock[0]: (clock[0], 2 * clock[0])},
                                                                          {reset[0]: 3 * reset[0]})))
    monkeypatch.setattr(constraints, "setup_hold", lambda *a: given.append(a[-1]) or (
        grid("setup_rising", "D", ("rise", "fall")), grid("hold_rising", "D", ("rise", "fall"))))
    monkeypatch.setattr(constraints, "recovery_removal", lambda *a: given.append(a[-1]) or (
        grid("recovery_rising", "RESET_B", ("rise",)), grid("removal_rising", "RESET_B", ("rise",))))
    monkeypatch.setattr(constraints, "pulse_widths", lambda kit, supply, clock, reset, *a: given.append(a[-1]) or (
        constraints.PulseWidth("CLK", "high", clock, 3 * clock), constraints.PulseWidth("CLK", "low", clock, 2 * clock),
        constraints.PulseWidth("RESET_B", "low", reset, 5 * reset)))
    found = ch.constraint_timings(None, 0.456, (1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9), "/tmp/ixtrap_constraints", "", 1)
    print(f"nominal runs {runs}, {len(given)} steps given nominal delays")
    assert runs == [((value,), (value,)) for value in index]
    assert len(given) == 5 and all(item == given[0] for item in given)
    assert given[0].clock_to_q == {value: (value, 2 * value) for value in index}
    assert given[0].reset_to_q == {value: 3 * value for value in index}
    by_type = {timing.timing_type + "/" + pin: timing for pin, timing in found}
    setup = dict(by_type["setup_rising/D"].tables)
    assert setup["rise_constraint"].index_1 == pytest.approx((1.0, 2.0, 4.0))
    assert setup["fall_constraint"].values[2][1] == pytest.approx(3.1)
    assert list(dict(by_type["recovery_rising/RESET_B"].tables)) == ["rise_constraint"]
    clock = dict(by_type["min_pulse_width/CLK"].tables)
    # A high pulse is the rise constraint and a low pulse the fall constraint, in ns over the pin's transition
    assert [row[0] for row in clock["rise_constraint"].values] == pytest.approx([3.0, 6.0, 12.0])
    assert [row[0] for row in clock["fall_constraint"].values] == pytest.approx([2.0, 4.0, 8.0])
    assert dict(by_type["min_pulse_width/RESET_B"].tables)["fall_constraint"].index_2 == ()


def test_leakage_goes_with_its_state(kit, ngspice, cells, tmp_path):
    """The nand2's states leak unequally: the two pMOS in parallel lead, both nMOS off in series trail, and the
    two single-off states differ, so a leakage put on the wrong state shows in either order of the inputs."""
    from ixtrap import devices

    found = dict(ch.combinational_leakage(cells["sg13g2_nand2_1"], 0.456, tmp_path, kit, devices.model_lines(kit, "tt")))
    print({when: round(value * 1e12, 3) for when, value in found.items()})
    assert max(found, key=found.get) == "A&B" and min(found, key=found.get) == "!A&!B"
    assert abs(found["A&!B"] / found["!A&B"] - 1) > 0.05
    assert found["A&B"] > 2 * max(found["A&!B"], found["!A&B"])


def test_inverter_probe_at_threshold(kit, ngspice, tmp_path):
    """The kit's inverter runs in a characterisation session, and its heavier load slows both output edges."""
    from ixtrap import devices

    inverter = cli.library_cells(kit)["sg13g2_inv_1"]
    state = ch.arc_states(inverter)[0]
    found = ch.probe(inverter, state, 0.456, tmp_path, kit, devices.model_lines(kit, "tt"))
    light, heavy = found.figures
    print(f"{state.label} at {found.loads[0]:g} F: {light}, at {found.loads[1]:g} F: {heavy}")
    for quantity in ("delay_rise", "delay_fall", "transition_rise", "transition_fall"):
        assert 0 < light[quantity] < heavy[quantity], quantity


def test_missing_kit_files_fail_with_their_path(kit, ngspice, cells, tmp_path):
    from ixtrap import spice

    state = ch.arc_states(cells["sg13g2_nand2_1"])[0]
    points = [ch.Point(1e-9, 1e-15, 20e-9, 1e-11)]
    with pytest.raises(spice.SpiceError, match="nokit"):
        ch.run_session(cells["sg13g2_nand2_1"], state, 0.456, points, tmp_path / "models", kit,
                       ".lib /nonexistent/nokit/cornerMOSlv.lib mos_tt")
    deck = ch.session(cells["sg13g2_nand2_1"], state, 0.456, points, "", "/nonexistent/nokit/cells.spice")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(deck, tmp_path / "cells", kit, name="arc", measurements=True)


def test_edge_energy_by_hand():
    """1 V, a 10 ns window from 0, the crossing at 4 ns, 1 uA before it and 2 uA after it: the leakage takes
    4 fC + 12 fC of the 100 fC drawn, and a rising output also leaves 10 fF x 1 V^2 in its load."""
    point = ch.Point(1e-9, 10e-15, 10e-9, 1e-11)
    # ngspice counts the current drawn from a source as negative
    fall = ch.edge_energy("fall", 1.0, point, 0.0, -100e-15, -1e-6, -2e-6, 4e-9)
    assert fall == pytest.approx(84e-15)
    assert ch.edge_energy("rise", 1.0, point, 0.0, -100e-15, -1e-6, -2e-6, 4e-9) == pytest.approx(74e-15)
    # Leakage before and after swapped gives another figure, so the order counts
    assert ch.edge_energy("fall", 1.0, point, 0.0, -100e-15, -2e-6, -1e-6, 4e-9) == pytest.approx(78e-15)
    assert ch.edge_energy("fall", 1.0, point, 0.0, None, -1e-6, -2e-6, 4e-9) is None


# Side states picked at the grid's corners

def _corners(*delays):
    """figures[place][corner] for delays given per state as four corner values, transitions alike."""
    return [[{"delay_reset": value * 1e-9, "transition_reset": 1e-9} for value in corners] for corners in delays]


RESETS = ch.reset_states("Q")


def test_states_slowest_at_different_corners_both_run_their_grid():
    figures = _corners((10.0, 10.0, 10.0, 10.0), (9.0, 9.0, 9.0, 12.0), (11.0, 11.0, 11.0, 9.0), (8.0, 8, 8, 8))
    assert ch.pick_states(RESETS, figures) == [1, 2]
    # The same corner delays with the states in the other order pick the same two states
    assert ch.pick_states(RESETS[::-1], figures[::-1]) == [1, 2]


def test_state_within_one_percent_at_every_corner_runs_no_grid():
    figures = _corners((10.0, 10.0, 10.0, 10.0), (10.09, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0))
    assert ch.pick_states(RESETS, figures) == [0]
    # Just past 1 % the state joins, in either order
    figures = _corners((10.0, 10.0, 10.0, 10.0), (10.11, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0))
    assert ch.pick_states(RESETS, figures) == [0, 1]
    assert ch.pick_states(RESETS[::-1], figures[::-1]) == [2, 3]


def test_slower_transition_alone_also_picks_a_state():
    figures = _corners((10.0, 10.0, 10.0, 10.0), (9.0, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0), (9.0, 9.0, 9.0, 9.0))
    figures[3][2]["transition_reset"] = 1.02e-9
    assert ch.pick_states(RESETS, figures) == [0, 3]


def test_equal_states_pick_the_first():
    figures = _corners(*[(10.0, 10.0, 10.0, 10.0)] * 4)
    assert ch.pick_states(RESETS, figures) == [0]


@pytest.mark.parametrize("value", [None, math.nan])
def test_state_that_fails_at_a_corner_fails_the_group(value):
    figures = _corners(*[(10.0, 10.0, 10.0, 10.0)] * 4)
    figures[2][3]["delay_reset"] = value
    with pytest.raises(ch.CharacteriseError, match=r"RESET_B to Q \(CLK=1, D=0\): no delay_reset at grid corner 4"):
        ch.pick_states(RESETS, figures)


# Step check and the nodeset start, in ngspice

@pytest.mark.parametrize("supply", [0.456, 1.2])
def test_every_session_kind_holds_its_step_against_a_tenth_of_it(kit, ngspice, cells, tmp_path, supply):
    from ixtrap import devices

    rows = ch.step_errors(kit, cells, supply, tmp_path, devices.model_lines(kit, "tt"))
    for row in rows:
        print(f"{supply} V {row['kind']:13s} {row['arc']:45s} {row['figure']:16s} {row['value_s']:.6g} s against "
              f"{row['fine_s']:.6g} s, {row['error_pct']:.3f} %")
    assert {row["kind"] for row in rows} == {"combinational", "clock", "reset", "constraint"}
    worst = ch.worst_step_error(rows)
    assert worst["error_pct"] <= 100 * ch.STEP_SHARE


def test_worst_step_error_in_either_order_and_a_missing_figure_fails():
    rows = [{"arc": "a", "error_pct": 0.2}, {"arc": "b", "error_pct": 0.51}]
    assert ch.worst_step_error(rows)["arc"] == "b" and ch.worst_step_error(rows[::-1])["arc"] == "b"
    assert ch.step_error_pct(1.005, 1.0, "x") == pytest.approx(0.5)
    assert ch.step_error_pct(1.00501, 1.0, "x") > 100 * ch.STEP_SHARE
    with pytest.raises(ch.CharacteriseError, match="the step check ran no figure"):
        ch.worst_step_error([])
    with pytest.raises(ch.CharacteriseError, match="nand2 delay_rise: no figure at a tenth of its step"):
        ch.step_error_pct(1.0, None, "nand2 delay_rise")
    with pytest.raises(ch.CharacteriseError, match="no figure at its step"):
        ch.step_error_pct(math.nan, 1.0, "nand2 delay_rise")


def _starts_against_each_other(kit, cells, folder, supply, kind, idle):
    """The largest difference in percent between a flip-flop point started from the nodesets and the same point
    after the full sequence with idle windows before its edges, at the probe's transition and the middle load."""
    from ixtrap import devices

    models = devices.model_lines(kit, "tt")
    flop = cells["sg13g2_dfrbp_1"]
    state = {found_kind: found_state for found_kind, _, found_state in ch.step_states(cells)}[kind]
    found = ch.probe(flop, state, supply, folder / "probe", kit, models)
    point = ch.plan_point(found, found.transition, ch.loads_of(flop.name)[2])
    nodeset = ch.run_flop_session(flop, state, supply, [point], folder / "nodeset", kit, models, "arc")
    sequence = ch.run_flop_session(flop, state, supply, [point], folder / "sequence", kit, models, "arc", "sequence",
                                   idle)
    errors = {}
    for quantity in ch.timed(nodeset):
        errors[quantity] = 100 * abs(nodeset[quantity][0] / sequence[quantity][0] - 1)
        print(f"{supply} V {state.label} {quantity}: {nodeset[quantity][0]:.6g} s from the nodesets, "
              f"{sequence[quantity][0]:.6g} s after the full sequence with {idle} idle windows, "
              f"{errors[quantity]:.3f} %")
    return max(errors.values())


NODESET_MISS = pytest.mark.xfail(strict=True, reason="listed on signoff/pending as ixtrap:nodeset_start: the full "
                                                     "sequence's edge comes before an inner node has settled")


@pytest.mark.parametrize("supply, kind", [pytest.param(0.456, "clock", marks=NODESET_MISS),
                                          pytest.param(0.456, "reset", marks=NODESET_MISS), (1.2, "clock"),
                                          pytest.param(1.2, "reset", marks=NODESET_MISS)])
def test_nodeset_start_gives_the_delays_of_the_full_sequence(kit, ngspice, cells, tmp_path, supply, kind):
    assert _starts_against_each_other(kit, cells, tmp_path, supply, kind, 0) <= 0.5


@pytest.mark.parametrize("supply, kind", [(0.456, "clock"), (0.456, "reset"), (1.2, "clock"), (1.2, "reset")])
def test_nodeset_start_is_the_state_that_the_sequence_settles_to(kit, ngspice, cells, tmp_path, supply, kind):
    assert _starts_against_each_other(kit, cells, tmp_path, supply, kind, 64) <= 0.5


def test_a_state_that_does_not_hold_fails_naming_cell_arc_and_point(kit, ngspice, cells, tmp_path, monkeypatch):
    from ixtrap import devices

    # Nodesets of the other latch state put the operating point there
    levels = ch.flop_nodes

    def other(state, supply):
        return levels({**state, "Q": 1 - state["Q"]}, supply)

    monkeypatch.setattr(ch, "flop_nodes", other)
    state = ch.reset_states("Q")[0]
    point = ch.Point(2e-9, 5e-15, 400e-9, 1e-9)
    with pytest.raises(ch.CharacteriseError, match=r"sg13g2_dfrbp_1 RESET_B to Q \(CLK=0, D=0\) at 0.456 V, point at "
                                                   r"transition 2e-09 s and load 5e-15 F: Q starts at .* V, not at 0.456 V") as error:
        ch.run_flop_session(cells["sg13g2_dfrbp_1"], state, 0.456, [point], tmp_path, kit,
                            devices.model_lines(kit, "tt"), "arc")
    print(error.value)


def test_start_level_just_inside_and_past_ten_percent():
    state = ch.FlopState("sg13g2_dfrbp_1", "Q_N")
    point = ch.Point(1e-9, 1e-15, 1e-8, 1e-10)
    ch.check_start(state, 1.0, point, 0.9)
    with pytest.raises(ch.CharacteriseError, match="Q_N starts at 0.8999 V, not at 1 V"):
        ch.check_start(state, 1.0, point, 0.8999)
    with pytest.raises(ch.CharacteriseError, match="Q_N starts at no level"):
        ch.check_start(state, 1.0, point, None)


# Refinement along the index that bends

def test_a_missed_midpoint_splits_only_the_index_that_bends():
    transitions, loads = [1.0, 2.0, 3.0, 4.0], [10.0, 20.0, 30.0, 40.0]
    grid_t, grid_l = np.meshgrid(transitions, loads, indexing="ij")
    bends = {"transition": 1e-9 * (1 + grid_t ** 2 + 0.01 * grid_l), "load": 1e-9 * (1 + grid_t + grid_l ** 2 / 40)}
    for axis, table in bends.items():
        along = ch.refine_axes(transitions, loads, {"delay_rise": table}, 1, 1, (2.5, 25.0))
        assert along == {axis}, (axis, along)
    # A grid with no bend along either index (its miss lies in the cross term) splits both
    flat = 1e-9 * (1 + grid_t * grid_l)
    assert ch.refine_axes(transitions, loads, {"delay_rise": flat}, 1, 1, (2.5, 25.0)) == {"transition", "load"}


def test_bend_share_takes_the_greater_side_in_either_order_and_the_last_interval():
    axis = [1.0, 2.0, 3.0, 4.0]

    def share(values):
        return ch.bend_share(axis, [1e-9 * (10 + value) for value in values], 1, 2.5)

    # Interval 1 sees its left neighbour through one parabola and its right through the other
    for left, right in ((-0.5, 3.2), (-0.2, 3.8)):
        alone = (share((left, 1, 2, 3)), share((0, 1, 2, right)))
        assert min(alone) > 0 and alone[0] != alone[1]
        assert share((left, 1, 2, right)) == pytest.approx(max(alone))
    assert share((0, 1, 2, 3)) == pytest.approx(0.0, abs=1e-9)
    # The last interval has a neighbour on the left only, and a line of two points has none
    assert ch.bend_share(axis, [1e-9 * v for v in (10.0, 11.0, 12.0, 12.5)], 2, 3.5) > 0
    assert ch.bend_share([1.0, 2.0], [1e-9, 2e-9], 0, 1.5) == 0.0


def test_bend_just_under_and_past_the_axis_share():
    transitions = [1.0, 2.0, 3.0]

    def line(share):
        # Rows of 100, 100 + d and 100: the parabola misses the chord of the first interval at 1.5 by d / 4
        rise = share * 0.05 * 100e-9 / 0.25
        return [100e-9, 100e-9 + rise, 100e-9]

    assert ch.bend_share(transitions, line(0.45), 0, 1.5) < ch.AXIS_SHARE
    assert ch.bend_share(transitions, line(0.55), 0, 1.5) > ch.AXIS_SHARE


# Processor time per session kind

def _session(runs, path, seconds):
    deck = runs / path
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.with_suffix(".cpu").write_text(f"{seconds} 0.5\n")


def test_session_times_sum_each_supply_and_kind(tmp_path):
    runs = tmp_path / "runs"
    _session(runs, "0p456V/groups/sg13g2_dfrbp_1_reset_Q/state_0/grid_0_0/arc.cir", 10.0)
    _session(runs, "0p456V/groups/sg13g2_dfrbp_1_reset_Q/state_1/corners_0/arc.cir", 4.0)
    _session(runs, "0p456V/groups/sg13g2_dfrbp_1_clock_Q/state_0/grid_0_0/arc.cir", 3.0)
    _session(runs, "0p456V/groups/sg13g2_nand2_1_0/state_0/lines_0/arc.cir", 2.0)
    _session(runs, "0p456V/probe/sg13g2_nand2_1_0/probe_0/probe.cir", 1.0)
    _session(runs, "0p456V/constraints/setup_hold/search3/session.cir", 7.0)
    _session(runs, "1p2V/leakage/sg13g2_inv_1/leakage.cir", 0.25)
    _session(runs, "1p2V/capacitance/sg13g2_inv_1/capacitance.cir", 0.5)
    rows = ch.session_times(runs)
    found = {(row["supply_V"], row["kind"]): (row["sessions"], row["seconds"]) for row in rows}
    assert found == {(0.456, "reset"): (2, 15.0), (0.456, "clock"): (1, 3.5), (0.456, "combinational"): (1, 2.5),
                     (0.456, "constraint"): (1, 7.5), (0.456, "probe"): (1, 1.5), (1.2, "leakage"): (1, 0.75),
                     (1.2, "capacitance"): (1, 1.0)}
    assert [row["kind"] for row in rows][:5] == ["reset", "clock", "combinational", "constraint", "probe"]


def test_session_times_refuse_an_unknown_folder_a_missing_one_and_a_garbled_time(tmp_path):
    runs = tmp_path / "runs"
    with pytest.raises(ch.CharacteriseError, match="missing run folder"):
        ch.session_times(runs)
    runs.mkdir()
    with pytest.raises(ch.CharacteriseError, match="no session recorded its processor time"):
        ch.session_times(runs)
    _session(runs, "0p456V/scratch/deck/arc.cir", 1.0)
    with pytest.raises(ch.CharacteriseError, match="no session kind for the folder scratch"):
        ch.session_times(runs)
    (runs / "0p456V/scratch/deck/arc.cpu").unlink()
    _session(runs, "nominal/probe/x/probe_0/probe.cir", 1.0)
    with pytest.raises(ch.CharacteriseError, match="nominal names no supply"):
        ch.session_times(runs)
    (runs / "nominal/probe/x/probe_0/probe.cpu").write_text("many seconds")
    from ixtrap import spice
    with pytest.raises(spice.SpiceError, match="probe.cpu: not two numbers of seconds"):
        ch.session_times(runs)


STEP_MISS = pytest.mark.xfail(strict=True, reason="listed on signoff/pending as ixtrap:step_other_arcs")


@pytest.mark.parametrize("cell_name", [pytest.param("sg13g2_xor2_1", marks=STEP_MISS),
                                       pytest.param("sg13g2_a21oi_1", marks=STEP_MISS), "sg13g2_mux2_1",
                                       "sg13g2_buf_8", pytest.param("sg13g2_inv_1", marks=STEP_MISS)])
def test_other_combinational_arcs_hold_the_step_at_the_same_point(kit, ngspice, tmp_path, cell_name):
    from ixtrap import devices, netlist

    cell = netlist.read_cells(kit.file(kit.cell_netlist), [cell_name])[cell_name]
    worst = 0.0
    for state in ch.arc_states(cell):
        rows = ch.arc_step_errors(kit, cell, state, 0.456, tmp_path / state.pin / str(len(state.sides)),
                                  devices.model_lines(kit, "tt"), "combinational")
        for row in rows:
            print(f"0.456 V {row['arc']} {row['figure']}: {row['value_s']:.6g} s against {row['fine_s']:.6g} s, "
                  f"{row['error_pct']:.3f} %")
        worst = max(worst, ch.worst_step_error(rows)["error_pct"])
    assert worst <= 100 * ch.STEP_SHARE


def test_a_raw_file_with_another_count_of_waveforms_fails(kit, ngspice, tmp_path):
    from ixtrap import spice

    deck = ("* two appended waveforms\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.save v(a) v(b)\n"
            ".control\nset appendwrite\ntran 10p 5n\nwrite waves.raw v(a) v(b)\ndestroy all\n"
            "tran 10p 6n\nwrite waves.raw v(a) v(b)\n.endc\n.end\n")
    raw, = spice.run(deck, tmp_path, kit, name="two", outputs=(ch.WAVES,))
    found = ch.read_points(raw, 2)
    assert [round(times[-1] * 1e9, 6) for times, _ in found] == [5.0, 6.0]
    assert all(set(traces) == {"v(a)", "v(b)"} for _, traces in found)
    for count in (1, 3):
        with pytest.raises(ch.CharacteriseError, match=rf"waves.raw: 2 waveforms for {count} points"):
            ch.read_points(raw, count)
    with pytest.raises(ch.CharacteriseError, match="no waveform of v\\(out\\)"):
        ch._trace(found[0][1], "v(out)", raw)
