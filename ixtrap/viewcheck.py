# Second checks of the Liberty figures that signoff does not bound tightly

import math
from pathlib import Path

from . import characterise, spice, waves
from .paths import TEMP_C

# Leakage of one state against its devices simulated alone, and the energy of one point against a second
# simulation, each in percent of the second figure
LEAKAGE_BOUND_PCT = 5.0
ENERGY_BOUND_PCT = 5.0

LEAKAGE_CELL, LEAKAGE_STATE = "sg13g2_nand2_1", {"A": 1, "B": 1}


def device_off_current(kit, device, supply, folder, model_lines):
    """Current in A that one transistor of a cell draws from the supply side when it is off with the whole
    supply across it: gate, source and bulk at its off level, drain at the other rail."""
    if device.polarity == "pmos":
        rail, far = "vdd", "0"
    else:
        rail, far = "0", "vdd"
    line = f"x1 {far} {rail} {rail} {rail} {device.model} {device.tail}"
    deck = spice.render("cell_states.cir", title=f"{device.name} off at {supply:g} V", models=model_lines,
                        cells=str(kit.file(kit.cell_netlist)), temp=f"{TEMP_C:g}", supply=f"{supply:.9g}",
                        sources="", instances=line, loads="", control="op\nlet off = -i(vdd)\nprint off")
    spice.run(deck, folder, kit, name="device", measurements=True)
    value, reason = spice.read_measurements(spice.log_path(folder, "device"), ["off"])["off"]
    if value is None or not math.isfinite(value):
        raise characterise.CharacteriseError(f"{device.name} off at {supply:g} V: {reason}")
    return abs(value)


def leakage_check(kit, cells, supply, folder, model_lines):
    """The nand2's leakage with both inputs high, from the cell, against the off current of its two pMOS, each
    simulated alone, times the supply: the nMOS stack is on and holds the output at ground."""
    folder = Path(folder)
    cell = cells[LEAKAGE_CELL]
    found = dict(characterise.combinational_leakage(cell, supply, folder / "cell", kit, model_lines))
    cell_value = found[characterise.when_of(LEAKAGE_STATE)]
    off = [device_off_current(kit, device, supply, folder / device.name, model_lines)
           for device in cell.transistors if device.polarity == "pmos"]
    hand = supply * sum(off)
    return {"cell_W": cell_value, "hand_W": hand, "error_pct": 100 * (cell_value / hand - 1)}


def energy_check(kit, cells, supply, folder, model_lines):
    """The nand2's A arc at the probe's transition and the middle load: the sum of its rise and fall energies
    against a second run at half the step whose energy is the charge of the whole cycle, less the leakage of
    both states over their times and the load's C V^2 once."""
    folder = Path(folder)
    cell = cells[LEAKAGE_CELL]
    state = next(state for state in characterise.arc_states(cell) if state.pin == "A")
    probe = characterise.probe(cell, state, supply, folder / "probe", kit, model_lines)
    transition = probe.transition
    load = characterise.loads_of(cell.name)[len(characterise.loads_of(cell.name)) // 2]
    point = characterise.plan_point(probe, transition, load)
    first = characterise.measure_points(cell, state, supply, [point], folder / "first", kit, model_lines, "first")[0]
    fine = characterise.Point(point.transition, point.load, point.window, point.step / 2)
    deck = characterise.session(cell, state, supply, [fine], model_lines, kit.file(kit.cell_netlist))
    raw, = spice.run(deck, folder / "second", kit, name="arc", outputs=(characterise.WAVES,))
    (times, traces), = characterise.read_points(raw, 1)
    current, out = traces["i(vdut)"], traces["v(out)"]
    start, window = 0.1 * fine.window, fine.window
    try:
        cycle = waves.charge(times, current, start, start + 2 * window)
        before = waves.average(times, current, 0.5 * start, start)
        low = waves.average(times, current, start + 0.8 * window, start + window)
        high = waves.average(times, current, start + 1.8 * window, start + 2 * window)
        # Output falls at the first edge (an inverting arc), so the state before it is the initial one
        crossing_fall = waves.crossing_at(times, out, waves.Crossing("out", 0.5 * supply, "fall", start))
        crossing_rise = waves.crossing_at(times, out, waves.Crossing("out", 0.5 * supply, "rise", start + window))
    except waves.WaveError as error:
        raise characterise.CharacteriseError(f"{state.label} at {supply:g} V: the second energy run missed a figure: "
                                             f"{error}") from None
    leakage = (before * (crossing_fall - start) + low * (crossing_rise - crossing_fall)
               + high * (start + 2 * window - crossing_rise))
    second = -supply * (cycle - leakage) - load * supply ** 2
    total = first["energy_rise"] + first["energy_fall"]
    return {"first_J": total, "second_J": second, "error_pct": 100 * (total / second - 1)}
