# Statistical tables of the cells

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import netlist, perarc, progress, spice, variability
from .kit import delvto_subcircuits
from .perarc import Corner, PerArcError

# Populations of the per-arc samples, and of the bootstrap's resamples
STATISTICAL_POPULATION = 12
BOOTSTRAP_POPULATION = 13
SAMPLES = 200
BOOTSTRAP_RESAMPLES = 1000

# Interpolation check: moments of the samples interpolated to a grid point against those simulated there
MEAN_SHARE, MEAN_S = 0.05, 2e-12
STD_SHARE = 0.10
SKEWNESS_BOUND = 0.2

# Second simulation: the same draws through the cell built with delvto
DELVTO_SHARE = 0.20

# A standard deviation under this share of the mean is rounding
SPREAD_FLOOR = 1e-12

QUANTITIES = ("delay", "transition")
TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}
ROLES = ("grid", "check")


class StatisticalError(PerArcError):
    pass


# Sub-grids and check points

def sub_grid(count, where):
    """The first, a middle and the last index of an axis of count points."""
    if count < 4:
        raise StatisticalError(f"{where}: an axis of {count} points leaves no grid point off its sub-grid")
    return (0, count // 2, count - 1)


def check_indices(count, where):
    """The index of an axis inside its first sub-grid interval and the one inside its last, each None where the
    interval holds no grid point."""
    first, middle, last = sub_grid(count, where)
    inside = max(1, middle // 2) if middle - first > 1 else None
    closing = last - 1 if last - middle > 1 else None
    return inside, closing


def check_points(rows, columns, where):
    """The grid points off the sub-grid where the samples are simulated again: one inside the first interval of
    both indices and one inside the last, each where both axes have such a point."""
    inside_row, last_row = check_indices(rows, where + " transitions")
    inside_column, last_column = check_indices(columns, where + " loads")
    found = []
    if inside_row is not None and inside_column is not None:
        found.append((inside_row, inside_column))
    if last_row is not None and last_column is not None:
        found.append((last_row, last_column))
    if not found:
        raise StatisticalError(f"{where}: a grid of {rows} by {columns} points has no check point off its "
                               "sub-grid")
    return tuple(found)


# Interpolation of per-sample ratios

def log_weights(axis, value):
    """The interval of a rising axis that holds value and the weight of its upper end, linear in the logarithm."""
    axis = np.log(np.asarray(axis, float))
    place = math.log(value)
    if not axis[0] - 1e-12 <= place <= axis[-1] + 1e-12:
        raise StatisticalError(f"{value:.6g} lies outside the sub-grid's {math.exp(axis[0]):.6g} to "
                               f"{math.exp(axis[-1]):.6g}")
    lower = int(np.clip(np.searchsorted(axis, place) - 1, 0, len(axis) - 2))
    return lower, (place - axis[lower]) / (axis[lower + 1] - axis[lower])


def interpolate(ratios, sub_transitions, sub_loads, transitions, loads):
    """Per-sample ratios on the sub-grid (samples, rows, columns) interpolated to every point of the table,
    bilinear in the logarithm of both indices: (samples, transitions, loads)."""
    ratios = np.asarray(ratios, float)
    if ratios.ndim != 3 or ratios.shape[1:] != (len(sub_transitions), len(sub_loads)):
        raise StatisticalError(f"ratios of shape {ratios.shape} for a sub-grid of {len(sub_transitions)} by "
                               f"{len(sub_loads)}")
    found = np.empty((ratios.shape[0], len(transitions), len(loads)))
    for row, transition in enumerate(transitions):
        lower, across = log_weights(sub_transitions, transition)
        for column, load in enumerate(loads):
            left, down = log_weights(sub_loads, load)
            corner = ratios[:, lower:lower + 2, left:left + 2]
            found[:, row, column] = ((1 - across) * (1 - down) * corner[:, 0, 0] + across * (1 - down) * corner[:, 1, 0]
                                     + (1 - across) * down * corner[:, 0, 1] + across * down * corner[:, 1, 1])
    return found


# Moments

def moments(values, axis=0):
    """Mean, standard deviation (n - 1) and skewness (the adjusted Fisher-Pearson coefficient) along an axis."""
    values = np.asarray(values, float)
    count = values.shape[axis]
    if count < 3:
        raise StatisticalError(f"{count} samples give no skewness")
    if not np.isfinite(values).all():
        raise StatisticalError("a sample is missing or not a number")
    mean = values.mean(axis=axis)
    centred = values - np.expand_dims(mean, axis)
    second = (centred ** 2).mean(axis=axis)
    third = (centred ** 3).mean(axis=axis)

    # Take a spread within rounding of the mean as none, so that equal samples give no skewness
    spread = second > (SPREAD_FLOOR * mean) ** 2
    second = np.where(spread, second, 0.0)
    std = np.sqrt(second * count / (count - 1))
    with np.errstate(divide="ignore", invalid="ignore"):
        skewness = np.where(spread, third / second ** 1.5, 0.0) * math.sqrt(count * (count - 1)) / (count - 2)
    return mean, std, skewness


def bootstrap_errors(values, seed, resamples=BOOTSTRAP_RESAMPLES):
    """Bootstrap standard errors of the mean, standard deviation and skewness of values (samples, ...), with a
    fixed generator."""
    values = np.asarray(values, float)
    generator = variability.generator(seed, BOOTSTRAP_POPULATION, 0)
    count = values.shape[0]
    found = [[], [], []]
    for _ in range(resamples):
        chosen = values[generator.integers(0, count, count)]
        for place, moment in enumerate(moments(chosen)):
            found[place].append(moment)
    return tuple(np.std(np.array(items), axis=0, ddof=1) for items in found)


@dataclass
class Moments:
    """Moments of one table's samples at every point, as ratios to the nominal table and in seconds."""
    nominal: np.ndarray
    mean_ratio: np.ndarray
    std_ratio: np.ndarray
    skewness: np.ndarray
    errors: tuple = ()

    @property
    def mean_shift(self):
        return (self.mean_ratio - 1) * self.nominal

    @property
    def std_dev(self):
        return self.std_ratio * self.nominal


def table_moments(ratios, nominal, seed=None, resamples=BOOTSTRAP_RESAMPLES):
    """Moments of interpolated ratios (samples, transitions, loads) over a nominal table; with a seed, their
    bootstrap standard errors as ratios (skewness as it is)."""
    mean, std, skewness = moments(ratios)
    errors = bootstrap_errors(ratios, seed, resamples) if seed is not None else ()
    return Moments(np.asarray(nominal, float), mean, std, skewness, errors)


def check_share(simulated, interpolated):
    """The interpolation check at one point: the greatest share of its bound among the mean (5 % or 2 ps), the
    standard deviation (10 %) and the skewness (0.2), from two sets of the same samples in seconds."""
    simulated, interpolated = np.asarray(simulated, float), np.asarray(interpolated, float)
    if simulated.shape != interpolated.shape or simulated.ndim != 1:
        raise StatisticalError(f"{simulated.shape} simulated samples against {interpolated.shape} interpolated")
    first, second = moments(simulated), moments(interpolated)
    shares = {"mean": abs(second[0] - first[0]) / max(MEAN_SHARE * abs(first[0]), MEAN_S),
              "std": abs(second[1] - first[1]) / (STD_SHARE * first[1]) if first[1] > 0 else math.inf,
              "skewness": abs(second[2] - first[2]) / SKEWNESS_BOUND}
    return shares, first, second


def delvto_shares(shifted, delvto, nominal):
    """Mean shift, standard deviation and skewness of the series-source samples against the delvto samples of the
    same draws, each as a share of 20 % of the delvto figure."""
    shifted, delvto = np.asarray(shifted, float), np.asarray(delvto, float)
    if shifted.shape != delvto.shape or shifted.ndim != 1:
        raise StatisticalError(f"{shifted.shape} series-source samples against {delvto.shape} delvto samples")
    first, second = moments(shifted), moments(delvto)
    figures = {"mean_shift": (first[0] - nominal, second[0] - nominal), "std": (first[1], second[1]),
               "skewness": (first[2], second[2])}
    shares = {}
    for name, (mine, reference) in figures.items():
        shares[name] = abs(mine - reference) / (DELVTO_SHARE * abs(reference)) if reference != 0 else math.inf
    return shares, figures


# Groups of the fresh Liberty file and the arcs that they take

@dataclass(frozen=True)
class TablePlan:
    """One timing group of a cell: its tables, the arcs whose slowest figure it holds, its sub-grid and its check
    points, as indices of its own grid."""
    cell: str
    label: str
    group: object
    arcs: tuple
    edges: tuple
    transitions: tuple
    loads: tuple
    rows: tuple
    columns: tuple
    checks: tuple

    def points(self, role):
        if role == "grid":
            return [(row, column) for row in self.rows for column in self.columns]
        return list(self.checks)


def _sides(text, where):
    """Side levels of one picked state, 'A1=0; A2=1', as {pin: level}."""
    found = {}
    for item in text.split(";"):
        item = item.strip()
        if not item:
            continue
        pin, _, level = item.partition("=")
        if level.strip() not in ("0", "1") or not pin.strip():
            raise StatisticalError(f"{where}: picked state '{text.strip()}' is not a list of PIN=0 or PIN=1")
        found[pin.strip()] = int(level)
    return found


def picked_states(groups_csv, supply):
    """The side states that the Liberty step kept for each timing group at a supply, {(cell, group): [{pin:
    level}, ...]}, from its groups.csv."""
    path = Path(groups_csv)
    if not path.is_file():
        raise StatisticalError(f"missing {path}, the Liberty step's record of the side states that each group keeps")
    table = pd.read_csv(path, dtype={"picked": str}, keep_default_na=False)
    missing = {"supply_V", "cell", "group", "picked"} - set(table.columns)
    if missing:
        raise StatisticalError(f"{path}: no column {sorted(missing)[0]}")
    found = {}
    for row in table.itertuples():
        try:
            at = float(row.supply_V)
        except ValueError:
            raise StatisticalError(f"{path}: supply '{row.supply_V}' is not a number") from None
        if not math.isclose(at, supply, abs_tol=5e-4):
            continue
        where = f"{path}: {row.cell} {row.group} at {supply:g} V"
        if (row.cell, row.group) in found:
            raise StatisticalError(f"{where}: the group is given twice")
        found[(row.cell, row.group)] = [_sides(part, where) for part in str(row.picked).split("|")]
    if not found:
        raise StatisticalError(f"{path}: no group at {supply:g} V")
    return found


def group_label(cell, arc):
    """The Liberty step's name of the timing group that holds an arc, as groups.csv gives it."""
    from .characterise import arc_states, timing_groups

    if arc.kind != "combinational":
        return f"{arc.pin} to {arc.output}"
    for group in timing_groups(arc_states(cell)):
        if group.pin == arc.pin and any(state.sides == arc.sides for state in group.states):
            return f"{group.pin} {group.sense}" + (f" when {group.when}" if group.when else "")
    raise StatisticalError(f"{cell.name} {arc.key}: no timing group of the Liberty step holds it")


def plan_cell(cell, groups, picks, where):
    """The table plans of one cell from its groups in the fresh Liberty file and the states that each keeps."""
    arcs = perarc.cell_arcs(cell)
    plans = {}
    for arc in arcs:
        label = group_label(cell, arc)
        if (cell.name, label) not in picks:
            raise StatisticalError(f"{where}: the Liberty step's groups.csv has no group {cell.name} {label}")
        kept = picks[(cell.name, label)]
        if kept != [{}] and dict(arc.sides) not in kept:
            continue
        group = perarc.arc_group(groups, arc, cell, where)
        plans.setdefault(label, [group, []])[1].append(arc)
    found = []
    for label, (group, kept_arcs) in plans.items():
        edges = tuple(edge for edge in ("rise", "fall") if perarc.TABLE_NAMES[edge][0] in group.tables)
        if not edges:
            raise StatisticalError(f"{where}: {cell.name} {label} has no delay table")
        names = [name for edge in edges for name in perarc.TABLE_NAMES[edge]]
        missing = [name for name in names if name not in group.tables]
        if missing:
            raise StatisticalError(f"{where}: {cell.name} {label} has no {missing[0]} table")
        transitions, loads = group.tables[names[0]][0], group.tables[names[0]][1]
        for name in names[1:]:
            if not (np.array_equal(group.tables[name][0], transitions) and np.array_equal(group.tables[name][1], loads)):
                raise StatisticalError(f"{where}: {cell.name} {label}: {name} lies on other indices than {names[0]}")
        label_where = f"{where}: {cell.name} {label}"
        rows, columns = sub_grid(len(transitions), label_where), sub_grid(len(loads), label_where)
        found.append(TablePlan(cell.name, label, group, tuple(kept_arcs), edges, tuple(map(float, transitions)),
                               tuple(map(float, loads)), rows, columns,
                               check_points(len(transitions), len(loads), label_where)))
    if not found:
        raise StatisticalError(f"{where}: {cell.name} has no timing group")
    return found


# Corners of the per-arc decks

def point_corners(plan, row, column):
    """The corners of one grid point of a group: one for each of its arcs, and the clock's two captures apart."""
    found = []
    for arc in plan.arcs:
        for capture in ((1, 0) if arc.kind == "clock" else (-1,)):
            found.append(Corner((arc,), f"{row},{column}", plan.loads[column], plan.transitions[row],
                                capture=capture))
    return found


@dataclass
class CellRun:
    """The per-arc decks of one cell: its table plans, the corners of every grid and check point, the corners of
    the delvto point, and the Liberty figures that start their timing."""
    cell: object
    plans: list
    corners: list
    delvto: list
    estimates: dict
    devices: object


def plan_run(cell, plans, where):
    corners, estimates = [], {}
    for plan in plans:
        for role in ROLES:
            for row, column in plan.points(role):
                for corner in point_corners(plan, row, column):
                    if corner.key in estimates:
                        raise StatisticalError(f"{where}: {cell.name} corner {corner.key} belongs to two groups")
                    corners.append(corner)
                    estimates[corner.key] = {
                        (arc.key, edge): figures for arc in corner.arcs
                        for edge, figures in perarc.table_figures(plan.group, corner.edges(arc), corner.transition,
                                                                  corner.load, f"{where}: {cell.name} {plan.label}")
                        .items()}
    first = plans[0]
    middle = (first.rows[1], first.columns[1])
    delvto = [corner for corner in point_corners(first, *middle) if corner.arc == first.arcs[0]]
    return CellRun(cell, plans, corners, delvto, estimates, perarc.cell_devices(cell))


# Runs of one supply

@dataclass
class SupplyRun:
    """The per-arc Monte Carlo of one supply: the plan of every cell, each corner's window and step under each
    condition, every sample row, and the processor seconds and decks of each condition and cell."""
    supply: float
    liberty_file: Path
    conditions: list
    cells: dict
    timings: dict
    rows: pd.DataFrame
    seconds: dict = field(default_factory=dict)
    decks: dict = field(default_factory=dict)


SAMPLE_COLUMNS = ("condition", "copy", "sample", *perarc.ROW_COLUMNS)


def _timing_job(arguments):
    return perarc.corner_timing(*arguments)


def _sample_job(arguments):
    """Rows of one sample's deck, or of the delvto deck of many samples; the waveforms go once they are read."""
    kind, numbers, arguments = arguments
    if kind == "delvto":
        rows = [dict(row, sample=numbers[row["sample"]]) for row in perarc.samples_rows(*arguments)]
    else:
        rows = [dict(row, sample=numbers[0]) for row in perarc.sample_rows(*arguments)]
    for raw in Path(arguments[7]).rglob(perarc.WAVES):
        raw.unlink()
    return rows


def cell_libraries(kit, cells, folder):
    """The shifted cells, and the cells built with delvto together with the kit's delvto subcircuits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shifted, delvto = folder / "cells.sp", folder / "delvto_cells.sp"
    shifted.write_text(netlist.shifted_library(cells, kit.cell_netlist))
    delvto.write_text(delvto_subcircuits(kit) + "\n" + netlist.delvto_library(cells, kit.cell_netlist))
    return shifted, delvto


def timing_pass(kit, runs, supply, conditions, model, vth_cc_V, cells_file, model_lines, folder, pool, say=print):
    """Each corner's window and step under each condition's mean shift: {(condition, cell): [Corner]}."""
    jobs, keys = [], []
    for condition in conditions:
        for name, run in runs.items():
            jobs.append((run.cell, run.corners, run.estimates, perarc.mean_shifts(run.cell, model, condition, vth_cc_V),
                         supply, model_lines, cells_file, kit,
                         Path(folder) / perarc.condition_folder(condition) / name / "timing",
                         f"{condition.name}, mean shift"))
            keys.append((condition.name, name))
    found = progress.results(_timing_job, jobs, f"statistical timing at {supply:g} V", say, pool=pool, noun="cell")
    return dict(zip(keys, found))


def sample_jobs(kit, run, supply, conditions, timings, model, vth_cc_V, files, model_lines, folder, samples,
                delvto=True):
    """One deck per sample and condition, and one delvto deck of every sample of a condition."""
    mean = model.mean_shifts(run.devices, conditions, vth_cc_V)
    wanted = list(samples)
    drawn = {sample: model.draw(run.devices, STATISTICAL_POPULATION, sample, mean) for sample in wanted}
    jobs, keys = [], []
    for place, condition in enumerate(conditions):
        timed = {corner.key: corner for corner in timings[(condition.name, run.cell.name)]}
        where = Path(folder) / perarc.condition_folder(condition) / run.cell.name
        shifts = {sample: perarc.shifts_of(run.devices, time_zero, dependent[place])
                  for sample, (time_zero, dependent) in drawn.items()}
        for sample in wanted:
            jobs.append(("shifted", (sample,), (
                run.cell, [timed[corner.key] for corner in run.corners], shifts[sample], supply, model_lines,
                files[0], kit, where / perarc.sample_folder(STATISTICAL_POPULATION, sample),
                f"sample {sample} of population {STATISTICAL_POPULATION}, {condition.name}")))
            keys.append((condition.name, "shifted"))
        if delvto and wanted:
            numbers = tuple(wanted)
            jobs.append(("delvto", numbers, (
                run.cell, [timed[corner.key] for corner in run.delvto], [shifts[sample] for sample in numbers],
                supply, model_lines, files[1], kit, where / "delvto",
                f"{len(numbers)} samples of population {STATISTICAL_POPULATION}, {condition.name}, delvto",
                netlist.DELVTO_PREFIX + run.cell.name)))
            keys.append((condition.name, "delvto"))
    return jobs, keys


def plan_cells(cells, supply, liberty_file, groups_csv):
    """The per-arc plan of every cell from the fresh Liberty file and the Liberty step's groups.csv."""
    groups = perarc.read_liberty(liberty_file)
    picks = picked_states(groups_csv, supply)
    runs = {}
    for name, cell in cells.items():
        if name not in groups:
            raise StatisticalError(f"{liberty_file}: no cell {name}")
        runs[name] = plan_run(cell, plan_cell(cell, groups[name], picks, str(liberty_file)), str(liberty_file))
    return runs


def read_rows(path):
    """The sample rows that an earlier run wrote."""
    path = Path(path)
    if not path.is_file():
        raise StatisticalError(f"missing sample rows {path}")
    try:
        rows = pd.read_csv(path, keep_default_na=False, na_values=[""])
    except (ValueError, OSError, EOFError) as error:
        raise StatisticalError(f"{path}: unreadable ({error})") from None
    missing = [column for column in SAMPLE_COLUMNS if column not in rows.columns]
    if missing:
        raise StatisticalError(f"{path}: no column {missing[0]}")
    rows["reason"] = rows["reason"].fillna("")
    return rows


def reused_run(cells, supply, conditions, liberty_file, groups_csv, folder, rows_file):
    """A supply's run from the sample rows and run folder of an earlier run, with no deck run again."""
    runs = plan_cells(cells, supply, liberty_file, groups_csv)
    result = SupplyRun(supply, Path(liberty_file), list(conditions), runs, {}, read_rows(rows_file))
    for condition in conditions:
        for name in runs:
            found = spice.cpu_seconds(Path(folder) / perarc.condition_folder(condition) / name)
            result.seconds[(condition.name, name)] = sum(found.values())
            result.decks[(condition.name, name)] = len(found)
    return result


def supply_run(kit, cells, supply, conditions, model, vth_cc_V, liberty_file, groups_csv, folder, pool, model_lines,
               say=print, samples=range(SAMPLES)):
    """The per-arc Monte Carlo of every cell at one supply under its conditions: the corners' timing under each
    condition's mean shift, then every sample's deck and the delvto decks."""
    folder = Path(folder)
    runs = plan_cells(cells, supply, liberty_file, groups_csv)
    files = cell_libraries(kit, cells, folder)
    say(f"statistical at {supply:g} V: " + ", ".join(f"{name} {len(run.corners)} corners"
                                                     for name, run in runs.items()))
    timings = timing_pass(kit, runs, supply, conditions, model, vth_cc_V, files[0], model_lines, folder, pool, say)
    jobs, keys = [], []
    for run in runs.values():
        found_jobs, found_keys = sample_jobs(kit, run, supply, conditions, timings, model, vth_cc_V, files,
                                             model_lines, folder, samples)
        jobs += found_jobs
        keys += found_keys
    frames = []
    for (condition, copy), rows in zip(keys, progress.results(_sample_job, jobs, f"statistical samples at {supply:g} V",
                                                              say, pool=pool)):
        frames.append(pd.DataFrame(rows, columns=[*perarc.ROW_COLUMNS, "sample"]).assign(condition=condition,
                                                                                        copy=copy))
    rows = pd.concat(frames, ignore_index=True)[list(SAMPLE_COLUMNS)] if frames else pd.DataFrame(
        columns=SAMPLE_COLUMNS)
    result = SupplyRun(supply, Path(liberty_file), list(conditions), runs, timings, rows)
    for condition in conditions:
        for name in runs:
            found = spice.cpu_seconds(folder / perarc.condition_folder(condition) / name)
            result.seconds[(condition.name, name)] = sum(found.values())
            result.decks[(condition.name, name)] = len(found)
    return result


# Figures of the samples

@dataclass
class CellFigures:
    """The figures of one cell under one condition, {(group, quantity, edge): (samples, transitions, loads)} on
    the points run (NaN elsewhere), with the sample numbers in row order, the failed rows, and the delvto point's
    figures of both copies, {(quantity, edge): (shifted, delvto)} over the same samples."""
    cell: str
    samples: tuple
    values: dict
    failed: pd.DataFrame
    delvto: dict


def cell_figures(run, rows, condition):
    """Each group's slowest figure over its arcs at every point that ran, per sample, from the sample rows of one
    condition; the delvto copy's figures at its point."""
    mine = rows[(rows["condition"] == condition) & (rows["cell"] == run.cell.name)]
    shifted = mine[mine["copy"] == "shifted"]
    numbers = tuple(sorted(set(shifted["sample"])))
    order = {sample: place for place, sample in enumerate(numbers)}
    failed = mine[mine["status"] != "ok"]
    plans = {plan.label: plan for plan in run.plans}
    values = {}
    for plan in run.plans:
        for quantity in QUANTITIES:
            for edge in plan.edges:
                values[(plan.label, quantity, edge)] = np.full((len(numbers), len(plan.transitions),
                                                                len(plan.loads)), np.nan)
    arcs = {(arc.key, place): label for label, plan in plans.items() for arc in plan.arcs
            for place in {f"{row},{column}" for role in ROLES for row, column in plan.points(role)}}
    for row in shifted[shifted["status"] == "ok"].itertuples():
        label = arcs.get((row.arc, row.place))
        if label is None or row.sample not in order:
            continue
        first, second = (int(part) for part in row.place.split(","))
        for quantity, value in (("delay", row.delay_s), ("transition", row.transition_s)):
            table = values[(label, quantity, row.edge)]
            table[order[row.sample], first, second] = np.fmax(table[order[row.sample], first, second], value)
    delvto = {}
    copies = mine[mine["status"] == "ok"]
    if (mine["copy"] != "delvto").all():
        return CellFigures(run.cell.name, numbers, values, failed, delvto)
    for corner in run.delvto:
        for arc, edge in corner.figures:
            for quantity, column in (("delay", "delay_s"), ("transition", "transition_s")):
                pair = []
                for copy in ("shifted", "delvto"):
                    chosen = copies[(copies["copy"] == copy) & (copies["arc"] == arc.key)
                                    & (copies["place"] == corner.place) & (copies["edge"] == edge)]
                    found = dict(zip(chosen["sample"], chosen[column]))
                    pair.append(np.array([found.get(sample, np.nan) for sample in numbers]))
                delvto[(quantity, edge)] = tuple(pair)
    return CellFigures(run.cell.name, numbers, values, failed, delvto)


# Tables and checks of one cell

CHECK_COLUMNS = ("supply_V", "condition", "cell", "group", "quantity", "edge", "row", "column", "transition_s",
                 "load_F", "simulated_mean_s", "interpolated_mean_s", "simulated_std_s", "interpolated_std_s",
                 "simulated_skewness", "interpolated_skewness", "mean_share", "std_share", "skewness_share", "share")
DELVTO_COLUMNS = ("supply_V", "condition", "cell", "arc", "place", "quantity", "edge", "figure", "shifted", "delvto",
                  "share")
MOMENT_COLUMNS = ("supply_V", "condition", "cell", "group", "quantity", "edge", "nominal_s", "greatest_mean_shift_pct",
                  "greatest_std_pct", "least_skewness", "greatest_skewness", "mean_error_pct", "std_error_pct",
                  "skewness_error")


@dataclass
class CellTables:
    """The statistical tables of one cell under one condition, {(group, quantity, edge): Moments}, with the
    interpolation check's and the delvto comparison's rows; failures name why the cell has no tables."""
    cell: str
    tables: dict
    checks: list
    delvto: list
    failures: int = 0
    reason: str = ""


def cell_tables(run, figures, supply, condition, seed, resamples=BOOTSTRAP_RESAMPLES):
    """Moments of every table of a cell from its samples' ratios to the nominal table on the sub-grid,
    interpolated to every point; the interpolation check at the check points and the delvto comparison."""
    name = run.cell.name
    if not figures.failed.empty:
        first = figures.failed.sort_values("sample").iloc[0]
        samples = figures.failed["sample"].nunique()
        return CellTables(name, {}, [], [], len(figures.failed),
                          f"{len(figures.failed)} failed rows in {samples} samples; first: sample {first['sample']} "
                          f"({first['copy']}), {first['arc']} {first['edge']} at point {first['place']}: "
                          f"{first['reason']}")
    if len(figures.samples) < 3:
        raise StatisticalError(f"{name} at {supply:g} V, {condition}: {len(figures.samples)} samples")
    tables, checks, delvto = {}, [], []
    for plan in run.plans:
        transitions, loads = np.array(plan.transitions), np.array(plan.loads)
        for quantity in QUANTITIES:
            for edge in plan.edges:
                where = f"{name} {plan.label} {quantity} {edge} at {supply:g} V, {condition}"
                nominal = plan.group.tables[TABLE_NAMES[(quantity, edge)]][2]
                values = figures.values[(plan.label, quantity, edge)]
                grid = values[:, plan.rows][:, :, plan.columns]
                if not np.isfinite(grid).all():
                    raise StatisticalError(f"{where}: a sample has no figure at a sub-grid point")
                base = nominal[np.ix_(plan.rows, plan.columns)]
                if not (base > 0).all():
                    raise StatisticalError(f"{where}: a nominal value on the sub-grid is not positive")
                ratios = interpolate(grid / base, transitions[list(plan.rows)], loads[list(plan.columns)],
                                     transitions, loads)
                tables[(plan.label, quantity, edge)] = table_moments(ratios, nominal, seed, resamples)
                for row, column in plan.checks:
                    simulated = values[:, row, column]
                    if not np.isfinite(simulated).all():
                        raise StatisticalError(f"{where}: a sample has no figure at check point {row},{column}")
                    shares, first, second = check_share(simulated, ratios[:, row, column] * nominal[row, column])
                    checks.append(dict(zip(CHECK_COLUMNS, (
                        supply, condition, name, plan.label, quantity, edge, row, column, transitions[row],
                        loads[column], first[0], second[0], first[1], second[1], first[2], second[2],
                        shares["mean"], shares["std"], shares["skewness"], max(shares.values())))))
    plan = run.plans[0]
    for corner in run.delvto if figures.delvto else ():
        row, column = (int(part) for part in corner.place.split(","))
        for arc, edge in corner.figures:
            for quantity in QUANTITIES:
                shifted, reference = figures.delvto[(quantity, edge)]
                nominal = plan.group.tables[TABLE_NAMES[(quantity, edge)]][2][row, column]
                shares, found = delvto_shares(shifted, reference, nominal)
                for figure, share in shares.items():
                    delvto.append(dict(zip(DELVTO_COLUMNS, (supply, condition, name, arc.key, corner.place, quantity,
                                                            edge, figure, found[figure][0], found[figure][1],
                                                            share))))
    return CellTables(name, tables, checks, delvto)


def moment_rows(result, supply, condition):
    """One summary row per table: the greatest mean shift and standard deviation in percent of the nominal table,
    the range of the skewness, and the greatest bootstrap standard error of each moment."""
    rows = []
    for (group, quantity, edge), found in result.tables.items():
        errors = found.errors or (np.full_like(found.mean_ratio, np.nan),) * 3
        rows.append(dict(zip(MOMENT_COLUMNS, (
            supply, condition, result.cell, group, quantity, edge, float(found.nominal.max()),
            float(100 * np.abs(found.mean_ratio - 1).max()), float(100 * found.std_ratio.max()),
            float(found.skewness.min()), float(found.skewness.max()), float(100 * np.max(errors[0])),
            float(100 * np.max(errors[1])), float(np.max(errors[2]))))))
    return rows


# The statistical Liberty file

def group_key(related, output, timing_type, sense, when):
    return (related, output, timing_type or "combinational", sense or "", (when or "").replace(" ", ""))


def moment_tables(table, found):
    """The three moment tables of one nominal Liberty table (ns) from its Moments (s)."""
    from .liberty import Table

    def shaped(values):
        values = np.asarray(values, float)
        if values.shape != (len(table.index_1), len(table.index_2)):
            raise StatisticalError(f"moments of shape {values.shape} for a {len(table.index_1)} by "
                                   f"{len(table.index_2)} table")
        return tuple(tuple(float(value) for value in row) for row in values)

    return (Table(table.index_1, table.index_2, shaped(found.mean_shift * 1e9)),
            Table(table.index_1, table.index_2, shaped(found.std_dev * 1e9)),
            Table(table.index_1, table.index_2, shaped(found.skewness)))


def statistical_library(fresh, runs, results, name, made_by):
    """The fresh library's nominal tables with the moment tables of every delay and transition table, for the
    cells that results hold ({cell: CellTables}); any other cell is left out."""
    from dataclasses import replace

    from . import liberty

    cells = []
    for cell in fresh.cells:
        if cell.name not in results:
            continue
        plans = {group_key(plan.group.pin, plan.group.output, plan.group.timing_type, plan.group.sense,
                           plan.group.when): plan for plan in runs[cell.name].plans}
        pins = []
        for pin in cell.pins:
            timings = []
            for timing in pin.timings:
                tables = list(timing.tables.items() if isinstance(timing.tables, dict) else timing.tables)
                if not any(group in TABLE_NAMES.values() for group, _ in tables):
                    timings.append(timing)
                    continue
                key = group_key(timing.related_pin, pin.name, timing.timing_type, timing.timing_sense, timing.when)
                if key not in plans:
                    raise StatisticalError(f"{fresh.name}: {cell.name} pin {pin.name} timing related to "
                                           f"{timing.related_pin} ({timing.timing_type}) has no per-arc Monte Carlo")
                plan = plans[key]
                added = []
                for group, table in tables:
                    added.append((group, table))
                    quantity_edge = next((item for item, value in TABLE_NAMES.items() if value == group), None)
                    if quantity_edge is None:
                        continue
                    found = results[cell.name].tables.get((plan.label, *quantity_edge))
                    if found is None:
                        raise StatisticalError(f"{cell.name} {plan.label}: no moments of {group}")
                    added += [(f"{moment}_{group}", moment_table)
                              for moment, moment_table in zip(liberty.MOMENTS, moment_tables(table, found))]
                timings.append(replace(timing, tables=tuple(added)))
            pins.append(replace(pin, timings=tuple(timings)))
        cells.append(replace(cell, pins=tuple(pins)))
    if not cells:
        raise StatisticalError(f"{fresh.name}: no cell has statistical tables")
    return replace(fresh, name=name, made_by=tuple(made_by), cells=tuple(cells))


# The statistical step

@dataclass
class Written:
    """The statistical Liberty file of one supply and condition, written or withheld, and its paths' POCV
    arrivals; a provisional file holds every cell with tables when the interpolation check left some out."""
    supply: float
    condition: str
    path: Path
    left_out: dict
    arrivals: pd.DataFrame
    provisional: bool = False


@dataclass
class Study:
    runs: list
    cells: pd.DataFrame
    checks: pd.DataFrame
    delvto: pd.DataFrame
    moments: pd.DataFrame
    written: list
    wall_seconds: float

    @property
    def arrivals(self):
        frames = [item.arrivals.assign(provisional=item.provisional) for item in self.written
                  if not item.arrivals.empty]
        return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()


CELL_COLUMNS = ("supply_V", "condition", "cell", "samples", "decks", "core_seconds", "failed_rows",
                "check_share", "delvto_share", "written", "reason")


def supply_label(factor):
    return "V_th,sup" if factor == 1 else f"{factor:g} V_th,sup"


def condition_words(condition):
    if condition.fresh:
        return "fresh (no ageing)"
    return (f"{condition.mission} mission, stress {condition.stress_V:g} V, duty {condition.duty:g}, age "
            f"{variability.age_label(condition.age_s)}")


def header_lines(fresh, supply, factor, condition, model, made_by, left_out, provisional=""):
    lines = [made_by,
             f"statistical tables of {condition.name} at {supply:g} V ({supply_label(factor)}): {condition_words(condition)}",
             f"nominal tables of {fresh.name}, {fresh.made_by[0] if fresh.made_by else 'the fresh file'}",
             f"moments of {SAMPLES} samples per cell (population {STATISTICAL_POPULATION}, seed {model.seed}), "
             "each sample's ratios to the nominal table on a 3 by 3 sub-grid interpolated in the logarithm of "
             "both indices"]
    for polarity, law in sorted(model.laws.items()):
        lines.append(f"assumed, not measured on this kit, {polarity}: A_Vth {law.A_vth_mV_um:g} mV um, B_eta "
                     f"{law.B_eta_mV_um2:g} mV um^2, g0 {law.g0_mV:g} mV, m {law.m:g}, n {law.n:g}")
    if left_out:
        lines.append("left out: " + "; ".join(f"{cell} ({reason})" for cell, reason in left_out.items()))
    if provisional:
        lines.append(f"provisional, not a view that ships: {provisional}")
    return lines


def judge_cells(run, condition, seed, say=print, resamples=BOOTSTRAP_RESAMPLES, withheld=None):
    """The tables of every cell of one supply and condition, and why each cell that has none, misses the
    interpolation check or lies on a path whose quantiles were withheld ({cell: reason}) is left out."""
    results, rows, left_out = {}, [], {}
    for name, cell_run in run.cells.items():
        figures = cell_figures(cell_run, run.rows, condition.name)
        result = cell_tables(cell_run, figures, run.supply, condition.name, seed, resamples)
        check = max((row["share"] for row in result.checks), default=math.nan)
        delvto = max((row["share"] for row in result.delvto), default=math.nan)
        reason = result.reason or (withheld or {}).get(name, "")
        if not reason and not check <= 1:
            worst = max(result.checks, key=lambda row: row["share"])
            reason = (f"interpolation check {check:.3g} of its bound at {worst['group']} {worst['quantity']} "
                      f"{worst['edge']}, point {worst['row']},{worst['column']}")
        if reason:
            left_out[name] = reason
            say(f"statistical at {run.supply:g} V, {condition.name}: {name} left out, {reason}")
        results[name] = result
        rows.append(dict(zip(CELL_COLUMNS, (
            run.supply, condition.name, name, len(figures.samples), run.decks.get((condition.name, name), 0),
            run.seconds.get((condition.name, name), 0.0), result.failures, check, delvto, not reason, reason))))
    return results, rows, left_out


def write_and_time(run, fresh, results, left_out, condition, factor, model, made_by, folder, tails, paths_,
                   clock_transition, say=print):
    """The statistical Liberty file of one supply and condition with the cells that hold, timed by OpenSTA's POCV
    against the path quantiles when it holds every cell; a provisional file of every cell with tables when the
    interpolation check alone left cells out."""
    from . import liberty, timed
    from .characterise import label

    name = f"{fresh.name}_lvf_{condition.name}"
    shipped = Path(folder) / f"{name}.lib"
    provisional = Path(folder) / "provisional" / f"{name}.lib"
    shipped.unlink(missing_ok=True)
    provisional.unlink(missing_ok=True)
    kept = {cell: result for cell, result in results.items() if cell not in left_out}
    found = []
    failed = [cell for cell, result in results.items() if result.failures]
    variants = [(shipped, kept, "")]
    if left_out and not failed:
        variants.append((provisional, results, "the interpolation check left out " + ", ".join(sorted(left_out))))
    for path, chosen, reason in variants:
        if not chosen:
            continue
        view = statistical_library(fresh, run.cells, chosen, name,
                                   header_lines(fresh, run.supply, factor, condition, model, made_by,
                                                {} if reason else left_out, reason))
        liberty.write(view, path)
        liberty.read_check(path)
        arrivals = pd.DataFrame()
        if len(chosen) == len(results) and tails:
            where = Path(folder) / "opensta" / f"{label(run.supply)}_{condition.name}" / ("provisional" if reason else "")
            arrivals = timed.pocv_errors(
                timed.pocv_arrivals(path, clock_transition * 1e9, where, names=paths_), tails, run.supply,
                condition.name)
            for row in arrivals.itertuples():
                say(f"statistical at {run.supply:g} V, {condition.name}{', provisional' if reason else ''}: "
                    f"{row.path} {row.edge} late {row.late_ns:.5g} ns against {row.late_point_ns:.5g} ns "
                    f"({row.late_error_pct:+.2f} %), early {row.early_ns:.5g} ns against {row.early_point_ns:.5g} ns "
                    f"({row.early_error_pct:+.2f} %, not gated)")
        found.append(Written(run.supply, condition.name, path, dict(left_out), arrivals, bool(reason)))
        say(f"statistical at {run.supply:g} V, {condition.name}: wrote {path} with {len(chosen)} cells")
    return found


def path_cells(path, design=None):
    """The cells of the stages of one path of the path design: its launch and capture flip-flops and the
    instances named after it, not its loads."""
    from .opensta import DESIGN

    text = Path(design or DESIGN).read_text()
    found = {cell for cell, instance in re.findall(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", text, re.M)
             if instance in (f"launch_{path}", f"capture_{path}", f"u_{path}") or instance.startswith(f"{path}_")}
    if not found:
        raise StatisticalError(f"{design or DESIGN}: no instance of path {path}")
    return sorted(found)


def withheld_paths(quantile_table, supply, condition, paths_, tails):
    """The paths whose quantiles were run at a supply and condition but whose tail points the quantile step did
    not check."""
    if quantile_table is None:
        return []
    mine = quantile_table[np.isclose(quantile_table["supply_V"], supply) & (quantile_table["condition"] == condition)]
    run = set(mine["path"])
    return [path for path in paths_ if path in run
            and not all((path, edge, point) in tails for edge in ("rise", "fall") for point in (0.00135, 0.99865))]


def study(config, kit, cells, vnom, vth_sup, vth_cc_V, liberty_folder, quantile_table, clock_transitions, paths_,
          folder, pool, model_lines, made_by, say=print, samples=SAMPLES, resamples=BOOTSTRAP_RESAMPLES, reuse=False):
    """The per-arc Monte Carlo of every cell at every supply and condition of [statistical], the statistical
    tables with their checks, a statistical Liberty file per supply and condition, and OpenSTA's POCV arrival of
    every path against its tail points where the path quantiles of that supply and condition exist. With reuse,
    the sample rows that an earlier run left in folder are judged again, and only the supplies without them run."""
    import time

    from . import liberty
    from .characterise import label
    from .derate import path_tails
    from .montecarlo import conditions_of

    started = time.perf_counter()
    profile = config.statistical_profile()
    model = variability.Model.from_config(config)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs, cells_rows, checks, delvto, moments_rows, written = [], [], [], [], [], []
    for factor in profile["supply_factors"]:
        supply = round(factor * vth_sup, 6)
        conditions = conditions_of(model, [supply], vnom, profile["conditions"])
        fresh_file = perarc.liberty_path(liberty_folder, supply)
        fresh = liberty.read_library(fresh_file)
        rows_file = folder / f"samples_{label(supply)}.csv.gz"
        if reuse and rows_file.is_file():
            say(f"statistical at {supply:g} V: the sample rows of {rows_file} are judged again")
            run = reused_run(cells, supply, conditions, fresh_file, Path(liberty_folder) / "groups.csv",
                             folder / "runs" / label(supply), rows_file)
        else:
            run = supply_run(kit, cells, supply, conditions, model, vth_cc_V, fresh_file,
                             Path(liberty_folder) / "groups.csv", folder / "runs" / label(supply), pool, model_lines,
                             say, range(samples))
            run.rows.to_csv(rows_file, index=False, float_format="%.7g")
        for condition in conditions:
            tails = path_tails(quantile_table, supply, condition.name) if quantile_table is not None else {}
            withheld = {}
            for path in withheld_paths(quantile_table, supply, condition.name, paths_, tails):
                for cell in path_cells(path):
                    withheld.setdefault(cell, f"on the path {path}, whose tail points the quantile step withheld")
            results, rows, left_out = judge_cells(run, condition, model.seed, say, resamples, withheld)
            cells_rows += rows
            for result in results.values():
                checks += result.checks
                delvto += result.delvto
                moments_rows += moment_rows(result, supply, condition.name)
            wanted = [path for path in paths_ if all((path, edge, point) in tails for edge in ("rise", "fall")
                                                     for point in (0.00135, 0.99865))]
            # An aged file takes its nominal tables from the condition's mean-shift netlist, which is not built,
            # because OpenSTA 3.1.0 propagates no statistical transition; its samples are kept and checked
            if not condition.fresh:
                say(f"statistical at {supply:g} V, {condition.name}: no file, because the aged nominal tables of "
                    "the mean-shift netlist are not built")
                continue
            if len(wanted) < len(paths_):
                say(f"statistical at {supply:g} V, {condition.name}: no checked path quantiles of "
                    f"{', '.join(sorted(set(paths_) - set(wanted)))}, so those paths are not timed")
            written += write_and_time(run, fresh, results, left_out, condition, factor, model, made_by, folder,
                                      {key: value for key, value in tails.items() if key[0] in wanted}, wanted,
                                      clock_transitions.get(supply, math.nan), say)
        runs.append(run)
    result = Study(runs, pd.DataFrame(cells_rows, columns=CELL_COLUMNS), pd.DataFrame(checks, columns=CHECK_COLUMNS),
                   pd.DataFrame(delvto, columns=DELVTO_COLUMNS), pd.DataFrame(moments_rows, columns=MOMENT_COLUMNS),
                   written, time.perf_counter() - started)
    write(result, folder)
    return result


def write(result, folder):
    folder = Path(folder)
    result.cells.to_csv(folder / "cells.csv", index=False, float_format="%.6g")
    result.checks.to_csv(folder / "checks.csv", index=False, float_format="%.6g")
    result.delvto.to_csv(folder / "delvto.csv", index=False, float_format="%.6g")
    result.moments.to_csv(folder / "moments.csv", index=False, float_format="%.6g")
    result.arrivals.to_csv(folder / "pocv.csv", index=False, float_format="%.6g")
    pd.DataFrame([(item.supply, item.condition, str(item.path.relative_to(folder)), item.provisional,
                   "; ".join(f"{cell}: {reason}" for cell, reason in item.left_out.items()))
                  for item in result.written],
                 columns=["supply_V", "condition", "file", "provisional", "left_out"]).to_csv(folder / "files.csv",
                                                                                             index=False)


def figures(result):
    """The statistical step's figures: failed rows, the worst interpolation check and delvto share over every
    cell, the cells left out, and the worst POCV late share of a file that ships (infinite when none was timed)."""
    shipped = result.arrivals[~result.arrivals["provisional"]] if not result.arrivals.empty else result.arrivals
    return {
        "statistical_failed_rows": int(result.cells["failed_rows"].sum()),
        "statistical_check_share": float(result.checks["share"].max()) if not result.checks.empty else math.inf,
        "statistical_delvto_share": float(result.delvto["share"].max()) if not result.delvto.empty else math.inf,
        "statistical_cells_left_out": int((~result.cells["written"].astype(bool)).sum()),
        "pocv_late_share": float(shipped["share"].max()) if not shipped.empty else math.inf,
    }


# The committed fixture of the CI profile (scripts/make_statistical_fixture.py)

FIXTURE_LIBERTY = "fresh.lib"
FIXTURE_GROUPS = "groups.csv"
FIXTURE_SAMPLES = "samples.csv.gz"
FIXTURE_TAILS = "tails.csv"
FIXTURE_RUN = "run.csv"
FIXTURE_RUN_COLUMNS = ("supply_V", "conditions", "samples", "seed", "clock_transition_s", "liberty", "commit", "source")
FIXTURE_KEYS = ("condition", "cell", "arc", "edge", "place", "quantity")


def wide_rows(rows):
    """The series-source rows of every sample, one line per figure and quantity with a column per sample (s0,
    s1, ...), in ps; a failed row refuses, because the fixture keeps runs that held."""
    shifted = rows[rows["copy"] == "shifted"]
    failed = shifted[shifted["status"] != "ok"]
    if not failed.empty:
        raise StatisticalError(f"{len(failed)} failed rows; a fixture keeps runs that held")
    long = shifted.melt(id_vars=["condition", "cell", "arc", "edge", "place", "sample"],
                        value_vars=["delay_s", "transition_s"], var_name="quantity", value_name="value")
    long["quantity"] = long["quantity"].str.removesuffix("_s")
    long["value"] = long["value"] * 1e12
    table = long.pivot_table(index=list(FIXTURE_KEYS), columns="sample", values="value", aggfunc="first")
    table.columns = [f"s{sample}" for sample in table.columns]
    return table.reset_index()


def long_rows(table, path):
    """Sample rows back from the fixture's lines; a missing or garbled value fails with its line."""
    missing = [column for column in FIXTURE_KEYS if column not in table.columns]
    if missing:
        raise StatisticalError(f"{path}: no column {missing[0]}")
    samples = [column for column in table.columns if re.fullmatch(r"s\d+", column)]
    if not samples:
        raise StatisticalError(f"{path}: no sample column")
    values = table[samples].apply(pd.to_numeric, errors="coerce")
    bad = values.isna().any(axis=1)
    if bad.any():
        line = int(np.flatnonzero(bad.to_numpy())[0]) + 2
        raise StatisticalError(f"{path}:{line}: a sample value is missing or not a number")
    long = table[list(FIXTURE_KEYS)].join(values).melt(id_vars=list(FIXTURE_KEYS), var_name="sample",
                                                       value_name="value")
    long["sample"] = long["sample"].str[1:].astype(int)
    long["value"] = long["value"] * 1e-12
    rows = long.pivot_table(index=["condition", "cell", "arc", "edge", "place", "sample"], columns="quantity",
                            values="value", aggfunc="first").reset_index()
    if {"delay", "transition"} - set(rows.columns):
        raise StatisticalError(f"{path}: the delays or the transitions are missing")
    rows = rows.rename(columns={"delay": "delay_s", "transition": "transition_s"})
    if rows[["delay_s", "transition_s"]].isna().any(axis=None):
        raise StatisticalError(f"{path}: a figure has its delay or its transition alone")
    return rows.assign(copy="shifted", status="ok", reason="", window_s=math.nan, step_s=math.nan)[list(SAMPLE_COLUMNS)]


@dataclass
class Fixture:
    """A per-arc Monte Carlo run read back from the committed fixture, with the fresh Liberty file it was made
    from, the path tails of the same bench and the clock transition of its paths."""
    run: SupplyRun
    liberty_file: Path
    tails: dict
    clock_transition: float
    seed: int
    commit: str


def read_fixture(folder, cells, model, vnom):
    """The committed fixture of the CI profile: every file present, the settings readable, the rows complete."""
    from .derate import path_tails, read_quantile_table
    from .montecarlo import conditions_of

    folder = Path(folder)
    for name in (FIXTURE_LIBERTY, FIXTURE_GROUPS, FIXTURE_SAMPLES, FIXTURE_TAILS, FIXTURE_RUN):
        if not (folder / name).is_file():
            raise StatisticalError(f"missing {folder / name}")
    settings = pd.read_csv(folder / FIXTURE_RUN, dtype=str, keep_default_na=False)
    missing = [column for column in FIXTURE_RUN_COLUMNS if column not in settings.columns]
    if missing or len(settings) != 1:
        raise StatisticalError(f"{folder / FIXTURE_RUN}: " + (f"no column {missing[0]}" if missing
                                                               else f"{len(settings)} rows, not one"))
    row = settings.iloc[0]
    try:
        supply, clock = float(row["supply_V"]), float(row["clock_transition_s"])
        samples, seed = int(row["samples"]), int(row["seed"])
    except ValueError as error:
        raise StatisticalError(f"{folder / FIXTURE_RUN}: {error}") from None
    if seed != model.seed:
        raise StatisticalError(f"{folder / FIXTURE_RUN}: seed {seed}, but the configuration's sampler seed is "
                               f"{model.seed}")
    conditions = conditions_of(model, [supply], vnom, row["conditions"].split())
    try:
        table = pd.read_csv(folder / FIXTURE_SAMPLES, keep_default_na=False, na_values=[""])
    except (ValueError, OSError, EOFError) as error:
        raise StatisticalError(f"{folder / FIXTURE_SAMPLES}: unreadable ({error})") from None
    runs = plan_cells(cells, supply, folder / FIXTURE_LIBERTY, folder / FIXTURE_GROUPS)
    run = SupplyRun(supply, folder / FIXTURE_LIBERTY, list(conditions), runs, {},
                    long_rows(table, folder / FIXTURE_SAMPLES))
    for condition in conditions:
        for name in cells:
            counts = run.rows[(run.rows["condition"] == condition.name)
                              & (run.rows["cell"] == name)]["sample"].nunique()
            if counts != samples:
                raise StatisticalError(f"{folder / FIXTURE_SAMPLES}: {name} under {condition.name} has {counts} "
                                       f"samples, not {samples}")
    quantiles = read_quantile_table(folder / FIXTURE_TAILS)
    tails = {condition.name: path_tails(quantiles, supply, condition.name) for condition in conditions}
    return Fixture(run, folder / FIXTURE_LIBERTY, tails, clock, seed, row["commit"])
