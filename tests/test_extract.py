# Threshold extraction

import math

import numpy as np
import pytest

from ixtrap import extract

STEP = 0.005
VGS = np.round(np.arange(0, 1.2 + STEP / 2, STEP), 9)


def exponential(vgs, shift=0.0, v1=0.3, i1=1e-9, swing=0.080):
    """abs(Id) of i1 at v1 rising one decade every swing volts."""
    return i1 * 10 ** ((vgs - v1 - shift) / swing)


def erf_curve(vgs, shift=0.0, peak=0.6, width=0.2, gm0=1e-4):
    """A curve whose gm is a Gaussian: the gm maximum is at peak and Id there is gm0 width sqrt(pi)/2."""
    return np.array([gm0 * width * math.sqrt(math.pi) / 2 * (math.erf((v - peak - shift) / width) + 1)
                     for v in vgs])


def test_vth_cc_by_hand():
    print("Vth,cc of an exponential curve against a hand calculation")
    width, length = 0.74, 0.13
    target = 100e-9 * width / length
    hand = 0.3 + 0.080 * math.log10(target / 1e-9)
    found = extract.vth_cc("hand", VGS, exponential(VGS), width, length)
    assert found == pytest.approx(hand, abs=1e-9)
    shifted = extract.vth_cc("hand", VGS, exponential(VGS, shift=0.0371), width, length)
    assert shifted - found == pytest.approx(0.0371, abs=1e-9)


def test_vth_cc_negative_currents_are_magnitudes():
    print("Vth,cc of a pMOS curve given as negative currents")
    width, length = 1.12, 0.13
    assert extract.vth_cc("p", VGS, -exponential(VGS), width, length) == \
        pytest.approx(extract.vth_cc("p", VGS, exponential(VGS), width, length), abs=1e-12)


def test_vth_gm_by_hand():
    print("Vth,gm of a curve with a Gaussian gm against a hand calculation")
    vds = 0.05
    hand = 0.6 - 0.2 * math.sqrt(math.pi) / 2 - vds / 2
    found = extract.vth_gm("hand", VGS, erf_curve(VGS), vds)
    assert found == pytest.approx(hand, abs=1e-4)
    shifted = extract.vth_gm("hand", VGS, erf_curve(VGS, shift=-0.0423), vds)
    assert shifted - found == pytest.approx(-0.0423, abs=1e-4)


def test_subthreshold_swing_by_hand():
    print("steepest decade of a curve that steepens from 100 to 80 mV per decade")
    low = exponential(VGS, swing=0.100, v1=0.3)
    steep = exponential(VGS, swing=0.080, v1=0.3)
    curve = np.where(VGS < 0.3, low, steep)
    assert extract.subthreshold_swing("hand", VGS, curve) == pytest.approx(0.080, abs=1e-9)


def test_curve_just_short_of_the_criterion_fails():
    width, length = 0.74, 0.13
    target = 100e-9 * width / length
    curve = np.linspace(1e-12, target * (1 - 1e-6), len(VGS))
    print("a curve ending just below I_crit W/L must fail")
    with pytest.raises(extract.ExtractionError, match="never reaches"):
        extract.vth_cc("nmos3 at tt", VGS, curve, width, length)
    curve[-1] = target
    print("the same curve touching I_crit W/L at its last point passes")
    assert extract.vth_cc("nmos3 at tt", VGS, curve, width, length) == pytest.approx(VGS[-1])


def test_curve_starting_above_the_criterion_fails():
    with pytest.raises(extract.ExtractionError, match="first point"):
        extract.vth_cc("nmos8 at ff", VGS, exponential(VGS) + 1.0, 2.0, 2.0)


def test_curve_with_nan_fails():
    curve = exponential(VGS)
    curve[40] = np.nan
    for method in (lambda: extract.vth_cc("nmos1 at tt", VGS, curve, 0.15, 0.13),
                   lambda: extract.vth_gm("nmos1 at tt", VGS, curve, 0.05),
                   lambda: extract.subthreshold_swing("nmos1 at tt", VGS, curve)):
        with pytest.raises(extract.ExtractionError, match="nmos1 at tt.*non-finite"):
            method()


def test_non_monotonic_axis_fails():
    axis = VGS.copy()
    axis[[10, 11]] = axis[[11, 10]]
    with pytest.raises(extract.ExtractionError, match="pmos4 at ss.*strictly rising"):
        extract.vth_cc("pmos4 at ss", axis, exponential(VGS), 1.12, 0.13)
    repeated = VGS.copy()
    repeated[11] = repeated[10]
    with pytest.raises(extract.ExtractionError, match="strictly rising"):
        extract.vth_gm("pmos4 at ss", repeated, erf_curve(VGS), 0.05)


def _bumps(first, second):
    """A curve whose gm has two bumps of the given heights at 0.4 V and 0.8 V."""
    gm = first * np.exp(-((VGS - 0.4) / 0.05) ** 2) + second * np.exp(-((VGS - 0.8) / 0.05) ** 2) + 1e-6
    return np.concatenate([[0.0], np.cumsum((gm[1:] + gm[:-1]) / 2 * np.diff(VGS))]) + 1e-9


@pytest.mark.parametrize("first, second, expected", [(2e-4, 1e-4, 0.4), (1e-4, 2e-4, 0.8)])
def test_gm_peak_picks_the_larger_bump(first, second, expected):
    print(f"gm bumps of {first:g} and {second:g}: the peak must be at {expected} V")
    peak, gm_max, _ = extract.gm_peak("bumps", VGS, _bumps(first, second))
    assert peak == pytest.approx(expected, abs=1e-3)
    assert gm_max == pytest.approx(max(first, second), rel=2e-3)


def test_gm_peak_at_the_sweep_end_fails():
    with pytest.raises(extract.ExtractionError, match="end of the sweep"):
        extract.vth_gm("nmos8 at tt", VGS, exponential(VGS), 0.05)


def test_vth_cc_in_the_last_interval():
    print("a crossing 2.5 mV below the sweep end, inside the last interval")
    width, length = 2.0, 2.0
    target = 100e-9
    curve = exponential(VGS, v1=1.1975, i1=target)
    assert extract.vth_cc("nmos8 at ss", VGS, curve, width, length) == pytest.approx(1.1975, abs=1e-9)
