#!/usr/bin/env python3
# Fit fixture of the CI profile

import argparse
import functools
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchmark_devices import commit  # noqa: E402
from ixtrap import config as configuration  # noqa: E402
from ixtrap import devices, fixture, kit as kits, montecarlo, paths  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="make_fit_fixture")
    parser.add_argument("--config", default="configs/ci.toml")
    parser.add_argument("--montecarlo", default="build/fit_fixture_montecarlo",
                        help="output folder of the Monte Carlo bench at tt")
    parser.add_argument("--run", action="store_true", help="run the Monte Carlo bench into --montecarlo first")
    parser.add_argument("--workers", type=int, default=0, help="ngspice runs at once for --run; 0 gives one per core")
    parser.add_argument("--commit", help="commit that ran the Monte Carlo under --montecarlo; needed without --run")
    parser.add_argument("--out", default="tests/cases/fit_ci")
    arguments = parser.parse_args()
    say = functools.partial(print, flush=True)

    config = configuration.load(ROOT / arguments.config)
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    folder = ROOT / arguments.montecarlo
    out = ROOT / arguments.out

    # Run the bench, naming the commit before it writes into the tree
    if arguments.run:
        made_at = commit()
        command = [sys.executable, "-m", "ixtrap", "bench", "montecarlo", "--config", arguments.config, "--corner",
                   paths.CORNER, "--out", str(folder), "--workers", str(arguments.workers)]
        say(f"running {' '.join(command)}")
        status = subprocess.run(command, cwd=ROOT).returncode
        if status:
            sys.exit(f"make_fit_fixture: the Monte Carlo bench exited with {status}")
    elif arguments.commit:
        made_at = arguments.commit
    else:
        sys.exit("make_fit_fixture: name the commit that ran the Monte Carlo under --montecarlo with --commit, "
                 "or give --run")

    # Sweep the thresholds as the bench does, since it keeps only the deck
    say(f"threshold sweep at {paths.CORNER}")
    with tempfile.TemporaryDirectory(prefix="ixtrap-fixture-") as scratch:
        vth = devices.measure_thresholds(kit, paths.CORNER, config.kit["temp_C"], config.devices, vnom, Path(scratch))
    vth_sup, vth_cc_V = devices.threshold_supply(vth), devices.reference_thresholds(vth)
    say(f"V_th,sup {vth_sup:g} V, Vth,cc {1000 * vth_cc_V['nmos']:.3f} mV (nmos), {1000 * vth_cc_V['pmos']:.3f} mV (pmos)")

    # Read the study and write the fixture
    model_lines = devices.model_lines(kit, paths.CORNER)
    setup_, plan, tables, comparisons = montecarlo.load(config, kit, vnom, vth_sup, vth_cc_V, folder, model_lines)
    say(f"read {len(plan)} samples, K = {comparisons}, {len(tables)} conditions from {folder}")
    timing = pd.read_csv(folder / "timing.csv")
    source = (f"bench montecarlo of {arguments.config} at {paths.CORNER}, sampler seed {config.sampler['seed']}, "
              f"commit {made_at}")
    fixture.write(out, source, arguments.config, config, setup_, tables, timing, vth, made_at)

    # Read the fixture back and compare it with the study
    with tempfile.TemporaryDirectory(prefix="ixtrap-fixture-") as scratch:
        _, found_plan, found, _ = fixture.load(config, kit, vnom, out, scratch, model_lines)
    if found_plan != plan:
        sys.exit("make_fit_fixture: the fixture's plan differs from the study's")
    worst = 0.0
    for condition, table in tables.items():
        mine = found[condition]
        for column in ("delay_s", "slew_s"):
            original, rounded = table[column].to_numpy(float), mine[column].to_numpy(float)
            if not np.array_equal(np.isnan(original), np.isnan(rounded)):
                sys.exit(f"make_fit_fixture: {column} of {montecarlo.label(condition)} lost or gained a figure")
            kept = ~np.isnan(original)
            worst = max(worst, float(np.max(np.abs(rounded[kept] / original[kept] - 1))))
    if worst > 0.5 * 10 ** (1 - fixture.DIGITS):
        sys.exit(f"make_fit_fixture: rounding moved a figure by {worst:.2e} of itself")
    say(f"read back: worst rounding {worst:.2e} of a delay or slew")
    sizes = {path.name: path.stat().st_size for path in sorted(out.iterdir())}
    for name, size in sizes.items():
        say(f"  {name}: {size / 1000:.1f} kB")
    say(f"wrote {out}, {sum(sizes.values()) / 1000:.1f} kB in all")

    # Report the full step's figure of the same run, when it ran
    figures = folder / "quantiles" / "figures.csv"
    if figures.is_file():
        value = pd.read_csv(figures).set_index("figure")["value"].get("interval_misses")
        say(f"the bench's own interval_misses on this run: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
