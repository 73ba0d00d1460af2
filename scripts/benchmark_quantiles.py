#!/usr/bin/env python3
# Fit and quantile report

import argparse
import functools
import math
import os
import platform
import re
import shutil
import sys
import time
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchmark_devices import commit, thresholds  # noqa: E402
from ixtrap import config as configuration  # noqa: E402
from ixtrap import devices, fit, kit as kits, montecarlo, paths, quantiles, spice  # noqa: E402

SUMMARY_PNG = "quantiles_ci_chain.png"


def held_out_rows(result):
    rows = []
    for item in result.fitted:
        held = item.held_out
        worst = held.loc[held["share"].idxmax()]
        rows.append({"supply_V": item.supply_V, "path": item.path.key, "rows": item.rows,
                     "share": float(worst["share"]), "rms_pct": fit.rms_error_pct(held["fit_s"], held["monte_carlo_s"]),
                     "worst_pct": 100 * float(worst["fit_s"] / worst["monte_carlo_s"] - 1),
                     "condition": worst["condition"], "sample": int(worst["sample"]),
                     "coefficients": max(stage.terms.count for stage in item.model.stages)})
    return pd.DataFrame(rows)


def quantile_rows(table):
    """One row per path edge, supply and condition with the fit's points in ns and the checks."""
    rows = []
    for key, group in table.groupby(["supply_V", "condition", "path", "edge"], sort=False):
        points = dict(zip(group["point"], group["fit_s"]))
        middle = group[group["check"] == "median"]
        intervals = group[group["check"] == "interval"]
        direct = group[group["check"] == "direct"]
        rows.append({"supply_V": key[0], "condition": key[1], "path": f"{key[2]}_{key[3]}",
                     **{f"{100 * point:g} %": points.get(point, math.nan) * 1e9 for point in quantiles.POINTS},
                     "median_error_pct": float(middle["error"].iloc[0]) if len(middle) else math.nan,
                     "inside": int((intervals["error"] == 0).sum()), "intervals": len(intervals),
                     "tail_share": float(direct["error"].max()) if len(direct) else math.nan})
    return pd.DataFrame(rows)


def markdown(frame, formats):
    header = "| " + " | ".join(frame.columns) + " |\n|" + "---|" * len(frame.columns) + "\n"
    lines = []
    for row in frame.itertuples(index=False):
        cells = []
        for column, value in zip(frame.columns, row):
            style = formats.get(column)
            cells.append(style.format(value) if style and isinstance(value, float) and math.isfinite(value)
                         else str(value))
        lines.append("| " + " | ".join(cells) + " |")
    return header + "\n".join(lines) + "\n"


def montecarlo_commit(report):
    found = re.search(r"at commit (\S+?),", Path(report).read_text()) if Path(report).is_file() else None
    return found.group(1) if found else "an unknown commit"


def main():
    parser = argparse.ArgumentParser(prog="benchmark_quantiles")
    parser.add_argument("--config", default="configs/example.toml")
    parser.add_argument("--ci-config", default="configs/ci.toml")
    parser.add_argument("--devices", default="build/devices", help="device step output; tt thresholds are run when missing")
    parser.add_argument("--montecarlo", default="build/montecarlo_bench",
                        help="folder of scripts/benchmark_montecarlo.py, with full/ and ci/ under it")
    parser.add_argument("--montecarlo-report", default="reports/montecarlo.md")
    parser.add_argument("--out", default="build/quantiles_bench")
    parser.add_argument("--report", default="reports/quantiles.md")
    parser.add_argument("--workers", type=int, default=0, help="ngspice runs at once; 0 gives one per core")
    arguments = parser.parse_args()

    # Name the commit before the run, which writes into the tree
    made_at = commit()
    source = montecarlo_commit(ROOT / arguments.montecarlo_report)
    say = functools.partial(print, flush=True)
    workers = spice.workers(arguments.workers)
    out = ROOT / arguments.out
    found = {}
    for label, config_name in (("full", arguments.config), ("ci", arguments.ci_config)):
        config = configuration.load(ROOT / config_name)
        kit = kits.find(config.kit["name"])
        vnom = kits.nominal_voltage(kit.typical_liberty)
        vth, vth_source = thresholds(config, kit, vnom, arguments.devices, paths.CORNER, paths.TEMP_C)
        folder = ROOT / arguments.montecarlo / label
        say(f"== {label}: the Monte Carlo under {folder}")
        setup_, plan, tables, comparisons = montecarlo.load(
            config, kit, vnom, devices.threshold_supply(vth), devices.reference_thresholds(vth), folder,
            devices.model_lines(kit, paths.CORNER))
        started = time.perf_counter()
        with spice.executor("", workers) as pool:
            result, figures = quantiles.step(setup_, plan, tables, comparisons, pool, out / label, config_name, say=say)
        found[label] = (config_name, plan, comparisons, result, figures, time.perf_counter() - started, vth_source)
    shutil.copyfile(out / "ci" / "summary_chain.png", ROOT / "reports" / SUMMARY_PNG)

    # Write the report
    lines = [
        "# Fit and quantiles\n\n",
        f"Generated by `scripts/benchmark_quantiles.py` at commit {made_at}, on {os.cpu_count()} cores "
        f"({platform.machine()}) with {workers} ngspice workers, from the Monte Carlo of "
        f"`scripts/benchmark_montecarlo.py` at commit {source} (reports/montecarlo.md). Do not edit by hand; run "
        "the script again.\n\n",
        "Each path edge and supply has one fit of its stage delays and slews, trained on the samples of population 6 "
        "under every condition at that supply. The 50 samples of population 7 never enter the training. Note that "
        "their errors on both Monte Carlo runs below were read during the trials that chose the fit's extra terms "
        "(user guide, The fit), so they are not unseen by the form of the fit. The 100,000 draws of population 8 and "
        "their direct runs are new samples.\n\n",
        "| Run | Config | Samples | K | Training rows | Wall time of the step | Held-out worst share | Worst rms | "
        "Median error | Interval misses | Direct tail share | Fits left out |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    ]
    for label, (config_name, plan, comparisons, result, figures, seconds, _) in found.items():
        lines.append(f"| {'full study' if label == 'full' else 'CI profile'} | {config_name} | {len(plan)} | "
                     f"{comparisons} | {max(item.rows for item in result.fitted)} | {seconds / 60:.1f} min | "
                     f"{figures['held_out_share']:.3f} | {figures['held_out_rms_pct']:.2f} % | "
                     f"{figures['median_error_pct']:.2f} % | {figures['interval_misses']} of "
                     f"{figures['interval_checks'] + figures['interval_misses']} | {figures['direct_tail_share']:.3f} | "
                     f"{figures['fit_misses']} |\n")
    lines.append(f"\nV_th,sup comes from {found['full'][6]}. Shares are of 5 % or 2 ps, whichever is larger.\n")
    for label, title in (("ci", "CI profile"), ("full", "Full study")):
        _, _, _, result, _, _, _ = found[label]
        held = held_out_rows(result)
        lines.append(f"\n## Held-out errors, {title}\n\n")
        lines.append(markdown(held, {"supply_V": "{:g}", "share": "{:.3f}", "rms_pct": "{:.2f}", "worst_pct": "{:+.2f}"}))
        if not result.misses.empty:
            lines.append("\nLeft out of every output: " + ", ".join(
                f"{row.path}_{row.edge} at {row.supply_V:g} V ({row.share:.3f})" for row in result.misses.itertuples())
                + "\n")
        lines.append(f"\n## Quantiles, {title}\n\nFit points in ns. The median error is against the Monte Carlo "
                     "median, inside counts the 2.5 % and 97.5 % points inside their intervals, and the tail share is "
                     "the worse direct run.\n\n")
        formats = {f"{100 * point:g} %": "{:.3f}" for point in quantiles.POINTS}
        formats.update({"supply_V": "{:g}", "median_error_pct": "{:.2f}", "tail_share": "{:.3f}"})
        lines.append(markdown(quantile_rows(result.table), formats))
    lines.append(f"\n![CI profile, chain]({SUMMARY_PNG})\n\nThe figure is the chain's summary of the CI profile, "
                 "copied from the step's output by this script.\n")
    (ROOT / arguments.report).write_text("".join(lines))
    say(f"wrote {arguments.report}")


if __name__ == "__main__":
    main()
