#!/usr/bin/env python3
# Constraint step timing

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixtrap import characterise, constraints, devices, kit as kits, paths, spice  # noqa: E402

# Ends of the Liberty step's probed transitions in the CI profile (low / 2 and high, s)
CI_ENDS = {0.456: (0.3146e-9, 197.9e-9), 1.2: (0.006759e-9, 2.435e-9)}


def recording(searches, found):
    """run_searches that also keeps each search's label, resolution and value."""
    def run(plans, *arguments, **options):
        values = searches(plans, *arguments, **options)
        found.extend({"label": plan.label, "resolution_s": plan.resolution, "value_s": value}
                     for plan, value in zip(plans, values))
        return values
    return run


def run_supply(kit, model_lines, supply, workers, out):
    """Run the constraint step at one supply; its processor seconds, runs and values."""
    low, high = CI_ENDS[supply]
    transitions = tuple(float(value) for value in np.geomspace(low, high, characterise.GRID_POINTS))
    out = out / paths.label(supply)
    shutil.rmtree(out, ignore_errors=True)
    print(f"time_constraints: {supply:g} V, index {', '.join(f'{value * 1e9:.4g}' for value in transitions)} ns, "
          f"{workers} workers, in {out}", flush=True)

    # Run the step
    found = []
    searches = constraints.run_searches
    constraints.run_searches = recording(searches, found)
    started = time.perf_counter()
    try:
        characterise.constraint_timings(kit, supply, transitions, out, model_lines, workers,
                                        say=lambda text: print(text, flush=True))
    finally:
        constraints.run_searches = searches
    wall = time.perf_counter() - started

    # Sum processor time by kind of search, nominal runs apart
    seconds = spice.cpu_seconds(out)
    groups = {}
    for deck, value in seconds.items():
        parts = deck.relative_to(out).parts
        kind = next((part for part in parts if part in ("setup_hold", "recovery_removal", "pulse_widths")), "")
        group = f"{kind} {'nominal' if 'nominal' in parts else 'searches'}".strip()
        groups[group] = groups.get(group, 0.0) + value
    for group, value in sorted(groups.items()):
        print(f"cpu {supply:g} V {group}: {value:.1f} s")
    runs = sum(1 for _ in out.rglob("run*.log"))
    total = sum(seconds.values())
    print(f"cpu {supply:g} V total: {total:.1f} s of ngspice in {len(seconds)} processes and {runs} session runs, "
          f"{wall:.0f} s wall")

    # Print every value
    for item in found:
        print(f"{item['value_s'] * 1e9:+.5f} ns (resolution {item['resolution_s'] * 1e12:.2f} ps) {item['label']}")
    return {"supply": supply, "cpu_s": total, "runs": runs, "wall_s": wall, "values": found}


def compare(found, reference):
    """Print every value that moved from the reference run, in units of the reference's resolution."""
    earlier = {item["label"]: item for supply in reference for item in supply["values"]}
    changes = []
    for item in (item for supply in found for item in supply["values"]):
        if item["label"] not in earlier:
            print(f"compare: no reference value for {item['label']}")
            continue
        before = earlier[item["label"]]
        changes.append(((item["value_s"] - before["value_s"]) / before["resolution_s"], item["label"]))
    for change, label in changes:
        if change:
            print(f"compare: moved by {change:+.3f} resolutions: {label}")
    if changes:
        largest, label = max(changes, key=lambda pair: abs(pair[0]))
        print(f"compare: {len(changes)} values, {sum(1 for change, _ in changes if change)} moved, the largest by "
              f"{largest:+.3f} resolutions ({label})")


def main():
    parser = argparse.ArgumentParser(prog="time_constraints")
    parser.add_argument("--supply", type=float, nargs="+", required=True, choices=sorted(CI_ENDS))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default="build/time_constraints")
    parser.add_argument("--json", help="file for every constraint value and its resolution")
    parser.add_argument("--reference", help="a --json file of an earlier run to compare the values with")
    options = parser.parse_args()
    if not 1 <= options.workers <= 4:
        parser.error("--workers must lie between 1 and 4")

    kit = kits.find()
    model_lines = devices.model_lines(kit, paths.CORNER)
    found = [run_supply(kit, model_lines, supply, options.workers, Path(options.out).resolve())
             for supply in options.supply]
    print(f"cpu all supplies: {sum(item['cpu_s'] for item in found):.1f} s of ngspice", flush=True)
    if options.json:
        Path(options.json).write_text(json.dumps(found, indent=1) + "\n")
    if options.reference:
        compare(found, json.loads(Path(options.reference).read_text()))


if __name__ == "__main__":
    main()
