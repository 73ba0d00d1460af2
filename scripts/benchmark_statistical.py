#!/usr/bin/env python3
# Statistical Liberty benchmark and report

import argparse
import functools
import os
import platform
import subprocess
import sys
import time
from pathlib import Path

import pandas as pd

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchmark_devices import commit, thresholds  # noqa: E402
from benchmark_quantiles import markdown  # noqa: E402
from ixtrap import config as configuration  # noqa: E402
from ixtrap import cli, derate, devices, kit as kits, liberty, montecarlo, paths, perarc  # noqa: E402
from ixtrap import spice, statistical  # noqa: E402

# Budget of the architecture: seven cells, one supply and condition, with the two check points and the delvto point
CONDITION_CORE_MINUTES = 75
SAMPLE_LIBERTY = "statistical_sample.lib"
SAMPLE_CELL = "sg13g2_nand2_1"
WALL = "wall.csv"
STUDY_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")


FRESH_CONFIG = "build/configs/example_fresh.toml"


def write_fresh_config(source, path):
    """configs/example.toml with the fresh condition alone, as a file that the ixtrap commands read."""
    lines, section = [], None
    for line in Path(source).read_text().splitlines():
        if line.startswith("["):
            section = line.strip("[]")
        if section in ("montecarlo", "statistical") and line.startswith("conditions ="):
            line = 'conditions = ["fresh"]'
        lines.append(line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {source.relative_to(ROOT)} with the fresh condition alone, written by "
                    "scripts/benchmark_statistical.py\n" + "\n".join(lines) + "\n")
    return path


def command(arguments, say, may_fail=False):
    say("$ " + " ".join(arguments))
    code = subprocess.run([sys.executable, "-m", "ixtrap", *arguments], cwd=ROOT).returncode
    if code not in (0, 1):
        if not may_fail:
            sys.exit(f"benchmark_statistical: ixtrap {arguments[0]} failed")
        say(f"ixtrap {arguments[0]} exited with {code}; the report says what it lacks")


def prerequisites(arguments, say):
    """The Liberty files and the Monte Carlo quantiles that the two profiles read, run where they are missing."""
    if not (ROOT / arguments.ci_liberty / "groups.csv").is_file():
        command(["liberty", "--config", arguments.ci_config, "--out", arguments.ci_liberty], say)
    if not (ROOT / arguments.ci_montecarlo / "quantiles" / "quantiles.csv").is_file():
        command(["bench", "montecarlo", "--config", arguments.ci_config, "--corner", paths.CORNER, "--out",
                 arguments.ci_montecarlo], say)
    fresh = write_fresh_config(ROOT / arguments.config, ROOT / FRESH_CONFIG)
    if not (ROOT / arguments.devices / paths.CORNER / "vth.csv").is_file():
        command(["devices", "--config", arguments.config, "--out", arguments.devices], say)
    if not (ROOT / arguments.liberty / "groups.csv").is_file():
        command(["liberty", "--config", arguments.config, "--devices", arguments.devices, "--out",
                 arguments.liberty], say)
    if not (ROOT / arguments.montecarlo / "timing.csv").is_file():
        command(["montecarlo", "--config", str(fresh), "--devices", arguments.devices, "--out",
                 arguments.montecarlo], say)

    # The fit of a fresh Monte Carlo alone has 313 training rows at 0.456 V for the launch stage's 69 coefficients,
    # where it needs five per coefficient, so the quantile step refuses it and that profile times no path
    if not (ROOT / arguments.montecarlo / "quantiles" / "quantiles.csv").is_file():
        command(["quantiles", "--config", str(fresh), "--devices", arguments.devices, "--montecarlo",
                 arguments.montecarlo, "--out", str(Path(arguments.montecarlo) / "quantiles")], say, may_fail=True)


def run(label, config, arguments, montecarlo_folder, quantile_file, liberty_folder, out, made_at, say):
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth, source = thresholds(config, kit, vnom, arguments.devices, paths.CORNER, paths.TEMP_C)
    model_lines = devices.model_lines(kit, paths.CORNER)
    vth_sup, stress = devices.threshold_supply(vth), devices.reference_thresholds(vth)
    say(f"== {label}: per-arc Monte Carlo against the Monte Carlo under {montecarlo_folder}")
    setup_, _, _, _ = montecarlo.load(config, kit, vnom, vth_sup, stress, montecarlo_folder, model_lines)
    table = None
    if quantile_file.is_file():
        table = derate.read_quantile_table(quantile_file)
    else:
        say(f"{label}: no path quantiles at {quantile_file}, so no path is timed")
    made_by = (f"scripts/benchmark_statistical.py ({label}, {config.path.name}, Liberty files under "
               f"{Path(liberty_folder).relative_to(ROOT)}) at commit {made_at}")
    started = time.perf_counter()
    with spice.executor("", arguments.workers) as pool:
        result = statistical.study(config, kit, cli.library_cells(kit), vnom, vth_sup, stress, liberty_folder, table,
                                   cli.montecarlo_clock_transitions(setup_), setup_.contents.names, out, pool,
                                   model_lines, made_by, say=say, reuse=arguments.reuse)
    seconds = time.perf_counter() - started
    if any(supply_run.timings for supply_run in result.runs):
        pd.DataFrame([{"seconds": seconds, "thresholds": source}]).to_csv(out / WALL, index=False)
    return result


def read(folder):
    tables = {name: pd.read_csv(folder / f"{name}.csv") for name in ("cells", "checks", "delvto", "moments")}
    pocv = folder / "pocv.csv"
    tables["pocv"] = pd.read_csv(pocv) if pocv.is_file() and pocv.stat().st_size > 1 else pd.DataFrame()
    tables["files"] = pd.read_csv(folder / "files.csv", keep_default_na=False)
    wall = pd.read_csv(folder / WALL)
    return tables, float(wall["seconds"].iloc[0]), wall["thresholds"].iloc[0]


def cost_rows(cells):
    rows = []
    for row in cells.itertuples():
        rows.append({"supply (V)": row.supply_V, "condition": row.condition, "cell": row.cell, "samples": row.samples,
                     "decks": row.decks, "time per deck (s)": row.core_seconds / max(row.decks, 1),
                     "core-minutes": row.core_seconds / 60})
    frame = pd.DataFrame(rows)
    totals = frame.groupby(["supply (V)", "condition"], as_index=False)[["decks", "core-minutes"]].sum()
    return frame, totals


def percent(found, reference):
    return float(100 * (found / reference - 1).abs().max())


def check_rows(checks):
    rows = []
    for (supply, condition, cell), mine in checks.groupby(["supply_V", "condition", "cell"], sort=False):
        worst = mine.loc[mine["share"].idxmax()]
        rows.append({"supply (V)": supply, "condition": condition, "cell": cell, "checked tables": len(mine),
                     "missed": int((mine["share"] > 1).sum()),
                     "worst mean error (%)": percent(mine["interpolated_mean_s"], mine["simulated_mean_s"]),
                     "worst std error (%)": percent(mine["interpolated_std_s"], mine["simulated_std_s"]),
                     "worst skewness error": (mine["interpolated_skewness"] - mine["simulated_skewness"]).abs().max(),
                     "worst share": worst["share"],
                     "at": f"{worst['group']} {worst['quantity']} {worst['edge']} ({worst['row']},{worst['column']})"})
    return pd.DataFrame(rows)


def error_rows(moments):
    found = moments.groupby(["supply_V", "condition", "cell"], as_index=False, sort=False).agg(
        std=("greatest_std_pct", "max"), mean_error=("mean_error_pct", "max"), std_error=("std_error_pct", "max"),
        skewness_error=("skewness_error", "max"), low=("least_skewness", "min"), high=("greatest_skewness", "max"))
    return found.rename(columns={"supply_V": "supply (V)", "std": "greatest std (% of nominal)",
                                 "mean_error": "SE of the mean (% of nominal)",
                                 "std_error": "SE of the std (% of nominal)", "skewness_error": "SE of the skewness",
                                 "low": "least skewness", "high": "greatest skewness"})


def delvto_rows(delvto):
    rows = []
    for (supply, condition, cell), mine in delvto.groupby(["supply_V", "condition", "cell"], sort=False):
        worst = mine.loc[mine["share"].idxmax()]
        rows.append({"supply (V)": supply, "condition": condition, "cell": cell,
                     "point": f"{worst['arc']} at {worst['place']}", "worst figure": f"{worst['quantity']} "
                     f"{worst['edge']} {worst['figure']}", "series source": worst["shifted"], "delvto": worst["delvto"],
                     "share of 20 %": worst["share"]})
    return pd.DataFrame(rows)


def pocv_rows(pocv):
    if pocv.empty:
        return pocv
    return pd.DataFrame([{"supply (V)": row.supply_V, "condition": row.condition, "path": row.path, "edge": row.edge,
                          "late (ns)": row.late_ns, "99.865 % point (ns)": row.late_point_ns,
                          "late error (%)": row.late_error_pct, "early (ns)": row.early_ns,
                          "0.135 % point (ns)": row.early_point_ns, "early error (%)": row.early_error_pct,
                          "file": "provisional" if row.provisional else "ships"} for row in pocv.itertuples()])


def study_rows(folder):
    frames = []
    for cell in STUDY_CELLS:
        path = folder / cell / "errors.csv"
        if path.is_file():
            frames.append(pd.read_csv(path))
    if not frames:
        return pd.DataFrame()
    table = pd.concat(frames, ignore_index=True).dropna(subset=["worst_std_error_pct"])
    found = table.groupby(["cell", "condition", "quantity", "sub_grid", "form"], as_index=False).agg(
        mean=("worst_mean_error_pct", "max"), std=("worst_std_error_pct", "max"),
        checks=("check_std_error_pct", "max"))
    return found.rename(columns={"sub_grid": "sub-grid", "mean": "worst mean error off it (%)",
                                 "std": "worst std error off it (%)", "checks": "std error at the check points (%)"})


def same_tables(first, second, supply):
    """Whether two Liberty folders hold the same file at a supply, header aside."""
    def body(folder):
        path = perarc.liberty_path(folder, supply)
        if not path.is_file():
            return None
        text = path.read_text()
        return text[text.index("*/"):]

    found = body(first)
    return found is not None and found == body(second)


def sample_liberty(folder, supply_label, out, made_at):
    """The statistical file of sg13g2_nand2_1 at V_th,sup, fresh, as the step wrote it (or its provisional file)."""
    files = pd.read_csv(folder / "files.csv", keep_default_na=False)
    chosen = files[(files["condition"] == "fresh") & (files["supply_V"].round(3) == supply_label)]
    chosen = chosen.sort_values("provisional")
    for row in chosen.itertuples():
        path = folder / row.file
        library = liberty.read_library(path)
        if not any(cell.name == SAMPLE_CELL for cell in library.cells):
            continue
        sample = liberty.Library(library.name, library.supply_V, library.process, library.temp_C,
                                 (f"sample of {SAMPLE_CELL} alone from {row.file}, written by "
                                  f"scripts/benchmark_statistical.py at commit {made_at}", *library.made_by),
                                 tuple(cell for cell in library.cells if cell.name == SAMPLE_CELL))
        liberty.write(sample, out)
        return row.file, bool(row.provisional)
    return None, False


def main():
    parser = argparse.ArgumentParser(prog="benchmark_statistical")
    parser.add_argument("--ci-config", default="configs/ci.toml")
    parser.add_argument("--config", default="configs/example.toml")
    parser.add_argument("--devices", default="build/devices",
                        help="device step output; tt thresholds are run when missing")
    parser.add_argument("--ci-montecarlo", default="build/ci_bench", help="output of `ixtrap bench montecarlo` on the "
                        "CI profile, with its quantiles")
    parser.add_argument("--montecarlo", default="build/montecarlo_fresh", help="the full study's Monte Carlo of the "
                        "fresh condition, with its quantiles under quantiles/")
    parser.add_argument("--ci-liberty", default="build/liberty/ci")
    parser.add_argument("--liberty", default="build/liberty")
    parser.add_argument("--interpolation", default="build/interpolation_study",
                        help="output of scripts/interpolation_study.py")
    parser.add_argument("--out", default="build/statistical_bench")
    parser.add_argument("--report", default="reports/statistical.md")
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--only", choices=["ci", "full"], help="run one profile")
    parser.add_argument("--reuse", action="store_true", help="judge the sample rows of an earlier run again and run "
                        "only the supplies that have none")
    parser.add_argument("--report-only", action="store_true", help="write the report from the outputs under --out")
    arguments = parser.parse_args()
    arguments.workers = spice.workers(arguments.workers)
    say = functools.partial(print, flush=True)
    made_at = commit()
    out = ROOT / arguments.out

    if not arguments.report_only and not arguments.reuse:
        prerequisites(arguments, say)
    fresh = write_fresh_config(ROOT / arguments.config, ROOT / FRESH_CONFIG)
    profiles = {"ci": (configuration.load(ROOT / arguments.ci_config), ROOT / arguments.ci_montecarlo,
                       ROOT / arguments.ci_montecarlo / "quantiles" / "quantiles.csv", ROOT / arguments.ci_liberty),
                "full": (configuration.load(fresh), ROOT / arguments.montecarlo,
                         ROOT / arguments.montecarlo / "quantiles" / "quantiles.csv", ROOT / arguments.liberty)}
    if not arguments.report_only:
        for label, (config, folder, quantile_file, liberty_folder) in profiles.items():
            if arguments.only and label != arguments.only:
                continue
            run(label, config, arguments, folder, quantile_file, liberty_folder, out / label, made_at, say)

    # Report
    found = {label: read(out / label) for label in profiles if (out / label / WALL).is_file()}
    if not found:
        sys.exit(f"benchmark_statistical: no run under {out}")
    lines = ["# Statistical Liberty", "",
             f"Written by scripts/benchmark_statistical.py at commit {made_at} on {platform.node()} "
             f"({os.cpu_count()} cores), from the per-arc Monte Carlo runs under "
             f"{arguments.out} (`ixtrap statistical` of each profile, {statistical.SAMPLES} samples per cell, "
             f"population {statistical.STATISTICAL_POPULATION}). The variability parameters are assumed, not "
             "measured on this kit. Processor time is the user and system time of every ngspice run, timing "
             "passes and delvto decks included.", ""]
    budget = []
    for label, (tables, wall, source) in found.items():
        config = profiles[label][0]
        name = "CI profile" if label == "ci" else "Full study, fresh"
        costs, totals = cost_rows(tables["cells"])
        notes = [f"Thresholds from {source}; {wall / 60:.1f} minutes of wall time for the decks that this run ran."]
        if label == "full" and same_tables(ROOT / arguments.liberty, ROOT / arguments.ci_liberty, 0.456):
            notes.append("The full study's fresh Liberty file at 0.456 V holds the CI profile's tables, and a "
                         "sample's fresh shifts do not depend on the other conditions drawn with it, so its 0.456 V "
                         "rows are those of the CI profile's run.")
        if tables["pocv"].empty:
            notes.append(f"No path was timed, because {profiles[label][2].relative_to(ROOT)} does not exist: the "
                         "quantile step wrote no path quantiles for this profile.")
        lines += [f"## {name} ({config.path.name})", "", " ".join(notes), "", "### Cost", "",
                  markdown(costs, {"supply (V)": "{:g}", "time per deck (s)": "{:.2f}", "core-minutes": "{:.1f}"}),
                  markdown(totals, {"supply (V)": "{:g}", "core-minutes": "{:.1f}"})]
        budget += [f"{label} {row['condition']} at {row['supply (V)']:g} V: {row['core-minutes']:.1f}"
                   for _, row in totals.iterrows()]
        lines += ["### Interpolation check", "", markdown(check_rows(tables["checks"]), {
            "supply (V)": "{:g}", "worst mean error (%)": "{:.2f}", "worst std error (%)": "{:.1f}",
            "worst skewness error": "{:.3f}", "worst share": "{:.2f}"})]
        lines += ["### Standard errors of the moments (bootstrap, 1,000 resamples)", "", markdown(
            error_rows(tables["moments"]), {"supply (V)": "{:g}", "greatest std (% of nominal)": "{:.1f}",
                                            "SE of the mean (% of nominal)": "{:.2f}",
                                            "SE of the std (% of nominal)": "{:.2f}", "SE of the skewness": "{:.3f}",
                                            "least skewness": "{:.2f}", "greatest skewness": "{:.2f}"})]
        lines += ["### Second simulation: the same draws through cells built with delvto", "", markdown(
            delvto_rows(tables["delvto"]), {"supply (V)": "{:g}", "series source": "{:.4g}", "delvto": "{:.4g}",
                                            "share of 20 %": "{:.3f}"})]
        pocv = pocv_rows(tables["pocv"])
        lines += ["### OpenSTA's POCV arrivals (skew_normal, quantile 3)", ""]
        lines += [markdown(pocv, {"supply (V)": "{:g}", "late (ns)": "{:.5g}", "99.865 % point (ns)": "{:.5g}",
                                  "late error (%)": "{:+.2f}", "early (ns)": "{:.5g}", "0.135 % point (ns)": "{:.5g}",
                                  "early error (%)": "{:+.2f}"})] if not pocv.empty else ["No path was timed.", ""]
        files = tables["files"]
        lines += ["### Files", "", markdown(files, {"supply_V": "{:g}"})]
    study = study_rows(ROOT / arguments.interpolation)
    if not study.empty:
        lines += ["## Interpolation against every grid point", "",
                  f"scripts/interpolation_study.py on the CI profile's grids ({', '.join(STUDY_CELLS)}): every grid "
                  "point simulated for the same samples, and the sub-grid's interpolation compared with them at every "
                  "grid point off the sub-grid.", "",
                  markdown(study, {"worst mean error off it (%)": "{:.1f}", "worst std error off it (%)": "{:.0f}",
                                   "std error at the check points (%)": "{:.0f}"})]
    if "ci" in found:
        written, provisional = sample_liberty(out / "ci", 0.456, ROOT / "reports" / SAMPLE_LIBERTY, made_at)
        if written:
            lines += ["## Sample file", "", f"reports/{SAMPLE_LIBERTY} holds {SAMPLE_CELL} from {written}"
                      + (", a provisional file that does not ship" if provisional else "") + ".", ""]
    lines += ["## Budget", "", f"The budget is {CONDITION_CORE_MINUTES} core-minutes per supply and condition: "
              + "; ".join(budget) + ".", ""]
    Path(ROOT / arguments.report).write_text("\n".join(lines))
    say(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
