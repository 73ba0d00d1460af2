#!/usr/bin/env python3
# Derate fixture of the CI profile

import argparse
import functools
import shutil
import sys
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import derate  # noqa: E402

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
    written = files[files["sdc"].notna() & (files["sdc"] != "")]
    if len(written) != 1:
        sys.exit(f"make_derate_fixture: {len(written)} SDC files under {bench / 'derates'}, not one")
    supply, condition = float(written.iloc[0]["supply_V"]), written.iloc[0]["condition"]
    arcs = derate.read_arcs(bench / "derates" / ARCS)
    quantiles = derate.read_quantile_table(bench / "quantiles" / "quantiles.csv")
    tails = quantiles[(quantiles["check"] == "direct") & (quantiles["condition"] == condition)]
    sdc = bench / "derates" / written.iloc[0]["sdc"]
    header = [line for line in sdc.read_text().splitlines() if line.startswith("#")]
    liberty_name = next(line for line in header if "read with the fresh Liberty file" in line).split()[7]
    clock = pd.read_csv(bench / "timing.csv")
    edge = float(clock[(clock["condition"] == condition)]["edge_s"].iloc[0])

    # Write the fixture
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / arguments.liberty / liberty_name, out / LIBERTY)
    arcs[(arcs["supply_V"] == supply) & (arcs["condition"] == condition)].to_csv(out / ARCS, index=False,
                                                                                 float_format="%.9g")
    tails[derate.QUANTILE_COLUMNS].to_csv(out / TAILS, index=False, float_format="%.9g")
    pd.DataFrame([{"supply_V": supply, "condition": condition, "clock_transition_s": edge * 0.6,
                   "liberty": liberty_name, "commit": arguments.commit,
                   "source": f"ixtrap bench montecarlo --config configs/ci.toml at commit {arguments.commit}"}]).to_csv(
        out / RUN, index=False, float_format="%.9g")

    # Read it back: the derates from the arc table must be those of the bench's SDC file
    found = derate.cell_derates(derate.read_arcs(out / ARCS), supply, condition)
    written_derates = derate.read_sdc(sdc)
    for cell, (early, late) in written_derates.items():
        if abs(found[cell].early - early) > 5e-7 or abs(found[cell].late - late) > 5e-7:
            sys.exit(f"make_derate_fixture: {cell}'s derates from the fixture differ from {sdc}")
    for path in sorted(out.iterdir()):
        say(f"  {path.name}: {path.stat().st_size / 1000:.1f} kB")
    say(f"wrote {out} from {bench} ({supply:g} V, {condition})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
