# Statistical tables

import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy import optimize, stats

from conftest import ROOT
from ixtrap import liberty, perarc, statistical
from ixtrap.statistical import StatisticalError

FRESH = ROOT / "tests" / "cases" / "derates_ci" / "fresh.lib"
SUPPLY = 0.456

# Groups that the Liberty step kept, in the layout of its groups.csv. The 0.456 V rows name every group of
# fresh.lib, and the 1.2 V rows keep other states of the same groups.
GROUPS = """\
supply_V,cell,group,side_states,picked
0.456,sg13g2_nand2_1,A negative_unate,1,B=1
0.456,sg13g2_nand2_1,B negative_unate,1,A=1
0.456,sg13g2_a21oi_1,A1 negative_unate,1,A2=1; B1=0
0.456,sg13g2_a21oi_1,A2 negative_unate,1,A1=1; B1=0
0.456,sg13g2_a21oi_1,B1 negative_unate,3,A1=0; A2=1 | A1=1; A2=0
0.456,sg13g2_mux2_1,A0 positive_unate,2,A1=0; S=0 | A1=1; S=0
0.456,sg13g2_mux2_1,A1 positive_unate,2,A0=0; S=1 | A0=1; S=1
0.456,sg13g2_mux2_1,S positive_unate when !A0&A1,1,A0=0; A1=1
0.456,sg13g2_mux2_1,S negative_unate when A0&!A1,1,A0=1; A1=0
0.456,sg13g2_xor2_1,A positive_unate when !B,1,B=0
0.456,sg13g2_xor2_1,A negative_unate when B,1,B=1
0.456,sg13g2_xor2_1,B positive_unate when !A,1,A=0
0.456,sg13g2_xor2_1,B negative_unate when A,1,A=1
0.456,sg13g2_buf_8,A positive_unate,1,
0.456,sg13g2_inv_1,A negative_unate,1,
0.456,sg13g2_dfrbp_1,CLK to Q,1,
0.456,sg13g2_dfrbp_1,CLK to Q_N,1,
0.456,sg13g2_dfrbp_1,RESET_B to Q,4,CLK=0; D=1 | CLK=1; D=1
0.456,sg13g2_dfrbp_1,RESET_B to Q_N,4,CLK=0; D=1 | CLK=1; D=1
1.2,sg13g2_a21oi_1,B1 negative_unate,3,A1=1; A2=0
1.2,sg13g2_inv_1,A negative_unate,1,
1.2,sg13g2_dfrbp_1,RESET_B to Q,4,CLK=0; D=0 | CLK=1; D=0
"""


def groups_file(folder, text=GROUPS):
    path = folder / "groups.csv"
    path.write_text(text)
    return path


# Sub-grids and check points

AXES = {4: ((0, 2, 3), (1, None)), 5: ((0, 2, 4), (1, 3)), 7: ((0, 3, 6), (1, 5)), 10: ((0, 5, 9), (2, 8)),
        11: ((0, 5, 10), (2, 9)), 13: ((0, 6, 12), (3, 11))}


def test_each_axis_takes_its_first_middle_and_last_index():
    for count, (indices, checks) in AXES.items():
        print(f"{count} points: sub-grid {statistical.sub_grid(count, 'axis')}, "
              f"checks {statistical.check_indices(count, 'axis')}")
        assert statistical.sub_grid(count, "axis") == indices
        assert statistical.check_indices(count, "axis") == checks
        wanted = tuple(point for point in ((checks[0], checks[0]), (checks[1], checks[1])) if None not in point)
        assert statistical.check_points(count, count, "grid") == wanted


def test_an_axis_of_fewer_than_four_points_is_refused_by_name():
    where = "fresh.lib: sg13g2_inv_1 A negative_unate"
    for count in (0, 1, 2, 3):
        with pytest.raises(StatisticalError, match=f"^{where}: an axis of {count} points"):
            statistical.sub_grid(count, where)
    with pytest.raises(StatisticalError, match=f"^{where} transitions: an axis of 3 points"):
        statistical.check_points(3, 11, where)
    with pytest.raises(StatisticalError, match=f"^{where} loads: an axis of 2 points"):
        statistical.check_points(11, 2, where)


def test_a_four_point_axis_gives_only_the_inside_check_point():
    assert statistical.check_points(4, 4, "grid") == ((1, 1),)
    assert statistical.check_points(4, 11, "grid") == ((1, 2),)
    assert statistical.check_points(11, 4, "grid") == ((2, 1),)
    assert statistical.check_points(4, 5, "grid") == ((1, 1),)


def test_check_points_never_lie_on_the_sub_grid():
    for rows in range(4, 16):
        for columns in range(4, 16):
            sub_rows, sub_columns = statistical.sub_grid(rows, "rows"), statistical.sub_grid(columns, "columns")
            for row, column in statistical.check_points(rows, columns, "grid"):
                assert row not in sub_rows and column not in sub_columns, (rows, columns, row, column)
                assert 0 < row < rows - 1 and 0 < column < columns - 1


# Interpolation of the ratios

# One decade, then two, on both axes, so that the weights in the logarithm come out round
SUB_TRANSITIONS = (1e-10, 1e-9, 1e-7)
SUB_LOADS = (1e-15, 1e-14, 1e-12)
RATIOS = np.array([[1.00, 1.10, 1.30],
                   [1.05, 1.20, 1.50],
                   [1.12, 1.35, 1.80]])
TRANSITIONS = (1e-10, 10 ** -9.75, 1e-9, 1e-8, 1e-7)
LOADS = (1e-15, 10 ** -14.5, 1e-14, 10 ** -12.5, 1e-12)


def test_ratios_are_bilinear_in_the_logarithm_of_both_indices():
    found = statistical.interpolate(np.stack([RATIOS, RATIOS + 0.5]), SUB_TRANSITIONS, SUB_LOADS, TRANSITIONS, LOADS)
    assert found.shape == (2, 5, 5)
    first = found[0]

    # First interval of both: 10^-9.75 s is 1/4 of the way, 10^-14.5 F is 1/2
    # 0.75 x 0.5 x 1.00 + 0.25 x 0.5 x 1.05 + 0.75 x 0.5 x 1.10 + 0.25 x 0.5 x 1.20 = 1.06875
    assert first[1, 1] == pytest.approx(1.06875, rel=1e-12)

    # Last interval of both: 1e-8 s is 1/2 of the way from 1e-9 s to 1e-7 s, 10^-12.5 F is 3/4 from 1e-14 F
    # 0.5 x 0.25 x 1.20 + 0.5 x 0.25 x 1.35 + 0.5 x 0.75 x 1.50 + 0.5 x 0.75 x 1.80 = 1.55625
    assert first[3, 3] == pytest.approx(1.55625, rel=1e-12)

    # First interval of the transition, last of the load
    # 0.75 x 0.25 x 1.10 + 0.25 x 0.25 x 1.20 + 0.75 x 0.75 x 1.30 + 0.25 x 0.75 x 1.50 = 1.29375
    assert first[1, 3] == pytest.approx(1.29375, rel=1e-12)

    # Last interval of the transition, first of the load
    # 0.5 x 0.5 x 1.05 + 0.5 x 0.5 x 1.12 + 0.5 x 0.5 x 1.20 + 0.5 x 0.5 x 1.35 = 1.18
    assert first[3, 1] == pytest.approx(1.18, rel=1e-12)

    # On the sub-grid the ratio is the one given; rows are transitions, columns loads
    for row, column in ((0, 0), (2, 2), (4, 4), (0, 4), (4, 0), (2, 4)):
        assert first[row, column] == pytest.approx(RATIOS[row // 2, column // 2], rel=1e-12)

    # Every sample is interpolated on its own
    assert found[1] == pytest.approx(first + 0.5, rel=1e-12)


def test_a_point_outside_the_sub_grid_is_refused():
    ratios = RATIOS[np.newaxis]
    for transitions, loads in (((0.9e-10,), (1e-14,)), ((1.1e-7,), (1e-14,)), ((1e-9,), (0.9e-15,)),
                               ((1e-9,), (1.1e-12,))):
        with pytest.raises(StatisticalError, match="lies outside the sub-grid's"):
            statistical.interpolate(ratios, SUB_TRANSITIONS, SUB_LOADS, transitions, loads)


def test_ratios_of_the_wrong_shape_are_refused():
    for shape in ((3, 3), (1, 3, 2), (1, 2, 3), (1, 3, 3, 1)):
        with pytest.raises(StatisticalError, match="ratios of shape"):
            statistical.interpolate(np.ones(shape), SUB_TRANSITIONS, SUB_LOADS, TRANSITIONS, LOADS)


# Moments

def test_moments_of_a_small_sample_follow_the_arithmetic():
    # Sample 1, 2, 3, 4, 10: mean 20 / 5 = 4, deviations -3, -2, -1, 0, 6
    # Squares 9 + 4 + 1 + 0 + 36 = 50, so std = sqrt(50 / 4) = sqrt(12.5) = 3.5355
    # Cubes -27 - 8 - 1 + 0 + 216 = 180, so m2 = 50 / 5 = 10 and m3 = 180 / 5 = 36
    # g1 = m3 / m2^1.5 = 36 / 10^1.5, G1 = g1 x sqrt(5 x 4) / (5 - 2) = 12 x sqrt(0.02) = 1.2 x sqrt(2) = 1.6971
    mean, std, skewness = statistical.moments([1, 2, 3, 4, 10])
    assert mean == pytest.approx(4, rel=1e-12)
    assert std == pytest.approx(math.sqrt(12.5), rel=1e-12)
    assert skewness == pytest.approx(1.2 * math.sqrt(2), rel=1e-12)
    assert skewness == pytest.approx(stats.skew([1, 2, 3, 4, 10], bias=False), rel=1e-12)


def test_a_mirrored_sample_keeps_its_spread_and_turns_its_skewness():
    values = np.array([1, 2, 3, 4, 10], float)
    mean, std, skewness = statistical.moments(values)
    mirrored = statistical.moments(-values)
    assert mirrored[0] == pytest.approx(-mean, rel=1e-12)
    assert mirrored[1] == pytest.approx(std, rel=1e-12)
    assert mirrored[2] == pytest.approx(-skewness, rel=1e-12) and skewness > 0

    # Along the first axis of a table, each point on its own
    table = statistical.moments(np.stack([values, -values, np.full(5, 2.0)], axis=1))
    assert table[1] == pytest.approx([std, std, 0], rel=1e-12, abs=1e-15)
    assert table[2] == pytest.approx([skewness, -skewness, 0], rel=1e-12, abs=1e-15)


def test_a_sample_with_no_spread_has_no_skewness():
    # The mean of ten copies of 1e-9 s rounds away from 1e-9 s, which leaves a spread of about 1e-25 s
    for value in (2.0, 1e-9, 1.37e-9):
        mean, std, skewness = statistical.moments(np.full(10, value))
        print(f"ten samples of {value:g}: std {std:.3g}, skewness {skewness:.3g}")
        assert std == pytest.approx(0, abs=1e-12 * value)
        assert skewness == 0


def test_too_few_samples_or_a_missing_one_are_refused():
    for values in ([], [1.0], [1.0, 2.0]):
        with pytest.raises(StatisticalError, match=f"{len(values)} samples give no skewness"):
            statistical.moments(values)
    for bad in (math.nan, math.inf):
        with pytest.raises(StatisticalError, match="not a number"):
            statistical.moments([1.0, 2.0, bad, 4.0])


def test_bootstrap_errors_repeat_with_their_seed():
    values = np.random.default_rng(5).normal(1e-9, 1e-10, (40, 2, 3))
    first = statistical.bootstrap_errors(values, 7, resamples=200)
    again = statistical.bootstrap_errors(values, 7, resamples=200)
    other = statistical.bootstrap_errors(values, 8, resamples=200)
    assert len(first) == 3 and all(error.shape == (2, 3) for error in first)
    for mine, repeated in zip(first, again):
        assert np.array_equal(mine, repeated)
    assert not np.array_equal(first[0], other[0])


def test_the_bootstrap_error_of_the_mean_is_near_sigma_over_root_n():
    sigma = 3e-11
    values = np.random.default_rng(11).normal(1e-9, sigma, 200)
    mean_error, std_error, skewness_error = statistical.bootstrap_errors(values, 1)
    print(f"bootstrap errors: mean {mean_error / (sigma / math.sqrt(200)):.3f} of sigma/sqrt(200), std "
          f"{std_error / (sigma / math.sqrt(400)):.3f} of sigma/sqrt(400), skewness {skewness_error:.3f}")
    assert mean_error == pytest.approx(sigma / math.sqrt(200), rel=0.25)


# Interpolation check

def normal_sample(mean, spread, count=60, seed=3):
    return mean + spread * np.random.default_rng(seed).standard_normal(count)


def with_skewness(values, change):
    """The sample with its mean and standard deviation kept and its skewness moved by change."""
    mean, std = values.mean(), values.std(ddof=1)
    standard = (values - mean) / std

    def bent(bend):
        found = standard + bend * (standard ** 2 - np.mean(standard ** 2))
        return mean + std * (found - found.mean()) / found.std(ddof=1)

    target = stats.skew(values, bias=False) + change
    bend = optimize.brentq(lambda bend: stats.skew(bent(bend), bias=False) - target, -0.4, 0.4, xtol=1e-15)
    return bent(bend)


# Just inside and just past each bound; a sign of 1 puts the interpolated figure above the simulated one
BOUND_CASES = [(sign, factor) for sign in (1, -1) for factor in (0.999, 1.001)]


def assert_share(shares, name, factor):
    assert shares[name] == pytest.approx(factor, rel=1e-6)
    assert (shares[name] > 1) == (factor > 1)
    for other, share in shares.items():
        if other != name:
            assert share < 1e-6, (other, share)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_mean_is_held_within_five_percent(sign, factor):
    simulated = normal_sample(1e-9, 5e-11)
    interpolated = simulated + sign * factor * 0.05 * simulated.mean()
    shares, first, second = statistical.check_share(simulated, interpolated)
    assert first[0] == pytest.approx(simulated.mean(), rel=1e-12)
    assert second[0] == pytest.approx(interpolated.mean(), rel=1e-12)
    assert_share(shares, "mean", factor)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_a_small_mean_is_held_within_two_picoseconds(sign, factor):
    # 5 % of a 10 ps mean is 0.5 ps, below the 2 ps floor
    simulated = normal_sample(10e-12, 1e-12)
    shares, _, _ = statistical.check_share(simulated, simulated + sign * factor * 2e-12)
    assert_share(shares, "mean", factor)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_standard_deviation_is_held_within_ten_percent(sign, factor):
    simulated = normal_sample(1e-9, 5e-11)
    mean = simulated.mean()
    interpolated = mean + (1 + sign * factor * 0.10) * (simulated - mean)
    shares, first, second = statistical.check_share(simulated, interpolated)
    assert second[1] / first[1] == pytest.approx(1 + sign * factor * 0.10, rel=1e-12)
    assert_share(shares, "std", factor)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_skewness_is_held_within_two_tenths(sign, factor):
    simulated = normal_sample(1e-9, 5e-11)
    interpolated = with_skewness(simulated, sign * factor * 0.2)
    shares, first, second = statistical.check_share(simulated, interpolated)
    assert second[2] - first[2] == pytest.approx(sign * factor * 0.2, rel=1e-6)
    assert_share(shares, "skewness", factor)


def test_the_check_refuses_sets_of_other_shapes():
    simulated = normal_sample(1e-9, 5e-11, count=10)
    with pytest.raises(StatisticalError, match=r"\(10,\) simulated samples against \(9,\) interpolated"):
        statistical.check_share(simulated, simulated[:9])
    with pytest.raises(StatisticalError, match="simulated samples against"):
        statistical.check_share(simulated.reshape(5, 2), simulated.reshape(5, 2))


def test_a_simulated_set_with_no_spread_fails_the_check():
    shares, _, _ = statistical.check_share(np.full(10, 2.0 ** -30), normal_sample(2.0 ** -30, 1e-12, count=10))
    assert shares["std"] == math.inf
    shares, _, _ = statistical.check_share(np.full(10, 1e-9), normal_sample(1e-9, 1e-12, count=10))
    assert shares["std"] > 1


# The delvto comparison

NOMINAL = 1e-9


def delvto_sample():
    """Delays 8 % above the nominal value on average, with a skewed spread."""
    spread = np.random.default_rng(9).lognormal(0.0, 0.25, 80)
    return NOMINAL * (1.08 + 0.05 * (spread - spread.mean()) / spread.std())


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_mean_shift_is_held_within_a_fifth_of_delvto(sign, factor):
    delvto = delvto_sample()
    reference = delvto.mean() - NOMINAL
    shifted = delvto + sign * factor * 0.2 * reference
    shares, figures = statistical.delvto_shares(shifted, delvto, NOMINAL)
    assert figures["mean_shift"] == pytest.approx((shifted.mean() - NOMINAL, reference), rel=1e-9)
    assert_share(shares, "mean_shift", factor)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_standard_deviation_is_held_within_a_fifth_of_delvto(sign, factor):
    delvto = delvto_sample()
    mean = delvto.mean()
    shares, figures = statistical.delvto_shares(mean + (1 + sign * factor * 0.2) * (delvto - mean), delvto, NOMINAL)
    assert figures["std"][1] == pytest.approx(delvto.std(ddof=1), rel=1e-12)
    assert_share(shares, "std", factor)


@pytest.mark.parametrize("sign, factor", BOUND_CASES)
def test_the_skewness_is_held_within_a_fifth_of_delvto(sign, factor):
    delvto = delvto_sample()
    reference = stats.skew(delvto, bias=False)
    assert reference > 0.3
    shares, figures = statistical.delvto_shares(with_skewness(delvto, sign * factor * 0.2 * reference), delvto,
                                                NOMINAL)
    assert figures["skewness"][1] == pytest.approx(reference, rel=1e-12)
    assert_share(shares, "skewness", factor)


def test_a_zero_delvto_figure_gives_an_infinite_share():
    delvto = delvto_sample()
    shares, figures = statistical.delvto_shares(delvto + 1e-12, delvto, float(delvto.mean()))
    assert figures["mean_shift"][1] == 0
    assert shares["mean_shift"] == math.inf
    shares, _ = statistical.delvto_shares(delvto, delvto, float(delvto.mean()))
    assert shares["mean_shift"] == math.inf and shares["std"] == 0


def test_the_delvto_comparison_refuses_sets_of_other_shapes():
    delvto = delvto_sample()
    with pytest.raises(StatisticalError, match=r"\(79,\) series-source samples against \(80,\) delvto samples"):
        statistical.delvto_shares(delvto[1:], delvto, NOMINAL)


# Moments of a table

def test_mean_shift_and_std_dev_are_the_ratios_times_the_nominal_table():
    nominal = np.array([[1e-9, 2e-9], [4e-9, 8e-9]])
    ratios = np.ones((4, 2, 2))
    ratios[:, 1, 0] = (1.0, 1.1, 1.2, 1.5)
    found = statistical.table_moments(ratios, nominal)

    # Mean ratio (1.0 + 1.1 + 1.2 + 1.5) / 4 = 1.2, so the mean shift is 0.2 x 4 ns = 0.8 ns
    # Deviations -0.2, -0.1, 0, 0.3 square to 0.14, so the std ratio is sqrt(0.14 / 3) = 0.21602 and the
    # standard deviation 0.86410 ns
    assert found.mean_ratio[1, 0] == pytest.approx(1.2, rel=1e-12)
    assert found.mean_shift[1, 0] == pytest.approx(0.8e-9, rel=1e-12)
    assert found.std_dev[1, 0] == pytest.approx(4e-9 * math.sqrt(0.14 / 3), rel=1e-12)
    assert found.skewness[1, 0] == pytest.approx(stats.skew(ratios[:, 1, 0], bias=False), rel=1e-12)
    for row, column in ((0, 0), (0, 1), (1, 1)):
        assert found.mean_shift[row, column] == pytest.approx(0, abs=1e-24)
        assert found.std_dev[row, column] == pytest.approx(0, abs=1e-24)
    assert found.errors == ()

    # A seed adds the bootstrap errors, as ratios
    seeded = statistical.table_moments(ratios, nominal, seed=3, resamples=50)
    assert len(seeded.errors) == 3 and all(error.shape == (2, 2) for error in seeded.errors)
    assert seeded.errors[0][1, 0] > 0 and seeded.errors[0][0, 0] == 0
    assert np.array_equal(seeded.mean_shift, found.mean_shift)


def test_moments_scale_their_own_nominal_table():
    found = statistical.Moments(np.array([[2e-9]]), np.array([[0.9]]), np.array([[0.25]]), np.array([[-0.4]]))
    assert found.mean_shift[0, 0] == pytest.approx(-0.2e-9, rel=1e-12)
    assert found.std_dev[0, 0] == pytest.approx(0.5e-9, rel=1e-12)


# The Liberty step's picked states

def test_picked_states_are_read_at_their_supply(tmp_path):
    path = groups_file(tmp_path)
    found = statistical.picked_states(path, SUPPLY)
    print(f"{len(found)} groups at {SUPPLY} V in {path}")
    assert len(found) == 19
    assert found[("sg13g2_a21oi_1", "B1 negative_unate")] == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert found[("sg13g2_mux2_1", "S positive_unate when !A0&A1")] == [{"A0": 0, "A1": 1}]
    assert found[("sg13g2_inv_1", "A negative_unate")] == [{}]
    assert found[("sg13g2_dfrbp_1", "RESET_B to Q")] == [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]
    other = statistical.picked_states(path, 1.2)
    assert other == {("sg13g2_a21oi_1", "B1 negative_unate"): [{"A1": 1, "A2": 0}],
                     ("sg13g2_inv_1", "A negative_unate"): [{}],
                     ("sg13g2_dfrbp_1", "RESET_B to Q"): [{"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}]}


def test_a_missing_or_garbled_groups_file_fails_by_name(tmp_path):
    missing = tmp_path / "none" / "groups.csv"
    with pytest.raises(StatisticalError, match=f"missing {missing}"):
        statistical.picked_states(missing, SUPPLY)
    path = groups_file(tmp_path, GROUPS.replace(",picked", ",kept"))
    with pytest.raises(StatisticalError, match=f"{path}: no column picked"):
        statistical.picked_states(path, SUPPLY)
    path = groups_file(tmp_path, GROUPS.replace("supply_V,", "supply,"))
    with pytest.raises(StatisticalError, match=f"{path}: no column supply_V"):
        statistical.picked_states(path, SUPPLY)
    for garbled in ("A1=2; A2=1", "A1"):
        path = groups_file(tmp_path, GROUPS.replace("A1=0; A2=1 | A1=1; A2=0", f"A1=0; A2=1 | {garbled}"))
        with pytest.raises(StatisticalError, match=f"^{path}: sg13g2_a21oi_1 B1 negative_unate at 0.456 V: "
                                                   f"picked state '{garbled}' is not a list of PIN=0 or PIN=1"):
            statistical.picked_states(path, SUPPLY)
    path = groups_file(tmp_path, GROUPS.replace("1.2,sg13g2_inv_1", "1.2 V,sg13g2_inv_1"))
    with pytest.raises(StatisticalError, match=f"{path}: supply '1.2 V' is not a number"):
        statistical.picked_states(path, SUPPLY)
    path = groups_file(tmp_path)
    with pytest.raises(StatisticalError, match=f"{path}: no group at 0.5 V"):
        statistical.picked_states(path, 0.5)
    twice = GROUPS.splitlines()[1]
    path = groups_file(tmp_path, GROUPS + twice + "\n")
    with pytest.raises(StatisticalError, match="the group is given twice"):
        statistical.picked_states(path, float(twice.split(",")[0]))


# The statistical Liberty file

# Made-up moments for these tests, none of them measured: each table and point takes its own ratios, so that a
# table or point written in the wrong place shows
TABLE_CODES = {("delay", "rise"): 1, ("delay", "fall"): 2, ("transition", "rise"): 3, ("transition", "fall"): 4}


def made_up(plan, quantity, edge):
    nominal = plan.group.tables[statistical.TABLE_NAMES[(quantity, edge)]][2]
    rows, columns = np.indices(nominal.shape)
    code = TABLE_CODES[(quantity, edge)]
    return statistical.Moments(nominal, 1 + 0.01 * code + 0.001 * rows + 0.0001 * columns,
                               0.02 * code + 0.002 * rows + 0.0003 * columns,
                               -0.3 + 0.1 * code + 0.01 * rows + 0.001 * columns)


def made_up_tables(run):
    tables = {(plan.label, quantity, edge): made_up(plan, quantity, edge)
              for plan in run.plans for quantity in statistical.QUANTITIES for edge in plan.edges}
    return statistical.CellTables(run.cell.name, tables, [], [])


@pytest.fixture(scope="module")
def planned(kit, tmp_path_factory):
    """Every cell's table plans on fresh.lib, and made-up moments of every table."""
    from ixtrap.cli import library_cells

    cells = library_cells(kit)
    groups = perarc.read_liberty(FRESH)
    picks = statistical.picked_states(groups_file(tmp_path_factory.mktemp("groups")), SUPPLY)
    runs = {name: statistical.plan_run(cell, statistical.plan_cell(cell, groups[name], picks, str(FRESH)), str(FRESH))
            for name, cell in cells.items()}
    results = {name: made_up_tables(run) for name, run in runs.items()}
    print(f"planned {sum(len(run.plans) for run in runs.values())} groups of {len(runs)} cells on {FRESH}")
    return liberty.read_library(FRESH), runs, results


@pytest.fixture(scope="module")
def written(planned, tmp_path_factory):
    fresh, runs, results = planned
    path = tmp_path_factory.mktemp("statistical") / "statistical.lib"
    liberty.write(statistical.statistical_library(fresh, runs, results, "ixtrap_sg13g2_tt_0p456V_25C_lvf_test",
                                                  ("made-up moments of the statistical tests",)), path)
    print(f"wrote {path}")
    return path


def timing_key(pin, timing):
    def text(name):
        value = timing[name]
        return str(value).strip('"') if value is not None else ""

    return (text("related_pin"), pin, text("timing_type") or "combinational", text("timing_sense"),
            text("when").replace(" ", ""))


def plan_keys(run):
    return {(plan.group.pin, plan.group.output, plan.group.timing_type, plan.group.sense, plan.group.when): plan
            for plan in run.plans}


def test_every_delay_table_gets_its_moments_on_its_own_indices(planned, written):
    from liberty.parser import parse_liberty

    _, runs, results = planned
    read = parse_liberty(written.read_text())
    checked = 0
    for cell in read.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        plans = plan_keys(runs[name])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                names = [group.group_name for group in timing.groups]
                nominal = [group for group in names if group in liberty.DELAY_GROUPS]
                if not nominal:
                    assert not [group for group in names if group.startswith("ocv_")]
                    continue
                plan = plans[timing_key(str(pin.args[0]).strip('"'), timing)]
                for group in nominal:
                    table = timing.get_groups(group)[0]
                    quantity_edge = next(key for key, value in statistical.TABLE_NAMES.items() if value == group)
                    given = results[name].tables[(plan.label, *quantity_edge)]
                    values = {}
                    for moment in liberty.MOMENTS:
                        found = timing.get_groups(f"{moment}_{group}")
                        assert len(found) == 1, (name, plan.label, moment, group)
                        for index in ("index_1", "index_2"):
                            assert np.array_equal(np.array(found[0].get_array(index), float),
                                                  np.array(table.get_array(index), float))
                        values[moment] = np.array(found[0].get_array("values"), float)
                    assert values["ocv_mean_shift"] == pytest.approx(given.mean_shift * 1e9, rel=1e-7, abs=1e-12)
                    assert values["ocv_std_dev"] == pytest.approx(given.std_dev * 1e9, rel=1e-7)
                    assert values["ocv_skewness"] == pytest.approx(given.skewness, rel=1e-7)
                    checked += 1
    print(f"{checked} nominal tables carry their three moment tables")
    assert checked == sum(len(plan.edges) * 2 for run in runs.values() for plan in run.plans)


def test_one_point_of_the_file_follows_the_arithmetic(written):
    from liberty.parser import parse_liberty

    read = parse_liberty(written.read_text())
    cell = [group for group in read.get_groups("cell") if str(group.args[0]).strip('"') == "sg13g2_inv_1"][0]
    timing = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0].get_groups("timing")[0]

    # Row 1, column 2 of cell_fall (code 2): nominal 1.8787384 ns, mean ratio 1 + 0.02 + 0.001 + 0.0002 = 1.0212,
    # std ratio 0.04 + 0.002 + 0.0006 = 0.0426 and skewness -0.3 + 0.2 + 0.01 + 0.002 = -0.088
    nominal = 1.8787384
    assert float(timing.get_groups("cell_fall")[0].get_array("values")[1][2]) == nominal
    assert float(timing.get_groups("ocv_mean_shift_cell_fall")[0].get_array("values")[1][2]) == pytest.approx(
        0.0212 * nominal, rel=1e-7)
    assert float(timing.get_groups("ocv_std_dev_cell_fall")[0].get_array("values")[1][2]) == pytest.approx(
        0.0426 * nominal, rel=1e-7)
    assert float(timing.get_groups("ocv_skewness_cell_fall")[0].get_array("values")[1][2]) == pytest.approx(
        -0.088, rel=1e-7)


def test_the_statistical_file_reads_back_and_opensta_reads_it(written, sta):
    read = liberty.read_library(written)
    moments = [group for cell in read.cells for pin in cell.pins for timing in pin.timings
               for group, _ in timing.tables if group in liberty.MOMENT_GROUPS]
    print(f"{written}: {len(read.cells)} cells, {len(moments)} moment tables")
    assert len(read.cells) == 7 and len(moments) > 0
    assert sorted(liberty.read_check(written)) == sorted(liberty.CELLS)


def test_a_cell_missing_from_the_results_is_left_out_whole(planned, tmp_path):
    fresh, runs, results = planned
    kept = {name: result for name, result in results.items() if name != "sg13g2_xor2_1"}
    path = liberty.write(statistical.statistical_library(fresh, runs, kept, "partial", ("made-up moments",)),
                         tmp_path / "partial.lib")
    text = path.read_text()
    assert "sg13g2_xor2_1" not in text
    assert [cell.name for cell in liberty.read_library(path).cells] == [
        cell.name for cell in fresh.cells if cell.name != "sg13g2_xor2_1"]
    with pytest.raises(StatisticalError, match="no cell has statistical tables"):
        statistical.statistical_library(fresh, runs, {}, "empty", ("made-up moments",))


def test_a_missing_moment_table_is_refused(planned):
    fresh, runs, results = planned
    inverter = results["sg13g2_inv_1"]
    short = statistical.CellTables(inverter.cell, {key: value for key, value in inverter.tables.items()
                                                   if key != ("A negative_unate", "transition", "fall")}, [], [])
    with pytest.raises(StatisticalError, match="sg13g2_inv_1 A negative_unate: no moments of fall_transition"):
        statistical.statistical_library(fresh, runs, results | {"sg13g2_inv_1": short}, "short", ("made-up",))


def test_a_cell_with_a_failed_row_has_no_tables(planned):
    _, runs, _ = planned
    run = runs["sg13g2_inv_1"]
    failed = pd.DataFrame([{"condition": "fresh", "copy": "shifted", "sample": 2, "cell": "sg13g2_inv_1",
                            "arc": "A to Y", "edge": "rise", "place": "0,0", "delay_s": math.nan,
                            "transition_s": math.nan, "status": "failed",
                            "reason": "no rise edge of Y within the window"}])
    figures = statistical.CellFigures("sg13g2_inv_1", (0, 1, 2), {}, failed, {})
    found = statistical.cell_tables(run, figures, SUPPLY, "fresh", seed=1)
    print(f"sg13g2_inv_1 with one failed row: {found.reason}")
    assert found.tables == {} and found.checks == [] and found.delvto == []
    assert found.failures == 1
    assert found.reason.startswith("1 failed rows in 1 samples; first: sample 2 (shifted), A to Y rise at point 0,0")
    assert found.reason.endswith("no rise edge of Y within the window")


# Figures of the step and its inputs

def study_tables(checks, delvto, late, provisional=(False, False)):
    cells = pd.DataFrame([{"failed_rows": 0, "written": True}, {"failed_rows": 2, "written": False}])
    written = [statistical.Written(0.456, "fresh", Path(f"x{place}.lib"), {}, pd.DataFrame({"share": [share]}), flag)
               for place, (share, flag) in enumerate(zip(late, provisional))]
    return statistical.Study([], cells, pd.DataFrame({"share": checks}), pd.DataFrame({"share": delvto}), None,
                             written, 0.0)


def test_figures_take_the_worst_of_each_in_either_order():
    for checks, delvto, late in (([0.4, 1.7], [0.1, 0.3], [0.8, 0.2]), ([1.7, 0.4], [0.3, 0.1], [0.2, 0.8])):
        found = statistical.figures(study_tables(checks, delvto, late))
        assert found == {"statistical_failed_rows": 2, "statistical_check_share": 1.7,
                         "statistical_delvto_share": 0.3, "statistical_cells_left_out": 1, "pocv_late_share": 0.8}


def test_a_provisional_file_never_gives_the_late_figure():
    found = statistical.figures(study_tables([0.1], [0.1], [0.5, 3.0], (False, True)))
    assert found["pocv_late_share"] == 0.5
    found = statistical.figures(study_tables([0.1], [0.1], [3.0], (True,)))
    assert found["pocv_late_share"] == math.inf


def test_garbled_or_missing_sample_rows_fail(tmp_path):
    with pytest.raises(StatisticalError, match="missing sample rows"):
        statistical.read_rows(tmp_path / "none.csv.gz")
    path = tmp_path / "rows.csv"
    path.write_text("condition,copy,sample,cell\nfresh,shifted,0,sg13g2_inv_1\n")
    with pytest.raises(StatisticalError, match=f"{path}: no column arc"):
        statistical.read_rows(path)
    path = tmp_path / "cut.csv.gz"
    path.write_bytes(b"\x1f\x8b\x08\x00garbled")
    with pytest.raises(StatisticalError, match=f"{path}: unreadable"):
        statistical.read_rows(path)


# Paths whose quantiles were withheld

def test_the_cells_of_a_path_are_its_stages_not_its_loads():
    assert statistical.path_cells("nand2") == ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]
    assert statistical.path_cells("buf8") == ["sg13g2_buf_8", "sg13g2_dfrbp_1"]
    assert statistical.path_cells("chain") == sorted(liberty.CELLS)
    with pytest.raises(StatisticalError, match="no instance of path nopath"):
        statistical.path_cells("nopath")


def test_a_path_run_without_its_checked_tails_is_withheld_and_one_not_run_is_not():
    table = pd.DataFrame([(SUPPLY, "fresh", path, edge, point, 1e-9, "direct", 0.1)
                          for path in ("nand2", "chain") for edge in ("rise", "fall")
                          for point in (0.00135, 0.99865)],
                         columns=["supply_V", "condition", "path", "edge", "point", "fit_s", "check", "error"])
    table.loc[(table["path"] == "chain") & (table["edge"] == "fall") & (table["point"] == 0.99865), "error"] = 1.2
    tails = perarc_tails(table)
    assert statistical.withheld_paths(table, SUPPLY, "fresh", ["nand2", "chain", "buf8"], tails) == ["chain"]
    assert statistical.withheld_paths(table, SUPPLY, "nominal_10y", ["nand2", "chain"], {}) == []
    assert statistical.withheld_paths(None, SUPPLY, "fresh", ["nand2"], {}) == []


def perarc_tails(table):
    from ixtrap.derate import path_tails

    return path_tails(table, SUPPLY, "fresh")


# The committed fixture of the CI profile (tests/cases/statistical_ci, scripts/make_statistical_fixture.py)

CI_CASE = ROOT / "tests" / "cases" / "statistical_ci"


@pytest.fixture(scope="module")
def ci_fixture(kit):
    from ixtrap import config as configuration, kit as kits, variability
    from ixtrap.cli import library_cells

    config = configuration.load(ROOT / "configs" / "ci.toml")
    found = statistical.read_fixture(CI_CASE, library_cells(kit), variability.Model.from_config(config),
                                     kits.nominal_voltage(kit.typical_liberty))
    print(f"{CI_CASE}: {len(found.run.rows)} rows of commit {found.commit}")
    return found


@pytest.fixture(scope="module")
def ci_tables(ci_fixture):
    run = ci_fixture.run
    return {name: statistical.cell_tables(cell_run, statistical.cell_figures(cell_run, run.rows, "fresh"),
                                          run.supply, "fresh", None)
            for name, cell_run in run.cells.items()}


def test_ci_fixture_std_dev_table_is_the_samples_own_at_a_sub_grid_point(ci_fixture, ci_tables, tmp_path):
    from liberty.parser import parse_liberty

    # The nand2's A to Y fall at the middle of its sub-grid: the written std_dev is the standard deviation (n - 1)
    # of the 200 samples' delays there, computed here from the fixture's rows
    run = ci_fixture.run
    plan = run.cells["sg13g2_nand2_1"].plans[0]
    row, column = plan.rows[1], plan.columns[1]
    rows = run.rows[(run.rows["cell"] == "sg13g2_nand2_1") & (run.rows["arc"] == plan.arcs[0].key)
                    & (run.rows["edge"] == "fall") & (run.rows["place"] == f"{row},{column}")]
    assert len(rows) == statistical.SAMPLES
    by_hand = float(np.std(rows["delay_s"].to_numpy(), ddof=1)) * 1e9
    library = statistical.statistical_library(liberty.read_library(ci_fixture.liberty_file), run.cells, ci_tables,
                                              "ixtrap_sg13g2_tt_0p456V_25C_lvf_fresh", ("the committed fixture",))
    path = liberty.write(library, tmp_path / "fixture.lib")
    cell = [group for group in parse_liberty(path.read_text()).get_groups("cell")
            if str(group.args[0]).strip('"') == "sg13g2_nand2_1"][0]
    timing = [timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")
              if str(timing["related_pin"]).strip('"') == "A"][0]
    written = float(timing.get_groups("ocv_std_dev_cell_fall")[0].get_array("values")[row][column])
    print(f"nand2 A to Y fall at {row},{column}: std_dev {written:.6g} ns written, {by_hand:.6g} ns by hand")
    assert written == pytest.approx(by_hand, rel=1e-5)


def test_ci_fixture_pocv_late_arrivals_of_every_cell(ci_fixture, ci_tables, tmp_path, sta):
    # The file holds every cell, as the step's provisional file does: the interpolation check leaves every cell
    # out (the strict xfail below), and this test judges the writer and OpenSTA's reading, not the interpolation
    from ixtrap import timed

    run = ci_fixture.run
    library = statistical.statistical_library(liberty.read_library(ci_fixture.liberty_file), run.cells, ci_tables,
                                              "ixtrap_sg13g2_tt_0p456V_25C_lvf_fresh", ("the committed fixture",))
    path = liberty.write(library, tmp_path / "fixture.lib")
    tails = ci_fixture.tails["fresh"]
    names = sorted({path_name for path_name, _, _ in tails})
    found = timed.pocv_arrivals(path, ci_fixture.clock_transition * 1e9, tmp_path / "opensta", names=names)
    rows = timed.pocv_errors(found, tails, run.supply, "fresh")
    for row in rows.itertuples():
        print(f"{row.path} {row.edge}: late {row.late_ns:.5g} ns against {row.late_point_ns:.5g} ns "
              f"({row.late_error_pct:+.2f} %), early {row.early_ns:.5g} ns against {row.early_point_ns:.5g} ns "
              f"({row.early_error_pct:+.2f} %, not gated)")
    assert set(names) == {"chain", "nand2"}
    assert (rows["share"] <= 1).all(), ("POCV late arrivals of the committed fixture miss the path tails by more than "
                                        "10 %:\n" + rows[["path", "edge", "late_error_pct"]].to_string())


@pytest.mark.xfail(strict=True, reason="listed on signoff/pending as ixtrap:statistical_cell rows: the interpolation "
                                       "from the 3 by 3 sub-grid misses its check on every cell at V_th,sup")
def test_ci_fixture_interpolation_check(ci_tables):
    for name, found in ci_tables.items():
        worst = max(row["share"] for row in found.checks)
        print(f"{name}: worst interpolation check {worst:.3f} of its bound")
    assert all(row["share"] <= 1 for found in ci_tables.values() for row in found.checks)


def test_a_garbled_or_stale_fixture_fails(ci_fixture, tmp_path, kit):
    import shutil

    from ixtrap import config as configuration, kit as kits, variability
    from ixtrap.cli import library_cells

    config = configuration.load(ROOT / "configs" / "ci.toml")
    model = variability.Model.from_config(config)
    cells, vnom = library_cells(kit), kits.nominal_voltage(kit.typical_liberty)
    copy = tmp_path / "case"
    shutil.copytree(CI_CASE, copy)
    (copy / statistical.FIXTURE_TAILS).unlink()
    with pytest.raises(StatisticalError, match=f"missing {copy / statistical.FIXTURE_TAILS}"):
        statistical.read_fixture(copy, cells, model, vnom)
    shutil.copyfile(CI_CASE / statistical.FIXTURE_TAILS, copy / statistical.FIXTURE_TAILS)
    run = (copy / statistical.FIXTURE_RUN).read_text()
    (copy / statistical.FIXTURE_RUN).write_text(run.replace(f",{model.seed},", ",1,"))
    with pytest.raises(StatisticalError, match="seed 1, but the configuration's sampler seed"):
        statistical.read_fixture(copy, cells, model, vnom)
    (copy / statistical.FIXTURE_RUN).write_text(run)
    table = pd.read_csv(CI_CASE / statistical.FIXTURE_SAMPLES, dtype=str)
    table.loc[3, "s7"] = "garbled"
    table.to_csv(copy / statistical.FIXTURE_SAMPLES, index=False)
    with pytest.raises(StatisticalError, match=f"{copy / statistical.FIXTURE_SAMPLES}:5: a sample value"):
        statistical.read_fixture(copy, cells, model, vnom)
    table.drop(columns=["s7"]).iloc[:, :-1].to_csv(copy / statistical.FIXTURE_SAMPLES, index=False)
    with pytest.raises(StatisticalError, match="has 198 samples, not 200"):
        statistical.read_fixture(copy, cells, model, vnom)


def test_the_statistical_command_names_a_missing_input(tmp_path, capsys):
    from ixtrap import cli

    status = cli.main(["statistical", "--config", str(ROOT / "configs" / "ci.toml"), "--devices",
                       str(tmp_path / "devices"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert f"missing threshold file {tmp_path / 'devices' / 'tt' / 'vth.csv'}" in capsys.readouterr().err
