#!/usr/bin/env python3
# Fit form sizes by cross-validation

import argparse
import functools
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import config as configuration, devices, kit as kits, montecarlo, quantiles, fit  # noqa: E402

VNOM = 1.2
STRONG = (4, 6, 8, 10)
CUBIC = (0, 2, 4)
say = functools.partial(print, flush=True)


def candidates():
    found = [("specified", {"extend": False})]
    for strong in STRONG:
        for cubic in CUBIC:
            if cubic <= strong:
                found.append((f"strong {strong} cubic {cubic}", {"extend": True, "strong": strong, "cubic": cubic}))
    return found


def training_rows(setup, path, supply, tables, plan, arrays):
    """Sample numbers, shifts, stage delays and slews of every condition at a supply, failed samples dropped."""
    time_zero, dependent = arrays
    position = {(sample_id.population, sample_id.sample): row for row, sample_id in enumerate(plan)}
    terms = [fit.stage_terms(stage, setup.cells[stage.cell]) for stage in path.stages]
    index = {name: column for column, name in enumerate(setup.devices.paths)}
    keys = [(stage.instance, name) for stage in terms for name in stage.transistors]
    columns = np.array([index[f"{instance}/{name}"] for instance, name in keys])
    parts = []
    for row, condition in enumerate(setup.conditions):
        if condition.supply_V != supply:
            continue
        failed, delay, slew = quantiles.measured(tables[condition], path)
        kept = failed[~failed].index
        places = np.array([position[key] for key in kept])
        parts.append((np.array([sample for _, sample in kept]),
                      time_zero[places][:, columns] + dependent[places, row][:, columns],
                      delay.loc[kept].to_numpy(float), slew.loc[kept].to_numpy(float)))
    return terms, keys, *(np.concatenate([part[item] for part in parts]) for item in range(4))


def cross_validate(path, terms, keys, rows, folds, options, label):
    """Path delays of every row predicted by the fit of the other folds, and the most coefficients of a stage."""
    samples, shifts, delays, slews = rows
    predicted = np.full(len(samples), np.nan)
    coefficients = 0
    for fold in range(folds):
        test = samples % folds == fold
        train = ~test
        if not test.any():
            raise SystemExit(f"{label}: fold {fold} holds no sample")
        model = fit.train(path, terms, {key: shifts[train, place] for place, key in enumerate(keys)},
                          [delays[train, stage + 1] for stage in range(len(terms))],
                          [slews[train, stage + 1] for stage in range(len(terms))], f"{label} fold {fold}", **options)
        predicted[test], _ = model.predict({key: shifts[test, place] for place, key in enumerate(keys)})
        coefficients = max(coefficients, *(len(stage.delay) for stage in model.stages))
    return predicted, coefficients


def git_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(prog="fit_form")
    parser.add_argument("--folder", required=True, help="Monte Carlo output folder")
    parser.add_argument("--config", required=True)
    parser.add_argument("--thresholds", required=True, help="scratch folder of the threshold sweep")
    parser.add_argument("--folds", type=int, default=5)
    parser.add_argument("--output", required=True, help="CSV of every candidate, path and supply")
    args = parser.parse_args()
    if args.folds < 2:
        parser.error("--folds must be 2 or more")
    started = time.perf_counter()

    # Load the study
    config = configuration.load(args.config)
    kit = kits.find()
    vth = devices.measure_thresholds(kit, "tt", 25.0, config.devices, VNOM, Path(args.thresholds))
    setup, plan, tables, _ = montecarlo.load(config, kit, VNOM, devices.threshold_supply(vth),
                                             devices.reference_thresholds(vth), Path(args.folder),
                                             kit.corner_lib("tt"))

    # Drop the held-out population before any delay is used
    training = montecarlo.MONTECARLO_POPULATION
    tables = {condition: table[table["population"] == training] for condition, table in tables.items()}
    plan = [sample_id for sample_id in plan if sample_id.population == training]
    if not all((table["population"] == training).all() for table in tables.values()) or \
            any(sample_id.population != training for sample_id in plan):
        raise SystemExit(f"{args.folder}: a held-out row is left among the training rows")
    arrays = quantiles.shift_arrays(setup, plan)
    say(f"fit_form: {len(plan)} training samples of population {training}, {len(setup.conditions)} conditions, "
        f"{args.folds} folds by sample number")

    # Cross-validate every candidate on every path edge and supply
    rows = []
    supplies = sorted({condition.supply_V for condition in setup.conditions})
    for supply in supplies:
        for path in setup.contents.paths:
            terms, keys, *found = training_rows(setup, path, supply, tables, plan, arrays)
            label = f"{path.key} at {supply:g} V"
            say(f"{label}: {len(found[0])} training rows of {len(set(found[0]))} samples, {len(terms)} stages")
            for name, options in candidates():
                base = {"candidate": name, "supply_V": supply, "path": path.name, "edge": path.edge,
                        "rows": len(found[0])}
                try:
                    predicted, coefficients = cross_validate(path, terms, keys, found, args.folds, options, label)
                except fit.FitError as error:
                    rows.append({**base, "status": "refused", "message": str(error)})
                    say(f"  {name}: refused: {error}")
                    continue
                measured = found[2][:, 0]
                share = fit.held_out_share(predicted, measured)
                rows.append({**base, "status": "ok", "coefficients": coefficients, "worst_share": float(share.max()),
                             "rms_pct": fit.rms_error_pct(predicted, measured),
                             "worst_ratio_error_pct": float(100 * np.abs(predicted / measured - 1).max())})
                say(f"  {name}: worst share {rows[-1]['worst_share']:.3f}, rms {rows[-1]['rms_pct']:.2f} %, "
                    f"at most {coefficients} coefficients a stage")
    frame = pd.DataFrame(rows, columns=["candidate", "supply_V", "path", "edge", "rows", "status", "coefficients",
                                        "worst_share", "rms_pct", "worst_ratio_error_pct", "message"])

    # Write the rows
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        handle.write(f"# fit_form: folder {args.folder}, config {args.config}, commit {git_commit()}, "
                     f"{args.folds} folds\n")
        frame.to_csv(handle, index=False, float_format="%.6g")

    # Summarize each candidate
    say(f"\ncross-validation of {args.folder} ({args.config}), {args.folds} folds, {len(plan)} training samples")
    say(f"{'candidate':<22} {'worst share':>11} {'worst rms %':>11}  {'worst at':<24} refused")
    best = None
    for name, _ in candidates():
        mine = frame[frame["candidate"] == name]
        fitted, refused = mine[mine["status"] == "ok"], mine[mine["status"] == "refused"]
        if fitted.empty:
            say(f"{name:<22} {'-':>11} {'-':>11}  {'-':<24} {len(refused)} of {len(mine)}")
        else:
            worst = fitted.loc[fitted["worst_share"].idxmax()]
            where = f"{worst['path']} {worst['edge']} at {worst['supply_V']:g} V"
            say(f"{name:<22} {worst['worst_share']:>11.3f} {fitted['rms_pct'].max():>11.2f}  {where:<24} "
                f"{len(refused)} of {len(mine)}")
            if refused.empty and (best is None or worst["worst_share"] < best[1]):
                best = (name, worst["worst_share"])
        if not refused.empty:
            say(f"  refused: {refused['message'].iloc[0]}")
    if best is None:
        say("no candidate fits every path edge and supply")
    else:
        say(f"least worst share of the candidates that fit everywhere: {best[0]} ({best[1]:.3f})")
    say(f"fit_form: {len(frame)} rows in {output}, {time.perf_counter() - started:.0f} s")


if __name__ == "__main__":
    main()
