# Measurements from written waveforms

from dataclasses import dataclass

import numpy as np

# A crossing is read from the cubic through the two points that bracket it and their outer neighbours
CUBIC_POINTS = 4


class WaveError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    node: str
    level: float
    sense: str
    after: float


def crossing_time(times, values, crossing):
    """The first time after crossing.after at which values pass its level in its sense, or None where they never do.

    Between the two points that bracket the level, the time comes from the cubic through those points and their
    outer neighbours. ngspice's measure interpolates linearly, which reads a slew of three steps 2.8 % long
    where the cubic reads it 0.7 % long (a launch flip-flop's 1.4 ns slew at V_th,sup against a run at a tenth
    of the step). A crossing in the first or last interval of the run has no outer neighbour, so it fails.
    """
    if crossing.sense not in ("rise", "fall"):
        raise WaveError(f"v({crossing.node}): unknown sense '{crossing.sense}'")
    times, values = np.asarray(times, float), np.asarray(values, float)
    below = values < crossing.level
    if crossing.sense == "rise":
        candidates = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        candidates = np.nonzero(~below[:-1] & below[1:])[0]
    for index in candidates[times[candidates + 1] > crossing.after]:
        if index < 1 or index + 2 >= len(times):
            raise WaveError(f"v({crossing.node}) {crossing.sense}s through {crossing.level:.4g} V at "
                            f"{times[index]:.4g} s with fewer than {CUBIC_POINTS} points around the crossing")
        found = _cubic_root(times, values, index, crossing.level)
        if found >= crossing.after:
            return found
    return None


def _cubic_root(times, values, index, level):
    span = times[index + 1] - times[index]
    if span <= 0:
        return float(times[index])
    # Scale time to the bracketing interval, so that the fit is well conditioned
    start = index - 1
    scaled = (times[start:start + CUBIC_POINTS] - times[index]) / span
    coefficients = np.polyfit(scaled, values[start:start + CUBIC_POINTS] - level, 3)
    low, high = 0.0, 1.0
    at_low = float(np.polyval(coefficients, low))
    for _ in range(50):
        middle = (low + high) / 2
        at_middle = float(np.polyval(coefficients, middle))
        if at_middle == 0:
            low = high = middle
            break
        if (at_middle < 0) == (at_low < 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return float(times[index] + span * (low + high) / 2)


def crossing_at(times, values, crossing):
    """crossing_time, or a WaveError naming the node, level and sense where the values never cross."""
    found = crossing_time(times, values, crossing)
    if found is None:
        raise WaveError(f"v({crossing.node}) never {crossing.sense}s through {crossing.level:.4g} V after "
                        f"{crossing.after:.4g} s")
    return found


def _inside(times, start, stop, what):
    # The run's stop time is written with nine digits, so an interval that ends there is taken to within that
    slack = 1e-8 * (times[-1] - times[0])
    if not times[0] - slack <= start < stop <= times[-1] + slack:
        raise WaveError(f"{what} from {start:.4g} s to {stop:.4g} s does not lie inside the run "
                        f"({times[0]:.4g} s to {times[-1]:.4g} s)")


def integral(times, values, start, stop, what="integral"):
    """Trapezoidal integral of values between the computed points nearest to start and stop, and the span that it
    covers. The trapezoidal rule rings on a capacitor's current from step to step, but its trapezoidal integral
    between computed points is exactly the charge, so the ends are never interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    _inside(times, start, stop, what)
    first, last = int(np.argmin(abs(times - start))), int(np.argmin(abs(times - stop)))
    if last <= first:
        raise WaveError(f"{what} from {start:.4g} s to {stop:.4g} s holds no computed interval")
    return float(np.trapezoid(values[first:last + 1], times[first:last + 1])), float(times[last] - times[first])


def charge(times, values, start, stop, what="charge"):
    return integral(times, values, start, stop, what)[0]


def average(times, values, start, stop, what="average"):
    total, span = integral(times, values, start, stop, what)
    return total / span


def value_at(times, values, at, what="value"):
    times = np.asarray(times, float)
    if not times[0] <= at <= times[-1]:
        raise WaveError(f"{what} at {at:.4g} s lies outside the run ({times[0]:.4g} s to {times[-1]:.4g} s)")
    return float(np.interp(at, times, np.asarray(values, float)))
