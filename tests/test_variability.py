# Variability sampler

import math

import numpy as np
import pytest

from conftest import ROOT
from ixtrap import config, variability

CASE = ROOT / "tests" / "cases" / "variability.toml"
YEAR = variability.YEAR_S


def model(**changes):
    loaded = variability.Model.from_config(config.load(CASE))
    laws = dict(loaded.laws)
    for polarity, values in changes.items():
        laws[polarity] = variability.Law(**dict(vars(laws[polarity]), **values))
    return variability.Model(laws, loaded.missions, loaded.seed)


def array(polarity="nmos", count=4, width=0.15, length=0.13):
    rows = [(f"x{index}.m{polarity[0]}", polarity, width, length, 1) for index in range(count)]
    return variability.Devices.from_rows(rows, "test")


def test_case_loads_with_its_literal_values():
    loaded = model()
    print(f"laws {loaded.laws}, missions {[mission.name for mission in loaded.missions]}")
    area = 0.15 * 0.13
    assert float(loaded.laws["nmos"].eta_mV(area)) == pytest.approx(1.0103, abs=1e-4)
    assert float(loaded.laws["nmos"].sigma_mV(area)) == pytest.approx(27.93, abs=0.01)
    assert [mission.stress_supply for mission in loaded.missions] == ["operating", "nominal"]


def test_mean_shift_by_hand():
    print("10 years under nominal, Vgov 0.745 V, duty 0.5: 3.31 x 0.745^3.24 x (1.578e8)^0.2 = 55.6 mV")
    loaded = model()
    nominal = [condition for condition in loaded.conditions(0.456, 1.2) if condition.name == "nominal_10y"][0]
    shift = loaded.mean_shift_mV("nmos", nominal, {"nmos": 1.2 - 0.745, "pmos": 0.45})
    assert shift == pytest.approx(55.6, abs=0.05)
    assert nominal.stress_V == 1.2 and "nominal (stress 1.2 V" in nominal.label


def test_missions_name_their_stress_supply():
    loaded = model()
    found = {condition.name: condition for condition in loaded.conditions(0.684, 1.2)}
    print({name: condition.label for name, condition in found.items()})
    assert list(found) == ["fresh", "operating_1y", "operating_10y", "nominal_1y", "nominal_10y"]
    assert found["operating_10y"].stress_V == 0.684 and found["nominal_1y"].stress_V == 1.2
    assert "stress 0.684 V" in found["operating_1y"].label


@pytest.mark.parametrize("offset, expect_traps", [(-1e-6, False), (1e-6, True)])
def test_overdrive_just_below_and_above_zero(offset, expect_traps):
    loaded = model()
    vth = {"nmos": 0.4565, "pmos": 0.4502}
    operating = [condition for condition in loaded.conditions(vth["nmos"] + offset, 1.2)
                 if condition.name == "operating_10y"][0]
    mean = loaded.mean_shift_mV("nmos", operating, vth)
    print(f"Vgov {offset:+g} V: mean shift {mean!r} mV")
    assert math.isfinite(mean)
    assert (mean > 0) == expect_traps
    devices = array(count=1000)
    _, dependent = loaded.draw(devices, 9, 0, loaded.mean_shifts(devices, [operating], vth))
    assert np.all(np.isfinite(dependent))
    if not expect_traps:
        assert np.all(dependent == 0)


def test_mean_and_variance_by_hand():
    print("eta 1 mV and <dVth> 2 mV: mean 2 mV, variance 2 x 1 x 2 = 4 mV2")
    count = 400_000
    rng = variability.generator(1, 2, 3)
    _, dependent = variability.draw_vectors(rng, np.zeros(count), np.ones(count), np.full((1, count), 2.0))
    shifts = dependent[0]
    # Standard errors: 2/sqrt(n) for the mean; sqrt((24 L eta^4 + 2 (2 L eta^2)^2)/n) for the variance, L = 2
    print(f"mean {shifts.mean():.4f} mV, variance {shifts.var(ddof=1):.4f} mV2")
    assert shifts.mean() == pytest.approx(2.0, abs=5 * 2 / math.sqrt(count))
    assert shifts.var(ddof=1) == pytest.approx(4.0, abs=5 * math.sqrt((48 + 32) / count))
    assert np.all(shifts >= 0)


def test_time_zero_variance_by_hand():
    print("A_vth 3.9 mV um on 0.15 um by 0.13 um: sigma 27.93 mV")
    devices = array(count=200_000)
    time_zero, _ = model().draw(devices, 9, 1, np.zeros((0, len(devices))))
    assert time_zero.std(ddof=1) == pytest.approx(3.9 / math.sqrt(0.0195), rel=5 / math.sqrt(2 * 200_000))


def test_shift_never_decreases_from_one_to_ten_years():
    loaded = model()
    vth = {"nmos": 0.4565, "pmos": 0.4502}
    conditions = loaded.conditions(0.684, 1.2)
    rows = [(f"x{index}", "nmos" if index % 2 else "pmos", 0.15 + 0.01 * index, 0.13, 1) for index in range(500)]
    devices = variability.Devices.from_rows(rows)
    mean = loaded.mean_shifts(devices, conditions, vth)
    names = [condition.name for condition in conditions]
    for sample in range(5):
        time_zero, dependent = loaded.draw(devices, 3, sample, mean)
        for mission in ("operating", "nominal"):
            early, late = dependent[names.index(f"{mission}_1y")], dependent[names.index(f"{mission}_10y")]
            assert np.all(late >= early), f"{mission}, sample {sample}"
            assert np.any(late > early)
        assert np.all(dependent[names.index("fresh")] == 0)


def test_condition_order_does_not_change_the_shifts():
    loaded = model()
    devices = array(count=300)
    vth = {"nmos": 0.4565, "pmos": 0.4502}
    conditions = loaded.conditions(0.684, 1.2) + loaded.conditions(0.457, 1.2)
    mean = loaded.mean_shifts(devices, conditions, vth)
    zero, forward = loaded.draw(devices, 4, 7, mean)
    order = np.array([3, 7, 0, 9, 1, 5, 2, 8, 4, 6])
    zero_again, shuffled = loaded.draw(devices, 4, 7, mean[order])
    assert np.array_equal(zero, zero_again)
    for row, condition in enumerate(order):
        assert np.array_equal(shuffled[row], forward[condition]), conditions[condition].name
    print("conditions with equal mean shifts get equal shifts: nominal at both supplies")
    names = [f"{condition.supply_V}/{condition.name}" for condition in conditions]
    assert np.array_equal(forward[names.index("0.684/nominal_10y")], forward[names.index("0.457/nominal_10y")])


def test_time_zero_shifts_do_not_depend_on_the_conditions():
    loaded = model()
    devices = array(count=50)
    alone, _ = loaded.draw(devices, 4, 2, np.zeros((0, len(devices))))
    aged, _ = loaded.draw(devices, 4, 2, np.full((3, len(devices)), 30.0))
    assert np.array_equal(alone, aged)


def test_same_seed_on_one_and_four_workers():
    loaded = model()
    devices = array(count=200)
    mean = np.array([np.full(len(devices), 5.0), np.full(len(devices), 20.0)])
    print("eight samples drawn by one worker and by four")
    one = variability.draw_samples(loaded, devices, 5, range(8), mean, workers=1)
    four = variability.draw_samples(loaded, devices, 5, range(8), mean, workers=4)
    assert np.array_equal(one[0], four[0]) and np.array_equal(one[1], four[1])
    other = variability.draw_samples(loaded, devices, 6, range(8), mean, workers=1)
    assert not np.any(one[0] == other[0]) and not np.array_equal(one[1], other[1])


def test_draw_follows_the_sorted_instance_paths():
    loaded = model()
    rows = [("x2.mn", "nmos", 0.15, 0.13, 1), ("x1.mp", "pmos", 2.0, 2.0, 1), ("x10.mn", "nmos", 0.74, 0.13, 1)]
    forward = variability.Devices.from_rows(rows)
    backward = variability.Devices.from_rows(rows[::-1])
    assert forward.paths == backward.paths == ("x1.mp", "x10.mn", "x2.mn")
    first = loaded.draw(forward, 1, 0, np.zeros((0, 3)))[0]
    second = loaded.draw(backward, 1, 0, np.zeros((0, 3)))[0]
    assert np.array_equal(first, second)


def test_each_polarity_takes_its_own_law():
    loaded = model(pmos={"A_vth_mV_um": 1.0, "B_eta_mV_um2": 0.04, "g0_mV": 1.0})
    devices = variability.Devices.from_rows([("a", "nmos", 0.5, 0.2, 1), ("b", "pmos", 0.5, 0.2, 2)])
    print(f"sigma {loaded.sigma_mV(devices)} mV, eta {loaded.eta_mV(devices)} mV")
    assert loaded.sigma_mV(devices) == pytest.approx([3.9 / math.sqrt(0.1), 1.0 / math.sqrt(0.2)])
    assert loaded.eta_mV(devices) == pytest.approx([0.0197 / 0.1, 0.04 / 0.2])
    condition = loaded.conditions(0.5, 1.2)[-1]
    mean = loaded.mean_shifts(devices, [condition], {"nmos": 0.45, "pmos": 0.40})
    assert mean[0, 1] / mean[0, 0] == pytest.approx(1 / 3.31 * (0.8 / 0.75) ** 3.24)


@pytest.mark.parametrize("rows, message", [
    ([("x1", "nfet", 0.15, 0.13, 1)], "x1 has unknown polarity 'nfet'"),
    ([("x1", "nmos", -0.15, 0.13, 1)], "x1 has w_um = -0.15"),
    ([("x1", "pmos", 0.15, 0.0, 1)], "x1 has l_um = 0.0"),
    ([("x1", "nmos", 0.15, 0.13, 1), ("x1", "nmos", 0.15, 0.13, 1)], "x1 is listed twice"),
    ([], "no device"),
])
def test_bad_devices_fail(rows, message):
    with pytest.raises(variability.VariabilityError, match=message):
        variability.Devices.from_rows(rows, "paths.csv")


@pytest.mark.parametrize("sigma, eta, mean, message", [
    ([1.0, 1.0], [1.0, 0.0], [[1.0, 1.0]], "every eta must be positive"),
    ([1.0, 1.0], [1.0, np.nan], [[1.0, 1.0]], "every eta must be finite"),
    ([1.0, np.inf], [1.0, 1.0], [[1.0, 1.0]], "every sigma must be finite"),
    ([1.0, 1.0], [1.0, 1.0], [[1.0, np.nan]], "every mean shift must be finite"),
    ([1.0, 1.0], [1.0, 1.0], [[1.0, 2.0], [-1e-9, 1.0]], "every mean shift must be finite and not negative"),
    ([1.0, 1.0], [1.0, 1.0, 1.0], [[1.0, 1.0]], "shape"),
])
def test_bad_vectors_fail(sigma, eta, mean, message):
    with pytest.raises(variability.VariabilityError, match=message):
        variability.draw_vectors(variability.generator(0, 0, 0), np.array(sigma), np.array(eta), np.array(mean))


def test_one_condition_draws_as_the_same_condition_twice():
    mean = np.array([[3.0, 40.0, 0.0]])
    one = variability.draw_vectors(variability.generator(5, 5, 5), np.ones(3), np.ones(3), mean)
    two = variability.draw_vectors(variability.generator(5, 5, 5), np.ones(3), np.ones(3), np.vstack([mean, mean]))
    assert np.array_equal(one[1][0], two[1][0]) and np.array_equal(two[1][0], two[1][1])


# Sampler bench figures

def standard_errors_pct(trap_mean, count):
    """Hand standard errors, in %, of the sampler bench's figures over count devices.

    The time-dependent shift is a Poisson number (mean L) of exponential amplitudes (mean eta), whose cumulants
    are k_j = L j! eta^j. A sample variance has the variance (k4 + 2 k2^2)/n, so its relative standard error is
    sqrt((2 + 6/L)/n); the mean's is sqrt(2/(L n)), and a normal variance's sqrt(2/(n - 1)).
    """
    return {"variance": 100 * math.sqrt((2 + 6 / trap_mean) / count),
            "mean": 100 * math.sqrt(2 / (trap_mean * count)),
            "time_zero": 100 * math.sqrt(2 / (count - 1))}


def test_standard_errors_by_hand():
    print("trap mean 0.5 on 20,000 devices: variance sqrt(14/20000) = 2.65 %, mean sqrt(2/10000) = 1.41 %")
    found = standard_errors_pct(0.5, 20_000)
    assert found["variance"] == pytest.approx(2.6458, abs=1e-4)
    assert found["mean"] == pytest.approx(1.4142, abs=1e-4)
    assert found["time_zero"] == pytest.approx(1.0000, abs=1e-4)


def within_five_standard_errors(figures, count, trap_means):
    """Each error figure of the bench against five of its hand standard errors."""
    for polarity in ("nmos", "pmos"):
        bound = 5 * standard_errors_pct(trap_means[0], count)["time_zero"]
        figure = figures[f"time_zero_variance_error_{polarity}_pct"]
        print(f"{polarity} time-zero variance error {figure:.3f} % against {bound:.3f} %")
        assert figure <= bound
        for trap_mean in trap_means:
            key = variability.number_key(trap_mean)
            for kind in ("variance", "mean"):
                bound = 5 * standard_errors_pct(trap_mean, count)[kind]
                figure = figures[f"{kind}_error_{polarity}_{key}_pct"]
                print(f"{polarity} trap mean {trap_mean:g}: {kind} error {figure:.3f} % against {bound:.3f} %")
                assert figure <= bound, f"{kind}_error_{polarity}_{key}_pct"


def test_bench_figures_of_the_case():
    figures = variability.bench_figures(model(), [0.5, 5.0, 50.0], 20_000)
    print({key: round(value, 4) for key, value in figures.items()})
    assert figures["eta_smallest_nmos_mV"] == pytest.approx(0.0197 / 0.0195, rel=1e-12)
    assert figures["sigma_smallest_pmos_mV"] == pytest.approx(2.2 / math.sqrt(0.0195), rel=1e-12)
    within_five_standard_errors(figures, 20_000, [0.5, 5.0, 50.0])


def _eta_too_large(monkeypatch, factor):
    real = variability.draw_vectors

    def wrong(generator, sigma_mV, eta_mV, mean_mV):
        return real(generator, sigma_mV, np.asarray(eta_mV) * factor, mean_mV)

    monkeypatch.setattr(variability, "draw_vectors", wrong)


def test_variance_figure_of_a_sampler_with_eta_3_pct_too_large(monkeypatch):
    print("sampler eta x 1.03: the variance figures at 10^6 devices must exceed 2 %")
    _eta_too_large(monkeypatch, 1.03)
    # One worker, so that the wrong sampler runs in this process whatever start method a pool would use
    figures = variability.bench_figures(model(), [0.5, 5.0, 50.0], 1_000_000, workers=1)
    errors = {key: value for key, value in figures.items() if key.startswith("variance_error_")}
    print(errors)
    assert len(errors) == 6
    assert all(value > 2.0 for value in errors.values())
