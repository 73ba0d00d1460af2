# Measurements from written waveforms

import math

import numpy as np
import pytest

from ixtrap import waves
from ixtrap.waves import Crossing, WaveError


def test_cubic_crossing_of_a_known_cubic():
    # Points of v(t) = t^3 - 6 t^2 + 12 t on a grid of 0.5: it passes 5 V at t = 2 + 3^(1/3) - ... by hand,
    # (t - 2)^3 = v - 8, so v = 5 gives t = 2 - 3^(1/3)
    times = np.arange(0.0, 4.01, 0.5)
    values = times ** 3 - 6 * times ** 2 + 12 * times
    at = waves.crossing_time(times, values, Crossing("n", 5.0, "rise", 0.0))
    print(f"crossing at {at:.9f}, by hand {2 - 3 ** (1 / 3):.9f}")
    assert at == pytest.approx(2 - 3 ** (1 / 3), abs=1e-9)
    # Linear interpolation of the same points misses by far more
    index = np.nonzero(values >= 5.0)[0][0] - 1
    linear = times[index] + (5.0 - values[index]) * 0.5 / (values[index + 1] - values[index])
    assert abs(linear - at) > 1e-3


@pytest.mark.parametrize("sense, values", [("rise", [0.0, 1.0, 1.0, 1.0]), ("fall", [1.0, 1.0, 1.0, 0.0])])
def test_crossing_in_the_first_or_last_interval_has_too_few_points(sense, values):
    times = np.arange(0.0, 4.0)
    with pytest.raises(WaveError, match="fewer than 4 points around the crossing"):
        waves.crossing_time(times, np.array(values), Crossing("n", 0.5, sense, 0.0))
    # One more point on the short side gives the cubic its four
    longer = values + [values[-1]] if sense == "fall" else [values[0]] + values
    assert waves.crossing_time(np.arange(0.0, 5.0), np.array(longer), Crossing("n", 0.5, sense, 0.0)) is not None


def test_waveform_that_never_crosses_fails():
    times = np.linspace(0, 1, 50)
    values = 0.4 * times
    assert waves.crossing_time(times, values, Crossing("out", 0.5, "rise", 0.0)) is None
    with pytest.raises(WaveError, match=r"v\(out\) never rises through 0.5 V after 0 s"):
        waves.crossing_at(times, values, Crossing("out", 0.5, "rise", 0.0))
    # A crossing before the start does not count either
    with pytest.raises(WaveError, match="never falls"):
        waves.crossing_at(times, 1 - times, Crossing("out", 0.5, "fall", 0.6))


def test_unknown_sense_fails():
    with pytest.raises(WaveError, match="unknown sense 'cross'"):
        waves.crossing_time([0, 1, 2, 3], [0, 1, 2, 3], Crossing("n", 1.5, "cross", 0.0))


def test_charge_and_average_between_computed_points():
    # A current that rings from step to step about 2 nA, as the trapezoidal rule gives on a capacitor
    times = np.arange(0, 101) * 1e-9
    current = 2e-9 + np.where(np.arange(101) % 2, 30e-9, -30e-9)
    total, span = waves.integral(times, current, 10.2e-9, 90.1e-9)
    # The ends snap to 10 ns and 90 ns, where the trapezoids of the ringing cancel pair by pair
    assert span == pytest.approx(80e-9)
    assert total == pytest.approx(2e-9 * 80e-9)
    assert waves.average(times, current, 10.2e-9, 90.1e-9) == pytest.approx(2e-9)
    assert waves.charge(times, current, 10e-9, 90e-9) == pytest.approx(1.6e-16)


def test_intervals_outside_the_run_or_empty_fail():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveError, match="does not lie inside the run"):
        waves.charge(times, times, 0.5e-9, 1.5e-9)
    with pytest.raises(WaveError, match="holds no computed interval"):
        waves.average(times, times, 0.51e-9, 0.52e-9)
    with pytest.raises(WaveError, match="lies outside the run"):
        waves.value_at(times, times, -1e-9)
    assert waves.value_at(times, 2 * times, 0.55e-9) == pytest.approx(1.1e-9)
    # An interval that ends at the run's end to within rounding is taken
    assert math.isfinite(waves.average(times, times, 0.5e-9, 1e-9 * (1 + 1e-12)))
