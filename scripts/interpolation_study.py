#!/usr/bin/env python3
# Interpolation of the statistical tables against every grid point

import argparse
import functools
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import config as configuration  # noqa: E402
from ixtrap import devices, kit as kits, paths, perarc, progress, spice, statistical, variability  # noqa: E402
from ixtrap.cli import library_cells  # noqa: E402
from ixtrap.montecarlo import conditions_of  # noqa: E402

FORMS = ("ratio, log axes", "difference, linear axes")
SIZES = (3, 4, 5, 6)


def bilinear(values, sub_first, sub_second, first, second):
    """values (samples, rows, columns) on a sub-grid, interpolated bilinearly along the given axes."""
    found = np.empty((values.shape[0], len(first), len(second)))
    for row, x in enumerate(first):
        lower = int(np.clip(np.searchsorted(sub_first, x) - 1, 0, len(sub_first) - 2))
        across = (x - sub_first[lower]) / (sub_first[lower + 1] - sub_first[lower])
        for column, y in enumerate(second):
            left = int(np.clip(np.searchsorted(sub_second, y) - 1, 0, len(sub_second) - 2))
            down = (y - sub_second[left]) / (sub_second[left + 1] - sub_second[left])
            corner = values[:, lower:lower + 2, left:left + 2]
            found[:, row, column] = ((1 - across) * (1 - down) * corner[:, 0, 0] + across * (1 - down) * corner[:, 1, 0]
                                     + (1 - across) * down * corner[:, 0, 1] + across * down * corner[:, 1, 1])
    return found


def evenly(count, points):
    return sorted({int(round(value)) for value in np.linspace(0, count - 1, points)})


def errors(plan, values, nominal, size, form):
    """Worst error of the mean and the standard deviation, in percent of the simulated figure, over the grid
    points off a sub-grid of size by size, and at the step's own check points when size is 3."""
    transitions, loads = np.array(plan.transitions), np.array(plan.loads)
    rows = list(plan.rows) if size == 3 else evenly(len(transitions), size)
    columns = list(plan.columns) if size == 3 else evenly(len(loads), size)
    grid, base = values[:, rows][:, :, columns], nominal[np.ix_(rows, columns)]
    if form == FORMS[0]:
        found = bilinear(grid / base, np.log(transitions[rows]), np.log(loads[columns]), np.log(transitions),
                         np.log(loads)) * nominal
    else:
        found = bilinear(grid - base, transitions[rows], loads[columns], transitions, loads) + nominal
    mean = np.abs(found.mean(0) / values.mean(0) - 1)
    std = np.abs(found.std(0, ddof=1) / values.std(0, ddof=1) - 1)
    off = [(row, column) for row in range(len(transitions)) for column in range(len(loads))
           if row not in rows and column not in columns]
    at_checks = max(std[point] for point in plan.checks) if size == 3 else np.nan
    if not off:
        return np.nan, np.nan, 100 * at_checks
    return 100 * max(mean[point] for point in off), 100 * max(std[point] for point in off), 100 * at_checks


def main():
    parser = argparse.ArgumentParser(prog="interpolation_study")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--config", default="configs/ci.toml")
    parser.add_argument("--liberty", default="build/liberty/ci")
    parser.add_argument("--out", default="build/interpolation_study")
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--reuse", action="store_true", help="compare the rows of an earlier run again")
    arguments = parser.parse_args()
    say = functools.partial(print, flush=True)
    started = time.perf_counter()

    config = configuration.load(ROOT / arguments.config)
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    cell = library_cells(kit)[arguments.cell]
    model = variability.Model.from_config(config)
    out = ROOT / arguments.out / arguments.cell
    vth = devices.measure_thresholds(kit, paths.CORNER, config.kit["temp_C"], config.devices, vnom, out / "thresholds")
    supply, stress = devices.threshold_supply(vth), devices.reference_thresholds(vth)
    conditions = conditions_of(model, [supply], vnom, config.statistical_profile()["conditions"])
    liberty_file = perarc.liberty_path(ROOT / arguments.liberty, supply)
    plans = statistical.plan_cell(cell, perarc.read_liberty(liberty_file)[cell.name],
                                  statistical.picked_states(ROOT / arguments.liberty / "groups.csv", supply),
                                  str(liberty_file))

    # Run every grid point of every group with the step's own decks
    whole = [replace(plan, rows=tuple(range(len(plan.transitions))), columns=tuple(range(len(plan.loads))), checks=())
             for plan in plans]
    run = statistical.plan_run(cell, whole, str(liberty_file))
    if arguments.reuse:
        rows = statistical.read_rows(out / "rows.csv.gz")
        decks = len(spice.cpu_seconds(out / "runs"))
    else:
        files = statistical.cell_libraries(kit, {cell.name: cell}, out / "runs")
        model_lines = devices.model_lines(kit, paths.CORNER)
        with spice.executor("", spice.workers(arguments.workers)) as pool:
            timings = statistical.timing_pass(kit, {cell.name: run}, supply, conditions, model, stress, files[0],
                                              model_lines, out / "runs", pool, say)
            jobs, keys = statistical.sample_jobs(kit, run, supply, conditions, timings, model, stress, files,
                                                 model_lines, out / "runs", range(arguments.samples), delvto=False)
            frames = [pd.DataFrame(rows).assign(condition=condition, copy=copy) for (condition, copy), rows in
                      zip(keys, progress.results(statistical._sample_job, jobs, "every grid point", say, pool=pool))]
        rows = pd.concat(frames, ignore_index=True)
        rows.to_csv(out / "rows.csv.gz", index=False, float_format="%.7g")
        decks = len(jobs)

    # Interpolate from sub-grids and compare
    found = []
    for condition in conditions:
        figures = statistical.cell_figures(run, rows, condition.name)
        for plan in plans:
            for quantity in statistical.QUANTITIES:
                for edge in plan.edges:
                    values = figures.values[(plan.label, quantity, edge)]
                    nominal = plan.group.tables[statistical.TABLE_NAMES[(quantity, edge)]][2]
                    for size in SIZES:
                        for form in FORMS:
                            mean, std, checks = errors(plan, values, nominal, size, form)
                            found.append({"cell": cell.name, "condition": condition.name, "group": plan.label,
                                          "quantity": quantity, "edge": edge, "sub_grid": f"{size}x{size}",
                                          "form": form, "worst_mean_error_pct": mean, "worst_std_error_pct": std,
                                          "check_std_error_pct": checks})
    table = pd.DataFrame(found)
    table.to_csv(out / "errors.csv", index=False, float_format="%.4g")
    summary = table.groupby(["condition", "quantity", "sub_grid", "form"])[
        ["worst_mean_error_pct", "worst_std_error_pct", "check_std_error_pct"]].max()
    say(summary.to_string(float_format=lambda value: f"{value:.1f}"))
    say(f"interpolation study of {cell.name}: {arguments.samples} samples, {decks} decks, wrote "
        f"{out / 'errors.csv'} in {time.perf_counter() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
