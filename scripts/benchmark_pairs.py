#!/usr/bin/env python3
# Matched-pair benchmark and report

import argparse
import functools
import math
import os
import platform
import re
import resource
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pandas as pd  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchmark_devices import commit, thresholds  # noqa: E402
from ixtrap import config as configuration  # noqa: E402
from ixtrap import kit as kits, pairs, spice, variability  # noqa: E402

# Budgets of the architecture
DECK_SECONDS_PER_1000 = 10.0
STUDY_CORE_MINUTES = 20.0
STUDY_DECKS = 195

DEVICE_LINE = re.compile(r"^x\d+\s", re.M)


def largest_deck(runs, since):
    """The window deck of this run with the most devices, as (name, text, devices)."""
    found = []
    for netlist in sorted(runs.glob("*/*.cir")):
        if netlist.stem != netlist.parent.name or netlist.stat().st_mtime < since:
            continue
        text = netlist.read_text()
        found.append((len(DEVICE_LINE.findall(text)), netlist.stem, text))
    if not found:
        raise SystemExit(f"no window deck of this run under {runs}")
    count, name, text = max(found, key=lambda entry: entry[0])
    return name, text, count


def time_deck(deck, name, kit):
    # Run in a fresh worker so that its only waited-for child is this deck's ngspice
    with tempfile.TemporaryDirectory(prefix="ixtrap-pairs-deck-") as scratch:
        started = time.perf_counter()
        spice.run(deck, Path(scratch) / name, kit, name=name, outputs=("window.raw",))
        seconds = time.perf_counter() - started
    return seconds, resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss


def cell(value, error, digits):
    return f"{value:.{digits}f} ± {error:.{digits}f}"


def significant(value, error):
    """Value and standard error to the second significant digit of the error."""
    digits = max(0, 1 - math.floor(math.log10(abs(error)))) if error > 0 else 3
    return cell(value, error, digits)


def plot(sizes, planted, polarities, path):
    figure, axes = plt.subplots(len(polarities), 2, figsize=(9, 3.6 * len(polarities)), squeeze=False)
    quantities = (("var_vth0_mV2", "A_vth", "random Vth0 variance (mV$^2$, log)"),
                  ("eta_mV", "B_eta", "eta (mV, log)"))
    for row, polarity in enumerate(polarities):
        mine = sizes[sizes["polarity"] == polarity].sort_values("inverse_area_um2")
        inverse = mine["inverse_area_um2"].to_numpy()
        for column, (key, parameter, label) in enumerate(quantities):
            axis = axes[row][column]
            slope = planted[polarity][parameter]
            axis.plot([0.8 * inverse.min(), 1.25 * inverse.max()],
                      [0.8 * inverse.min() * slope, 1.25 * inverse.max() * slope],
                      color="0.5", linewidth=1, label="planted")
            axis.errorbar(inverse, mine[f"single_{key}"], yerr=mine[f"single_{key}_se"], fmt="o",
                          markerfacecolor="none", color="tab:red", capsize=2, label="single devices")
            axis.errorbar(inverse, mine[f"matched_{key}"], yerr=mine[f"matched_{key}_se"], fmt="o",
                          color="tab:blue", capsize=2, label="matched pairs")
            axis.set_xscale("log")
            axis.set_yscale("log")
            axis.set_xlabel("1/A_G (um$^{-2}$, log)")
            axis.set_ylabel(label)
            axis.set_title(f"{polarity}, planted population")
            axis.grid(True, which="major", linewidth=0.3)
            axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="benchmark_pairs")
    parser.add_argument("--config", default="configs/example.toml")
    parser.add_argument("--devices", default="build/devices", help="device step output; tt thresholds are run when missing")
    parser.add_argument("--out", default="build/pairs")
    parser.add_argument("--report", default="reports/pairs.md")
    parser.add_argument("--figure", default="reports/pairs_area_scaling.png")
    parser.add_argument("--workers", type=int, default=None, help="ngspice workers; the configuration's by default")
    arguments = parser.parse_args()

    # Name the commit before this run writes its figure into the tree
    made_at = commit()
    config = configuration.load(ROOT / arguments.config)
    settings = config.pairs_study()
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    temp = config.kit["temp_C"]
    workers = spice.workers(config.run["workers"] if arguments.workers is None else arguments.workers)
    out = ROOT / arguments.out
    polarities = settings["polarities"]

    # Read Vth,cc at tt, or measure it
    vth, source = thresholds(config, kit, vnom, arguments.devices, pairs.CORNER, temp)

    # Run the full study
    print(f"pairs study of {arguments.config} into {arguments.out} on {workers} workers", flush=True)
    since = time.time()
    started = time.perf_counter()
    figures = pairs.study(config, kit, vth, vnom, out, workers, models=None, say=functools.partial(print, flush=True))
    study_seconds = time.perf_counter() - started
    core_minutes = study_seconds * workers / 60
    decks = figures["window_decks"]
    print(f"study: {decks} window decks, {figures['devices']} devices in {study_seconds:.1f} s, "
          f"{core_minutes:.1f} core-minutes at most", flush=True)

    # Time the largest deck alone
    deck_name, deck_text, deck_devices = largest_deck(out / "runs", since - 1)
    print(f"timing {deck_name} ({deck_devices} devices) alone on one core", flush=True)
    with ProcessPoolExecutor(max_workers=1) as pool:
        deck_seconds, deck_rss_kB = pool.submit(time_deck, deck_text, deck_name, kit).result()
    deck_per_1000 = deck_seconds * 1000 / deck_devices
    print(f"{deck_name}: {deck_seconds:.2f} s, {deck_rss_kB / 1024:.0f} MiB", flush=True)

    # Read the study's tables
    planted_sizes = pd.read_csv(out / "planted_sizes.csv")
    planted_pooled = pd.read_csv(out / "planted_pooled.csv").set_index("polarity")
    kit_pooled = None
    if settings["kit_pairs_per_size"]:
        kit_pooled = pd.read_csv(out / "kit_pooled.csv").set_index("polarity")
    measured = pd.read_csv(out / "measured.csv")
    least_device, _ = pairs.least_margin(measured)
    kit_A_vth = kits.mismatch_A_vth(kit)

    # Planted values
    planted = {polarity: {"A_vth": config.variability[polarity]["A_vth_mV_um"],
                          "B_eta": config.variability[polarity]["B_eta_mV_um2"]} for polarity in polarities}

    # Draw the area scaling
    plot(planted_sizes, {polarity: {"A_vth": values["A_vth"] ** 2, "B_eta": values["B_eta"]}
                         for polarity, values in planted.items()}, polarities, ROOT / arguments.figure)
    print(f"wrote {arguments.figure}", flush=True)

    # Write the report
    figure_name = Path(arguments.figure).name
    lines = [
        "# Matched pairs",
        "",
        f"Generated by `scripts/benchmark_pairs.py --config {arguments.config} --out {arguments.out}` at commit "
        f"{made_at}, on {os.cpu_count()} cores ({platform.machine()}) with {workers} ngspice workers. "
        "Do not edit by hand; run the script again.",
        "",
        "The variability parameters (A_Vth, B_eta and the NBTI law) and the gradients are assumed inputs and are "
        "not measured on this kit. They are planted into the population, swept on the virtual array in ngspice "
        "and estimated back, so the study checks the measurement and its estimators, not the silicon.",
        "",
        f"The planted population holds {settings['pairs_per_size']} pairs of every size and polarity, placed at "
        f"random on the square of side 2 (seed {config.sampler['seed']}, population "
        f"{variability.PAIRS_POPULATION}). Both devices of a pair share a Vth0 gradient G0 x with "
        f"G0 = {settings['G0_mV']:g} mV and a trap-density gradient 1 + G1 x with G1 = {settings['G1']:g}. "
        f"The stress is the {settings['mission']} mission at {variability.age_label(settings['age_s'])}, with a planted "
        "mean shift of " + " and ".join(f"{figures[f'planted_mean_shift_{polarity}_mV']:.2f} mV ({polarity})"
                                   for polarity in polarities) + ". "
        f"Every window spans {settings['window_mV']:g} mV in {settings['window_step_mV']:g} mV steps around "
        f"Vth,cc from {source}, moved up by the mean shift for the stressed sweep. The kit population holds {settings['kit_pairs_per_size']} pairs per size whose "
        "only spread is the kit's own mismatch model, drawn by ngspice with seeds of population "
        f"{variability.KIT_PAIRS_POPULATION}. Standard errors are bootstrap estimates over "
        f"{settings['bootstrap_resamples']} resamples of the pairs (population {variability.BOOTSTRAP_POPULATION}).",
        "",
        "## Run time",
        "",
        f"Core-minutes are an upper bound, taken as the wall time times the {workers} workers. "
        f"The one-deck time is the largest deck of the run ({deck_name}) run again alone. Its memory is "
        "ru_maxrss of the children of a fresh worker process, which is the peak resident set of that "
        "deck's ngspice process.",
        "",
        "| Figure | Value | Budget |",
        "|---|---|---|",
        f"| Window decks | {decks} | about {STUDY_DECKS} in the core-minute budget |",
        f"| Devices swept | {figures['devices']} | |",
        f"| Wall time of the study | {study_seconds:.1f} s | |",
        f"| Workers | {workers} | |",
        f"| Core-minutes, upper bound | {core_minutes:.1f} | {STUDY_CORE_MINUTES:g} |",
        f"| One window deck of {deck_devices} devices, one core | {deck_seconds:.2f} s | |",
        f"| The same per 1,000 devices | {deck_per_1000:.2f} s | {DECK_SECONDS_PER_1000:g} s |",
        f"| Peak memory of that deck's ngspice | {deck_rss_kB / 1024:.0f} MiB | |",
        "",
        "## Pooled estimates",
        "",
        "A_Vth is the square root of the slope of the random Vth0 variance against 1/A_G through the origin, and "
        "B_eta the slope of eta against 1/A_G. Single devices take the variance of every device of a size, so "
        "they see the gradients. Matched pairs take half the variance of the L - R differences, which the "
        "shared gradients leave out.",
        "",
        "| Polarity | Parameter | Method | Estimate | Standard error | Standard error (%) | Planted | Error (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    units = {"A_vth": ("A_Vth", "mV um", "A_vth_mV_um", 3), "B_eta": ("B_eta", "mV um2", "B_eta_mV_um2", 5)}
    for polarity in polarities:
        row = planted_pooled.loc[polarity]
        for parameter, (label, unit, key, digits) in units.items():
            for method in ("single", "matched"):
                value, error = row[f"{method}_{key}"], row[f"{method}_{key}_se"]
                target = planted[polarity][parameter]
                lines.append(f"| {polarity} | {label} ({unit}) | {method} | {value:.{digits}f} | {error:.{digits}f} | "
                             f"{100 * error / value:.2f} | {target:g} | {100 * (value / target - 1):+.1f} |")

    lines += [
        "",
        f"![Random Vth0 variance and eta against 1/A_G]({figure_name})",
        "",
        "## Per size",
        "",
        "The standard error of a sigma is the bootstrap error of its variance divided by twice the sigma. "
        "The planted sigma is A_Vth / sqrt(A_G) and the planted eta B_eta / A_G.",
        "",
        "| Device | A_G (um2) | Pairs | sigma Vth0 single (mV) | sigma Vth0 matched (mV) | Planted sigma (mV) | "
        "eta single (mV) | eta matched (mV) | Standard error of eta matched (%) | Planted eta (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    bound = 10 / 3
    margin = 0.95 * bound
    above, close = [], []
    worst = None
    for row in planted_sizes.itertuples():
        sigmas = []
        for method in ("single", "matched"):
            sigma = math.sqrt(getattr(row, f"{method}_var_vth0_mV2"))
            sigmas.append(significant(sigma, getattr(row, f"{method}_var_vth0_mV2_se") / (2 * sigma)))
        etas = [significant(getattr(row, f"{method}_eta_mV"), getattr(row, f"{method}_eta_mV_se"))
                for method in ("single", "matched")]
        area = row.area_um2
        relative = 100 * row.matched_eta_mV_se / row.matched_eta_mV
        name = f"{row.polarity}{row.size} ({relative:.2f} %)"
        if relative > bound:
            above.append(name)
        elif relative > margin:
            close.append(name)
        if worst is None or relative > worst[0]:
            worst = (relative, name)
        lines.append(f"| {row.polarity}{row.size} | {area:.4f} | {row.pairs} | {sigmas[0]} | {sigmas[1]} | "
                     f"{planted[row.polarity]['A_vth'] / math.sqrt(area):.3f} | {etas[0]} | {etas[1]} | "
                     f"{relative:.2f} | {planted[row.polarity]['B_eta'] / area:.4g} |")
    pooled_errors = {polarity: 100 * planted_pooled.loc[polarity, "matched_B_eta_mV_um2_se"]
                     / planted_pooled.loc[polarity, "matched_B_eta_mV_um2"] for polarity in polarities}
    lines += [
        "",
        f"The bootstrap standard error of the matched-pair eta must be at most a third of the 10 % bound "
        f"({bound:.3f} %), and the pair count is set so that it sits at least 5 % under the bound ({margin:.3f} %). "
        f"The worst size is {worst[1]}. The pooled B_eta gives " + " and ".join(
            f"{error:.2f} % ({polarity})" for polarity, error in pooled_errors.items())
        + f". Of the {len(planted_sizes)} per-size etas, {len(above)} exceed the bound"
        + (f" ({', '.join(above)})" if above else "")
        + f" and {len(close)} more lie within 5 % under it" + (f" ({', '.join(close)})." if close else "."),
    ]

    if kit_pooled is not None:
        lines += [
            "",
            "## Kit mismatch population",
            "",
            "These pairs carry no planted shift and no gradient. Their only spread is the kit's mismatch model "
            "(mos_tt_mismatch), so single devices and matched pairs should both return the kit's own A_Vth "
            "(delvto_mm in sg13g2_moslv_mismatch.lib).",
            "",
            "| Polarity | A_Vth single (mV um) | A_Vth matched (mV um) | Kit parameter (mV um) | "
            "Matched error (%) |",
            "|---|---|---|---|---|",
        ]
        for polarity in polarities:
            row = kit_pooled.loc[polarity]
            matched = row["matched_A_vth_mV_um"]
            lines.append(f"| {polarity} | {cell(row['single_A_vth_mV_um'], row['single_A_vth_mV_um_se'], 3)} | "
                         f"{cell(matched, row['matched_A_vth_mV_um_se'], 3)} | {kit_A_vth[polarity]:g} | "
                         f"{100 * (matched / kit_A_vth[polarity] - 1):+.1f} |")

    lines += [
        "",
        "## Window margin",
        "",
        f"The threshold that came closest to an edge of its window was {figures['window_margin_least_mV']:.1f} mV "
        f"inside it ({least_device}). Every window spans {settings['window_mV']:g} mV.",
        "",
    ]
    Path(ROOT / arguments.report).write_text("\n".join(lines))
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
