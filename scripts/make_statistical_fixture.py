#!/usr/bin/env python3
# Statistical fixture of the CI profile

import argparse
import functools
import shutil
import sys
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import config as configuration  # noqa: E402
from ixtrap import derate, kit as kits, perarc, statistical, variability  # noqa: E402
from ixtrap.cli import library_cells  # noqa: E402

# The fixture keeps the fresh condition, the one whose statistical file CI writes, with six digits in ps
CONDITIONS = ("fresh",)


def main():
    parser = argparse.ArgumentParser(prog="make_statistical_fixture")
    parser.add_argument("--montecarlo", default="build/ci_bench", help="output folder of the CI profile's Monte Carlo "
                        "bench, with its quantiles")
    parser.add_argument("--statistical", default="build/statistical_bench/ci", help="output folder of the CI profile's "
                        "statistical step")
    parser.add_argument("--source", default="", help="the command that made the statistical step's output")
    parser.add_argument("--liberty", default="build/liberty/ci", help="folder of the fresh Liberty files that it read")
    parser.add_argument("--commit", required=True, help="commit that ran the bench")
    parser.add_argument("--out", default="tests/cases/statistical_ci")
    arguments = parser.parse_args()
    say = functools.partial(print, flush=True)

    bench, step = ROOT / arguments.montecarlo, ROOT / arguments.statistical
    out = ROOT / arguments.out
    config = configuration.load(ROOT / "configs" / "ci.toml")
    model = variability.Model.from_config(config)
    files = pd.read_csv(step / "files.csv")
    supplies = sorted(set(files["supply_V"]))
    if len(supplies) != 1:
        sys.exit(f"make_statistical_fixture: {len(supplies)} supplies under {step}, not one")
    supply = float(supplies[0])
    liberty_file = perarc.liberty_path(ROOT / arguments.liberty, supply)
    from ixtrap.characterise import label

    rows = statistical.read_rows(step / f"samples_{label(supply)}.csv.gz")
    quantiles = derate.read_quantile_table(bench / "quantiles" / "quantiles.csv")
    tails = quantiles[(quantiles["check"] == "direct") & (abs(quantiles["supply_V"] - supply) < 1e-6)]
    timing = pd.read_csv(bench / "timing.csv")
    edges = set(timing[abs(timing["supply_V"] - supply) < 1e-6]["edge_s"])
    if len(edges) != 1:
        sys.exit(f"make_statistical_fixture: {len(edges)} clock edges at {supply:g} V in {bench / 'timing.csv'}")
    groups = pd.read_csv(ROOT / arguments.liberty / "groups.csv")

    # Write the fixture
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(liberty_file, out / statistical.FIXTURE_LIBERTY)
    groups[abs(groups["supply_V"] - supply) < 1e-6].to_csv(out / statistical.FIXTURE_GROUPS, index=False)
    kept = rows[rows["condition"].isin(CONDITIONS)]
    statistical.wide_rows(kept).to_csv(out / statistical.FIXTURE_SAMPLES, index=False, float_format="%.6g")
    tails[list(derate.QUANTILE_COLUMNS)].to_csv(out / statistical.FIXTURE_TAILS, index=False, float_format="%.9g")
    pd.DataFrame([{"supply_V": supply, "conditions": " ".join(CONDITIONS),
                   "samples": statistical.SAMPLES, "seed": model.seed,
                   "clock_transition_s": edges.pop() * 0.6, "liberty": liberty_file.name, "commit": arguments.commit,
                   "source": arguments.source or f"ixtrap bench montecarlo --statistical --config configs/ci.toml "
                                                   f"at commit {arguments.commit}"}]).to_csv(
        out / statistical.FIXTURE_RUN, index=False, float_format="%.9g")

    # Read it back: the fixture must give the bench's moments
    kit = kits.find(config.kit["name"])
    fixture = statistical.read_fixture(out, library_cells(kit), model, kits.nominal_voltage(kit.typical_liberty))
    bench_checks = pd.read_csv(step / "checks.csv")
    for condition in fixture.run.conditions:
        for name, run in fixture.run.cells.items():
            found = statistical.cell_tables(run, statistical.cell_figures(run, fixture.run.rows, condition.name),
                                            supply, condition.name, None)
            mine = bench_checks[(bench_checks["condition"] == condition.name) & (bench_checks["cell"] == name)]
            if len(mine) != len(found.checks):
                sys.exit(f"make_statistical_fixture: {name} {condition.name}: {len(found.checks)} checks from the "
                         f"fixture against {len(mine)} from the bench")
            for given, again in zip(mine.itertuples(), found.checks):
                if abs(given.share - again["share"]) > 1e-3 * max(1.0, abs(given.share)):
                    sys.exit(f"make_statistical_fixture: {name} {condition.name}: check share {again['share']:.6g} "
                             f"from the fixture against {given.share:.6g} from the bench")
    for path in sorted(out.iterdir()):
        say(f"  {path.name}: {path.stat().st_size / 1000:.1f} kB")
    say(f"wrote {out} from {step} and {bench} ({supply:g} V, {', '.join(CONDITIONS)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
