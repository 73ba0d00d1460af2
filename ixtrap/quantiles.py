# Quantiles of path delays

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import binom

from . import config, fit, montecarlo, progress, spice

# Reported points, and the family-wise confidence of the intervals of the 2.5 % and 97.5 % points
POINTS = (0.00135, 0.02275, 0.025, 0.5, 0.975, 0.97725, 0.99865)
INTERVAL_POINTS = (0.025, 0.975)
CONFIDENCE = 0.99
MEDIAN_BOUND_SHARE = 0.05


class QuantileError(Exception):
    pass


def interval_ranks(count, point, comparisons, confidence=CONFIDENCE):
    """1-based ranks (r, s) of the order statistics whose interval [X(r), X(s)] holds the point's quantile with
    confidence 1 - (1 - confidence) / comparisons, split evenly over both sides (Bonferroni). A side that no
    order statistic can hold is None, and a row with such a limit fails.

    X(r) lies above the quantile with probability P(B < r) and X(s) below it with P(B >= s), where B counts the
    samples below the quantile, B ~ Bin(count, point).
    """
    if count < 1 or comparisons < 1 or not 0 < point < 1:
        raise QuantileError(f"no interval for {count} samples, {comparisons} comparisons and point {point}")
    tail = (1 - confidence) / comparisons / 2
    ranks = np.arange(1, count + 1)
    below = binom.cdf(ranks - 1, count, point)
    above = binom.sf(ranks - 1, count, point)
    lower = ranks[below <= tail]
    upper = ranks[above <= tail]
    return (int(lower.max()) if lower.size else None, int(upper.min()) if upper.size else None)


def sample_delays(delays, failed):
    """Delays with every failed sample as an infinite delay, sorted."""
    delays = np.asarray(delays, dtype=float)
    failed = np.asarray(failed, dtype=bool)
    if delays.shape != failed.shape:
        raise QuantileError(f"{delays.size} delays against {failed.size} failure flags")
    if np.isnan(delays[~failed]).any() or (delays[~failed] <= 0).any():
        raise QuantileError("a sample that did not fail has no positive delay")
    return np.sort(np.where(failed, math.inf, delays))


def interval(delays, failed, point, comparisons, confidence=CONFIDENCE):
    """The distribution-free interval of a point's quantile from Monte Carlo delays, infinite where no rank holds it."""
    ordered = sample_delays(delays, failed)
    lower, upper = interval_ranks(len(ordered), point, comparisons, confidence)
    return (-math.inf if lower is None else float(ordered[lower - 1]),
            math.inf if upper is None else float(ordered[upper - 1]))


def median(delays, failed):
    """The Monte Carlo median, a failed sample counting as an infinite delay."""
    ordered = sample_delays(delays, failed)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return float(ordered[middle])
    return float((ordered[middle - 1] + ordered[middle]) / 2) if math.isfinite(ordered[middle]) else math.inf


def inside(value, limits):
    """Whether a value lies inside an interval whose limits are both finite."""
    lower, upper = limits
    return math.isfinite(lower) and math.isfinite(upper) and lower <= value <= upper


def draw_quantiles(values, points=POINTS):
    """Quantiles of fit draws; every draw must be a finite delay."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise QuantileError("the fit's draws hold no delay or one that is not finite")
    return {point: float(np.quantile(values, point)) for point in points}


def nearest(values, target):
    """The index of the draw nearest to a value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise QuantileError("no draw to pick from")
    return int(np.argmin(np.abs(values - target)))


# The fit and quantile step

# Population of the fit's draws of new samples, and their count
FIT_POPULATION = 8
DRAWS = 100_000
DRAW_CHUNK = 2_000
TAIL_POINTS = (0.00135, 0.99865)
TAIL_SHARE, TAIL_S = 0.05, 2e-12
TABLE_COLUMNS = ["supply_V", "condition", "path", "edge", "point", "monte_carlo_s", "lower_s", "upper_s", "direct_s",
                 "fit_s", "check", "error"]


def shift_arrays(setup_, plan):
    """Time-zero (samples, devices) and time-dependent (samples, conditions, devices) shifts of a plan, in mV."""
    found = [setup_.shifts(sample_id) for sample_id in plan]
    return np.array([time_zero for time_zero, _ in found]), np.array([dependent for _, dependent in found])


def measured(table, path):
    """Per sample of one path edge: whether it failed, its path delay, and its stage delays and slews."""
    mine = table[(table["path"] == path.name) & (table["edge"] == path.edge)]
    if mine.empty:
        raise QuantileError(f"the results hold no row of path {path.key}")
    keys = ["population", "sample"]
    failed = mine.groupby(keys)["status"].agg(lambda status: (status != "ok").any())
    delay = mine.set_index(keys + ["stage"])["delay_s"].unstack("stage")
    slew = mine.set_index(keys + ["stage"])["slew_s"].unstack("stage")
    expected = [0] + [stage.index for stage in path.stages]
    if list(delay.columns) != expected:
        raise QuantileError(f"path {path.key}: stages {list(delay.columns)} in the results, not {expected}")
    return failed, delay, slew


@dataclass
class Fitted:
    supply_V: float
    path: object
    model: fit.PathModel
    rows: int
    held_out: pd.DataFrame


def train_path(setup_, path, supply, tables, plan, arrays):
    """The fit of one path edge at one supply from the training samples of every condition there, with its
    errors on the held-out samples, which never enter it."""
    time_zero, dependent = arrays
    position = {(sample_id.population, sample_id.sample): row for row, sample_id in enumerate(plan)}
    terms = [fit.stage_terms(stage, setup_.cells[stage.cell]) for stage in path.stages]
    index = {path_name: column for column, path_name in enumerate(setup_.devices.paths)}
    keys = [(terms_.instance, name) for terms_ in terms for name in terms_.transistors]
    columns = np.array([index[f"{instance}/{name}"] for instance, name in keys])
    parts = {"train": [], "held": []}
    for row, condition in enumerate(setup_.conditions):
        if condition.supply_V != supply:
            continue
        failed, delay, slew = measured(tables[condition], path)
        kept = failed[~failed].index
        populations = np.array([population for population, _ in kept])
        places = np.array([position[key] for key in kept])
        shifts = time_zero[places][:, columns] + dependent[places, row][:, columns]
        for part, mine in (("train", populations == montecarlo.MONTECARLO_POPULATION),
                           ("held", populations != montecarlo.MONTECARLO_POPULATION)):
            chosen = kept[mine]
            parts[part].append((condition, chosen, shifts[mine], delay.loc[chosen].to_numpy(float),
                                slew.loc[chosen].to_numpy(float)))
    label = f"{path.key} at {supply:g} V"
    train = parts["train"]
    shifts = np.concatenate([part[2] for part in train])
    stage_delays = np.concatenate([part[3] for part in train])
    stage_slews = np.concatenate([part[4] for part in train])
    model = fit.train(path, terms, {key: shifts[:, place] for place, key in enumerate(keys)},
                      [stage_delays[:, k + 1] for k in range(len(terms))],
                      [stage_slews[:, k + 1] for k in range(len(terms))], label)
    held = [part for part in parts["held"] if len(part[1])]
    if not held:
        raise QuantileError(f"{label}: no held-out sample was measured")
    shifts = np.concatenate([part[2] for part in held])
    predicted, _ = model.predict({key: shifts[:, place] for place, key in enumerate(keys)})
    actual = np.concatenate([part[3][:, 0] for part in held])
    frame = pd.DataFrame({"supply_V": supply,
                          "condition": np.concatenate([[part[0].name] * len(part[1]) for part in held]),
                          "path": path.name, "edge": path.edge,
                          "sample": np.concatenate([[sample for _, sample in part[1]] for part in held]),
                          "monte_carlo_s": actual, "fit_s": predicted, "share": fit.held_out_share(predicted, actual)})
    return Fitted(supply, path, model, len(stage_delays), frame)


def draw_delays(setup_, fitted, count=DRAWS, chunk=DRAW_CHUNK):
    """Path delays of new samples through the fit: {(path, edge, condition): delays over the draws}."""
    model = setup_.model
    mean = model.mean_shifts(setup_.devices, setup_.conditions, setup_.vth_cc_V)
    index = {path_name: column for column, path_name in enumerate(setup_.devices.paths)}
    found = {}
    for start in range(0, count, chunk):
        stop = min(start + chunk, count)
        draws = [model.draw(setup_.devices, FIT_POPULATION, sample, mean) for sample in range(start, stop)]
        time_zero = np.array([first for first, _ in draws])
        dependent = np.array([second for _, second in draws])
        for row, condition in enumerate(setup_.conditions):
            for item in fitted:
                if item.supply_V != condition.supply_V:
                    continue
                keys = {(stage.terms.instance, name) for stage in item.model.stages for name in stage.terms.transistors}
                shifts = {key: time_zero[:, index[f"{key[0]}/{key[1]}"]] + dependent[:, row, index[f"{key[0]}/{key[1]}"]]
                          for key in keys}
                delays, _ = item.model.predict(shifts)
                found.setdefault((item.path.name, item.path.edge, condition), []).append(delays)
    return {key: np.concatenate(parts) for key, parts in found.items()}


def _direct_job(arguments):
    contents, timing, cells_file, model_lines, kit, folder, shifts, title = arguments
    return montecarlo.run_sample(contents, timing, cells_file, model_lines, kit, folder, shifts, title)


def missed(item):
    """The worst held-out sample of a fit: its share of the bound and its error."""
    worst = item.held_out.loc[item.held_out["share"].idxmax()]
    return {"supply_V": item.supply_V, "path": item.path.name, "edge": item.path.edge, "share": float(worst["share"]),
            "error_pct": 100 * float(worst["fit_s"] / worst["monte_carlo_s"] - 1), "condition": worst["condition"],
            "sample": int(worst["sample"])}


@dataclass
class Checked:
    """The fits, their draws, and the median and interval rows, before any direct run."""
    fitted: list
    misses: pd.DataFrame
    draws: dict
    rows: list
    withheld: list
    wanted: dict
    owed: int

    def table(self):
        return pd.DataFrame(self.rows, columns=TABLE_COLUMNS)


def check(setup_, plan, tables, comparisons, say=print, draws=DRAWS):
    """Fit every path edge at every supply, check it on the held-out samples, draw new samples through it and
    check its median and its 2.5 % and 97.5 % points against the Monte Carlo. Runs no ngspice."""
    started = time.perf_counter()
    arrays = shift_arrays(setup_, plan)
    supplies = sorted({condition.supply_V for condition in setup_.conditions})
    fitted = [train_path(setup_, path, supply, tables, plan, arrays) for supply in supplies
              for path in setup_.contents.paths]
    for item in fitted:
        say(f"fit {item.path.key} at {item.supply_V:g} V: {item.rows} training rows, held-out worst share "
            f"{item.held_out['share'].max():.3f}, rms {fit.rms_error_pct(item.held_out['fit_s'], item.held_out['monte_carlo_s']):.2f} %")

    # Leave a path edge and supply whose fit misses the held-out bound out of every output
    misses = pd.DataFrame([missed(item) for item in fitted if item.held_out["share"].max() > 1],
                          columns=["supply_V", "path", "edge", "share", "error_pct", "condition", "sample"])
    for row in misses.itertuples():
        say(f"fit {row.path}_{row.edge} at {row.supply_V:g} V misses the held-out bound at {row.share:.3f} "
            f"({row.error_pct:+.2f} % on sample {row.sample}, {row.condition}) and is left out")
    kept = [item for item in fitted if item.held_out["share"].max() <= 1]
    found = draw_delays(setup_, kept, draws)
    say(f"fit: {draws} draws of new samples (population {FIT_POPULATION}) through every path in "
        f"{time.perf_counter() - started:.0f} s")

    # Monte Carlo against the fit
    rows, withheld, wanted = [], [], {}
    for condition in setup_.conditions:
        for item in kept:
            if item.supply_V != condition.supply_V:
                continue
            path = item.path
            failed, delay, _ = measured(tables[condition], path)
            flags, delays = failed.to_numpy(dtype=bool), delay[0].reindex(failed.index).to_numpy(dtype=float)
            values = draw_quantiles(found[(path.name, path.edge, condition)])
            base = {"supply_V": condition.supply_V, "condition": condition.name, "path": path.name, "edge": path.edge}
            middle = median(delays, flags)
            error = 100 * abs(values[0.5] / middle - 1) if math.isfinite(middle) else math.inf
            rows.append({**base, "point": 0.5, "monte_carlo_s": middle, "lower_s": math.nan, "upper_s": math.nan,
                         "fit_s": values[0.5], "check": "median", "error": error})
            if flags.any():
                withheld.append({**base, "failed": int(flags.sum()), "reason": "failed Monte Carlo samples"})
                continue
            for point in INTERVAL_POINTS:
                limits = interval(delays, flags, point, comparisons)
                rows.append({**base, "point": point, "monte_carlo_s": math.nan, "lower_s": limits[0],
                             "upper_s": limits[1], "fit_s": values[point], "check": "interval",
                             "error": 0.0 if inside(values[point], limits) else 1.0})
            for point in (0.02275, 0.97725):
                rows.append({**base, "point": point, "monte_carlo_s": math.nan, "lower_s": math.nan,
                             "upper_s": math.nan, "fit_s": values[point], "check": "none", "error": math.nan})
            for point in TAIL_POINTS:
                draw = nearest(found[(path.name, path.edge, condition)], values[point])
                wanted.setdefault((condition, draw), []).append((path, point, values[point]))
    owed = sum(1 for item in fitted for condition in setup_.conditions if condition.supply_V == item.supply_V)
    return Checked(fitted, misses, found, rows, withheld, wanted, owed)


@dataclass
class Result:
    fitted: list
    table: pd.DataFrame
    direct: pd.DataFrame
    withheld: pd.DataFrame
    draws: dict
    comparisons: int
    misses: pd.DataFrame
    owed: int


def quantile_step(setup_, plan, tables, comparisons, pool, say=print, draws=DRAWS):
    """The checks, and a direct ngspice run of the drawn sample nearest to each tail quantile."""
    checked = check(setup_, plan, tables, comparisons, say, draws)
    rows, withheld, wanted = list(checked.rows), list(checked.withheld), checked.wanted

    # Run the drawn samples nearest to the tail quantiles directly
    jobs, keys = [], []
    row_of = {condition: row for row, condition in enumerate(setup_.conditions)}
    for (condition, draw), uses in wanted.items():
        sample_id = montecarlo.SampleId(FIT_POPULATION, draw)
        time_zero, dependent = setup_.shifts(sample_id)
        jobs.append((setup_.contents, setup_.timings[condition].timing, setup_.cells_file, setup_.model_lines,
                     setup_.kit, setup_.folder / "runs" / montecarlo.folder_name(condition) / f"tail_{sample_id.name}",
                     montecarlo.shift_table(setup_.devices, time_zero, dependent[row_of[condition]]),
                     f"drawn sample {draw} of population {FIT_POPULATION}, {montecarlo.label(condition)}, tail quantile"))
        keys.append((condition, draw))
    direct = []
    outcomes = progress.outcomes(_direct_job, jobs, "quantile direct runs", say, pool=pool)
    for (condition, draw), outcome in zip(keys, outcomes):
        if outcome.failed and not isinstance(outcome.error, spice.SpiceError):
            raise outcome.error
        for path, point, value in wanted[(condition, draw)]:
            base = {"supply_V": condition.supply_V, "condition": condition.name, "path": path.name, "edge": path.edge,
                    "point": point, "sample": draw, "fit_s": value}
            mine = None if outcome.failed else outcome.result
            if mine is not None:
                mine = mine[(mine["path"] == path.name) & (mine["edge"] == path.edge) & (mine["stage"] == 0)]
            if mine is None or (mine["status"] != "ok").any():
                reason = str(outcome.error) if outcome.failed else mine["reason"].iloc[0]
                direct.append({**base, "direct_s": math.nan, "share": math.nan, "status": "failed", "reason": reason})
                withheld.append({"supply_V": condition.supply_V, "condition": condition.name, "path": path.name,
                                 "edge": path.edge, "failed": 1, "reason": f"direct run failed: {reason}"})
                continue
            value_direct = float(mine["delay_s"].iloc[0])
            share = abs(value - value_direct) / max(TAIL_SHARE * value_direct, TAIL_S)
            direct.append({**base, "direct_s": value_direct, "share": share, "status": "ok", "reason": ""})
    direct = pd.DataFrame(direct, columns=["supply_V", "condition", "path", "edge", "point", "sample", "fit_s",
                                           "direct_s", "share", "status", "reason"])
    withheld = pd.DataFrame(withheld, columns=["supply_V", "condition", "path", "edge", "failed", "reason"])
    # A failed direct run withholds the tail quantiles of its path, supply and condition
    # Give the tail points their rows, with the direct run of the draw nearest to each
    for found_direct in direct.itertuples():
        rows.append({"supply_V": found_direct.supply_V, "condition": found_direct.condition, "path": found_direct.path,
                     "edge": found_direct.edge, "point": found_direct.point, "monte_carlo_s": math.nan,
                     "lower_s": math.nan, "upper_s": math.nan, "direct_s": found_direct.direct_s,
                     "fit_s": found_direct.fit_s, "check": "direct", "error": found_direct.share})
    order = {condition.name: place for place, condition in enumerate(setup_.conditions)}
    table = pd.DataFrame(rows, columns=TABLE_COLUMNS)
    table = table.sort_values(["supply_V", "condition", "path", "edge", "point"],
                              key=lambda column: column.map(order) if column.name == "condition" else column,
                              kind="stable")
    for row in withheld.itertuples():
        drop = ((table["supply_V"] == row.supply_V) & (table["condition"] == row.condition)
                & (table["path"] == row.path) & (table["edge"] == row.edge) & (table["point"] != 0.5))
        table = table[~drop]
    return Result(checked.fitted, table.reset_index(drop=True), direct, withheld, checked.draws, comparisons,
                  checked.misses, checked.owed)


def interval_misses(table, owed):
    """Interval checks outside their limits, and the two that each owed path edge, supply and condition lacks."""
    intervals = table[table["check"] == "interval"]["error"]
    return int(intervals.sum()) + len(INTERVAL_POINTS) * owed - len(intervals)


def figures(result):
    """Figures of the fit and quantile rows. Every path edge, supply and condition owes a median, two interval checks
    and two direct tail runs; one that a missed fit, a failure or a failed run took away counts against its row."""
    held = pd.concat([item.held_out for item in result.fitted], ignore_index=True)
    owed = result.owed
    medians = result.table[result.table["check"] == "median"]["error"]
    intervals = result.table[result.table["check"] == "interval"]["error"]
    direct = result.direct[result.direct["status"] == "ok"]["share"]
    return {
        "held_out_share": float(held["share"].max()),
        "held_out_rms_pct": max(fit.rms_error_pct(item.held_out["fit_s"], item.held_out["monte_carlo_s"])
                                for item in result.fitted),
        "median_error_pct": float(medians.max()) if len(medians) == owed else math.inf,
        "interval_misses": interval_misses(result.table, owed),
        "interval_checks": int(len(intervals)),
        "direct_tail_share": float(direct.max()) if len(direct) == len(TAIL_POINTS) * owed else math.inf,
        "withheld_views": int(len(result.withheld)),
        "fit_misses": int(len(result.misses)),
    }


# Histograms and tables

BINS = 40


def histogram(delays, failed, draws, bins=BINS):
    """Bins on a log axis over the Monte Carlo and the fit's draws: Monte Carlo counts, the fit's counts scaled to
    the Monte Carlo's measured samples, and the failed samples in an overflow bin."""
    delays = sample_delays(delays, failed)
    measured = delays[np.isfinite(delays)]
    draws = np.asarray(draws, dtype=float)
    if measured.size == 0 or draws.size == 0 or not (draws > 0).all():
        raise QuantileError("a histogram needs measured delays and positive draws")
    low = min(measured.min(), np.quantile(draws, 0.0001))
    high = max(measured.max(), np.quantile(draws, 0.9999))
    edges = np.geomspace(low, high * (1 + 1e-9), bins + 1)
    counts, _ = np.histogram(measured, edges)
    fitted, _ = np.histogram(draws, edges)
    frame = pd.DataFrame({"low_s": edges[:-1], "high_s": edges[1:], "monte_carlo": counts,
                          "fit": fitted * measured.size / draws.size})
    overflow = pd.DataFrame({"low_s": [math.inf], "high_s": [math.inf], "monte_carlo": [int((~np.isfinite(delays)).sum())],
                             "fit": [0.0]})
    return pd.concat([frame, overflow], ignore_index=True)


def plot_histogram(axis, bins, marks, title):
    """One histogram on a log delay axis: Monte Carlo bars, the fit's counts as a line, quantiles as lines and the
    failed samples as a bar past the axis' end."""
    finite = bins[np.isfinite(bins["low_s"])]
    axis.bar(finite["low_s"] * 1e9, finite["monte_carlo"], width=(finite["high_s"] - finite["low_s"]) * 1e9,
             align="edge", color="0.75", label="Monte Carlo")
    centres = np.sqrt(finite["low_s"] * finite["high_s"]) * 1e9
    axis.plot(centres, finite["fit"], color="C0", label="fit")
    # Stagger the labels, because 2.275 % and 2.5 % lie close together
    top = axis.get_ylim()[1]
    for place, (point, value) in enumerate(sorted(marks.items())):
        axis.axvline(value * 1e9, color="C3", linewidth=0.8, linestyle=":")
        axis.annotate(f"{100 * point:g} %", (value * 1e9, top * (1.0 - 0.22 * (place % 3))), fontsize=6,
                      rotation=90, va="top", ha="right")
    failed = int(bins[~np.isfinite(bins["low_s"])]["monte_carlo"].sum())
    right = finite["high_s"].iloc[-1] * 1e9
    axis.bar([right * 1.05], [failed], width=right * 0.05, align="edge", color="C3", label=f"failed ({failed})")
    axis.set_xscale("log")
    axis.set_xlabel("path delay (ns)")
    axis.set_ylabel("samples")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=6)


def write(result, setup_, tables, folder, header_lines):
    """The quantile table, a histogram PNG and CSV per path, supply and condition, and a summary PNG per path."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "quantiles.csv", "w") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        result.table.to_csv(handle, index=False, float_format="%.6g")
    result.direct.to_csv(folder / "direct.csv", index=False, float_format="%.6g")
    result.withheld.to_csv(folder / "withheld.csv", index=False)
    result.misses.to_csv(folder / "misses.csv", index=False, float_format="%.6g")
    left_out = {(row.path, row.edge, row.supply_V) for row in result.misses.itertuples()}
    held = pd.concat([item.held_out for item in result.fitted], ignore_index=True)
    held.to_csv(folder / "held_out.csv", index=False, float_format="%.6g")
    names = list(dict.fromkeys(path.name for path in setup_.contents.paths))
    supplies = sorted({condition.supply_V for condition in setup_.conditions})
    for name in names:
        summary, axes = plt.subplots(len(supplies), 2, figsize=(10, 3.2 * len(supplies)), squeeze=False)
        for condition in setup_.conditions:
            figure, panels = plt.subplots(1, 2, figsize=(10, 3.2))
            for column, edge in enumerate(("rise", "fall")):
                path = next(path for path in setup_.contents.paths if path.name == name and path.edge == edge)
                if (name, edge, condition.supply_V) in left_out:
                    for axis in (panels[column], axes[supplies.index(condition.supply_V)][column]):
                        axis.set_title(f"{name} {edge} at {condition.supply_V:g} V", fontsize=8)
                        axis.text(0.5, 0.5, "left out: the fit misses its held-out bound", ha="center",
                                  transform=axis.transAxes, fontsize=8)
                    continue
                failed, delay, _ = measured(tables[condition], path)
                draws = result.draws[(name, edge, condition)]
                bins = histogram(delay[0].reindex(failed.index).to_numpy(float), failed.to_numpy(bool), draws)
                stem = f"histogram_{name}_{edge}_{montecarlo.folder_name(condition)}"
                bins.to_csv(folder / f"{stem}.csv", index=False, float_format="%.6g")
                mine = result.table[(result.table["path"] == name) & (result.table["edge"] == edge)
                                    & (result.table["condition"] == condition.name)
                                    & np.isclose(result.table["supply_V"], condition.supply_V)]
                marks = dict(zip(mine["point"], mine["fit_s"]))
                plot_histogram(panels[column], bins, marks, f"{name} {edge}, {montecarlo.label(condition)}")
                finite = bins[np.isfinite(bins["low_s"])]
                axis = axes[supplies.index(condition.supply_V)][column]
                axis.step(np.sqrt(finite["low_s"] * finite["high_s"]) * 1e9, finite["monte_carlo"], where="mid",
                          label=condition.name)
                axis.set_xscale("log")
                axis.set_title(f"{name} {edge} at {condition.supply_V:g} V", fontsize=8)
                axis.set_xlabel("path delay (ns)")
                axis.set_ylabel("samples")
                axis.legend(fontsize=6)
            figure.tight_layout()
            figure.savefig(folder / f"histogram_{name}_{montecarlo.folder_name(condition)}.png", dpi=100)
            plt.close(figure)
        summary.tight_layout()
        summary.savefig(folder / f"summary_{name}.png", dpi=100)
        plt.close(summary)


def header_lines(setup_, plan, comparisons, source, draws=DRAWS):
    """The first lines of the quantile table: the run, the assumed parameters and the missions."""
    model = setup_.model
    held = sum(1 for sample_id in plan if sample_id.population != montecarlo.MONTECARLO_POPULATION)
    lines = [f"ixtrap quantiles of path delays from the Monte Carlo under {setup_.folder} ({source})",
             f"samples {len(plan)}: {len(plan) - held} of population {montecarlo.MONTECARLO_POPULATION} train the fit "
             f"and {held} of population {montecarlo.HELD_OUT_POPULATION} never enter its training; K = {comparisons} "
             f"comparisons; {draws} fit draws of population {FIT_POPULATION}; sampler seed {model.seed}; tt, 25 C"]
    for polarity, law in sorted(model.laws.items()):
        lines.append(f"assumed {polarity}: A_Vth {law.A_vth_mV_um:g} mV um, B_eta {law.B_eta_mV_um2:g} mV um^2, "
                     f"g0 {law.g0_mV:g} mV, m {law.m:g}, n {law.n:g}")
    for mission in model.missions:
        ages = ", ".join(f"{age / config.YEAR_S:g} y" for age in mission.ages_s)
        stress = f"{mission.stress_V:g} V" if mission.stress_supply == "fixed" else f"the {mission.stress_supply} supply"
        lines.append(f"mission {mission.name}: stress at {stress}, duty {mission.duty:g}, ages {ages}")
    supplies = sorted({condition.supply_V for condition in setup_.conditions})
    lines.append("supplies " + ", ".join(f"{supply:g} V" for supply in supplies) + "; conditions "
                 + ", ".join(dict.fromkeys(condition.name for condition in setup_.conditions)))
    return lines


def step(setup_, plan, tables, comparisons, pool, folder, source, say=print, draws=DRAWS):
    """The fit and quantile step on a Monte Carlo study, written under folder; returns the result and its figures."""
    started = time.perf_counter()
    result = quantile_step(setup_, plan, tables, comparisons, pool, say, draws)
    write(result, setup_, tables, folder, header_lines(setup_, plan, comparisons, source, draws))
    found = figures(result)
    with open(Path(folder) / "figures.csv", "w") as handle:
        handle.write("figure,value\n" + "".join(f"{name},{value!r}\n" for name, value in found.items()))
    say(f"quantiles: wrote {folder} in {time.perf_counter() - started:.0f} s")
    return result, found
