# Matched-pair study

import math
import tomllib

import numpy as np
import pandas as pd
import pytest

from conftest import ROOT
from ixtrap import cli, config, devices, kit, pairs, variability
from test_figures import vth_table

CASE = ROOT / "tests" / "cases" / "variability.toml"
PROFILE = ROOT / "configs" / "ci.toml"


def hand_frame():
    """Three pairs of nmos size 1 whose variances are worked out by hand in the tests."""
    rows = []
    vth0 = {0: (10.0, 11.0), 1: (12.0, 9.0), 2: (15.0, 15.0)}
    dvth = {0: (4.0, 2.0), 1: (6.0, 6.0), 2: (3.0, 5.0)}
    for pair in range(3):
        for index, side in enumerate(pairs.SIDES):
            rows.append({"polarity": "nmos", "size": 1, "pair": pair, "side": side,
                         "vth0_mV": vth0[pair][index], "dvth_mV": dvth[pair][index]})
    return pd.DataFrame(rows)


# Estimators on a hand case

def test_hand_case_estimates():
    # Vth0 differences -1, 3, 0: mean 2/3, variance (25/9 + 49/9 + 4/9) / 2 = 13/3, halved 13/6.
    # All six Vth0 values have mean 12 and squared deviations 4, 0, 9, 1, 9, 9: variance 32/5.
    # dVth differences 2, 0, -2: variance 4, halved 2. Mean dVth 26/6 = 13/3, so eta = 2 / (26/3) = 3/13.
    # All six dVth values: squares sum to 126, less 6 (13/3)^2 = 338/3 gives 40/3, so the variance is 8/3.
    sizes, pooled = pairs.estimate(hand_frame())
    row = sizes.iloc[0]
    print(row.to_dict())
    assert row["matched_var_vth0_mV2"] == pytest.approx(13 / 6)
    assert row["single_var_vth0_mV2"] == pytest.approx(32 / 5)
    assert row["matched_var_dvth_mV2"] == pytest.approx(2.0)
    assert row["mean_dvth_mV"] == pytest.approx(13 / 3)
    assert row["matched_eta_mV"] == pytest.approx(3 / 13)
    assert row["single_var_dvth_mV2"] == pytest.approx(8 / 3)
    assert row["single_eta_mV"] == pytest.approx((8 / 3) / (26 / 3))

    # One size only: the slope is the point's own ratio
    area = 0.15 * 0.13
    assert pooled["nmos"]["matched_A_vth_mV_um"] == pytest.approx(math.sqrt(13 / 6 * area))
    assert pooled["nmos"]["matched_B_eta_mV_um2"] == pytest.approx(3 / 13 * area)


def test_pair_variance_is_half_the_difference_variance():
    left, right = np.array([1.0, 4.0, 2.0, 7.0]), np.array([2.0, 1.0, 2.0, 3.0])
    differences = left - right
    print(f"differences {differences}")
    assert pairs.pair_variance(left, right) == pytest.approx(np.var(differences, ddof=1) / 2)
    assert pairs.pair_variance(right, left) == pytest.approx(pairs.pair_variance(left, right))


def test_eta_needs_a_positive_mean_shift():
    assert pairs.eta(2.0, 4.0) == pytest.approx(0.25)
    with pytest.raises(pairs.PairsError, match="mean shift is not positive"):
        pairs.eta(2.0, 0.0)
    with pytest.raises(pairs.PairsError, match="mean shift is not positive"):
        pairs.eta(np.array([2.0, 2.0]), np.array([1.0, -1e-9]))


def test_slope_through_origin_on_points_that_all_differ():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([2.1, 3.9, 8.2])
    # (2.1 + 7.8 + 32.8) / (1 + 4 + 16)
    assert pairs.slope_through_origin(x, y) == pytest.approx(42.7 / 21)
    # Weights 1, 2, 3: (2.1 + 15.6 + 98.4) / (1 + 8 + 48)
    assert pairs.slope_through_origin(x, y, [1.0, 2.0, 3.0]) == pytest.approx(116.1 / 57)
    # Replicates along a second axis give one slope each
    stacked = np.stack([y, 2 * y], axis=1)
    assert pairs.slope_through_origin(x, stacked) == pytest.approx([42.7 / 21, 2 * 42.7 / 21])


def test_slope_through_origin_of_one_size():
    assert pairs.slope_through_origin([51.28], [778.0]) == pytest.approx(778.0 / 51.28)


@pytest.mark.parametrize("x, y, weights, message", [
    ([], [], None, "needs points"),
    ([1.0, 2.0], [1.0], None, "needs points"),
    ([0.0, 2.0], [1.0, 2.0], None, "must be positive"),
    ([1.0, 2.0], [1.0, 2.0], [1.0, 0.0], "must be positive"),
    ([1.0, 2.0], [1.0, float("nan")], None, "not finite"),
])
def test_slope_through_origin_rejects_bad_points(x, y, weights, message):
    with pytest.raises(pairs.PairsError, match=message):
        pairs.slope_through_origin(x, y, weights)


def test_area_weights_favour_large_devices_by_their_relative_error():
    inverse = np.array([51.28, 0.25])
    weights = pairs.area_weights(inverse, [250, 500])
    print(f"weights {weights}")
    assert weights == pytest.approx([250 / 51.28 ** 2, 500 / 0.25 ** 2])
    # Two sizes whose variances scale exactly with 1/A_G give that slope whatever the weights
    assert pairs.slope_through_origin(inverse, 15.21 * inverse, weights) == pytest.approx(15.21)


def test_least_window_margin_picks_the_least_in_both_orders():
    for margins in ([40.0, 12.5, 70.0], [12.5, 40.0, 70.0], [70.0, 40.0, 12.5]):
        frame = pd.DataFrame({"path": [f"d{index}" for index in range(3)], "window_margin_mV": margins})
        device, margin = pairs.least_margin(frame)
        print(f"{margins}: {device} at {margin} mV")
        assert margin == 12.5
        assert device == f"d{margins.index(12.5)}"
    with pytest.raises(pairs.PairsError, match="no complete window margin"):
        pairs.least_margin(pd.DataFrame({"path": ["d0"], "window_margin_mV": [np.inf]}))


def test_window_sits_on_the_grid_of_its_step():
    window = pairs.Window.around(0.4565, 300, 5)
    print(f"window {window}")
    assert (window.start_V, window.stop_V) == pytest.approx((0.305, 0.605))
    assert len(window.axis) == 61
    assert window.axis[1] - window.axis[0] == pytest.approx(0.005)


# Populations

def case_model():
    return variability.Model.from_config(config.load(CASE))


def test_planted_gradients_are_shared_within_a_pair():
    frame = pairs.planted_population(case_model(), "nmos", 1, 50, 10.0, 0.1, 55.0)
    left = frame[frame["side"] == "L"].reset_index(drop=True)
    right = frame[frame["side"] == "R"].reset_index(drop=True)
    for column in ("x", "y", "systematic_mV", "mean_shift_mV"):
        assert np.array_equal(left[column], right[column]), column
    assert not np.array_equal(left["time_zero_mV"], right["time_zero_mV"])
    assert frame["x"].between(-1, 1).all() and frame["y"].between(-1, 1).all()
    assert np.allclose(frame["systematic_mV"], 10.0 * frame["x"])
    assert np.allclose(frame["mean_shift_mV"], 55.0 * (1 + 0.1 * frame["x"]))
    assert (frame["dependent_mV"] >= 0).all()


def test_planted_draws_are_seeded_per_group():
    model = case_model()
    first = pairs.planted_population(model, "nmos", 1, 20, 10.0, 0.1, 55.0)
    again = pairs.planted_population(model, "nmos", 1, 20, 10.0, 0.1, 55.0)
    other = pairs.planted_population(model, "pmos", 1, 20, 10.0, 0.1, 55.0)
    pd.testing.assert_frame_equal(first, again)
    assert not np.allclose(first["time_zero_mV"], other["time_zero_mV"])


def test_sampled_case_recovers_planted_values():
    # One size, sampled without ngspice: the planted shifts stand for the measured thresholds. The case's
    # literal values for the 0.15 um by 0.13 um nmos are eta 1.01 mV and a time-zero sigma of 27.9 mV, and
    # the gradients are G0 30 mV and G1 0.2 around a mean shift of 55 mV.
    frame = pairs.planted_population(case_model(), "nmos", 1, 20000, 30.0, 0.2, 55.0)
    frame["vth0_mV"] = 422.0 + frame["time_zero_mV"] + frame["systematic_mV"]
    frame["dvth_mV"] = frame["dependent_mV"]
    sizes, _ = pairs.estimate(frame)
    row = sizes.iloc[0]
    matched_eta, single_eta = row["matched_eta_mV"], row["single_eta_mV"]
    matched_sigma, single_sigma = math.sqrt(row["matched_var_vth0_mV2"]), math.sqrt(row["single_var_vth0_mV2"])
    print(f"eta matched {matched_eta:.4f} mV, single {single_eta:.4f} mV; "
          f"sigma matched {matched_sigma:.3f} mV, single {single_sigma:.3f} mV")
    assert abs(matched_eta / 1.01 - 1) < 0.1, \
        f"matched-pair eta of the sampled case is {matched_eta:.4f} mV, not within 10 % of 1.01 mV"
    assert abs(matched_sigma / 27.9 - 1) < 0.1, \
        f"matched-pair sigma of the sampled case is {matched_sigma:.3f} mV, not within 10 % of 27.9 mV"
    assert single_eta > 1.1 * 1.01
    assert single_sigma > 1.1 * 27.9


def test_bootstrap_error_against_the_normal_hand_value():
    # Normal differences: the relative standard error of a variance of n pairs is sqrt(2 / (n - 1)).
    draws = np.random.default_rng(20261220)
    count = 2000
    rows = []
    for pair, (left, right, stress_left, stress_right) in enumerate(draws.normal(0, 5, size=(count, 4))):
        rows.append({"polarity": "nmos", "size": 1, "pair": pair, "side": "L", "vth0_mV": left,
                     "dvth_mV": 50 + stress_left})
        rows.append({"polarity": "nmos", "size": 1, "pair": pair, "side": "R", "vth0_mV": right,
                     "dvth_mV": 50 + stress_right})
    frame = pd.DataFrame(rows)
    sizes, pooled = pairs.estimate(frame)
    errors, pooled_errors = pairs.bootstrap(frame, 1000, 7)
    relative = errors.iloc[0]["matched_var_vth0_mV2_se"] / sizes.iloc[0]["matched_var_vth0_mV2"]
    expected = math.sqrt(2 / (count - 1))
    print(f"bootstrap {100 * relative:.2f} %, hand value {100 * expected:.2f} %")
    assert abs(relative / expected - 1) < 0.2
    again, _ = pairs.bootstrap(frame, 1000, 7)
    pd.testing.assert_frame_equal(errors, again)
    figures = pairs.figures(sizes.merge(errors, on=["polarity", "size"]), pooled, pooled_errors)
    # dVth is 50 mV plus a normal spread, so eta carries the relative error of the variance alone
    figure = figures["matched_B_eta_se_nmos_pct"]
    print(f"standard error figure {figure:.2f} %, hand value {100 * expected:.2f} %")
    assert abs(figure / (100 * expected) - 1) < 0.2


# Population files

def test_population_file_round_trip(tmp_path):
    frame = pairs.planted_population(case_model(), "pmos", 3, 4, 10.0, 0.1, 55.0)
    pairs.write_population(frame, tmp_path / "population.csv")
    read = pairs.read_population(tmp_path / "population.csv")
    assert list(read["path"]) == list(frame["path"])
    assert np.allclose(read["time_zero_mV"], frame["time_zero_mV"], rtol=1e-8)


def broken_file(tmp_path, change):
    frame = pairs.planted_population(case_model(), "nmos", 2, 3, 10.0, 0.1, 55.0)
    frame = change(frame)
    path = tmp_path / "population.csv"
    frame.to_csv(path, index=False)
    return path


def test_missing_population_file_fails(tmp_path):
    with pytest.raises(pairs.PairsError, match="missing population file .*none.csv"):
        pairs.read_population(tmp_path / "none.csv")


@pytest.mark.parametrize("change, message", [
    (lambda frame: frame.drop(columns=["dependent_mV"]), "no column dependent_mV"),
    (lambda frame: frame.assign(time_zero_mV=frame["time_zero_mV"].astype(object).where(
        frame.index != 3, "garbled")), r"device nmos2.p1.R \(line 5\) has time_zero_mV = 'garbled'"),
    (lambda frame: frame.assign(side=frame["side"].where(frame.index != 1, "L")),
     r"device nmos2.p0.R .*listed twice|pair 0 of planted nmos2 has sides 'LL'"),
    (lambda frame: frame.assign(polarity=frame["polarity"].where(frame.index != 2, "nokit")),
     "device nmos2.p1.L .*polarity 'nokit'"),
    (lambda frame: frame.assign(w_um=frame["w_um"].where(frame.index != 0, 0.5)),
     "device nmos2.p0.L .*is not a size of the array"),
    (lambda frame: frame[frame["pair"] == 0], "has one pair; a variance needs two"),
    (lambda frame: frame.assign(dependent_mV=frame["dependent_mV"].where(frame.index != 4, -1.0)),
     "device nmos2.p2.L .*negative time-dependent shift"),
])
def test_garbled_population_file_fails(tmp_path, change, message):
    with pytest.raises(pairs.PairsError, match=message):
        pairs.read_population(broken_file(tmp_path, change))


def test_unreadable_population_file_fails(tmp_path):
    path = tmp_path / "population.csv"
    path.write_bytes(b"\xff\xfe\x00garbled\x00\n\x00")
    with pytest.raises(pairs.PairsError, match="population.csv"):
        pairs.read_population(path)


# Configuration

def test_ci_profile_plants_the_literal_case():
    profile = tomllib.loads(PROFILE.read_text())
    case = tomllib.loads(CASE.read_text())
    print(f"ci.toml variability {profile['variability']}")
    assert profile["variability"] == case["variability"]
    loaded = config.load(PROFILE)
    assert sorted(loaded.pairs["sizes"]) == list(range(1, 9))
    assert config.load(ROOT / "configs" / "example.toml").pairs["kit_pairs_per_size"] > 0


# The bound on the bootstrap error of the matched-pair eta, and the excess of the measured errors over the best
# that normal pair differences give (3.65 % against 3.29 % at 1,850 pairs, reports/pairs.md at commit 958b743).
ERROR_BOUND_PCT = 10 / 3
MEASURED_EXCESS = 1.11


def best_error_pct(pairs_count):
    return 100 * math.sqrt(2 / (pairs_count - 1))


@pytest.mark.parametrize("name, pooled, hand_pct", [("ci.toml", True, 2.80), ("example.toml", False, 2.83)])
def test_pair_counts_against_their_bound(name, pooled, hand_pct):
    # The CI profile judges the pooled B_eta, whose weights make every size count alike, so its count is that
    # of all sizes together; the full study judges every size alone.
    settings = config.load(ROOT / "configs" / name).pairs
    count = settings["pairs_per_size"] * (len(settings["sizes"]) if pooled else 1)
    best = best_error_pct(count)
    print(f"{name}: {count} pairs, best error {best:.3f} %, with the measured excess {MEASURED_EXCESS * best:.3f} % "
          f"against 95 % of {ERROR_BOUND_PCT:.3f} %")
    assert best == pytest.approx(hand_pct, abs=0.005)
    assert MEASURED_EXCESS * best <= 0.95 * ERROR_BOUND_PCT


def test_best_error_just_past_the_margin():
    # 2,400 pairs give 2.887 %, and 1.11 times that is 3.205 %, past 95 % of the bound (3.167 %)
    assert MEASURED_EXCESS * best_error_pct(2400) > 0.95 * ERROR_BOUND_PCT
    assert MEASURED_EXCESS * best_error_pct(2500) <= 0.95 * ERROR_BOUND_PCT
    assert best_error_pct(2560) == pytest.approx(100 * math.sqrt(2 / 2559))


def pairs_config(tmp_path, **changes):
    text = CASE.read_text()
    settings = {"pairs_per_size": 2, "G0_mV": 10, "G1": 0.1, "mission": '"nominal"', "age_s": 315576000,
                **changes}
    text += "\n[pairs]\n" + "".join(f"{key} = {value}\n" for key, value in settings.items())
    path = tmp_path / "pairs.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("changes, message", [
    ({"pairs_per_size": 1}, "pairs_per_size must be 2 or more"),
    ({"G1": 1.0}, r"G1 must lie in \[0, 1\)"),
    ({"G1": -0.0001}, r"G1 must lie in \[0, 1\)"),
    ({"G0_mV": -0.001}, "G0_mV must be zero or more"),
    ({"deck_devices": 1}, "deck_devices must be 2 or more"),
    ({"bootstrap_resamples": 1}, "bootstrap_resamples must be 2 or more"),
    ({"kit_pairs_per_size": 1}, "kit_pairs_per_size must be 0"),
    ({"kit_pairs_per_size": -1}, "kit_pairs_per_size must be 0"),
    ({"sizes": "[0, 1]"}, "sizes holds 0"),
    ({"sizes": "[8, 9]"}, "sizes holds 9"),
    ({"sizes": "[1, 1]"}, "lists a size twice"),
    ({"sizes": "[1.0, 2]"}, "sizes holds 1.0"),
    ({"polarities": '["nmos", "nokit"]'}, "unknown polarity 'nokit'"),
    ({"mission": '"field"'}, "mission 'field' is not in"),
    ({"age_s": 315576001}, "is not an age of mission 'nominal'"),
    ({"window_mV": 302}, "not a whole number of 5 mV steps"),
    ({"window_mV": 9.99}, "must span at least two steps"),
    ({"window_step_mV": 0}, "window_step_mV must be positive"),
])
def test_pairs_limits(tmp_path, changes, message):
    with pytest.raises(config.ConfigError, match=message):
        config.load(pairs_config(tmp_path, **changes))


def test_pairs_limits_just_inside(tmp_path):
    loaded = config.load(pairs_config(tmp_path, G1=0.9999, G0_mV=0, kit_pairs_per_size=2, window_mV=10,
                                      deck_devices=2, bootstrap_resamples=2))
    print(loaded.pairs)
    assert loaded.pairs["G1"] == 0.9999 and loaded.pairs["kit_pairs_per_size"] == 2
    assert config.load(pairs_config(tmp_path, G1=0)).pairs["G1"] == 0


def test_pairs_key_without_unit_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="'G0' has no unit.*G0_mV"):
        config.load(pairs_config(tmp_path, G0=10))


def test_pairs_without_variability_tables_fails(tmp_path):
    path = tmp_path / "pairs.toml"
    path.write_text('[pairs]\npairs_per_size = 2\nG0_mV = 10\nG1 = 0.1\nmission = "nominal"\nage_s = 1\n')
    with pytest.raises(config.ConfigError, match=r"pairs.toml: \[pairs\] needs the \[variability\]"):
        config.load(path)
    with pytest.raises(config.ConfigError, match=r"no \[pairs\] table"):
        config.load(CASE).pairs_study()


# Window decks in ngspice

@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    found = kit.find()
    vnom = kit.nominal_voltage(found.typical_liberty)
    print("measuring Vth,cc of the array devices at tt")
    vth = devices.measure_thresholds(found, "tt", 25.0, config.parse({}).devices, vnom,
                                     tmp_path_factory.mktemp("thresholds"))
    return found, {(row.polarity, int(row.size)): float(row.vth_cc_V) for row in vth.itertuples()}


SETTINGS = {"window_mV": 300.0, "window_step_mV": 5.0, "deck_devices": 4}


def test_window_decks_recover_planted_shifts(thresholds, tmp_path):
    # A second simulation of each reported difference: the array device at zero shift gives the centre, and a
    # planted gate-source shift must come back from the window sweep within 0.05 mV, fresh and stressed.
    found, vth_cc = thresholds
    model = case_model()
    frame = pd.concat([pairs.planted_population(model, polarity, size, 3, 10.0, 0.1, 55.0)
                       for polarity in ("nmos", "pmos") for size in (1, 8)], ignore_index=True)
    measured, decks = pairs.measure(found, frame, vth_cc, {"nmos": 55.0, "pmos": 55.0}, SETTINGS,
                                    config.parse({}).devices, 25.0, tmp_path, workers=4)
    print(f"{decks} decks")
    assert decks == 16
    nominal = np.array([1000 * vth_cc[(row.polarity, row.size)] for row in measured.itertuples()])
    fresh_error = measured["vth0_mV"] - nominal - measured["time_zero_mV"] - measured["systematic_mV"]
    stress_error = measured["dvth_mV"] - measured["dependent_mV"]
    print(f"worst fresh error {fresh_error.abs().max():.4f} mV, worst dVth error {stress_error.abs().max():.4f} mV")
    assert fresh_error.abs().max() < 0.05
    assert stress_error.abs().max() < 0.05
    assert (measured["window_margin_mV"] > 0).all()


def test_window_that_misses_a_threshold_fails(thresholds, tmp_path):
    found, vth_cc = thresholds
    frame = pairs.planted_population(case_model(), "nmos", 3, 2, 0.0, 0.0, 55.0)
    frame.loc[frame["path"] == "nmos3.p1.R", "time_zero_mV"] = 400.0
    with pytest.raises(pairs.PairsError, match=r"window 0\.305 to 0\.605 V misses the threshold of device nmos3.p1.R"):
        pairs.measure(found, frame, vth_cc, {"nmos": 55.0, "pmos": 55.0}, SETTINGS, config.parse({}).devices,
                      25.0, tmp_path)


def test_kit_population_draws_are_seeded(thresholds, tmp_path):
    found, vth_cc = thresholds
    frame = pairs.kit_population("nmos", 1, 3)
    first, _ = pairs.measure(found, frame, vth_cc, {}, SETTINGS, config.parse({}).devices, 25.0,
                             tmp_path / "first", seed=11)
    again, _ = pairs.measure(found, frame, vth_cc, {}, SETTINGS, config.parse({}).devices, 25.0,
                             tmp_path / "again", seed=11)
    other, _ = pairs.measure(found, frame, vth_cc, {}, SETTINGS, config.parse({}).devices, 25.0,
                             tmp_path / "other", seed=12)
    print(f"seed 11: {first['vth0_mV'].round(2).tolist()}\nseed 12: {other['vth0_mV'].round(2).tolist()}")
    assert np.array_equal(first["vth0_mV"], again["vth0_mV"])
    assert not np.allclose(first["vth0_mV"], other["vth0_mV"])
    assert len(np.unique(first["vth0_mV"].round(6))) == 6
    assert first["dvth_mV"].isna().all()


def test_bench_prints_every_row_figure(tmp_path, capsys):
    path = pairs_config(tmp_path, pairs_per_size=3, sizes="[1, 8]", deck_devices=6, bootstrap_resamples=20)
    code = cli.main(["bench", "pairs", "--config", str(path), "--corner", "tt", "--out", str(tmp_path / "bench")])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    for polarity in ("nmos", "pmos"):
        for figure in (f"matched_A_vth_{polarity}_mV_um", f"single_A_vth_{polarity}_mV_um",
                       f"matched_B_eta_{polarity}_mV_um2", f"single_B_eta_{polarity}_mV_um2",
                       f"matched_B_eta_se_{polarity}_pct"):
            assert f"\n{figure} = " in "\n" + printed, figure
    assert "window_decks = 8" in printed


def test_bench_refuses_other_corners(tmp_path, capsys):
    code = cli.main(["bench", "pairs", "--config", str(pairs_config(tmp_path)), "--corner", "ss",
                     "--out", str(tmp_path / "bench")])
    assert code == 2
    assert "runs at tt only, not at ss" in capsys.readouterr().err


def test_kit_population_returns_the_kit_parameter(thresholds, tmp_path):
    # A hand value for the kit population: on 2 um by 2 um devices the kit's delvto mismatch of 3.9 mV um
    # gives sigma = 3.9 / sqrt(4) = 1.95 mV; 100 pairs estimate it within about 7 %, so 25 % catches a
    # factor of 2 in the variance.
    found, vth_cc = thresholds
    frame = pairs.kit_population("nmos", 8, 100)
    measured, _ = pairs.measure(found, frame, vth_cc, {}, {**SETTINGS, "deck_devices": 200},
                                config.parse({}).devices, 25.0, tmp_path, seed=20261220)
    sizes, _ = pairs.estimate(measured)
    sigma = math.sqrt(sizes.iloc[0]["matched_var_vth0_mV2"])
    parameter = kit.mismatch_A_vth(found)["nmos"]
    print(f"kit nmos8: matched sigma {sigma:.3f} mV, kit parameter {parameter:g} mV um")
    assert parameter == pytest.approx(3.9)
    assert abs(sigma / (parameter / 2) - 1) < 0.25


def test_pairs_step_needs_the_device_step(tmp_path, capsys):
    code = cli.main(["pairs", "--config", str(pairs_config(tmp_path)), "--devices", str(tmp_path / "none"),
                     "--out", str(tmp_path / "out")])
    assert code == 2
    assert "missing threshold file" in capsys.readouterr().err


def test_bench_sweeps_windows_at_its_own_temperature(tmp_path, monkeypatch, capsys):
    # The bench's --temp sets the centring thresholds, so the windows around them must be swept at it too
    seen = {}

    def thresholds(found, corner, temp, *arguments, **keywords):
        seen["thresholds"] = temp
        return vth_table(0.4565, 0.4502)

    def measure(found, population, vth_cc, mean_shift, settings, devices_settings, temp, *arguments, **keywords):
        seen["windows"] = temp
        raise pairs.PairsError("stopped after the temperature was seen")

    monkeypatch.setattr(devices, "measure_thresholds", thresholds)
    monkeypatch.setattr(pairs, "measure", measure)
    code = cli.main(["bench", "pairs", "--config", str(pairs_config(tmp_path)), "--corner", "tt", "--temp", "27",
                     "--out", str(tmp_path / "bench")])
    print(f"temperatures seen: {seen}")
    assert code == 2 and "stopped after the temperature was seen" in capsys.readouterr().err
    assert seen == {"thresholds": 27.0, "windows": 27.0}
