# Characterisation of the cells

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty, spice, waves
from .cellcheck import LOGIC, combinational_plan
from .opensta import FLOP, OUTPUT_PINS, POWER_PINS
from .paths import TEMP_C

# Grids: input transition (20 % to 80 %, s) over output load (F). Loads are fixed per cell, transitions follow
# what the cells give at each supply.
GRID_POINTS = 7
# The flip-flop's runs are long, so its grid starts coarser and is refined where it needs to be
FLOP_LOAD_POINTS = 5
LOADS_F = {"sg13g2_buf_8": (1e-15, 2.4e-12)}
DEFAULT_LOADS_F = (1e-15, 0.3e-12)
SLEW_LOW, SLEW_HIGH, DELAY_LEVEL = 0.2, 0.8, 0.5

# Interpolation between grid points must hold this, or the grid gains the midpoints
REFINE_SHARE, REFINE_S = 0.05, 2e-12
REFINE_PASSES = 3

# Windows and steps of one point: each edge gets WINDOW_FACTOR times its expected ramp, delay and
# transition, and every figure at least STEPS_PER_FIGURE steps. Crossings are read from the waveform by a
# cubic, and with the deck's tight truncation error eight steps hold one point of every session kind within
# 0.5 % of a run at a tenth of the step at 0.456 V and 1.2 V (step_errors), where seven read 0.59 %.
WINDOW_FACTOR = 2.5
STEPS_PER_FIGURE = 8
PROBE_DOUBLINGS = 8


class CharacteriseError(ValueError):
    pass


def ramp(transition):
    """The whole 0 % to 100 % ramp of a straight input edge with this 20 % to 80 % transition."""
    return transition / (SLEW_HIGH - SLEW_LOW)


# Arcs

@dataclass(frozen=True)
class ArcState:
    """One input to the output under one sensitising state of the side inputs."""
    cell: str
    pin: str
    output: str
    sides: tuple
    sense: str

    @property
    def label(self):
        sides = ", ".join(f"{pin}={level}" for pin, level in self.sides)
        return f"{self.cell} {self.pin} to {self.output}" + (f" ({sides})" if sides else "")

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.sides)


def arc_states(cell):
    """Every arc of a combinational cell under every side state that sensitises it."""
    plan = combinational_plan(cell)
    found = []
    for arc in plan.arcs:
        sense = "positive_unate" if arc.edges[0].output == "rise" else "negative_unate"
        found.append(ArcState(cell.name, arc.pin, arc.output, arc.sides, sense))
    return found


@dataclass(frozen=True)
class TimingGroup:
    """The states that one Liberty timing group covers: one sense of one pin, with a when condition only where
    the pin's sense depends on the side inputs."""
    pin: str
    output: str
    sense: str
    when: str
    states: tuple


def timing_groups(states):
    groups = []
    for pin in dict.fromkeys(state.pin for state in states):
        mine = [state for state in states if state.pin == pin]
        senses = list(dict.fromkeys(state.sense for state in mine))
        for sense in senses:
            chosen = tuple(state for state in mine if state.sense == sense)
            when = "" if len(senses) == 1 else "|".join(
                f"({state.when})" if len(chosen) > 1 else state.when for state in chosen)
            groups.append(TimingGroup(pin, chosen[0].output, sense, when, chosen))
    return groups


# Points and their session

QUANTITIES = ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "energy_rise", "energy_fall")
RESET_QUANTITIES = ("delay_reset", "transition_reset")


def quantities_of(state):
    return RESET_QUANTITIES if isinstance(state, FlopState) and state.kind == "reset" else QUANTITIES


@dataclass(frozen=True)
class Point:
    transition: float
    load: float
    window: float
    step: float


# Every point's transient is written to the session's raw file, and its figures are read from the waveform
WAVES = "waves.raw"


def _control(points, stops, saves):
    """The control lines that run every point in turn and append its waveform to the raw file."""
    control = ["set appendwrite"]
    for point, stop in zip(points, stops):
        control += [f"alterparam tr={point.transition:.9g}", f"alterparam cl={point.load:.9g}",
                    f"alterparam tw={point.window:.9g}", "reset",
                    f"tran {point.step / 10:.6g} {stop:.9g} 0 {point.step:.6g}", f"write {WAVES} {saves}", "destroy all"]
    return "\n".join(control)


def session(cell, state, supply, points, model_lines, cells_file, start_fraction=0.1):
    """One ngspice session that runs every point of one arc state in turn."""
    outputs = OUTPUT_PINS[cell.name]
    sides = dict(state.sides)
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append("vdut")
        elif port == "VSS":
            nodes.append(POWER_PINS["VSS"])
        elif port == state.output:
            nodes.append("out")
        elif port in outputs:
            nodes.append(f"open_{port.lower()}")
        elif port == state.pin:
            nodes.append("in")
        elif port in sides:
            nodes.append("vdd" if sides[port] else "0")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} is neither the arc's pin nor a side input")
    first = points[0]
    full = f"tr/{SLEW_HIGH - SLEW_LOW:g}"
    start = f"{start_fraction:g}*tw"
    stimulus = (f"vin in 0 pwl(0 0 {{{start}}} 0 {{{start}+{full}}} {supply:.9g} {{{start}+tw}} {supply:.9g} "
                f"{{{start}+tw+{full}}} 0)")
    saves = "v(in) v(out) i(vdut)"
    return spice.render(
        "characterise.cir", title=f"{state.label} at {supply:g} V, {len(points)} points", models=model_lines,
        cells=str(Path(cells_file).resolve()), temp=f"{TEMP_C:g}",
        params=f"tr={first.transition:.9g} cl={first.load:.9g} tw={first.window:.9g}",
        supply=f"{supply:.9g}", stimulus=stimulus, instance=f"xdut {' '.join(nodes)} {cell.name}",
        load="cload out 0 {cl}", saves=saves,
        control=_control(points, [(start_fraction + 2) * point.window for point in points], saves))


# Figures read from a point's waveform

def read_points(path, count):
    """Time and the traces of every point of a session's raw file, at strictly rising times."""
    plots = spice.read_raw(path)
    if len(plots) != count:
        raise CharacteriseError(f"{path}: {len(plots)} waveforms for {count} points")
    found = []
    for plot in plots:
        if "time" not in plot:
            raise CharacteriseError(f"{path}: a waveform without a time axis")
        times = plot["time"]
        keep = np.concatenate([[True], np.diff(times) > 0])
        found.append((times[keep], {name: trace[keep] for name, trace in plot.items() if name != "time"}))
    return found


def _trace(traces, name, path):
    if name not in traces:
        raise CharacteriseError(f"{path}: no waveform of {name}")
    return traces[name]


def _or_none(function, *arguments):
    """A figure read from the waveform, or None where it cannot be read (no crossing, an interval outside the run)."""
    try:
        return function(*arguments)
    except waves.WaveError:
        return None


def edge_figures(times, output, supply, trigger, output_edge, begin):
    """Delay (the input's 50 % point to the output's), transition (20 % to 80 %) and the output's 50 % crossing of
    one output edge after begin, each None where the waveform does not give it. The input is a straight ramp of
    the deck's own, so its 50 % point is taken from the ramp (trigger, s) and not read back."""
    first, second = (SLEW_LOW, SLEW_HIGH) if output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)

    def at(level):
        return _or_none(waves.crossing_at, times, output, waves.Crossing("out", level * supply, output_edge, begin))

    crossing, low, high = at(DELAY_LEVEL), at(first), at(second)
    delay = None if crossing is None else crossing - trigger
    transition = None if low is None or high is None else high - low
    return delay, transition, crossing


@dataclass(frozen=True)
class FlopState:
    """The flip-flop with one output loaded: either the clock's rising edge to it, both edges, or the reset to
    it under one side state of the clock and D."""
    cell: str
    output: str
    kind: str = "clock"
    clock: int = 0
    data: int = 0

    @property
    def label(self):
        if self.kind == "clock":
            return f"{self.cell} CLK to {self.output}"
        return f"{self.cell} RESET_B to {self.output} (CLK={self.clock}, D={self.data})"

    @property
    def clock_first(self):
        """The output's edge at the first clock edge, which captures a 1 after the reset."""
        return "rise" if self.output == "Q" else "fall"

    @property
    def reset_edge(self):
        return "fall" if self.output == "Q" else "rise"


def reset_states(output):
    """The reset arc to an output under every level of the clock and D; the table takes the slowest, which is
    the clock high at V_nom and the clock low at V_th,sup."""
    return tuple(FlopState(FLOP, output, "reset", clock, data) for clock in (0, 1) for data in (0, 1))


# Flip-flop timelines in windows. A point starts from an operating point whose inner nodes are set by nodesets
# to the state that its arc needs: for the clock arcs Q low with D high, for the reset arcs Q high under the
# state's clock and D levels. The clock then captures 1 and, after D falls, 0; the reset is asserted once. The
# full sequence (the reset released, a capture of 1, the clock and D moved to the state's levels, then the edges)
# is kept as the reference of that start. Near threshold an inner node of the sequence still settles when its
# edge comes one window after the last move: CLK to Q at 0.456 V read 1.34 % slower than from the nodesets, and
# 0.36 % and 0.006 % slower with 16 and 64 idle windows before the edge, so the nodesets give the settled state.
START_EDGE = 0.35
STARTS = ("nodeset", "sequence")


def flop_times(window, kind, start="nodeset", idle=0):
    """The measured edges and the end of one point, in s; idle windows delay the full sequence's edges."""
    if start == "sequence":
        if kind == "clock":
            return tuple((edge + idle) * window for edge in (1.5, 3.5, 4.5))
        return tuple((edge + idle) * window for edge in (3.5, 4.5))
    if kind == "clock":
        return START_EDGE * window, (START_EDGE + 2) * window, (START_EDGE + 3) * window
    return 0.1 * window, 1.1 * window


def flop_start(state):
    """The levels that a point starts from: {CLK, D, RESET_B, Q}."""
    if state.kind == "clock":
        return {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}
    return {"CLK": state.clock, "D": state.data, "RESET_B": 1, "Q": 1}


def start_level(state):
    """The loaded output's level in the starting state, 0 or 1."""
    stored = flop_start(state)["Q"]
    return stored if state.output == "Q" else 1 - stored


def flop_stimulus(state, supply, start="nodeset", idle=0):
    full = f"tr/{SLEW_HIGH - SLEW_LOW:g}"
    high = f"{supply:.9g}"

    def pwl(name, net, initial, events):
        points_ = ["0", "0" if not initial else high]
        level = initial
        for time_, new in events:
            if new == level:
                continue
            points_ += [f"{{{time_}}}", "0" if not level else high, f"{{{time_}+{full}}}", "0" if not new else high]
            level = new
        if len(points_) == 2:
            return f"{name} {net} 0 dc {points_[1]}"
        return f"{name} {net} 0 pwl({' '.join(points_)})"

    if start == "sequence":
        if state.kind == "clock":
            return "\n".join([pwl("vclk", "clk", 0, [(f"{1.5 + idle:g}*tw", 1), (f"{2.5 + idle:g}*tw", 0),
                                                     (f"{3.5 + idle:g}*tw", 1)]),
                              pwl("vd", "d", 1, [(f"{3 + idle:g}*tw", 0)]),
                              pwl("vrst", "rst", 0, [("0.5*tw", 1)])])
        return "\n".join([pwl("vclk", "clk", 0, [("1.5*tw", 1), ("2.5*tw", state.clock)]),
                          pwl("vd", "d", 1, [("2.5*tw", state.data)]),
                          pwl("vrst", "rst", 0, [("0.5*tw", 1), (f"{3.5 + idle:g}*tw", 0)])])
    if state.kind == "clock":
        first = START_EDGE
        return "\n".join([pwl("vclk", "clk", 0, [(f"{first:g}*tw", 1), (f"{first + 1:g}*tw", 0),
                                                 (f"{first + 2:g}*tw", 1)]),
                          pwl("vd", "d", 1, [(f"{first + 1.5:g}*tw", 0)]),
                          pwl("vrst", "rst", 1, [])])
    return "\n".join([pwl("vclk", "clk", state.clock, []), pwl("vd", "d", state.data, []),
                      pwl("vrst", "rst", 1, [("0.1*tw", 0)])])


def flop_nodesets(state, supply):
    """The .nodeset line that puts the flip-flop of a session in its starting state."""
    levels = flop_start(state)
    found = [f"v(xdut.{net})={level:.9g}" for net, level in flop_nodes(levels, supply).items()]
    found.append(f"v(out)={start_level(state) * supply:.9g}")
    return ".nodeset " + " ".join(found)


def flop_session(cell, state, supply, points, model_lines, cells_file, start="nodeset", idle=0):
    if start not in STARTS:
        raise CharacteriseError(f"{state.label}: unknown start '{start}'")
    nodes = {"CLK": "clk", "D": "d", "RESET_B": "rst", "VDD": "vdut", "VSS": POWER_PINS["VSS"]}
    for output in OUTPUT_PINS[cell.name]:
        nodes[output] = "out" if output == state.output else f"open_{output.lower()}"
    missing = [port for port in cell.ports if port not in nodes]
    if missing:
        raise CharacteriseError(f"{cell.name}: port {missing[0]} has no place in the flip-flop's session")
    first_point = points[0]
    saves = "v(clk) v(rst) v(out) i(vdut)"
    return spice.render(
        "characterise.cir", title=f"{state.label} at {supply:g} V, {len(points)} points", models=model_lines,
        cells=str(Path(cells_file).resolve()), temp=f"{TEMP_C:g}",
        params=f"tr={first_point.transition:.9g} cl={first_point.load:.9g} tw={first_point.window:.9g}",
        supply=f"{supply:.9g}", stimulus=flop_stimulus(state, supply, start, idle),
        instance=f"xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        load="cload out 0 {cl}" + ("\n" + flop_nodesets(state, supply) if start == "nodeset" else ""),
        saves=saves, control=_control(points, [flop_times(point.window, state.kind, start, idle)[-1]
                                               for point in points], saves))


def check_start(state, supply, point, level):
    """The loaded output must sit at its starting level before the first edge, within 10 % of the supply;
    otherwise the operating point landed in the other state and the point fails."""
    expected = start_level(state) * supply
    if level is None or not math.isfinite(level) or abs(level - expected) > 0.1 * supply:
        shown = "no level" if level is None else f"{level:.4g} V"
        raise CharacteriseError(f"{state.label} at {supply:g} V, point at transition {point.transition:.4g} s and "
                                f"load {point.load:.4g} F: {state.output} starts at {shown}, not at {expected:.4g} V, "
                                f"so the operating point did not hold the state")


def edge_energy(edge, supply, point, begin, charge, before, after, crossing):
    """Energy of one output edge from the cell's supply, less its leakage and, on a rising output, the load's
    C V^2; None when a figure is missing. The leakage before the output's 50 % crossing is the current of the
    state before the edge, and after it that of the state after."""
    if None in (charge, before, after, crossing):
        return None
    leakage = before * (crossing - begin) + after * (begin + point.window - crossing)
    energy = -supply * (charge - leakage)
    if edge == "rise":
        energy -= point.load * supply ** 2
    return energy


def run_flop_session(cell, state, supply, points, folder, kit, model_lines, name, start="nodeset", idle=0):
    deck = flop_session(cell, state, supply, points, model_lines, kit.file(kit.cell_netlist), start, idle)
    raw, = spice.run(deck, folder, kit, name=name, outputs=(WAVES,))
    found = {quantity: [] for quantity in quantities_of(state)}
    for point, (times, traces) in zip(points, read_points(raw, len(points))):
        out, current = _trace(traces, "v(out)", raw), _trace(traces, "i(vdut)", raw)
        begins = flop_times(point.window, state.kind, start, idle)[:-1]
        if start == "nodeset":
            check_start(state, supply, point, _or_none(waves.value_at, times, out, 0.8 * begins[0]))
        middle = DELAY_LEVEL * ramp(point.transition)
        if state.kind == "reset":
            delay, transition, _ = edge_figures(times, out, supply, begins[0] + middle, state.reset_edge, begins[0])
            found["delay_reset"].append(delay)
            found["transition_reset"].append(transition)
            continue
        for edge in ("rise", "fall"):
            begin = begins[0] if edge == state.clock_first else begins[1]
            delay, transition, crossing = edge_figures(times, out, supply, begin + middle, edge, begin)
            found[f"delay_{edge}"].append(delay)
            found[f"transition_{edge}"].append(transition)
            charge = _or_none(waves.charge, times, current, begin, begin + point.window)
            before = _or_none(waves.average, times, current, begin - 0.3 * point.window, begin - 0.1 * point.window)
            after = _or_none(waves.average, times, current, begin + 0.8 * point.window, begin + point.window)
            found[f"energy_{edge}"].append(edge_energy(edge, supply, point, begin, charge, before, after, crossing))
    return found


def run_session(cell, state, supply, points, folder, kit, model_lines, name="arc", start_fraction=0.1):
    """Figures of every point: {quantity: values over the points}, or None where a figure could not be read."""
    if isinstance(state, FlopState):
        return run_flop_session(cell, state, supply, points, folder, kit, model_lines, name)
    deck = session(cell, state, supply, points, model_lines, kit.file(kit.cell_netlist), start_fraction)
    raw, = spice.run(deck, folder, kit, name=name, outputs=(WAVES,))
    found = {quantity: [] for quantity in QUANTITIES}
    rising = "rise" if state.sense == "positive_unate" else "fall"
    for point, (times, traces) in zip(points, read_points(raw, len(points))):
        out, current = _trace(traces, "v(out)", raw), _trace(traces, "i(vdut)", raw)
        start = start_fraction * point.window
        currents = {"start": _or_none(waves.average, times, current, 0.5 * start, start)}
        for input_edge, begin in (("rise", start), ("fall", start + point.window)):
            edge = rising if input_edge == "rise" else ("fall" if rising == "rise" else "rise")
            delay, transition, crossing = edge_figures(times, out, supply, begin + DELAY_LEVEL * ramp(point.transition),
                                                       edge, begin)
            found[f"delay_{edge}"].append(delay)
            found[f"transition_{edge}"].append(transition)
            charge = _or_none(waves.charge, times, current, begin, begin + point.window)
            after = _or_none(waves.average, times, current, begin + 0.8 * point.window, begin + point.window)
            before = currents["start"] if input_edge == "rise" else currents["after"]
            currents["after"] = after
            found[f"energy_{edge}"].append(edge_energy(edge, supply, point, begin, charge, before, after, crossing))
    return found


def unsettled(point, figures, index):
    """Why a point must run again: 'window' when a figure is missing or a delay or transition exceeds half its
    window, 'step' when a transition holds too few steps, None when it is done. A delay may be negative, where a
    slow input crosses 50 % after the output."""
    for quantity in figures:
        value = figures[quantity][index]
        if value is None or not math.isfinite(value):
            return "window"
        if not quantity.startswith("energy") and abs(value) > point.window / 2:
            return "window"
    fastest = min(figures[quantity][index] for quantity in figures if quantity.startswith("transition"))
    if fastest <= 0:
        return "window"
    if fastest < 0.6 * STEPS_PER_FIGURE * point.step:
        return "step"
    return None


def rerun(point, reason, figures, index):
    if reason == "step":
        fastest = min(figures[quantity][index] for quantity in figures if quantity.startswith("transition"))
        return Point(point.transition, point.load, point.window, fastest / STEPS_PER_FIGURE)
    return Point(point.transition, point.load, 2 * point.window, point.step)


def measure_points(cell, state, supply, points, folder, kit, model_lines, name, retries=4):
    """Figures of every point; a point whose window or step does not hold its figures runs again with twice
    the window or a step from its fastest transition."""
    points = list(points)
    found = [None] * len(points)
    pending = list(range(len(points)))
    for attempt in range(retries + 1):
        chosen = [points[index] for index in pending]
        figures = run_session(cell, state, supply, chosen, Path(folder) / f"{name}_{attempt}", kit, model_lines)
        still = []
        for place, index in enumerate(pending):
            reason = unsettled(chosen[place], figures, place)
            if reason is None:
                found[index] = {quantity: figures[quantity][place] for quantity in figures}
            else:
                still.append(index)
                points[index] = rerun(chosen[place], reason, figures, place)
        pending = still
        if not pending:
            return found
    point = points[pending[0]]
    raise CharacteriseError(f"{state.label} at {supply:g} V: the point at transition {point.transition:.4g} s and "
                            f"load {point.load:.4g} F did not settle in {retries + 1} runs")


# Probe and grid

def provisional_transition(supply, vnom=1.2):
    """An input transition to probe with, about what a small cell gives at light load at this supply."""
    return 0.1e-9 * (vnom / supply) ** 3


def loads_of(cell_name):
    low, high = LOADS_F.get(cell_name, DEFAULT_LOADS_F)
    return tuple(float(value) for value in np.geomspace(low, high, FLOP_LOAD_POINTS if cell_name == FLOP
                                                         else GRID_POINTS))


@dataclass
class Probe:
    state: ArcState
    transition: float
    loads: tuple
    figures: list


def probe(cell, state, supply, folder, kit, model_lines):
    """The arc at the provisional transition and the cell's least and greatest load, its window doubled from
    a short start until both points settle."""
    transition = provisional_transition(supply)
    loads = loads_of(cell.name)
    ends = (loads[0], loads[-1])
    points = [Point(transition, load, 20 * ramp(transition), ramp(transition) / STEPS_PER_FIGURE) for load in ends]
    for attempt in range(PROBE_DOUBLINGS + 1):
        figures = run_session(cell, state, supply, points, Path(folder) / f"probe_{attempt}", kit, model_lines,
                              name="probe")
        reasons = [unsettled(point, figures, index) for index, point in enumerate(points)]
        if not any(reasons):
            return Probe(state, transition, ends,
                         [{quantity: figures[quantity][index] for quantity in figures} for index in range(2)])
        points = [point if reason is None else rerun(point, reason, figures, index)
                  for index, (point, reason) in enumerate(zip(points, reasons))]
    raise CharacteriseError(f"{state.label} at {supply:g} V: the probe did not settle in {PROBE_DOUBLINGS + 1} runs")


def transition_index(probes):
    """The input transitions of a supply: from half the fastest output transition at the least load to the
    slowest at the greatest load, over every probed arc."""
    def transitions(figures):
        return [value for quantity, value in figures.items() if quantity.startswith("transition")]

    low = min(min(transitions(found.figures[0])) for found in probes)
    high = max(max(transitions(found.figures[1])) for found in probes)
    if not 0 < low < high:
        raise CharacteriseError(f"probed transitions from {low:g} s to {high:g} s give no index")
    return tuple(float(value) for value in np.geomspace(low / 2, high, GRID_POINTS))


def estimate(found, transition, load):
    """Expected delay and transition at a point, linear in load between the probe's two loads, the delays plus
    half the input ramp."""
    share = (load - found.loads[0]) / (found.loads[1] - found.loads[0])
    figures = {}
    for quantity in timed(quantities_of(found.state)):
        low, high = (abs(found.figures[index][quantity]) for index in range(2))
        figures[quantity] = low + share * (high - low)
        if quantity.startswith("delay"):
            figures[quantity] += 0.5 * ramp(transition)
    return figures


def timed(quantities):
    return [quantity for quantity in quantities if not quantity.startswith("energy")]


def plan_point(found, transition, load):
    expected = estimate(found, transition, load)
    slowest = max(value for quantity, value in expected.items() if quantity.startswith("delay")) + max(
        value for quantity, value in expected.items() if quantity.startswith("transition"))
    window = WINDOW_FACTOR * (ramp(transition) + slowest)
    # The input ramp is piecewise linear, so its breakpoints hold it and only the output needs the steps
    fastest = min(value for quantity, value in expected.items() if quantity.startswith("transition"))
    return Point(transition, load, window, fastest / STEPS_PER_FIGURE)


@dataclass
class ArcTables:
    """Every figure of one timing group over its grid: values[quantity][transition index, load index]."""
    states: tuple
    transitions: tuple
    loads: tuple
    values: dict
    refinements: int = 0
    worst_share: float = math.nan
    picked: tuple = ()


def bilinear(transitions, loads, table, transition, load):
    """Linear interpolation over both indices, as a timer reads a table; outside the grid it extrapolates from
    the last interval."""
    transitions, loads, table = np.asarray(transitions, float), np.asarray(loads, float), np.asarray(table, float)
    row = int(np.clip(np.searchsorted(transitions, transition) - 1, 0, len(transitions) - 2))
    column = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    across = (transition - transitions[row]) / (transitions[row + 1] - transitions[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    corner = table[row:row + 2, column:column + 2]
    return float((1 - across) * (1 - down) * corner[0, 0] + across * (1 - down) * corner[1, 0]
                 + (1 - across) * down * corner[0, 1] + across * down * corner[1, 1])


def interpolation_share(interpolated, simulated):
    return abs(interpolated - simulated) / max(REFINE_SHARE * abs(simulated), REFINE_S)


def _grid_job(arguments):
    return characterise_group(*arguments)


def combine(states, figures):
    """The figures of a timing group at one point: the greatest of each over the group's side states, so that
    every delay is that of the slowest state."""
    if len(states) == 1:
        return figures[0]
    return {quantity: max(found[quantity] for found in figures) for quantity in figures[0]}


# Side states of a group run at the grid's corners first; the grid runs for the states that the tables need
PICK_SHARE = 0.01


def pick_states(states, figures):
    """The places of the states whose whole grid a group needs, from figures[place][corner] = {quantity: value}
    at the grid's corners. The state that is slowest at the most corners comes first (the earlier state on a tie);
    then, corner by corner, the slowest state joins wherever the picked states' greatest delay or transition
    lies more than PICK_SHARE below it. A figure that is missing or not finite at a corner fails the group."""
    corners = len(figures[0])
    for place, found in enumerate(figures):
        for corner, values in enumerate(found):
            bad = [quantity for quantity, value in values.items() if value is None or not math.isfinite(value)]
            if bad:
                raise CharacteriseError(f"{states[place].label}: no {bad[0]} at grid corner {corner + 1}, so the "
                                        f"group's side states cannot be picked")
    quantities = timed(figures[0][0])

    def slowest(corner, quantity):
        return max(range(len(states)), key=lambda place: (figures[place][corner][quantity], -place))

    wins = [sum(slowest(corner, quantity) == place for corner in range(corners)
                for quantity in quantities if quantity.startswith("delay")) for place in range(len(states))]
    picked = [max(range(len(states)), key=lambda place: (wins[place], -place))]
    for corner in range(corners):
        for quantity in quantities:
            place = slowest(corner, quantity)
            best = max(figures[chosen][corner][quantity] for chosen in picked)
            if figures[place][corner][quantity] > best + PICK_SHARE * abs(best) and place not in picked:
                picked.append(place)
    return sorted(picked)


def grid_corners(transitions, loads):
    return [(transitions[0], loads[0]), (transitions[0], loads[-1]), (transitions[-1], loads[0]),
            (transitions[-1], loads[-1])]


# A missed midpoint splits only the index along which the grid bends, judged from the grid's own points
AXIS_SHARE = 0.5


def bend_share(axis, line, place, centre):
    """Share of 5 % or 2 ps by which linear interpolation between axis[place] and axis[place + 1] misses the
    parabola through that interval and its neighbour on either side, at centre, the greater of the two sides;
    zero on a line of two points."""
    found = 0.0
    for third in (place - 1, place + 2):
        if not 0 <= third < len(axis):
            continue
        chosen = sorted((place, place + 1, third))
        parabola = np.polyfit([axis[index] for index in chosen], [line[index] for index in chosen], 2)
        across = (centre - axis[place]) / (axis[place + 1] - axis[place])
        guess = line[place] + across * (line[place + 1] - line[place])
        found = max(found, interpolation_share(guess, float(np.polyval(parabola, centre))))
    return found


def refine_axes(transitions, loads, tables, row, column, centre):
    """The indices that a missed midpoint at centre = (transition, load) splits: each along which the grid bends
    by AXIS_SHARE or more on either edge of the interval, or both where neither does."""
    along = set()
    for quantity, table in tables.items():
        table = np.asarray(table, float)
        for edge in (column, column + 1):
            if bend_share(transitions, table[:, edge], row, centre[0]) >= AXIS_SHARE:
                along.add("transition")
        for edge in (row, row + 1):
            if bend_share(loads, table[edge, :], column, centre[1]) >= AXIS_SHARE:
                along.add("load")
    return along or {"transition", "load"}


def characterise_group(cell, states, supply, probes, transitions, folder, kit, model_lines):
    """The tables of one timing group: the grid, then the midpoint of every interval not checked yet, and a new
    row and column through every interval whose midpoint the tables miss by more than 5 % or 2 ps, up to
    REFINE_PASSES times. A midpoint lies where the new row and column cross, so it is kept as a grid point. The
    worst share is that of the midpoints that the final tables hold."""
    transitions, loads = list(transitions), list(loads_of(cell.name))
    if cell.name == FLOP:
        transitions = transitions[::2]
    quantities = quantities_of(states[0])
    values, checked = {}, set()
    worst = 0.0

    # Run the side states side by side: each is an ngspice process of its own, so threads suffice
    def run_states(places, keys, name):
        def one(place):
            return measure_points(cell, states[place], supply, [plan_point(probes[place], *key) for key in keys],
                                  Path(folder) / f"state_{place}", kit, model_lines, name)

        with ThreadPoolExecutor(max_workers=len(places)) as threads:
            return dict(zip(places, threads.map(one, places)))

    # Pick the side states at the grid's corners
    picked = list(range(len(states)))
    if len(states) > 1:
        corners = grid_corners(transitions, loads)
        found = run_states(picked, corners, "corners")
        picked = pick_states(states, [found[place] for place in picked])
        for index, key in enumerate(corners):
            values[key] = combine([states[place] for place in picked], [found[place][index] for place in picked])

    def measure(keys, name):
        found = run_states(picked, keys, name)
        return [combine([states[place] for place in picked], [found[place][index] for place in picked])
                for index in range(len(keys))]

    for refinement in range(REFINE_PASSES + 1):
        wanted = [(slew, load) for slew in transitions for load in loads if (slew, load) not in values]
        if wanted:
            values.update(zip(wanted, measure(wanted, f"grid_{refinement}")))
        tables = {quantity: np.array([[values[(slew, load)][quantity] for load in loads] for slew in transitions])
                  for quantity in quantities}
        intervals = [(row, column) for row in range(len(transitions) - 1) for column in range(len(loads) - 1)
                     if (transitions[row], transitions[row + 1], loads[column], loads[column + 1]) not in checked]
        if not intervals:
            break
        centres = [(math.sqrt(transitions[row] * transitions[row + 1]), math.sqrt(loads[column] * loads[column + 1]))
                   for row, column in intervals]
        rows, columns = set(), set()
        for (row, column), centre, simulated in zip(intervals, centres, measure(centres, f"centre_{refinement}")):
            values[centre] = simulated
            share = max(interpolation_share(bilinear(transitions, loads, tables[quantity], *centre),
                                            simulated[quantity]) for quantity in timed(quantities))
            if share > 1:
                along = refine_axes(transitions, loads, {quantity: tables[quantity] for quantity in timed(quantities)},
                                    row, column, centre)
                if "transition" in along:
                    rows.add(row)
                if "load" in along:
                    columns.add(column)
            else:
                worst = max(worst, share)
                checked.add((transitions[row], transitions[row + 1], loads[column], loads[column + 1]))
        if not rows and not columns:
            return ArcTables(states, tuple(transitions), tuple(loads), tables, refinement, worst,
                             tuple(states[place] for place in picked))
        if refinement == REFINE_PASSES:
            break
        transitions = sorted(set(transitions) | {math.sqrt(transitions[row] * transitions[row + 1]) for row in rows})
        loads = sorted(set(loads) | {math.sqrt(loads[column] * loads[column + 1]) for column in columns})
    raise CharacteriseError(f"{states[0].label} at {supply:g} V: midpoints still miss the interpolated tables by "
                            f"more than 5 % or 2 ps after {REFINE_PASSES} refinements")


# Leakage and pin capacitance

def leakage_states(cell):
    """Every input state of a combinational cell, as {pin: level}."""
    inputs, _, _ = LOGIC[cell.name]
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when_of(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def _instance(cell, index, connections):
    nodes = []
    for port in cell.ports:
        if port == "VDD":
            nodes.append(f"sup{index}")
        elif port == "VSS":
            nodes.append(POWER_PINS["VSS"])
        elif port in connections:
            nodes.append(connections[port])
        elif port in OUTPUT_PINS[cell.name]:
            nodes.append(f"open{index}_{port.lower()}")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} is not connected in state {index}")
    return f"x{index} {' '.join(nodes)} {cell.name}"


def combinational_leakage(cell, supply, folder, kit, model_lines):
    """Leakage in W of every input state, from one operating point of one instance per state."""
    states = leakage_states(cell)
    sources = [f"vsup{index} sup{index} 0 dc {supply:.9g}" for index in range(len(states))]
    instances = [_instance(cell, index, {pin: "vdd" if level else "0" for pin, level in state.items()})
                 for index, state in enumerate(states)]
    names = [f"leak{index}" for index in range(len(states))]
    control = ["op"] + [f"let leak{index} = -i(vsup{index}) * {supply:.9g}" for index in range(len(states))]
    control += [f"print {name}" for name in names]
    deck = spice.render("cell_states.cir", title=f"{cell.name} leakage at {supply:g} V", models=model_lines,
                        cells=str(kit.file(kit.cell_netlist)), temp=f"{TEMP_C:g}", supply=f"{supply:.9g}",
                        sources="\n".join(sources), instances="\n".join(instances), loads="",
                        control="\n".join(control))
    spice.run(deck, folder, kit, name="leakage", measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "leakage"), names)
    found = []
    for name, state in zip(names, states):
        value, reason = values[name]
        if value is None or not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{cell.name} at {supply:g} V: leakage of state {when_of(state)} is "
                                    f"{value if value is not None else reason}, not a positive power")
        found.append((when_of(state), value))
    return found


def _ramp_source(name, net, initial, events, supply, transition):
    """A straight ramp source: a list of (time, level) events, each a ramp of the given 20 % to 80 % transition."""
    points = [(0.0, initial)]
    for time_, level in events:
        points += [(time_, points[-1][1]), (time_ + ramp(transition), level)]
    return f"{name} {net} 0 pwl({' '.join(f'{t:.9g} {level * supply:.9g}' for t, level in points)})"


FLOP_LEAKAGE_STATES = [dict(CLK=clock, D=data, RESET_B=reset, Q=stored)
                       for reset, stored in ((0, 0), (1, 1), (1, 0))
                       for clock in (0, 1) for data in (0, 1)]


def flop_when(state):
    return when_of({"CLK": state["CLK"], "D": state["D"], "RESET_B": state["RESET_B"], "Q": state["Q"],
                    "Q_N": 1 - state["Q"]})


def flop_nodes(state, supply):
    """Levels of the flip-flop's inner nets in a state, for the operating point to start from. Q follows net5
    through two inverters. With the clock low the master follows D (net4 = D) and the slave holds Q; with the
    clock high the master holds what the slave shows. The reset holds net6 high and net2 high."""
    stored = state["Q"]
    master = state["D"] if not state["CLK"] else stored
    if not state["RESET_B"]:
        master, stored = 0, 0
    levels = {"net5": stored, "net1": 1 - stored, "net2": 1 - stored if state["RESET_B"] else 1, "net4": master,
              "net6": 1 - master, "Db": 1 - state["D"] if state["RESET_B"] else 1, "clkneg": 1 - state["CLK"],
              "clkpos": state["CLK"]}
    return {net: level * supply for net, level in levels.items()}


def flop_leakage(cell, supply, folder, kit, model_lines):
    """Leakage in W of the flip-flop's states, each from an operating point of its own instance, started from
    the state's inner levels so that the latches settle in that state."""
    sources, instances, names, nodesets = [], [], [], []
    for index, state in enumerate(FLOP_LEAKAGE_STATES):
        sources.append(f"vsup{index} sup{index} 0 dc {supply:.9g}")
        connections = {pin: "vdd" if state[pin] else "0" for pin in ("CLK", "D", "RESET_B")}
        connections["Q"] = f"q{index}"
        instances.append(_instance(cell, index, connections))
        nodesets += [f"v(x{index}.{net})={level:.9g}" for net, level in flop_nodes(state, supply).items()]
        nodesets.append(f"v(q{index})={state['Q'] * supply:.9g}")
        names.append(f"leak{index}")
    control = ["op"] + [f"let leak{index} = -i(vsup{index}) * {supply:.9g}" for index in range(len(names))]
    control += [f"let qlev{index} = v(q{index})" for index in range(len(names))]
    control += [f"print {name}" for name in names] + [f"print qlev{index}" for index in range(len(names))]
    deck = spice.render("cell_states.cir", title=f"{cell.name} leakage at {supply:g} V", models=model_lines,
                        cells=str(kit.file(kit.cell_netlist)), temp=f"{TEMP_C:g}", supply=f"{supply:.9g}",
                        sources="\n".join(sources), instances="\n".join(instances),
                        loads=".nodeset " + " ".join(nodesets), control="\n".join(control))
    spice.run(deck, folder, kit, name="leakage", measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "leakage"),
                                     names + [f"qlev{index}" for index in range(len(names))])
    found = []
    for index, state in enumerate(FLOP_LEAKAGE_STATES):
        power, level = values[f"leak{index}"][0], values[f"qlev{index}"][0]
        where = f"{cell.name} at {supply:g} V, state {flop_when(state)}"
        if level is None or abs(level - state["Q"] * supply) > 0.1 * supply:
            raise CharacteriseError(f"{where}: Q settles at {level} V, not at the state's level")
        if power is None or not math.isfinite(power) or power <= 0:
            raise CharacteriseError(f"{where}: leakage {power} is not a drawn power")
        found.append((flop_when(state), power))
    return found


def pin_capacitances(cell, supply, transition, load, unit, folder, kit, model_lines):
    """Capacitance in F of every input pin, the charge that a rising and a falling ramp draw from its source over
    the swing, averaged. A combinational pin switches its output under its first sensitising side state; the
    flip-flop's clock toggles with D high and the reset released, and its D and reset pins switch with the clock
    low."""
    rise, fall, stop = unit, 3 * unit, 5 * unit
    sources, instances, loads, names, pins = [], [], [], [], []
    if cell.name == FLOP:
        settings = {"CLK": {"D": "vdd", "RESET_B": "vdd"}, "D": {"CLK": "0", "RESET_B": "vdd"},
                    "RESET_B": {"CLK": "0", "D": "0"}}
    else:
        settings = {}
        for state in arc_states(cell):
            settings.setdefault(state.pin, {pin: "vdd" if level else "0" for pin, level in state.sides})
    for index, (pin, sides) in enumerate(settings.items()):
        sources += [f"vsup{index} sup{index} 0 dc {supply:.9g}",
                    _ramp_source(f"vpin{index}", f"pin{index}", 0, [(rise, 1), (fall, 0)], supply, transition)]
        connections = {pin: f"pin{index}", **sides}
        for output in OUTPUT_PINS[cell.name]:
            connections[output] = f"out{index}_{output.lower()}"
            loads.append(f"cl{index}_{output.lower()} out{index}_{output.lower()} 0 {load:.9g}")
        instances.append(_instance(cell, index, connections))
        names += [f"qrise{index}", f"qfall{index}"]
        pins.append(pin)
    control = [f"tran {unit / 400:.6g} {stop:.9g} 0 {unit / 40:.6g}"]
    for index in range(len(pins)):
        control += [f"meas tran qrise{index} integ i(vpin{index}) from={rise:.9g} to={fall:.9g}",
                    f"meas tran qfall{index} integ i(vpin{index}) from={fall:.9g} to={stop:.9g}"]
    deck = spice.render("cell_states.cir", title=f"{cell.name} pin capacitance at {supply:g} V", models=model_lines,
                        cells=str(kit.file(kit.cell_netlist)), temp=f"{TEMP_C:g}", supply=f"{supply:.9g}",
                        sources="\n".join(sources), instances="\n".join(instances), loads="\n".join(loads),
                        control="\n".join(control))
    spice.run(deck, folder, kit, name="capacitance", measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "capacitance"), names)
    found = {}
    for index, pin in enumerate(pins):
        charges = [values[f"q{edge}{index}"][0] for edge in ("rise", "fall")]
        if None in charges or not all(math.isfinite(charge) for charge in charges):
            raise CharacteriseError(f"{cell.name} at {supply:g} V: no charge measured on pin {pin}")
        found[pin] = (abs(charges[0]) + abs(charges[1])) / 2 / supply
    return found


# Library of one supply

def areas(kit, names):
    """Cell areas in um^2 from the kit's LEF, by the SIZE of each macro."""
    path = kit.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise CharacteriseError(f"missing kit LEF {path}")
    found, macro = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro in names:
            try:
                found[macro] = float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise CharacteriseError(f"{path}:{number}: SIZE of {macro} is not 'SIZE w BY h'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{path}: no SIZE for {missing[0]}")
    return found


def _table(tables, quantity, scale):
    values = tables.values[quantity] * scale
    return liberty.Table(tuple(value * 1e9 for value in tables.transitions),
                         tuple(value * 1e12 for value in tables.loads),
                         tuple(tuple(float(value) for value in row) for row in values))


def _timing_tables(tables, edges=("rise", "fall")):
    found = []
    for edge in edges:
        found += [(f"cell_{edge}", _table(tables, f"delay_{edge}", 1e9)),
                  (f"{edge}_transition", _table(tables, f"transition_{edge}", 1e9))]
    return tuple(found)


def _power_tables(tables):
    return tuple((f"{edge}_power", _table(tables, f"energy_{edge}", 1e12)) for edge in ("rise", "fall"))


def combinational_cell(cell, groups, capacitances, leakage, area):
    inputs, output, _ = LOGIC[cell.name]
    timings, powers = [], []
    for group, tables in groups:
        timings.append(liberty.Timing(group.pin, "combinational", group.sense, group.when, _timing_tables(tables)))
        powers.append(liberty.Power(group.pin, group.when, _power_tables(tables)))
    loads = [value for _, tables in groups for value in tables.loads]
    pins = [liberty.Pin(pin, "input", capacitance_pF=capacitances[pin] * 1e12) for pin in inputs]
    pins.append(liberty.Pin(output, "output", function=liberty.FUNCTIONS[cell.name][output],
                            max_capacitance_pF=max(loads) * 1e12, timings=tuple(timings), powers=tuple(powers)))
    return liberty.Cell(cell.name, area, tuple(pins), tuple((when, value * 1e12) for when, value in leakage))


def flop_cell(cell, outputs, capacitances, leakage, area, constraints=()):
    """The flip-flop from its two loaded outputs; constraints are (pin, Timing) pairs."""
    pins = []
    by_pin = {}
    for pin, timing in constraints:
        by_pin.setdefault(pin, []).append(timing)
    for pin in ("CLK", "D", "RESET_B"):
        pins.append(liberty.Pin(pin, "input", capacitance_pF=capacitances[pin] * 1e12, clock=pin == "CLK",
                                timings=tuple(by_pin.get(pin, ()))))
    for output, tables, resets in outputs:
        reset = ("clear", "positive_unate", "fall") if output == "Q" else ("preset", "negative_unate", "rise")
        edge = reset[2]
        reset_tables = ((f"cell_{edge}", _table(resets, "delay_reset", 1e9)),
                        (f"{edge}_transition", _table(resets, "transition_reset", 1e9)))
        timings = (liberty.Timing("CLK", "rising_edge", "non_unate", "", _timing_tables(tables)),
                   liberty.Timing("RESET_B", reset[0], reset[1], "", reset_tables))
        pins.append(liberty.Pin(output, "output", function=liberty.FUNCTIONS[cell.name][output],
                                max_capacitance_pF=max(tables.loads) * 1e12, timings=timings,
                                powers=(liberty.Power("CLK", "", _power_tables(tables)),)))
    return liberty.Cell(cell.name, area, tuple(pins), tuple((when, value * 1e12) for when, value in leakage),
                        liberty.FLOPS[cell.name])


# The step at one supply

def _probe_job(arguments):
    return probe(*arguments)


def _leakage_job(arguments):
    cell, supply, unit, transition, folder, kit, model_lines = arguments
    if cell.name == FLOP:
        return flop_leakage(cell, supply, folder, kit, model_lines)
    return combinational_leakage(cell, supply, folder, kit, model_lines)


def _capacitance_job(arguments):
    return pin_capacitances(*arguments)


@dataclass
class SupplyResult:
    supply: float
    transitions: tuple
    groups: dict
    flop_outputs: list
    capacitances: dict
    leakage: dict
    library: object = None


def label(supply):
    return f"{supply:.3f}".rstrip("0").rstrip(".").replace(".", "p") + "V"


def characterise_supply(kit, cells, supply, folder, model_lines, pool, say=print, constraints=None):
    """Every table of the cells at one supply: probes, the transition index, the timing groups with their
    refinement, the flip-flop's outputs, leakage and pin capacitance."""
    from . import progress

    folder = Path(folder)
    combinational = [cells[name] for name in LOGIC]
    flop = cells[FLOP]
    groups = [(cell, group) for cell in combinational for group in timing_groups(arc_states(cell))]
    flop_groups = [(FlopState(FLOP, output),) for output in OUTPUT_PINS[FLOP]]
    flop_groups += [reset_states(output) for output in OUTPUT_PINS[FLOP]]

    # Probe every state, and set the transition index from what the cells give
    states = [(cell, state) for cell, group in groups for state in group.states]
    states += [(flop, state) for group in flop_groups for state in group]
    jobs = [(cell, state, supply, folder / "probe" / f"{cell.name}_{index}", kit, model_lines)
            for index, (cell, state) in enumerate(states)]
    probes = dict(zip([state for _, state in states], progress.results(_probe_job, jobs, f"probes at {supply:g} V",
                                                                          say, pool=pool, noun="session")))
    transitions = transition_index([probes[state] for _, state in states])
    say(f"characterise: {supply:g} V transitions {transitions[0] * 1e9:.4g} to {transitions[-1] * 1e9:.4g} ns")

    # Run every timing group, the flip-flop's clock arcs of both outputs and its reset arcs over their states
    jobs = [(cell, group.states, supply, tuple(probes[state] for state in group.states), transitions,
             folder / "groups" / f"{cell.name}_{index}", kit, model_lines) for index, (cell, group) in enumerate(groups)]
    jobs += [(flop, group, supply, tuple(probes[state] for state in group), transitions,
              folder / "groups" / f"{FLOP}_{group[0].kind}_{group[0].output}", kit, model_lines)
             for group in flop_groups]
    tables = progress.results(_grid_job, jobs, f"timing groups at {supply:g} V", say, pool=pool, noun="group")
    by_cell = {}
    for (cell, group), found in zip(groups, tables):
        by_cell.setdefault(cell.name, []).append((group, found))
    flop_tables = {(group[0].kind, group[0].output): found for group, found in zip(flop_groups, tables[len(groups):])}
    flop_outputs = [(output, flop_tables[("clock", output)], flop_tables[("reset", output)])
                    for output in OUTPUT_PINS[FLOP]]

    # Leakage and pin capacitance, at the middle of the grid
    middle_transition = transitions[len(transitions) // 2]
    middle_load = loads_of(FLOP)[len(loads_of(FLOP)) // 2]
    unit = 3 * max(max(abs(value) for key, value in probes[state].figures[1].items() if not key.startswith("energy"))
                   for group in flop_groups for state in group)
    names = [cell.name for cell in (*combinational, flop)]
    leakage = dict(zip(names, progress.results(
        _leakage_job, [(cells[name], supply, unit, middle_transition, folder / "leakage" / name, kit, model_lines)
                       for name in names], f"leakage at {supply:g} V", say, pool=pool)))
    capacitances = dict(zip(names, progress.results(
        _capacitance_job, [(cells[name], supply, middle_transition, middle_load, unit, folder / "capacitance" / name,
                            kit, model_lines) for name in names], f"pin capacitance at {supply:g} V", say, pool=pool)))
    return SupplyResult(supply, transitions, by_cell, flop_outputs, capacitances, leakage)


# Processor time of the step's sessions

SESSION_KINDS = ("reset", "clock", "combinational", "constraint", "probe", "leakage", "capacitance")


def session_kind(parts):
    """The kind of a session from its folder under a supply's run folder: probe, groups/NAME, leakage,
    capacitance or constraints."""
    if not parts:
        raise CharacteriseError("a session outside every kind's folder")
    if parts[0] == "groups" and len(parts) > 1:
        return "reset" if "_reset_" in parts[1] else "clock" if "_clock_" in parts[1] else "combinational"
    kinds = {"probe": "probe", "leakage": "leakage", "capacitance": "capacitance", "constraints": "constraint"}
    if parts[0] not in kinds:
        raise CharacteriseError(f"no session kind for the folder {'/'.join(parts)}")
    return kinds[parts[0]]


def session_times(runs):
    """User plus system seconds of every ngspice run under a Liberty step's runs folder, summed per supply and
    session kind, as rows of supply_V, kind, sessions and seconds."""
    runs = Path(runs)
    if not runs.is_dir():
        raise CharacteriseError(f"missing run folder {runs}")
    found = {}
    for deck, seconds in spice.cpu_seconds(runs).items():
        parts = deck.relative_to(runs.resolve()).parts
        try:
            supply = float(parts[0].rstrip("V").replace("p", "."))
        except ValueError:
            raise CharacteriseError(f"{deck}: {parts[0]} names no supply") from None
        key = (supply, session_kind(parts[1:-2]))
        sessions, total = found.get(key, (0, 0.0))
        found[key] = (sessions + 1, total + seconds)
    if not found:
        raise CharacteriseError(f"{runs}: no session recorded its processor time")
    return [{"supply_V": supply, "kind": kind, "sessions": sessions, "seconds": seconds}
            for (supply, kind), (sessions, seconds) in sorted(found.items(), key=lambda item: (
                item[0][0], SESSION_KINDS.index(item[0][1])))]


def library(kit, cells, result, made_by, constraints=()):
    """The Liberty view of one supply."""
    found_areas = areas(kit, list(LOGIC) + [FLOP])
    members = [combinational_cell(cells[name], result.groups[name], result.capacitances[name], result.leakage[name],
                                  found_areas[name]) for name in LOGIC]
    members.append(flop_cell(cells[FLOP], result.flop_outputs, result.capacitances[FLOP], result.leakage[FLOP],
                             found_areas[FLOP], constraints))
    return liberty.Library(f"ixtrap_sg13g2_tt_{label(result.supply)}_25C", result.supply, "tt", TEMP_C,
                           tuple(made_by), tuple(members))


def summary_rows(result):
    rows = []
    groups = [(name, group, tables) for name, found in result.groups.items() for group, tables in found]
    groups += [(FLOP, f"CLK to {output}", tables) for output, tables, _ in result.flop_outputs]
    groups += [(FLOP, f"RESET_B to {output}", tables) for output, _, tables in result.flop_outputs]
    for name, group, tables in groups:
        label_ = f"{group.pin} {group.sense}" + (f" when {group.when}" if group.when else "") \
            if isinstance(group, TimingGroup) else group
        picked = tables.picked or tables.states
        sides = ["; ".join(f"{pin}={level}" for pin, level in state.sides) if isinstance(state, ArcState)
                 else f"CLK={state.clock}; D={state.data}" if state.kind == "reset" else "" for state in picked]
        rows.append({"supply_V": result.supply, "cell": name, "group": label_, "transitions": len(tables.transitions),
                     "loads": len(tables.loads), "refinements": tables.refinements,
                     "worst_midpoint_share": tables.worst_share, "side_states": len(tables.states),
                     "picked": " | ".join(sides)})
    return rows


def write_summary(rows, path):
    import pandas as pd

    pd.DataFrame(rows).to_csv(path, index=False, float_format="%.4g")


# Step check: one point of each session kind against a run at a tenth of its step

STEP_SHARE = 0.005
STEP_DIVISOR = 10


def step_states(cells):
    """The arc that the step check runs of each session kind."""
    nand2 = cells["sg13g2_nand2_1"]
    return [("combinational", nand2, arc_states(nand2)[0]), ("clock", cells[FLOP], FlopState(FLOP, "Q")),
            ("reset", cells[FLOP], reset_states("Q")[0])]


def step_errors(kit, cells, supply, folder, model_lines):
    """Every delay and transition of one point of each session kind (the probe's transition and the middle
    load), at its step and at a tenth of it, and the constraint sessions' clock-to-Q at the middle transition
    of the searches; one row a figure with its error in percent of the finer run."""
    from . import constraints

    folder = Path(folder)
    rows = []
    for kind, cell, state in step_states(cells):
        rows += arc_step_errors(kit, cell, state, supply, folder / kind, model_lines, kind)
    transition = provisional_transition(supply)
    coarse = constraints.nominal_delays(kit, supply, (transition,), (), folder / "constraint" / "step", model_lines)
    fine = constraints.nominal_delays(kit, supply, (transition,), (), folder / "constraint" / "fine", model_lines,
                                      divisor=STEP_DIVISOR)
    for edge, value, fine_value in zip(("rise", "fall"), coarse.clock_to_q[transition], fine.clock_to_q[transition]):
        rows.append({"kind": "constraint", "arc": f"{FLOP} CLK to Q, nominal run of the searches",
                     "figure": f"delay_{edge}", "step_s": constraints.STEP_SHARE * coarse.shortest(transition),
                     "value_s": value, "fine_s": fine_value})
    for row in rows:
        row["error_pct"] = step_error_pct(row["value_s"], row["fine_s"], f"{row['arc']} {row['figure']}")
    return rows


def arc_step_errors(kit, cell, state, supply, folder, model_lines, kind):
    """Rows of step_errors for one arc at the probe's transition and the cell's middle load."""
    folder = Path(folder)
    found = probe(cell, state, supply, folder / "probe", kit, model_lines)
    load = loads_of(cell.name)[len(loads_of(cell.name)) // 2]
    point = plan_point(found, found.transition, load)
    fine = Point(point.transition, point.load, point.window, point.step / STEP_DIVISOR)
    coarse_figures = run_session(cell, state, supply, [point], folder / "step", kit, model_lines)
    fine_figures = run_session(cell, state, supply, [fine], folder / "fine", kit, model_lines)
    rows = [{"kind": kind, "arc": state.label, "figure": quantity, "step_s": point.step,
             "value_s": coarse_figures[quantity][0], "fine_s": fine_figures[quantity][0]}
            for quantity in timed(coarse_figures)]
    for row in rows:
        row["error_pct"] = step_error_pct(row["value_s"], row["fine_s"], f"{row['arc']} {row['figure']}")
    return rows


def step_error_pct(value, fine, where):
    """A figure's distance from the finer run, in percent of it; a figure that either run lacks fails."""
    for name, number in (("its step", value), ("a tenth of its step", fine)):
        if number is None or not math.isfinite(number) or number == 0:
            raise CharacteriseError(f"{where}: no figure at {name}")
    return 100 * abs(value / fine - 1)


def worst_step_error(rows):
    """The row with the greatest error; the check holds when its error is within STEP_SHARE."""
    if not rows:
        raise CharacteriseError("the step check ran no figure")
    return max(rows, key=lambda row: row["error_pct"])


# Constraints of the flip-flop

CONSTRAINT_POINTS = 3


def constraint_index(transitions):
    """Three transitions of the supply's index for the constraint tables: its ends and its middle."""
    return (transitions[0], transitions[len(transitions) // 2], transitions[-1])


def _nominal_job(arguments):
    from . import constraints

    return constraints.nominal_delays(*arguments)


def constraint_timings(kit, supply, transitions, folder, model_lines, workers, say=print):
    """The flip-flop's setup, hold, recovery, removal and pulse widths as (pin, Timing) pairs."""
    from . import constraints, progress

    folder = Path(folder)
    index = constraint_index(transitions)

    # Run the nominal delays once a transition for every search of the supply
    constraints.check_inputs(kit, model_lines)
    jobs = [(kit, supply, (transition,), (transition,), folder / "nominal" / f"{transition:.4g}", model_lines)
            for transition in index]
    nominals = progress.results(_nominal_job, jobs, f"nominal delays at {supply:g} V", say, workers=workers,
                                noun="transition")
    pairs = list(zip(index, nominals))
    nominal = constraints.Nominal({transition: each.clock_to_q[transition] for transition, each in pairs},
                                  {transition: each.reset_to_q[transition] for transition, each in pairs})

    # Search every table on them
    setup, hold = constraints.setup_hold(kit, supply, index, index, folder, model_lines, workers, say, nominal)
    recovery, removal = constraints.recovery_removal(kit, supply, index, index, folder, model_lines, workers, say,
                                                     nominal)
    # Pulse widths over the pin's own transition, as one-index tables, because a slow edge needs a wider pulse
    widths = [width for transition in index
              for width in constraints.pulse_widths(kit, supply, transition, transition, folder / f"{transition:.4g}",
                                                    model_lines, workers, say, nominal)]
    found = []
    for constraint in (setup, hold, recovery, removal):
        tables = []
        for edge in ("rise", "fall"):
            if edge not in constraint.values:
                continue
            tables.append((f"{edge}_constraint", liberty.Table(
                tuple(value * 1e9 for value in constraint.index_1), tuple(value * 1e9 for value in constraint.index_2),
                tuple(tuple(float(value) * 1e9 for value in row) for row in constraint.values[edge]))))
        found.append((constraint.pin, liberty.Timing(constraint.related_pin, constraint.timing_type,
                                                     tables=tuple(tables))))
    by_pin = {}
    for width in widths:
        group = "rise_constraint" if width.level == "high" else "fall_constraint"
        by_pin.setdefault(width.pin, {}).setdefault(group, []).append((width.transition, width.value))
    for pin, groups in by_pin.items():
        tables = []
        for group, values in sorted(groups.items()):
            values.sort()
            tables.append((group, liberty.Table(tuple(transition * 1e9 for transition, _ in values), (),
                                                tuple((value * 1e9,) for _, value in values))))
        found.append((pin, liberty.Timing(pin, "min_pulse_width", tables=tuple(tables))))
    return found
