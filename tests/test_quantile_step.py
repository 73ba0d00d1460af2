# The fit and quantile step on Monte Carlo tables of a known law

import functools
import math

import numpy as np
import pandas as pd
import pytest

from conftest import ROOT
from ixtrap import cli, fixture, montecarlo, paths, quantiles
from ixtrap import config as configuration
from ixtrap import kit as kits
from test_montecarlo import box, cells, small_setup  # noqa: F401 (fixtures)
from test_opensta import export  # noqa: F401 (fixture)

TRAINING, HELD_OUT = 269, 50
CI_CASE = ROOT / "tests" / "cases" / "fit_ci"


def law(setup_, shifts_mV, path):
    """Stage delays and slews of a path edge from a log-linear law in the shifts of each stage's instance."""
    delays, slews = [], []
    for stage in path.stages:
        names = sorted(device.name for device in setup_.cells[stage.cell].transistors)
        weights = np.linspace(0.0005, 0.0015, len(names))
        exponent = sum(weight * shifts_mV[(stage.instance, name)] for weight, name in zip(weights, names))
        delays.append(1e-9 * stage.index * np.exp(exponent))
        slews.append(0.5 * delays[-1])
    return delays, slews


def shifts_of(setup_, time_zero, dependent, row):
    return {tuple(device.split("/")): time_zero[:, column] + dependent[:, row, column]
            for column, device in enumerate(setup_.devices.paths)}


def tables_of(setup_, plan):
    """Results tables whose figures follow the law exactly."""
    time_zero, dependent = quantiles.shift_arrays(setup_, plan)
    tables = {}
    for row, condition in enumerate(setup_.conditions):
        shifts = shifts_of(setup_, time_zero, dependent, row)
        rows = []
        for path in setup_.contents.paths:
            delays, slews = law(setup_, shifts, path)
            for place, sample_id in enumerate(plan):
                common = {"sample": sample_id.sample, "population": sample_id.population, "path": path.name,
                          "edge": path.edge}
                rows.append({**common, "stage": 0, "delay_s": sum(d[place] for d in delays), "slew_s": math.nan})
                rows += [{**common, "stage": stage.index, "delay_s": delays[k][place], "slew_s": slews[k][place]}
                         for k, stage in enumerate(path.stages)]
        table = pd.DataFrame(rows).assign(instance="", cell="", arc="", period_s=setup_.timings[condition].timing.period,
                                          status="ok", reason="", from_fresh=False)
        tables[condition] = table[list(montecarlo.TABLE_COLUMNS)]
    return tables


@pytest.fixture(scope="module")
def plan():
    return montecarlo.sample_plan(TRAINING + HELD_OUT, held_out=HELD_OUT)


def direct_by_law(setup_):
    """A stand-in for the direct ngspice run: the law itself, on the drawn sample's shifts."""
    def job(arguments):
        contents, timing, _, _, _, _, shifts, _ = arguments
        rows = []
        for path in contents.paths:
            flat = {(instance, name): np.array([value]) for instance, values in shifts.items()
                    for name, value in values.items()}
            delays, _ = law(setup_, {key: 1000 * value for key, value in flat.items()}, path)
            rows.append({"path": path.name, "edge": path.edge, "stage": 0, "delay_s": float(sum(d[0] for d in delays)),
                         "status": "ok", "reason": ""})
        return pd.DataFrame(rows)
    return job


def run(setup_, plan, monkeypatch, tmp_path, spread=1.0):
    monkeypatch.setattr(quantiles, "_direct_job", direct_by_law(setup_))
    if spread != 1.0:
        drawn = quantiles.draw_delays

        def wider(*arguments, **keywords):
            found = drawn(*arguments, **keywords)
            return {key: np.median(values) * np.exp(spread * np.log(values / np.median(values)))
                    for key, values in found.items()}

        monkeypatch.setattr(quantiles, "draw_delays", wider)
    setup_ = montecarlo.Setup(**{**setup_.__dict__, "folder": tmp_path})
    tables = tables_of(setup_, plan)
    return setup_, tables, quantiles.quantile_step(setup_, plan, tables, 16, None, draws=5000)


@pytest.fixture(scope="module")
def known(small_setup, plan, tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        return run(small_setup, plan, monkeypatch, tmp_path_factory.mktemp("known"))


def test_step_on_a_known_law(known):
    _, _, result = known
    found = quantiles.figures(result)
    print(found)
    assert found["held_out_share"] < 0.01 and found["median_error_pct"] < 5
    assert found["interval_misses"] == 0 and found["interval_checks"] == 16
    assert found["direct_tail_share"] < 0.05 and found["withheld_views"] == 0
    assert set(result.table["point"]) == set(quantiles.POINTS)
    assert len(result.direct) == 16 and (result.table["check"] == "direct").sum() == 16
    tails = result.table[result.table["check"] == "direct"]
    assert (tails["direct_s"] > 0).all() and set(tails["point"]) == set(quantiles.TAIL_POINTS)
    assert found["fit_misses"] == 0 and result.misses.empty


def test_a_doubled_spread_is_caught_by_the_interval_rows(small_setup, plan, monkeypatch, tmp_path):
    _, _, result = run(small_setup, plan, monkeypatch, tmp_path, spread=2.0)
    found = quantiles.figures(result)
    print(found)
    assert found["interval_misses"] > 0


def test_a_missed_fit_is_left_out_and_fails_its_rows(small_setup, plan, monkeypatch, tmp_path):
    """Held-out chain rise delays 6 % off the law, which the fit cannot follow because it never sees them."""
    monkeypatch.setattr(quantiles, "_direct_job", direct_by_law(small_setup))
    setup_ = montecarlo.Setup(**{**small_setup.__dict__, "folder": tmp_path})
    tables = tables_of(setup_, plan)
    for table in tables.values():
        mine = (table["path"] == "chain") & (table["edge"] == "rise") & (table["population"] == 7)
        table.loc[mine, "delay_s"] *= 1.06
    result = quantiles.quantile_step(setup_, plan, tables, 16, None, draws=2000)
    found = quantiles.figures(result)
    print(found, result.misses.to_dict("records"))
    assert list(result.misses[["path", "edge"]].itertuples(index=False, name=None)) == [("chain", "rise")]
    assert result.misses["share"].iloc[0] == pytest.approx((1 - 1 / 1.06) / 0.05, rel=1e-3)
    assert result.misses["error_pct"].iloc[0] == pytest.approx(100 * (1 / 1.06 - 1), rel=0.02)
    assert found["held_out_share"] > 1 and found["fit_misses"] == 1
    left = (result.table["path"] == "chain") & (result.table["edge"] == "rise")
    assert not left.any() and not ((result.direct["path"] == "chain") & (result.direct["edge"] == "rise")).any()
    assert ("chain", "rise", setup_.conditions[0]) not in result.draws
    # Its two interval checks and two tail runs per condition count against their rows
    assert found["interval_misses"] == 2 * len(setup_.conditions)
    assert math.isinf(found["direct_tail_share"]) and math.isinf(found["median_error_pct"])
    quantiles.write(result, setup_, tables, tmp_path / "out", ["missed chain rise"])
    assert not (tmp_path / "out" / f"histogram_chain_rise_{montecarlo.folder_name(setup_.conditions[0])}.csv").exists()
    assert (tmp_path / "out" / f"histogram_chain_fall_{montecarlo.folder_name(setup_.conditions[0])}.csv").exists()
    assert pd.read_csv(tmp_path / "out" / "misses.csv")["path"].tolist() == ["chain"]


def test_a_failed_sample_withholds_its_tails(small_setup, plan, monkeypatch, tmp_path):
    monkeypatch.setattr(quantiles, "_direct_job", direct_by_law(small_setup))
    setup_ = montecarlo.Setup(**{**small_setup.__dict__, "folder": tmp_path})
    tables = tables_of(setup_, plan)
    fresh = setup_.conditions[0]
    table = tables[fresh]
    mine = (table["path"] == "nand2") & (table["edge"] == "fall") & (table["sample"] == 7) & (table["population"] == 6)
    table.loc[mine, ["delay_s", "slew_s"]] = math.nan
    table.loc[mine, "status"], table.loc[mine, "reason"] = "failed", "no crossing"
    result = quantiles.quantile_step(setup_, plan, tables, 16, None, draws=2000)
    found = quantiles.figures(result)
    withheld = result.withheld.to_dict("records")
    assert [(row["path"], row["edge"], row["condition"], row["failed"]) for row in withheld] == [
        ("nand2", "fall", fresh.name, 1)]
    rows = result.table[(result.table["path"] == "nand2") & (result.table["edge"] == "fall")
                        & (result.table["condition"] == fresh.name)]
    assert list(rows["check"]) == ["median"]
    assert found["interval_misses"] == 2 and math.isinf(found["direct_tail_share"])


def test_figures_fail_when_a_check_is_missing(known):
    _, _, result = known
    lost = quantiles.Result(**{**result.__dict__, "direct": result.direct.iloc[1:]})
    assert math.isinf(quantiles.figures(lost)["direct_tail_share"])
    table = result.table
    drop = table.index[(table["check"] == "interval")][0]
    assert quantiles.figures(quantiles.Result(**{**result.__dict__, "table": table.drop(drop)}))["interval_misses"] == 1
    drop = table.index[(table["check"] == "median")][0]
    assert math.isinf(quantiles.figures(quantiles.Result(**{**result.__dict__, "table": table.drop(drop)}))[
        "median_error_pct"])


def test_histograms_and_tables_are_written(known, tmp_path):
    setup_, tables, result = known
    quantiles.write(result, setup_, tables, tmp_path, ["ixtrap quantiles of a known law", "seed 20261220"])
    lines = (tmp_path / "quantiles.csv").read_text().splitlines()
    assert lines[:2] == ["# ixtrap quantiles of a known law", "# seed 20261220"]
    for condition in setup_.conditions:
        for name in ("nand2", "chain"):
            assert (tmp_path / f"histogram_{name}_{montecarlo.folder_name(condition)}.png").stat().st_size > 1000
            bins = pd.read_csv(tmp_path / f"histogram_{name}_rise_{montecarlo.folder_name(condition)}.csv")
            assert bins["monte_carlo"].sum() == TRAINING + HELD_OUT
    assert (tmp_path / "summary_chain.png").is_file()


def test_histogram_counts_failures_in_the_overflow_bin():
    delays = np.array([1e-9, 2e-9, 3e-9, np.nan, 4e-9])
    failed = np.array([False, False, False, True, False])
    draws = np.random.default_rng(1).uniform(1e-9, 4e-9, 1000)
    bins = quantiles.histogram(delays, failed, draws, bins=5)
    finite = bins[np.isfinite(bins["low_s"])]
    assert finite["monte_carlo"].sum() == 4 and bins["monte_carlo"].iloc[-1] == 1
    assert finite["fit"].sum() == pytest.approx(4, rel=0.01)
    assert (np.diff(finite["low_s"]) > 0).all()
    with pytest.raises(quantiles.QuantileError, match="needs measured delays"):
        quantiles.histogram(np.array([np.nan]), np.array([True]), draws)


def test_a_failed_sample_withholds_the_tails_and_counts_in_the_median(small_setup, plan):
    setup_ = small_setup
    tables = tables_of(setup_, plan)
    fresh = setup_.conditions[0]
    table = tables[fresh]
    mine = (table["path"] == "chain") & (table["edge"] == "rise") & (table["sample"] == 3) & (table["population"] == 6)
    table.loc[mine, ["delay_s", "slew_s"]] = math.nan
    table.loc[mine, "status"], table.loc[mine, "reason"] = "failed", "no crossing"
    path = next(path for path in setup_.contents.paths if path.key == "chain_rise")
    failed, delay, _ = quantiles.measured(table, path)
    assert failed.sum() == 1
    assert math.isinf(np.sort(np.where(failed, math.inf, delay[0].reindex(failed.index)))[-1])


def test_missing_or_garbled_results_fail(small_setup, plan):
    table = tables_of(small_setup, plan)[small_setup.conditions[0]]
    path = small_setup.contents.paths[0]
    with pytest.raises(quantiles.QuantileError, match="no row of path"):
        quantiles.measured(table[table["path"] != path.name], path)
    short = table[~((table["path"] == path.name) & (table["stage"] == 2))]
    with pytest.raises(quantiles.QuantileError, match="stages"):
        quantiles.measured(short, path)


def test_quantile_command_names_a_missing_input(tmp_path, capsys):
    status = cli.main(["quantiles", "--config", "configs/ci.toml", "--devices", str(tmp_path / "devices"),
                       "--montecarlo", str(tmp_path / "montecarlo"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert f"missing threshold file {tmp_path / 'devices' / 'tt' / 'vth.csv'}" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_interval_misses_count_a_miss_and_a_missing_check():
    table = pd.DataFrame({"check": ["median", "interval", "interval"], "error": [7.0, 0.0, 0.0]})
    assert quantiles.interval_misses(table, 1) == 0
    table.loc[2, "error"] = 1.0
    assert quantiles.interval_misses(table, 1) == 1
    assert quantiles.interval_misses(table.iloc[:2], 1) == 1
    assert quantiles.interval_misses(table.iloc[:2], 2) == 3


# The committed fixture of the CI profile

@pytest.fixture(scope="module")
def ci_case(kit, sta, tmp_path_factory):
    """The quantile step's fit, draws and checks on the fixture, without its direct runs."""
    config = configuration.load(ROOT / "configs" / "ci.toml")
    vnom = kits.nominal_voltage(kit.typical_liberty)
    say = functools.partial(print, flush=True)
    say(f"loading {CI_CASE}")
    setup_, plan, tables, comparisons = fixture.load(config, kit, vnom, CI_CASE, tmp_path_factory.mktemp("ci_case"),
                                                     kit.corner_lib(paths.CORNER))
    return setup_, tables, comparisons, quantiles.check(setup_, plan, tables, comparisons, say=say)


def test_ci_fixture_quantile_interval(ci_case):
    _, _, _, checked = ci_case
    table = checked.table()
    for row in table[table["check"] == "interval"].itertuples():
        print(f"{row.path}_{row.edge} {row.condition} {100 * row.point:g} %: fit {row.fit_s * 1e9:.4f} ns, "
              f"interval {row.lower_s * 1e9:.4f} to {row.upper_s * 1e9:.4f} ns{'' if row.error == 0 else ', outside'}")
    misses, owed = quantiles.interval_misses(table, checked.owed), len(quantiles.INTERVAL_POINTS) * checked.owed
    print(f"quantile_interval on {CI_CASE.relative_to(ROOT)}: interval_misses = {misses} of {owed} checks, bound 0")
    assert misses == 0, f"quantile_interval fails on the committed CI fixture: {misses} of {owed} checks miss"


def test_an_interval_row_of_the_ci_fixture_by_hand(ci_case):
    setup_, tables, comparisons, checked = ci_case
    fresh = setup_.conditions[0]
    table = tables[fresh]
    mine = table[(table["path"] == "chain") & (table["edge"] == "rise") & (table["stage"] == 0)]
    delays = np.sort(mine["delay_s"].to_numpy(float))
    count, point, tail = len(delays), 0.025, 0.01 / comparisons / 2

    # Binomial sums of the samples below the point
    def chance(ranks):
        return sum(math.comb(count, below) * point ** below * (1 - point) ** (count - below) for below in ranks)

    lower = max(rank for rank in range(1, count + 1) if chance(range(rank)) <= tail)
    upper = min(rank for rank in range(1, count + 1) if chance(range(rank, count + 1)) <= tail)
    fitted = float(np.quantile(checked.draws[("chain", "rise", fresh)], point))
    row = checked.table()
    row = row[(row["path"] == "chain") & (row["edge"] == "rise") & (row["condition"] == fresh.name)
              & (row["point"] == point)].iloc[0]
    print(f"ranks {lower} and {upper} of {count}, interval {delays[lower - 1] * 1e9:.4f} to "
          f"{delays[upper - 1] * 1e9:.4f} ns, fit {fitted * 1e9:.4f} ns")
    assert (lower, upper) == (1, 20) and count == 319
    assert row["lower_s"] == delays[lower - 1] and row["upper_s"] == delays[upper - 1]
    assert row["fit_s"] == fitted
    assert row["error"] == (0.0 if delays[lower - 1] <= fitted <= delays[upper - 1] else 1.0)
