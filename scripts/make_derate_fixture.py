#!/usr/bin/env python3
# Derate fixture of the CI profile

import argparse
import functools
import math
import shutil
import sys
import tempfile
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import config as configuration  # noqa: E402
from ixtrap import derate, devices, kit as kits, paths  # noqa: E402

# Files of the fixture: the fresh Liberty file that the SDC pairs with, the arc table of the per-arc Monte Carlo,
# the checked tail points of the paths, and the run's own settings
LIBERTY = "fresh.lib"
ARCS = "arcs.csv"
TAILS = "tails.csv"
RUN = "run.csv"


def main():
    parser = argparse.ArgumentParser(prog="make_derate_fixture")
    parser.add_argument("--bench", default="build/ci_bench", help="output folder of the Monte Carlo bench with derates")
    parser.add_argument("--liberty", default="build/liberty/ci", help="folder of the fresh Liberty files that it read")
    parser.add_argument("--commit", required=True, help="commit that ran the bench")
    parser.add_argument("--out", default="tests/cases/derates_ci")
    arguments = parser.parse_args()
    say = functools.partial(print, flush=True)

    bench = ROOT / arguments.bench
    out = ROOT / arguments.out
    files = pd.read_csv(bench / "derates" / "files.csv")
    if len(files) != 1:
        sys.exit(f"make_derate_fixture: {len(files)} supplies and conditions under {bench / 'derates'}, not one")
    supply, condition = float(files.iloc[0]["supply_V"]), files.iloc[0]["condition"]
    arcs = derate.read_arcs(bench / "derates" / ARCS)
    quantiles = derate.read_quantile_table(bench / "quantiles" / "quantiles.csv")
    tails = quantiles[(quantiles["check"] == "direct") & (quantiles["condition"] == condition)]
    liberty_name = derate.liberty_path(ROOT / arguments.liberty, supply).name
    clock = pd.read_csv(bench / "timing.csv")
    edge = float(clock[(clock["condition"] == condition)]["edge_s"].iloc[0])

    # Sweep the thresholds as the bench does, since the tail runs' mean shifts need them
    config = configuration.load(ROOT / "configs" / "ci.toml")
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    with tempfile.TemporaryDirectory(prefix="ixtrap-fixture-") as scratch:
        vth = devices.measure_thresholds(kit, paths.CORNER, config.kit["temp_C"], config.devices, vnom, Path(scratch))
    vth_cc = devices.reference_thresholds(vth)

    # Write the fixture
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / arguments.liberty / liberty_name, out / LIBERTY)
    arcs[(arcs["supply_V"] == supply) & (arcs["condition"] == condition)].to_csv(out / ARCS, index=False,
                                                                                 float_format="%.9g")
    tails[list(derate.QUANTILE_COLUMNS)].to_csv(out / TAILS, index=False, float_format="%.9g")
    pd.DataFrame([{"supply_V": supply, "condition": condition, "clock_transition_s": edge * 0.6,
                   "liberty": liberty_name, "vth_cc_nmos_V": vth_cc["nmos"], "vth_cc_pmos_V": vth_cc["pmos"],
                   "commit": arguments.commit,
                   "source": f"ixtrap bench montecarlo --config configs/ci.toml at commit {arguments.commit}"}]).to_csv(
        out / RUN, index=False, float_format="%.9g")

    # Read it back: the derates from the arc table must be those of the bench's cell table
    found = derate.cell_derates(derate.read_arcs(out / ARCS), supply, condition, provisional=True)
    cells = pd.read_csv(bench / "derates" / "cells.csv")
    for row in cells.itertuples():
        if math.isfinite(row.late) and (abs(found[row.cell].early - row.early) > 5e-6 * row.early
                                        or abs(found[row.cell].late - row.late) > 5e-6 * row.late):
            sys.exit(f"make_derate_fixture: {row.cell}'s derates from the fixture differ from the bench's")
    withheld = files.iloc[0]["withheld"]
    if isinstance(withheld, str) and withheld:
        say(f"the bench withheld its SDC file: {withheld}")
    for path in sorted(out.iterdir()):
        say(f"  {path.name}: {path.stat().st_size / 1000:.1f} kB")
    say(f"wrote {out} from {bench} ({supply:g} V, {condition})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
