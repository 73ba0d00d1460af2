# Flip-flop constraint searches

import math
import time
from pathlib import Path

import pytest

from ixtrap import constraints, devices, kit as kits, spice

# V_th,sup at tt and 25 C in reports/paths.md, and a mid transition there for D and CLK
SUPPLY = 0.456
TRANSITION = 2e-9
LABEL = "setup_rising of D (D rise, CLK rise)"


# Search on a stub

def stub(threshold, passing_above=True):
    """A pass/fail function with a known threshold that records every offset it is asked about."""
    asked = {}

    def passes(offset):
        result = offset >= threshold if passing_above else offset <= threshold
        asked[offset] = result
        return result
    return passes, asked


@pytest.mark.parametrize("low, high", [(0.0, 10.0), (10.0, 0.0)])
def test_search_finds_a_known_threshold(low, high):
    passes, asked = stub(3.217)
    found = constraints.search(passes, low, high, 0.01, 20, LABEL)
    print(f"bracket {low} to {high}: {found} after {len(asked)} offsets")
    assert 3.217 <= found <= 3.217 + 0.01
    assert asked[found] is True
    assert any(not result and found - 0.01 <= offset < found for offset, result in asked.items())


@pytest.mark.parametrize("low, high", [(-10.0, 4.0), (4.0, -10.0)])
def test_search_with_the_passing_side_below(low, high):
    passes, asked = stub(-2.5, passing_above=False)
    found = constraints.search(passes, low, high, 0.05, 20, LABEL)
    print(f"bracket {low} to {high}: {found}")
    assert -2.5 - 0.05 <= found <= -2.5
    assert asked[found] is True


def test_search_returns_only_an_offset_that_ran_and_passed():
    passes, asked = stub(1.0)
    found = constraints.search(passes, 0.0, 1.7, 0.3, 10, LABEL)
    print(f"offsets asked: {sorted(asked)}, found {found}")
    assert found in asked and asked[found]


@pytest.mark.parametrize("state", [True, False])
def test_bracket_without_a_change_fails_naming_the_constraint(state):
    with pytest.raises(constraints.ConstraintError,
                       match=r"setup_rising of D \(D rise, CLK rise\): the bracket from 0 to 10 holds no change"):
        constraints.search(lambda offset: state, 0.0, 10.0, 0.01, 20, LABEL)


def test_search_needs_its_steps_and_fails_one_short():
    needed = constraints.steps_needed(10.0, 0.01)
    print(f"steps needed for 10 at 0.01: {needed}")
    assert needed == 10
    passes, _ = stub(3.217)
    assert 3.217 <= constraints.search(passes, 0.0, 10.0, 0.01, needed, LABEL) <= 3.227
    with pytest.raises(constraints.ConstraintError, match=r"setup_rising of D \(D rise, CLK rise\): not resolved"):
        constraints.search(passes, 0.0, 10.0, 0.01, needed - 1, LABEL)
    assert constraints.steps_needed(10.24, 0.01) == 10
    assert constraints.steps_needed(10.25, 0.01) == 11


def test_search_that_never_resolves_fails():
    with pytest.raises(constraints.ConstraintError, match="not resolved to 1e-06 within 30 steps"):
        constraints.search(lambda offset: offset > math.pi, 0.0, 1e6, 1e-6, 30, LABEL)


def test_undecided_result_fails():
    with pytest.raises(constraints.ConstraintError, match="neither a pass nor a fail"):
        constraints.search(lambda offset: None if 0 < offset < 10 else offset >= 10, 0.0, 10.0, 0.01, 20, LABEL)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.1), (0.0, 1.0, 0.0), (0.0, math.nan, 0.1)])
def test_garbled_bracket_fails(low, high, resolution):
    with pytest.raises(constraints.ConstraintError, match=r"setup_rising of D"):
        constraints.search(lambda offset: True, low, high, resolution, 10, LABEL)


# Search about an estimate

@pytest.mark.parametrize("threshold", [0.004, 3.217, 5.0, 9.996])
@pytest.mark.parametrize("estimate", [-3.0, 0.0, 3.2, 3.3, 7.5, 10.0, 12.0])
def test_search_near_lands_where_the_whole_search_does(threshold, estimate):
    passes, asked = stub(threshold)
    whole = constraints.search(passes, 0.0, 10.0, 0.01, 10, LABEL)
    runs = len(asked)
    asked.clear()
    found = constraints.search_near(passes, 0.0, 10.0, 0.01, 10, estimate, 2, LABEL)
    print(f"threshold {threshold}, estimate {estimate}: {found} after {len(asked)} runs, the whole search {runs}")
    assert found == pytest.approx(whole, rel=1e-12, abs=1e-12)
    assert asked[found] is True
    assert any(not result and found - 0.01 <= offset < found for offset, result in asked.items())


def test_search_near_with_the_passing_side_below():
    passes, asked = stub(-2.5, passing_above=False)
    whole = constraints.search(passes, 4.0, -10.0, 0.05, 9, LABEL)
    for estimate in (-2.4, -8.0, 3.0):
        asked.clear()
        found = constraints.search_near(passes, 4.0, -10.0, 0.05, 9, estimate, 3, LABEL)
        print(f"estimate {estimate}: {found} after {len(asked)} runs")
        assert found == pytest.approx(whole, rel=1e-12)
        assert -2.5 - 0.05 <= found <= -2.5 and asked[found] is True


def test_search_near_from_the_last_bracket_of_an_earlier_search_takes_two_runs():
    step = 10.0 / 1024
    passes, asked = stub(3.217)
    for margin in (0.5, 0.5 + 1e-12):
        asked.clear()
        found = constraints.search_near(passes, 0.0, 10.0, 0.01, 10, 329.5 * step, margin, LABEL)
        print(f"margin {margin}: {found} after {sorted(asked)}")
        assert found == 330 * step
        assert sorted(asked) == [329 * step, 330 * step]
    asked.clear()
    constraints.search_near(passes, 0.0, 10.0, 0.01, 10, 329.5 * step, 0.5 + 1e-6, LABEL)
    assert sorted(asked)[0] == 328 * step


def test_search_near_moves_by_its_width_and_then_by_doubling_toward_the_change():
    for estimate, expected in ((9.0, [8.974609375, 9.0234375, 8.92578125, 8.828125, 8.6328125]),
                               (1.0, [0.9765625, 1.025390625, 1.07421875, 1.171875, 1.3671875])):
        passes, asked = stub(5.0)
        found = constraints.search_near(passes, 0.0, 10.0, 0.01, 10, estimate, 2, LABEL)
        print(f"estimate {estimate}: first offsets {list(asked)[:6]}, found {found}")
        assert list(asked)[:5] == pytest.approx(expected)
        assert 5.0 <= found <= 5.01


@pytest.mark.parametrize("threshold, state", [(-0.001, "pass"), (10.001, "fail")])
def test_search_near_without_a_change_in_the_whole_bracket_fails(threshold, state):
    for estimate in (0.0, 5.0, 10.0):
        passes, asked = stub(threshold)
        with pytest.raises(constraints.ConstraintError, match=rf"setup_rising of D \(D rise, CLK rise\): the bracket "
                                                              rf"from .* holds no change .*\(both ends {state}\)"):
            constraints.search_near(passes, 0.0, 10.0, 0.01, 10, estimate, 2, LABEL)
        assert (0.0 if state == "pass" else 10.0) in asked


def test_search_near_needs_its_steps_and_fails_one_short_before_any_run():
    passes, asked = stub(3.217)
    assert 3.217 <= constraints.search_near(passes, 0.0, 10.0, 0.01, 10, 3.0, 1, LABEL) <= 3.227
    asked.clear()
    with pytest.raises(constraints.ConstraintError, match=r"not resolved to 0.01 within 9 steps"):
        constraints.search_near(passes, 0.0, 10.0, 0.01, 9, 3.0, 1, LABEL)
    assert not asked


def test_search_near_the_wrong_way_round_fails():
    passes, _ = stub(3.217, passing_above=False)
    with pytest.raises(constraints.ConstraintError,
                       match=r"passes at 3.19336 and fails at 3.24219, the wrong way round"):
        constraints.search_near(passes, 0.0, 10.0, 0.01, 10, 3.217, 2, LABEL)


@pytest.mark.parametrize("estimate, margin, message", [
    (math.nan, 2, "the estimate nan is not a finite number"),
    (None, 2, "the estimate None is not a finite number"),
    ("3.2", 2, "the estimate '3.2' is not a finite number"),
    (3.2, 0.49, "the margin 0.49 is not a number of grid steps from 0.5 up"),
    (3.2, -1, "the margin -1 is not a number"),
    (3.2, math.inf, "the margin inf is not a number"),
    (3.2, "2", "the margin '2' is not a number"),
])
def test_garbled_estimate_or_margin_fails(estimate, margin, message):
    passes, asked = stub(3.217)
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.search_near(passes, 0.0, 10.0, 0.01, 10, estimate, margin, LABEL)
    assert not asked


def test_search_near_undecided_result_fails():
    with pytest.raises(constraints.ConstraintError, match="neither a pass nor a fail"):
        constraints.search_near(lambda offset: None, 0.0, 10.0, 0.01, 10, 3.0, 2, LABEL)


# Coarse step first

@pytest.mark.parametrize("shift", [-3, -1, 0, 1, 3])
def test_coarse_first_lands_where_the_fine_search_does(shift):
    step = 10.0 / 1024
    fine, fine_asked = stub(3.217)
    coarse, coarse_asked = stub(3.217 + shift * step)
    whole = constraints.search(fine, 0.0, 10.0, 0.01, 10, LABEL)
    fine_asked.clear()
    found = constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL)
    print(f"coarse shifted by {shift} steps: {found} after {len(coarse_asked)} coarse and {len(fine_asked)} fine runs")
    assert found == pytest.approx(whole, rel=1e-12)
    assert fine_asked[found] is True
    assert len(fine_asked) == {0: 2, 1: 3, -1: 3}.get(shift, 5)


def test_coarse_first_with_the_passing_side_below():
    fine, fine_asked = stub(-2.5, passing_above=False)
    coarse, _ = stub(-2.4, passing_above=False)
    found = constraints.search_coarse_first(coarse, fine, 4.0, -10.0, 0.05, 9, LABEL)
    print(f"{found} after {sorted(fine_asked)}")
    assert found == pytest.approx(constraints.search(fine, 4.0, -10.0, 0.05, 9, LABEL), rel=1e-12)
    assert fine_asked[found] is True


@pytest.mark.parametrize("threshold", [-0.001, 10.001])
def test_coarse_search_without_a_change_hands_the_whole_bracket_to_the_fine_one(threshold):
    fine, fine_asked = stub(5.0)
    coarse, _ = stub(threshold)
    found = constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL)
    print(f"coarse threshold {threshold}: {found} after {len(fine_asked)} fine runs")
    assert 5.0 <= found <= 5.01
    assert 0.0 in fine_asked and 10.0 in fine_asked


def test_coarse_first_without_a_change_at_the_fine_step_fails():
    fine, _ = stub(10.001)
    for coarse_threshold in (5.0, 10.001):
        coarse, _ = stub(coarse_threshold)
        with pytest.raises(constraints.NoChange, match=r"setup_rising of D \(D rise, CLK rise\): the bracket from "
                                                       r".* to 10 holds no change .*\(both ends fail\)"):
            constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL)


def test_coarse_run_that_ngspice_cannot_finish_is_asked_at_the_fine_step():
    fine, fine_asked = stub(3.217)
    coarse, coarse_asked = stub(3.217)

    def failing_near_the_change(offset):
        if 3.0 < offset < 3.5:
            raise spice.SpiceError("Timestep too small")
        return coarse(offset)

    found = constraints.search_coarse_first(failing_near_the_change, fine, 0.0, 10.0, 0.01, 10, LABEL)
    print(f"{found} after {len(coarse_asked)} coarse and {len(fine_asked)} fine runs")
    assert len(fine_asked) > 2 and all(3.0 < offset < 3.5 for offset in fine_asked)
    assert found == pytest.approx(constraints.search(fine, 0.0, 10.0, 0.01, 10, LABEL), rel=1e-12)


def test_fine_run_that_ngspice_cannot_finish_fails():
    coarse, _ = stub(3.217)

    def fine(offset):
        raise spice.SpiceError("Timestep too small")

    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        constraints.search_coarse_first(fine, fine, 0.0, 10.0, 0.01, 10, LABEL)


def test_coarse_first_undecided_coarse_result_fails():
    fine, fine_asked = stub(5.0)
    with pytest.raises(constraints.ConstraintError, match="coarse step: the result at offset 10 is None"):
        constraints.search_coarse_first(lambda offset: None if offset > 5 else False, fine, 0.0, 10.0, 0.01, 10,
                                        LABEL)
    assert not fine_asked


# Guesses from the grid

RAMPS = (1e-10, 1e-9, 1e-8)

# Values at (row, column) with an interaction, so that no two rectangles guess alike
GRID = {(0, 0): 0.0, (0, 1): -3.0, (0, 2): -9.0, (1, 0): 10.0, (1, 1): 7.5, (1, 2): 2.0, (2, 0): 20.0, (2, 1): 18.0,
        (2, 2): 14.0}


def grid_values(points):
    return {(RAMPS[row], RAMPS[column]): GRID[(row, column)] for row, column in points}


def guess_at(done, row, column):
    return constraints.estimate(done, RAMPS[row], RAMPS[column], RAMPS, RAMPS)


def both_orders(done):
    return [done, dict(reversed(list(done.items())))]


def test_estimate_without_a_finished_point_in_line_is_none():
    assert guess_at({}, 0, 0) is None
    assert guess_at(grid_values([(0, 0)]), 1, 1) is None


def test_estimate_of_a_finished_point_is_its_value():
    assert guess_at(grid_values([(0, 0), (0, 1), (1, 0), (1, 1)]), 1, 1) == GRID[(1, 1)]


def test_estimate_adds_the_changes_over_the_nearest_rectangle():
    points = [(row, column) for row in range(3) for column in range(3) if (row, column) != (2, 2)]
    for done in both_orders(grid_values(points)):
        guess = guess_at(done, 2, 2)
        print(f"guess {guess} for {GRID[(2, 2)]}")
        # The rectangle through (1, 1) lies nearer than the one through (0, 0)
        assert guess == GRID[(2, 1)] + GRID[(1, 2)] - GRID[(1, 1)]
        assert guess != GRID[(2, 0)] + GRID[(0, 2)] - GRID[(0, 0)]


def test_estimate_averages_rectangles_as_near_as_each_other():
    low = GRID[(0, 1)] + GRID[(1, 0)] - GRID[(0, 0)]
    high = GRID[(2, 1)] + GRID[(1, 2)] - GRID[(2, 2)]
    for done in both_orders(grid_values([(0, 0), (0, 1), (1, 0), (2, 2), (1, 2), (2, 1)])):
        guess = guess_at(done, 1, 1)
        print(f"guesses {low} and {high}, mean {guess}")
        assert low != high and guess == pytest.approx((low + high) / 2)


def test_estimate_takes_the_nearest_point_in_line():
    for done in both_orders(grid_values([(0, 0), (0, 1), (2, 2)])):
        assert guess_at(done, 0, 2) == GRID[(0, 1)]
        assert guess_at(done, 1, 0) == GRID[(0, 0)]
    for done in both_orders(grid_values([(0, 1), (1, 0)])):
        assert guess_at(done, 1, 1) == pytest.approx((GRID[(0, 1)] + GRID[(1, 0)]) / 2)


def test_estimate_off_the_grid_fails():
    with pytest.raises(constraints.ConstraintError, match="the ramps 5e-09 s and 1e-10 s lie off the grid"):
        constraints.estimate(grid_values([(0, 0)]), 5e-9, RAMPS[0], RAMPS, RAMPS)
    with pytest.raises(constraints.ConstraintError, match="the ramps 1e-10 s and 2e-08 s lie off the grid"):
        constraints.estimate({(RAMPS[0], 2e-8): 1.0}, RAMPS[0], RAMPS[0], RAMPS, RAMPS)


def test_coarse_search_about_a_guess_takes_fewer_runs_and_lands_alike():
    step = 10.0 / 1024
    counts = {}
    for guess in (3.2, 3.217 + 3 * step, None, 9.0):
        fine, fine_asked = stub(3.217)
        coarse, coarse_asked = stub(3.217 + step)
        found = constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL, guess)
        print(f"guess {guess}: {found} after {len(coarse_asked)} coarse and {len(fine_asked)} fine runs")
        assert found == pytest.approx(330 * step)
        assert len(fine_asked) == 3
        counts[guess] = len(coarse_asked)
    assert counts[3.2] <= 6 and counts[3.217 + 3 * step] <= 6 and counts[None] == 12


def test_coarse_search_about_a_guess_without_a_change_hands_the_whole_bracket_to_the_fine_one():
    fine, fine_asked = stub(5.0)
    coarse, _ = stub(10.001)
    found = constraints.search_coarse_first(coarse, fine, 0.0, 10.0, 0.01, 10, LABEL, 5.0)
    assert 5.0 <= found <= 5.01
    assert 0.0 in fine_asked and 10.0 in fine_asked


# Stimulus and deck

def test_short_pulse_turns_below_the_rail_and_keeps_its_width():
    points = constraints.pwl_points(1, [(0.0, 0, 1.0), (0.4, 1, 1.0)], 10.0, 20.0)
    print(points)
    assert points == [(0.0, 1.0), (9.5, 1.0), (10.2, pytest.approx(0.3)), (10.9, 1.0), (20.0, 1.0)]
    full = constraints.pwl_points(0, [(0.0, 1, 1.0), (2.0, 0, 1.0)], 10.0, 20.0)
    assert full == [(0.0, 0.0), (9.5, 0.0), (10.5, 1.0), (11.5, 1.0), (12.5, 0.0), (20.0, 0.0)]


def test_event_past_the_end_fails():
    with pytest.raises(constraints.ConstraintError, match="past the end of the run"):
        constraints.pwl_points(0, [(5.0, 1, 1.0)], 10.0, 15.0)


def test_waves_follow_liberty_signs():
    ramp, window = 1e-9, 30e-9
    setup = constraints.waves(constraints.Probe("setup", "rise", 4e-9, ramp, ramp, window))
    assert setup[0]["D"] == (0, [(-4e-9, 1, ramp)]) and setup[1] == {"slave": 0} and setup[2] == 1
    hold = constraints.waves(constraints.Probe("hold", "fall", -2e-9, ramp, ramp, window))
    assert hold[0]["D"] == (1, [(-2e-9, 0, ramp)]) and hold[1] == {"slave": 0} and hold[2] == 1
    assert hold[3] == window
    recovery = constraints.waves(constraints.Probe("recovery", "rise", 3e-9, ramp, ramp, window))
    assert recovery[0]["RESET_B"] == (0, [(-3e-9, 1, ramp)]) and recovery[2] == 1
    removal = constraints.waves(constraints.Probe("removal", "rise", 3e-9, ramp, ramp, window))
    assert removal[0]["RESET_B"] == (0, [(3e-9, 1, ramp)]) and removal[2] == 0 and removal[3] == 3e-9 + window


def test_timeline_spans_the_furthest_probes_in_either_order():
    ramp, window = 1e-9, 30e-9
    early = constraints.Probe("setup", "rise", 20e-9, ramp, ramp, window)
    late = constraints.Probe("hold", "rise", 10e-9, ramp, 2 * ramp, window)
    for probes in ([early, late], [late, early]):
        line = constraints.Timeline.spanning(probes)
        print(line)
        assert line.settle == pytest.approx(2 * ramp)
        assert line.edge == pytest.approx(2 * 2 * ramp + 20e-9 + ramp / 2)
        assert line.stop == pytest.approx(line.edge + 10e-9 + window + 2 * ramp)


def test_timeline_settles_for_at_most_one_clock_to_q():
    window = 30e-9
    limit = window / 3
    for ramp, settle in ((0.99 * limit, 0.99 * limit), (1.01 * limit, limit), (200e-9, limit)):
        probe = constraints.Probe("hold", "fall", -50e-9, ramp, 1e-9, window)
        line = constraints.Timeline.spanning([probe])
        print(f"ramp {ramp:.4g} s: {line}")
        assert line.settle == pytest.approx(settle)
        assert line.edge == pytest.approx(2 * settle + 50e-9 + ramp / 2)
        assert line.stop == pytest.approx(line.edge + max(window, ramp / 2 - 50e-9) + settle)

        # The D ramp begins after two settling times and ends before the run does
        (initial, events), = [waves for pin, waves in constraints.waves(probe)[0].items() if pin == "D"]
        points = constraints.pwl_points(initial, events, line.edge, line.stop)
        assert points[1][0] == pytest.approx(2 * settle)
        assert points[-2][0] < line.stop


def test_timeline_settles_on_the_shorter_window_in_either_order():
    short = constraints.Probe("setup", "rise", 5e-9, 90e-9, 1e-9, 30e-9)
    long = constraints.Probe("setup", "fall", 5e-9, 90e-9, 1e-9, 60e-9)
    for probes in ([short, long], [long, short]):
        line = constraints.Timeline.spanning(probes)
        print(line)
        assert line.settle == pytest.approx(10e-9)
        assert line.stop == pytest.approx(line.edge + 60e-9 + 10e-9)


def test_nominal_picks_the_greatest_and_least_delay_in_either_order():
    for pair in ((10e-9, 12e-9), (12e-9, 10e-9)):
        nominal = constraints.Nominal.from_delays([1e-9], [2e-9], [*pair, *reversed(pair)])
        print(nominal)
        assert nominal.clock_to_q == {1e-9: pair}
        assert nominal.reset_to_q == {2e-9: 12e-9}
        assert nominal.window(1e-9) == pytest.approx(3 * 12e-9)
        assert nominal.shortest(1e-9) == 10e-9
    nominal = constraints.Nominal({1e-9: (10e-9, 12e-9)}, {2e-9: 20e-9})
    assert nominal.window(1e-9, 2e-9) == pytest.approx(3 * 20e-9)


def test_given_nominal_must_hold_every_transition():
    nominal = constraints.Nominal({1e-9: (10e-9, 12e-9), 2e-9: (11e-9, 13e-9)}, {2e-9: 20e-9})
    assert constraints.given_nominal(nominal, SUPPLY, (1e-9, 2e-9), (2e-9,)) is nominal
    with pytest.raises(constraints.ConstraintError, match=r"hold no clock-to-Q at a CLK transition of 4e-09 s$"):
        constraints.given_nominal(nominal, SUPPLY, (1e-9, 4e-9), ())
    with pytest.raises(constraints.ConstraintError, match=r"hold no reset-to-Q at a RESET_B transition of 1e-09 s$"):
        constraints.given_nominal(nominal, SUPPLY, (1e-9,), (1e-9,))


@pytest.mark.parametrize("delay", [0.0, -1e-9, math.nan, math.inf, None])
def test_garbled_given_nominal_fails(delay):
    for nominal in (constraints.Nominal({1e-9: (10e-9, delay)}, {}),
                    constraints.Nominal({1e-9: (10e-9, 12e-9)}, {1e-9: delay})):
        with pytest.raises(constraints.ConstraintError, match=r"the nominal delay .* is not a positive time"):
            constraints.given_nominal(nominal, SUPPLY, (1e-9,), ())


@pytest.mark.parametrize("axis, message", [
    ((), "the D transitions are empty"),
    ((1e-9, -1e-9), "the D transition -1e-09 s is not a positive time"),
    ((2e-9, 1e-9), "do not increase"),
    ((1e-9, math.inf), "is not a positive time"),
])
def test_garbled_grid_fails(axis, message):
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints._axis("D", axis)


def test_outcome_of_a_probe_that_did_not_start_in_its_state_fails():
    measures = [constraints.Measures("s0", "l0", "", 1, 0)]
    with pytest.raises(constraints.ConstraintError, match="probe 0 starts with Q at 0 V, not at 0.456 V"):
        constraints.outcomes({"s0": (0.0, None), "l0": (0.0, None)}, measures, SUPPLY, "stub deck")
    found = constraints.outcomes({"s0": (0.45, None), "l0": (0.04, None)}, measures, SUPPLY, "stub deck")
    assert found[0].captured
    found = constraints.outcomes({"s0": (0.45, None), "l0": (0.05, None)}, measures, SUPPLY, "stub deck")
    assert not found[0].captured


def test_outcome_of_a_failed_measurement_fails():
    measures = [constraints.Measures("s0", "l0", "t0", 0, 1)]
    with pytest.raises(constraints.ConstraintError, match="stub deck: probe 0: measurement l0 failed"):
        constraints.outcomes({"s0": (0.0, None), "l0": (None, "measurement l0 failed: out of interval"),
                              "t0": (1e-8, None)}, measures, SUPPLY, "stub deck")
    with pytest.raises(constraints.ConstraintError, match="Q settled at 0.456 V but measurement t0 failed"):
        constraints.outcomes({"s0": (0.0, None), "l0": (0.456, None), "t0": (None, "measurement t0 failed")},
                             measures, SUPPLY, "stub deck")
    found = constraints.outcomes({"s0": (0.0, None), "l0": (0.2, None), "t0": (None, "measurement t0 failed")},
                                 measures, SUPPLY, "stub deck")
    assert not found[0].captured and found[0].delay == math.inf


# Missing inputs

def test_missing_cell_netlist_is_named(kit, tmp_path):
    other = kits.Kit("ihp-sg13g2", tmp_path / "ihp-sg13g2")
    models = f".lib {kit.models / 'cornerMOSlv.lib'} mos_tt"
    with pytest.raises(kits.KitError, match=f"missing file {other.cell_netlist}"):
        constraints.setup_hold(other, SUPPLY, [TRANSITION], [TRANSITION], tmp_path / "run", models)
    assert not (tmp_path / "run").exists()


def test_nominal_without_the_grid_transition_fails_before_any_run(kit, tmp_path):
    nominal = constraints.Nominal({1e-9: (10e-9, 12e-9)}, {1e-9: 20e-9})
    models = devices.model_lines(kit, "tt")
    with pytest.raises(constraints.ConstraintError, match="hold no clock-to-Q at a CLK transition of 2e-09 s"):
        constraints.setup_hold(kit, SUPPLY, [TRANSITION], [TRANSITION], tmp_path / "run", models, nominal=nominal)
    with pytest.raises(constraints.ConstraintError, match="hold no reset-to-Q at a RESET_B transition of 2e-09 s"):
        constraints.pulse_widths(kit, SUPPLY, 1e-9, TRANSITION, tmp_path / "run", models, nominal=nominal)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("line, name", [(".include {folder}/nomodels.lib", "{folder}/nomodels.lib"),
                                        (".lib nomodels.lib mos_tt", "{models}/nomodels.lib")])
def test_missing_model_file_is_named(kit, tmp_path, line, name):
    line = line.format(folder=tmp_path)
    name = name.format(folder=tmp_path, models=kit.models)
    with pytest.raises(constraints.ConstraintError, match=f"missing model file {name}"):
        constraints.setup_pushout_check(kit, SUPPLY, TRANSITION, TRANSITION, tmp_path / "run", line)
    assert not (tmp_path / "run").exists()


# Sessions

def test_session_that_cannot_load_its_deck_fails_naming_it(kit, ngspice, tmp_path):
    probe = constraints.Probe("setup", "rise", 1e-9, 1e-9, 1e-9, 30e-9)
    with pytest.raises(spice.SpiceError, match=r"session.cir: ngspice ended during load: .*nomodels.lib"):
        constraints.Session(kit, tmp_path, constraints.flop_cell(kit), [probe], SUPPLY, ".lib nomodels.lib mos_tt",
                            1e-10, "no models")


def test_session_refuses_probes_it_was_not_built_for(kit, ngspice, tmp_path):
    probe = constraints.Probe("setup", "rise", 20e-9, 1e-9, 1e-9, 60e-9)
    models = devices.model_lines(kit, "tt")
    with constraints.Session(kit, tmp_path, constraints.flop_cell(kit), [probe], SUPPLY, models, 0.5e-9,
                             "one setup") as session:
        with pytest.raises(constraints.ConstraintError, match="one setup: a run of other probes"):
            session.run([constraints.Probe("hold", "rise", 0.0, 1e-9, 1e-9, 60e-9)])
        (outcome,) = session.run([probe])
    print(outcome)
    assert outcome.captured


def test_session_runs_at_its_own_step_unless_given_another(kit, ngspice, tmp_path):
    probe = constraints.Probe("setup", "rise", 20e-9, 1e-9, 1e-9, 60e-9)
    models = devices.model_lines(kit, "tt")
    with constraints.Session(kit, tmp_path, constraints.flop_cell(kit), [probe], SUPPLY, models, 0.5e-9,
                             "one setup") as session:
        found = [session.run([probe]), session.run([probe], 2e-9), session.run([probe])]
    print(found)
    assert all(outcome.captured for (outcome,) in found)
    for run, step in ((1, "5e-10"), (2, "2e-09"), (3, "5e-10")):
        assert f" 0 {step}\n" in (tmp_path / f"run{run}.log").read_text()


def plan_of(kind, variants, label):
    return constraints.ConstraintSearch(label, kind, variants, 0.0, 1e-9, 1e-11, 7, 1e-10, 1e-10, 3e-9, 1e-11)


@pytest.mark.parametrize("order", [("setup", "hold", "setup", "hold"), ("hold", "setup", "hold", "setup")])
def test_searches_of_one_kind_share_a_session_and_keep_their_order(monkeypatch, tmp_path, order):
    plans = [plan_of(kind, ("rise",), f"{kind} {index}") for index, kind in enumerate(order)]
    plans.append(plan_of("setup", ("fall",), "setup fall"))
    groups = []

    def run_group(group, kit, supply, folder, model_lines):
        groups.append(([plan.label for plan in group], folder.name))
        return [float(plan.label.split()[-1]) if plan.label[-1].isdigit() else -1.0 for plan in group], len(group)

    monkeypatch.setattr(constraints, "run_group", run_group)
    values = constraints.run_searches(plans, None, SUPPLY, tmp_path, "", workers=1, say=print)
    print(groups)
    assert values == [0.0, 1.0, 2.0, 3.0, -1.0]
    assert groups == [([f"{order[0]} 0", f"{order[0]} 2"], "group0"), ([f"{order[1]} 1", f"{order[1]} 3"], "group1"),
                      (["setup fall"], "group2")]


@pytest.mark.parametrize("plans, count", [([], 0), ([plan_of("setup", ("rise",), "a"),
                                                    plan_of("setup", ("fall",), "b")], 2)])
def test_session_of_mixed_or_no_searches_fails(tmp_path, plans, count):
    with pytest.raises(constraints.ConstraintError, match=f"one session cannot run searches of {count} kinds"):
        constraints.run_group(plans, None, SUPPLY, tmp_path, "")
    assert not list(tmp_path.iterdir())


def test_shared_session_finds_what_sessions_of_their_own_do(kit, ngspice, tmp_path):
    supply, transitions = 1.2, (20e-12, 200e-12)
    models = devices.model_lines(kit, "tt")
    nominal = constraints.nominal_delays(kit, supply, transitions, [], tmp_path / "nominal", models)
    plans = [constraints.make_search("hold", ("fall",), f"hold at D transition {transition:g} s", transition,
                                     transitions[0], nominal) for transition in transitions]
    shared, runs = constraints.run_group(plans, kit, supply, tmp_path / "shared", models)
    alone = [constraints.run_search(plan, kit, supply, tmp_path / f"alone{index}", models)
             for index, plan in enumerate(plans)]
    print(f"shared {shared} in {runs} runs, alone {alone}")
    assert shared == [value for value, _ in alone]
    assert runs <= sum(count for _, count in alone)


# Runs in ngspice

def test_setup_captures_at_its_value_and_fails_at_70_percent(kit, ngspice, tmp_path):
    started = time.monotonic()
    models = devices.model_lines(kit, "tt")
    nominal = constraints.nominal_delays(kit, SUPPLY, [TRANSITION], [], tmp_path / "nominal", models)
    print(f"clock-to-Q at {SUPPLY} V: rise {nominal.clock_to_q[TRANSITION][0]:.4g} s, "
          f"fall {nominal.clock_to_q[TRANSITION][1]:.4g} s")
    plan = constraints.make_search("setup", ("rise",), LABEL, TRANSITION, TRANSITION, nominal)
    setup, runs = constraints.run_search(plan, kit, SUPPLY, tmp_path / "search", models)
    print(f"setup of D rise: {setup:.4g} s, resolution {plan.resolution:.3g} s, {runs} runs")
    assert plan.resolution <= 0.01 * nominal.shortest(TRANSITION)
    assert 0 < setup

    # Run the found setup and 70 % of it
    probes = [constraints.Probe("setup", "rise", offset, plan.pin_ramp, plan.clock_ramp, plan.window)
              for offset in (setup, 0.7 * setup)]
    found = constraints.run_probes(kit, SUPPLY, probes, tmp_path / "confirm", models, plan.max_step, "confirm")
    for probe, outcome in zip(probes, found):
        print(f"setup {probe.offset:.4g} s: Q at {outcome.level:.4g} V, captured {outcome.captured}")
    assert found[0].captured
    assert not found[1].captured
    print(f"{time.monotonic() - started:.1f} s")


def test_setup_pushout_lies_within_its_bound(kit, ngspice, tmp_path):
    started = time.monotonic()
    models = devices.model_lines(kit, "tt")
    found = constraints.setup_pushout_check(kit, SUPPLY, TRANSITION, TRANSITION, tmp_path, models)
    print({name: round(value, 13) if isinstance(value, float) else value for name, value in found.items()})
    assert found["setup_pushout_ratio"] == pytest.approx(found["setup_pushout_s"] / found["setup_capture_s"])
    assert 1.0 <= found["setup_pushout_ratio"] <= 1 / 0.7
    assert found["setup_pushout_within"]
    print(f"{time.monotonic() - started:.1f} s")
