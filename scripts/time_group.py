#!/usr/bin/env python3
# One timing group of the Liberty step, for paired runs of two commits

import argparse
import shutil
import sys
import time
from pathlib import Path

# Transition index of each supply from the CI profile's probes at fee8635 (geomspace of 7 from half the fastest
# probed transition to the slowest), fixed so that every commit runs the same grid
INDEX_S = {0.456: (0.3146e-9, 197.9e-9), 1.2: (0.006759e-9, 2.435e-9)}
KINDS = ("combinational", "clock", "reset")


def main():
    parser = argparse.ArgumentParser(prog="time_group", description="characterise one timing group of the Liberty "
                                     "step with the ixtrap of a given tree and print its processor time")
    parser.add_argument("--tree", default=str(Path(__file__).resolve().parent.parent),
                        help="the checkout whose ixtrap runs (default: this one)")
    parser.add_argument("--kind", choices=KINDS, required=True)
    parser.add_argument("--supply", type=float, choices=sorted(INDEX_S), required=True)
    parser.add_argument("--cell", default="sg13g2_nand2_1", help="the combinational cell (its first group)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    sys.path.insert(0, str(Path(arguments.tree).resolve()))

    import numpy as np

    from ixtrap import characterise, devices, kit as kits, netlist, opensta, spice

    kit = kits.find()
    names = set(opensta.design_cells()) | {arguments.cell}
    cells = netlist.read_cells(kit.file(kit.cell_netlist), sorted(names))
    model_lines = devices.model_lines(kit, "tt")
    flop = cells[characterise.FLOP]
    if arguments.kind == "combinational":
        cell = cells[arguments.cell]
        states = characterise.timing_groups(characterise.arc_states(cell))[0].states
    elif arguments.kind == "clock":
        cell, states = flop, (characterise.FlopState(characterise.FLOP, "Q"),)
    else:
        cell, states = flop, characterise.reset_states("Q")
    low, high = INDEX_S[arguments.supply]
    transitions = tuple(float(value) for value in np.geomspace(low, high, characterise.GRID_POINTS))
    out = Path(arguments.out)
    if out.exists():
        shutil.rmtree(out)
    print(f"time_group: {arguments.kind} {states[0].label} at {arguments.supply:g} V with {arguments.tree}", flush=True)

    # Probe each state, then run the group
    started = time.perf_counter()
    probes = tuple(characterise.probe(cell, state, arguments.supply, out / "probe" / str(index), kit, model_lines)
                   for index, state in enumerate(states))
    tables = characterise.characterise_group(cell, states, arguments.supply, probes, transitions, out / "group", kit,
                                             model_lines)
    seconds = sum(spice.cpu_seconds(out).values()) if hasattr(spice, "cpu_seconds") else float("nan")
    print(f"time_group: {len(tables.transitions)} x {len(tables.loads)} grid, {tables.refinements} refinements, "
          f"{seconds:.1f} s of ngspice processor time, {time.perf_counter() - started:.1f} s wall", flush=True)


if __name__ == "__main__":
    main()
