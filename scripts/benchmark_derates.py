#!/usr/bin/env python3
# Per-arc Monte Carlo and SDC derate benchmark and report

import argparse
import functools
import os
import platform
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchmark_devices import commit, thresholds  # noqa: E402
from benchmark_quantiles import markdown  # noqa: E402
from ixtrap import config as configuration  # noqa: E402
from ixtrap import cli, derate, devices, kit as kits, montecarlo, paths, spice  # noqa: E402

# Budgets of the architecture: per supply and condition with the tail runs, and CI's share of its 120
CONDITION_CORE_MINUTES = 20
CI_CORE_MINUTES = 15
SAMPLE_SDC = "derates_sample.sdc"


def run(label, config_name, arguments, workers, made_at, say):
    config = configuration.load(ROOT / config_name)
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth, source = thresholds(config, kit, vnom, arguments.devices, paths.CORNER, paths.TEMP_C)
    model_lines = devices.model_lines(kit, paths.CORNER)
    folder = ROOT / arguments.montecarlo / label
    say(f"== {label}: derates from the Monte Carlo under {folder}")
    setup_, _, _, _ = montecarlo.load(config, kit, vnom, devices.threshold_supply(vth),
                                      devices.reference_thresholds(vth), folder, model_lines)
    table = derate.read_quantile_table(ROOT / arguments.quantiles / label / "quantiles.csv")
    liberty = ROOT / (arguments.liberty if label == "full" else arguments.ci_liberty)
    made_by = (f"scripts/benchmark_derates.py ({label}, {config_name}, Liberty files under "
               f"{liberty.relative_to(ROOT)}) at commit {made_at}")
    started = time.perf_counter()
    with spice.executor("", workers) as pool:
        result = derate.study(config, kit, cli.library_cells(kit), vnom, devices.threshold_supply(vth),
                              devices.reference_thresholds(vth), liberty, table,
                              cli.montecarlo_clock_transitions(setup_), setup_.contents.names,
                              ROOT / arguments.out / label, pool, model_lines, made_by, say=say)
    return result, time.perf_counter() - started, source


WALL = "wall.csv"


@dataclass
class Written:
    """A study read back from the files that the derate step and this script wrote."""
    cells: pd.DataFrame
    arcs: pd.DataFrame
    arrivals: pd.DataFrame
    judged: list


def read_study(folder):
    """The tables of a derate run under folder, its files and the wall time that this script recorded."""
    files = pd.read_csv(folder / "files.csv", keep_default_na=False)
    judged = [SimpleNamespace(supply=float(row.supply_V), condition=row.condition, withheld=row.withheld,
                              sdc=folder / (row.sdc or row.provisional)) for row in files.itertuples()]
    arrivals = pd.read_csv(folder / "arrivals.csv")
    wall = pd.read_csv(folder / WALL)
    return (Written(pd.read_csv(folder / "cells.csv"), derate.read_arcs(folder / "arcs.csv"), arrivals, judged),
            float(wall["seconds"].iloc[0]), wall["thresholds"].iloc[0])


def cell_rows(result):
    rows = []
    for row in result.cells.itertuples():
        rows.append({"supply_V": row.supply_V, "condition": row.condition, "cell": row.cell, "samples": row.samples,
                     "decks": row.decks, "core_min": row.core_seconds / 60,
                     "s_per_deck": row.core_seconds / max(row.decks, 1), "failed": row.failed_rows,
                     "held_out": row.held_out_share, "tail": row.tail_share, "early": row.early, "late": row.late,
                     "judged": "yes" if row.judged else f"no: {row.reason}"})
    return rows


def arc_rows(result):
    rows = []
    for row in result.arcs.itertuples():
        rows.append({"supply_V": row.supply_V, "condition": row.condition, "cell": row.cell, "arc": row.arc,
                     "edge": row.edge, "load": row.place, "transition_ns": row.transition_s * 1e9,
                     "zero_ns": row.zero_s * 1e9, "held_out_pct": row.held_out_error_pct,
                     "held_out": row.held_out_share, "tail": row.tail_share, "early": row.early_ratio,
                     "late": row.late_ratio, "status": row.status})
    return rows


def arrival_rows(result):
    return [{"supply_V": row.supply_V, "condition": row.condition, "path": row.path, "edge": row.edge,
             "side": row.side, "arrival_ns": row.arrival_ns, "tail_ns": row.tail_ns, "error_pct": row.error_pct,
             "bound_pct": row.bound_pct} for row in result.arrivals.itertuples()]


def main():
    parser = argparse.ArgumentParser(prog="benchmark_derates")
    parser.add_argument("--config", default="configs/example.toml")
    parser.add_argument("--ci-config", default="configs/ci.toml")
    parser.add_argument("--devices", default="build/devices", help="device step output; tt thresholds are run when missing")
    parser.add_argument("--montecarlo", default="build/montecarlo_bench",
                        help="output of scripts/benchmark_montecarlo.py, with full/ and ci/")
    parser.add_argument("--quantiles", default="build/quantiles_bench",
                        help="output of scripts/benchmark_quantiles.py, with full/ and ci/")
    parser.add_argument("--liberty", default="build/liberty_bench", help="the full study's fresh Liberty files")
    parser.add_argument("--ci-liberty", default="build/liberty/ci", help="the CI profile's fresh Liberty files")
    parser.add_argument("--out", default="build/derates_bench")
    parser.add_argument("--report", default="reports/derates.md")
    parser.add_argument("--only", choices=["full", "ci"], help="run one of the two; the report needs both")
    parser.add_argument("--workers", type=int, default=0, help="ngspice runs at once; 0 gives one per core")
    parser.add_argument("--report-only", metavar="COMMIT",
                        help="write the report from the outputs under --out of an earlier run of this script at COMMIT")
    arguments = parser.parse_args()

    # Name the commit before the run, which writes into the tree
    made_at = arguments.report_only or commit()
    say = functools.partial(print, flush=True)
    workers = spice.workers(arguments.workers)
    found = {}
    for label, config_name in (("ci", arguments.ci_config), ("full", arguments.config)):
        if arguments.only and label != arguments.only:
            continue
        folder = ROOT / arguments.out / label
        if arguments.report_only:
            found[label] = (config_name,) + read_study(folder)
            continue
        found[label] = (config_name,) + run(label, config_name, arguments, workers, made_at, say)
        pd.DataFrame([{"seconds": found[label][2], "thresholds": found[label][3]}]).to_csv(folder / WALL, index=False)
    if arguments.only:
        say(f"ran {arguments.only} only; the report needs both")
        return 0

    # Copy one SDC file of the full study: the first that ships, else the first withheld one with derates
    full = found["full"][1]
    shipped = [item.sdc for item in full.judged if not item.withheld]
    provisional = [item.sdc for item in full.judged if item.withheld and item.sdc.is_file()]
    sample = (shipped or provisional or [None])[0]
    if sample is not None:
        shutil.copyfile(sample, ROOT / "reports" / SAMPLE_SDC)

    lines = [
        "# SDC derates\n\n",
        f"Generated by `scripts/benchmark_derates.py` at commit {made_at}, on {os.cpu_count()} cores "
        f"({platform.machine()}) with {workers} ngspice workers, from the Monte Carlo and quantiles under "
        f"{arguments.montecarlo} and {arguments.quantiles} and the fresh Liberty files under {arguments.liberty} "
        f"(full study) and {arguments.ci_liberty} (CI profile). Do not edit by hand; run the script again.\n\n",
        "Each cell runs alone, one deck per sample and condition, with a transient per corner: every arc and edge "
        "at the lightest and heaviest load of its grid, at the transition that the cell gives there (the clock's "
        "for the flip-flop). Samples of population 9 train each figure's fit, the 50 of population 10 never do, "
        "and 100,000 draws of population 11 give its tail points, each checked by a direct run of the nearest "
        "draw. Shares are of 5 % or 2 ps, whichever is larger.\n\n",
        "| Run | Config | Supplies and conditions | Wall time | Core-minutes of the decks | Budget | Files written |\n"
        "|---|---|---|---|---|---|---|\n",
    ]
    for label, (config_name, result, seconds, _) in found.items():
        conditions = len(result.judged)
        core = result.cells["core_seconds"].sum() / 60
        budget = CI_CORE_MINUTES if label == "ci" else CONDITION_CORE_MINUTES * conditions
        written = sum(1 for item in result.judged if not item.withheld)
        lines.append(f"| {'CI profile' if label == 'ci' else 'full study'} | {config_name} | {conditions} | "
                     f"{seconds / 60:.1f} min | {core:.1f} | {budget} | {written} of {conditions} |\n")
    lines.append(f"\nV_th,sup comes from {found['full'][3]}. Core-minutes are the user and system time of every "
                 "ngspice run of the step (timing passes, zero-shift runs, samples and tail runs); the fits and "
                 "draws run in Python beside them.\n")
    for label, title in (("ci", "CI profile"), ("full", "Full study")):
        _, result, _, _ = found[label]
        lines.append(f"\n## Derates per cell, {title}\n\n")
        lines.append(markdown(pd.DataFrame(cell_rows(result)),
                              {"supply_V": "{:g}", "core_min": "{:.2f}", "s_per_deck": "{:.2f}", "held_out": "{:.3f}",
                               "tail": "{:.3f}", "early": "{:.4f}", "late": "{:.4f}"}))
        lines.append(f"\n## Derated arrival against the path quantiles, {title}\n\n")
        arrivals = result.arrivals
        if arrivals.empty:
            lines.append("No SDC file was written.\n")
        else:
            lines.append(markdown(pd.DataFrame(arrival_rows(result)),
                                  {"supply_V": "{:g}", "arrival_ns": "{:.4f}", "tail_ns": "{:.4f}",
                                   "error_pct": "{:+.2f}", "bound_pct": "{:g}"}))
        withheld = [item for item in result.judged if item.withheld]
        for item in withheld:
            lines.append(f"\nNo SDC file at {item.supply:g} V, {item.condition}: {item.withheld}\n")
    formats = {"supply_V": "{:g}", "transition_ns": "{:.3f}", "zero_ns": "{:.4f}", "held_out_pct": "{:+.2f}",
               "held_out": "{:.3f}", "tail": "{:.3f}", "early": "{:.4f}", "late": "{:.4f}"}
    _, result, _, _ = found["ci"]
    lines.append("\n## Arcs, CI profile\n\n")
    lines.append(markdown(pd.DataFrame(arc_rows(result)), formats))
    _, result, _, _ = found["full"]
    misses = pd.DataFrame([row for row in arc_rows(result) if row["status"] != "ok"])
    lines.append(f"\n## Arcs that miss, Full study\n\nThe full study's {len(result.arcs)} figures are in arcs.csv "
                 f"under {arguments.out}/full; these {len(misses)} miss their held-out or tail bound.\n\n")
    if not misses.empty:
        lines.append(markdown(misses, formats))
    if sample is not None:
        kind = "a file that ships" if shipped else "a withheld file, since none of the full study ships"
        lines.append(f"\nreports/{SAMPLE_SDC} is {sample.name} of the full study, {kind}, copied by this script.\n")
    (ROOT / arguments.report).write_text("".join(lines))
    say(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
