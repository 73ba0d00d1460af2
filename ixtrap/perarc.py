# Per-arc decks of one cell

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import spice, variability, waves
from .characterise import (CharacteriseError, arc_states, bilinear, edge_figures, flop_nodes, ramp, read_points,
                           timing_groups)
from .opensta import FLOP, OUTPUT_PINS, POWER_PINS
from .paths import TEMP_C

# Corners: the figures of a corner lie within half its window; the window holds a sample twice as slow as the
# condition's mean-shift cell, and the step gives eight steps to a transition 0.8 times its fastest there
WINDOW_FACTOR = 2.5
SLOW_MARGIN = 1.6
STEPS_PER_FIGURE = 3
FAST_MARGIN = 0.8
TIMING_PASSES = 5
COMBINATIONAL_START = 0.1

# ngspice's options: a relative tolerance of 1e-3 with the truncation error held tight, and the characterisation's
# 1e-4 for a deck that ngspice abandons
OPTIONS = "reltol=1e-3 trtol=1"
TIGHT_OPTIONS = "reltol=1e-4 trtol=1"
WAVES = "waves.raw"


class PerArcError(ValueError):
    pass


# Arcs and corners

@dataclass(frozen=True)
class Arc:
    """One arc of a cell: a combinational arc under one side state, the clock to one output, or the reset to one
    output under one level of the clock and D."""
    cell: str
    kind: str
    pin: str
    output: str
    sides: tuple = ()
    sense: str = ""

    @property
    def key(self):
        sides = ", ".join(f"{pin}={level}" for pin, level in self.sides)
        return f"{self.pin} to {self.output}" + (f" ({sides})" if sides else "")

    @property
    def edges(self):
        if self.kind == "reset":
            return ("fall",) if self.output == "Q" else ("rise",)
        return ("rise", "fall")



def cell_arcs(cell, reset_sides=None):
    """Every arc of a cell that the Liberty step characterises; the flip-flop's reset arcs under the side states
    given for each output (all four levels of the clock and D when none are given)."""
    if cell.name != FLOP:
        return [Arc(cell.name, "combinational", state.pin, state.output, state.sides, state.sense)
                for state in arc_states(cell)]
    found = []
    for output in OUTPUT_PINS[FLOP]:
        found.append(Arc(FLOP, "clock", "CLK", output))
    for output in OUTPUT_PINS[FLOP]:
        given = (reset_sides or {}).get(output)
        for clock in (0, 1):
            for data in (0, 1):
                sides = (("CLK", clock), ("D", data))
                if given is None or sides in given:
                    found.append(Arc(FLOP, "reset", "RESET_B", output, sides))
    return found


def reset_picks(groups_csv, supply):
    """The reset side states that the Liberty step kept at a supply, {output: {((CLK, c), (D, d)), ...}}, from its
    groups.csv; None when the file is not there."""
    path = Path(groups_csv)
    if not path.is_file():
        return None
    table = pd.read_csv(path)
    missing = {"supply_V", "cell", "group", "picked"} - set(table.columns)
    if missing:
        raise PerArcError(f"{path}: no column {sorted(missing)[0]}")
    found = {}
    for row in table[(table["cell"] == FLOP) & np.isclose(table["supply_V"], supply)].itertuples():
        match = re.fullmatch(r"RESET_B to (\S+)", str(row.group))
        if not match:
            continue
        states = set()
        for part in str(row.picked).split("|"):
            levels = dict(item.strip().split("=") for item in part.split(";") if "=" in item)
            if set(levels) != {"CLK", "D"} or not set(levels.values()) <= {"0", "1"}:
                raise PerArcError(f"{path}: {FLOP} {row.group} at {supply:g} V: picked state '{part.strip()}' is "
                                  "not CLK=0|1; D=0|1")
            states.add((("CLK", int(levels["CLK"])), ("D", int(levels["D"]))))
        found[match.group(1)] = states
    return found or None


@dataclass(frozen=True)
class Corner:
    """The arcs of one input edge at one load, with the input transition (20 % to 80 %), window and step of their
    transient. A combinational corner holds one arc; a flip-flop corner holds the arcs of the same edge to Q and
    to Q_N, which carry the same load, so that one transient serves both outputs."""
    arcs: tuple
    place: str
    load: float
    transition: float
    window: float = 0.0
    step: float = 0.0
    capture: int = -1

    @property
    def arc(self):
        return self.arcs[0]

    @property
    def key(self):
        captured = f"|capture {self.capture}" if self.capture >= 0 else ""
        return " & ".join(arc.key for arc in self.arcs) + f"|{self.place}{captured}"

    def edges(self, arc):
        """The output edges of an arc that this corner gives: a clock corner captures one level."""
        if self.capture < 0:
            return arc.edges
        rises = (self.capture == 1) == (arc.output == "Q")
        return ("rise",) if rises else ("fall",)

    @property
    def figures(self):
        """(arc, edge) of every figure that the corner gives."""
        return [(arc, edge) for arc in self.arcs for edge in self.edges(arc)]


# The fresh Liberty file's tables

@dataclass
class Group:
    pin: str
    output: str
    sense: str
    timing_type: str
    when: str
    tables: dict


def read_liberty(path):
    """Timing groups of every cell of a Liberty file: {cell: [Group]}, tables as (transitions s, loads F,
    values s)."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise PerArcError(f"missing Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PerArcError(f"{path}: not a Liberty file that liberty-parser reads: {error}") from None
    time_unit = str(library["time_unit"]).strip('"')
    load_unit = library["capacitive_load_unit"]
    if time_unit != "1ns" or [float(load_unit[0]), str(load_unit[1])] != [1.0, "pf"]:
        raise PerArcError(f"{path}: units {time_unit} and {load_unit} are not the writer's 1ns and 1 pf")
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        groups = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                tables = {}
                for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tables_found = timing.get_groups(table_name)
                    if not tables_found:
                        continue
                    table = tables_found[0]
                    where = f"{path}: {name} pin {pin.args[0]} {table_name}"
                    try:
                        first = np.array(table.get_array("index_1"), float).ravel() * 1e-9
                        second = np.array(table.get_array("index_2"), float).ravel() * 1e-12
                        values = np.array(table.get_array("values"), float) * 1e-9
                    except Exception as error:
                        raise PerArcError(f"{where}: unreadable table: {error}") from None
                    if values.shape != (len(first), len(second)):
                        raise PerArcError(f"{where}: {values.shape} values for a {len(first)} by {len(second)} grid")
                    tables[table_name] = (first, second, values)
                groups.append(Group(str(timing["related_pin"]).strip('"'), str(pin.args[0]).strip('"'),
                                    str(timing["timing_sense"] or ""), str(timing["timing_type"] or "combinational"),
                                    str(timing["when"] or "").strip('"').replace(" ", ""), tables))
        found[name] = groups
    return found


def arc_group(groups, arc, cell, where):
    """The Liberty timing group that holds an arc's tables."""
    if arc.kind == "combinational":
        wanted = [group for group in timing_groups(arc_states(cell)) if group.pin == arc.pin
                  and group.output == arc.output and any(state.sides == arc.sides for state in group.states)]
        if len(wanted) != 1:
            raise PerArcError(f"{where}: {arc.cell} {arc.key} belongs to {len(wanted)} timing groups")
        target = wanted[0]
        found = [group for group in groups if group.pin == arc.pin and group.output == arc.output
                 and group.sense == target.sense and group.when == target.when.replace(" ", "")]
    else:
        # The reset clears Q and presets Q_N
        kinds = {"rising_edge"} if arc.kind == "clock" else {"clear", "preset"}
        found = [group for group in groups if group.pin == arc.pin and group.output == arc.output
                 and group.timing_type in kinds]
    if len(found) != 1:
        raise PerArcError(f"{where}: {arc.cell} {arc.key}: {len(found)} timing groups in the file, not one")
    return found[0]


TABLE_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def table_figures(group, edges, transition, load, where):
    """Delay and transition of each output edge read from a group's tables, {edge: (delay, transition)}."""
    found = {}
    for edge in edges:
        figures = []
        for name in TABLE_NAMES[edge]:
            if name not in group.tables:
                raise PerArcError(f"{where}: no {name} table")
            first, second, values = group.tables[name]
            figures.append(bilinear(first, second, values, transition, load))
        found[edge] = tuple(figures)
    return found


def first_timing(corner, figures):
    """A corner's window and step from figures {(arc key, edge): (delay, transition)}: the window holds the slowest figure
    and the input ramp WINDOW_FACTOR times, the step gives the fastest output transition STEPS_PER_FIGURE steps.
    The input's 50 % point is taken from its ramp, so the ramp itself needs no steps of its own."""
    full = ramp(corner.transition)
    slowest = max(max(abs(delay) + transition, full) for delay, transition in figures.values())
    fastest = min(transition for _, transition in figures.values())
    return replace(corner, window=WINDOW_FACTOR * slowest, step=fastest / STEPS_PER_FIGURE)


def final_timing(corner, figures):
    """The sample runs' window and step from the figures of the condition's mean-shift cell."""
    full = ramp(corner.transition)
    slowest = max(max(abs(delay) + transition, full) for delay, transition in figures.values())
    fastest = min(transition for _, transition in figures.values())
    return replace(corner, window=SLOW_MARGIN * WINDOW_FACTOR * slowest,
                   step=FAST_MARGIN * fastest / STEPS_PER_FIGURE)


# The deck of one cell and sample

# Between corners the deck alters its sources' waveforms and its loads, which needs no reset, so the deck holds no
# parameter
def input_ports(cell):
    outputs = OUTPUT_PINS[cell.name]
    return [port for port in cell.ports if port not in outputs and port not in POWER_PINS]


def port_nodes(cell):
    nodes = {"VDD": "vdd", "VSS": POWER_PINS["VSS"]}
    if cell.name == FLOP:
        nodes.update(CLK="clk", D="d", RESET_B="rst", Q="q", Q_N="qn")
    else:
        for port in cell.ports:
            nodes.setdefault(port, port.lower())
    missing = [port for port in cell.ports if port not in nodes]
    if missing:
        raise PerArcError(f"{cell.name}: port {missing[0]} has no place in the deck")
    return nodes


# Flip-flop timelines in windows. Each corner starts from an operating point whose inner nodes are set by nodesets
# to its own state, as in the Liberty step: a clock corner with D already at the level that its one clock edge
# captures, so Q starts at the other level, and a reset corner with Q high under its side state of the clock and
# D. A corner whose outputs do not start at their levels fails. One clock corner that captured 0 and then 1 from
# a single start read its second edge before an inner node had settled, and at 10 years under nominal at
# 0.456 V its light-load delays missed their own fit by up to 47 %, with the window moving them.
CLOCK_EDGE = 0.6
RESET_START = 0.1
NODESET_NETS = ("net5", "net1", "net2", "net4", "net6", "Db", "clkneg", "clkpos")


def start_state(corner):
    """{CLK, D, RESET_B, Q} that a flip-flop corner starts from."""
    if corner.arc.kind == "clock":
        return {"CLK": 0, "D": corner.capture, "RESET_B": 1, "Q": 1 - corner.capture}
    levels = dict(corner.arc.sides)
    return {"CLK": levels["CLK"], "D": levels["D"], "RESET_B": 1, "Q": 1}


def begins(corner):
    """The input edges of a corner whose output edges are measured, in s, with those edges, for its first arc."""
    arc, window = corner.arc, corner.window
    if arc.kind == "combinational":
        rising = "rise" if arc.sense == "positive_unate" else "fall"
        return ((COMBINATIONAL_START * window, rising),
                ((COMBINATIONAL_START + 1) * window, "fall" if rising == "rise" else "rise"))
    if arc.kind == "clock":
        return ((CLOCK_EDGE * window, corner.edges(arc)[0]),)
    return ((RESET_START * window, arc.edges[0]),)


def corner_stop(corner):
    arc = corner.arc
    if arc.kind == "combinational":
        return (COMBINATIONAL_START + 2) * corner.window
    if arc.kind == "clock":
        return (CLOCK_EDGE + 1) * corner.window
    return (RESET_START + 1) * corner.window


def start_levels(corner, arc):
    """An output's level, 0 or 1, before the corner's edge (flip-flop only)."""
    stored = start_state(corner)["Q"]
    return stored if arc.output == "Q" else 1 - stored


def nodeset_values(corner, supply):
    """{parameter: V} of the nodesets of a flip-flop corner."""
    state = start_state(corner)
    levels = flop_nodes(state, supply)
    values = {f"n_{net.lower()}": levels[net] for net in NODESET_NETS}
    values.update(n_q=state["Q"] * supply, n_qn=(1 - state["Q"]) * supply)
    return values


def _waveform(initial, events, full, supply):
    """PWL points of a straight-ramped input: initial level 0 or 1, then (time, level) events."""
    points = [(0.0, initial * supply)]
    level = initial
    for at, new in events:
        if new == level:
            continue
        points += [(at, level * supply), (at + full, new * supply)]
        level = new
    if len(points) == 1:
        points.append((1.0, initial * supply))
    return points


def corner_sources(cell, corner, supply):
    """Every input source's PWL points at one corner, {source: [(t, V)]}."""
    arc, window, full = corner.arc, corner.window, ramp(corner.transition)
    if arc.kind == "combinational":
        sides = dict(arc.sides)
        start = COMBINATIONAL_START * window
        found = {}
        for port in input_ports(cell):
            if port == arc.pin:
                events = [(start, 1), (start + window, 0)]
                found[f"v{port.lower()}"] = _waveform(0, events, full, supply)
            elif port in sides:
                found[f"v{port.lower()}"] = _waveform(sides[port], [], full, supply)
            else:
                raise PerArcError(f"{cell.name} {arc.key}: input {port} is neither the arc's pin nor a side input")
        return found
    if arc.kind == "clock":
        return {"vclk": _waveform(0, [(CLOCK_EDGE * window, 1)], full, supply),
                "vd": _waveform(corner.capture, [], full, supply), "vrst": _waveform(1, [], full, supply)}
    levels = dict(arc.sides)
    return {"vclk": _waveform(levels["CLK"], [], full, supply), "vd": _waveform(levels["D"], [], full, supply),
            "vrst": _waveform(1, [(RESET_START * window, 0)], full, supply)}


def _points(points):
    return " ".join(f"{at:.9g} {value:.9g}" for at, value in points)


def corner_loads(cell, corner):
    """Every output's load at one corner: the arc's output takes the corner's load, the others none."""
    loaded = {arc.output for arc in corner.arcs}
    return {f"c{output.lower()}": corner.load if output in loaded else 0.0 for output in OUTPUT_PINS[cell.name]}


def _check_shifts(cell, shifts, names):
    if sorted(shifts) != names:
        raise PerArcError(f"{cell.name}: shifts for {', '.join(sorted(shifts))}, not for its transistors "
                          f"{', '.join(names)}")
    bad = [name for name, value in shifts.items() if not math.isfinite(value)]
    if bad:
        raise PerArcError(f"{cell.name}: the shift of {bad[0]} is not a number")


def deck(cell, corners, shifts, supply, model_lines, cells_file, title, options=OPTIONS, subcircuit=None):
    """One deck that runs every corner of a cell in turn, each as its own transient, with the sample's shift on
    every transistor (shifts: {transistor: V}); subcircuit names another build of the cell in cells_file that
    takes the same parameters. Given a list of samples' shifts, the deck runs every corner of each sample in turn,
    the shifts set by alterparam."""
    if not corners:
        raise PerArcError(f"{cell.name}: a deck needs a corner")
    names = sorted(device.name for device in cell.transistors)
    samples = shifts if isinstance(shifts, list) else [shifts]
    if not samples:
        raise PerArcError(f"{cell.name}: a deck needs a sample")
    for sample in samples:
        _check_shifts(cell, sample, names)
    nodes = port_nodes(cell)
    outputs = OUTPUT_PINS[cell.name]
    sources = corner_sources(cell, corners[0], supply)
    stimulus = "\n".join(f"{source} {source[1:]} 0 pwl({_points(points)})" for source, points in sources.items())
    loads = [f"c{output.lower()} {nodes[output]} 0 {value:.9g}"
             for output, value in zip(outputs, corner_loads(cell, corners[0]).values())]
    parameters = {}
    if cell.name == FLOP:
        parameters.update(nodeset_values(corners[0], supply))
        loads.append(".nodeset " + " ".join([f"v(xdut.{net})={{n_{net.lower()}}}" for net in NODESET_NETS]
                                            + ["v(q)={n_q}", "v(qn)={n_qn}"]))
    if isinstance(shifts, list):
        parameters.update({f"s_{name.lower()}": samples[0][name] for name in names})
        values = " ".join(f"dvt_{name.lower()}={{s_{name.lower()}}}" for name in names)
    else:
        values = " ".join(f"dvt_{name.lower()}={shifts[name]:.9g}" for name in names)
    saves = " ".join(f"v({nodes[output]})" for output in outputs)
    control = ["set appendwrite"]
    for sample in samples:
        # A new sample's shifts take a reset, which undoes every earlier alter
        if isinstance(shifts, list):
            control += [f"alterparam s_{name.lower()}={sample[name]:.9g}" for name in names]
            if cell.name != FLOP:
                control.append("reset")
        for corner in corners:
            # A flip-flop corner sets its nodesets and parses the deck again
            if cell.name == FLOP:
                control += [f"alterparam {name}={value:.9g}" for name, value in nodeset_values(corner, supply).items()]
                control.append("reset")
            control += [f"alter @{source}[pwl] = [ {_points(points)} ]"
                        for source, points in corner_sources(cell, corner, supply).items()]
            control += [f"alter {load} = {value:.9g}" for load, value in corner_loads(cell, corner).items()]
            control += [f"tran {corner.step / 10:.6g} {corner_stop(corner):.9g} 0 {corner.step:.6g}",
                        f"write {WAVES} {saves}", "destroy all"]
    count = f"{len(corners)} corners" + (f" of {len(samples)} samples" if isinstance(shifts, list) else "")
    return spice.render("perarc.cir", title=f"{cell.name} at {supply:g} V, {title}, {count}",
                        models=model_lines, cells=str(Path(cells_file).resolve()), temp=f"{TEMP_C:g}", options=options,
                        supply=f"{supply:.9g}", stimulus=stimulus,
                        params=".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
                        if parameters else "",
                        instance=f"xdut {' '.join(nodes[port] for port in cell.ports)} {subcircuit or cell.name} "
                                 f"{values}",
                        loads="\n".join(loads), saves=saves, control="\n".join(control))


# Figures of a run

def corner_figures(cell, corner, times, traces, supply, raw):
    """{(arc key, edge): (delay, transition)} of one corner's transient, each None where the waveform does not give
    it; a flip-flop corner whose outputs do not start at their levels gives the reason under "start"."""
    middle = 0.5 * ramp(corner.transition)
    found = {}
    for arc in corner.arcs:
        name = f"v({port_nodes(cell)[arc.output]})"
        if name not in traces:
            raise PerArcError(f"{raw}: no waveform of {name}")
        output = traces[name]
        edges = begins(replace(corner, arcs=(arc,)))
        if arc.kind != "combinational":
            try:
                level = waves.value_at(times, output, 0.8 * edges[0][0])
            except waves.WaveError:
                level = None
            expected = start_levels(corner, arc) * supply
            if level is None or abs(level - expected) > 0.1 * supply:
                found["start"] = f"{arc.output} did not start at its level, so the operating point missed the state"
        for begin, edge in edges:
            delay, transition, _ = edge_figures(times, output, supply, begin + middle, edge, begin)
            found[(arc.key, edge)] = (delay, transition)
    return found


def unsettled(corner, figures):
    """Why a corner's figures can't be taken: a reason, "step" when the step is too coarse for a transition, or
    None when they hold."""
    if "start" in figures:
        return figures["start"]
    for arc, edge in corner.figures:
        delay, transition = figures[(arc.key, edge)]
        if delay is None or transition is None:
            return f"no {edge} edge of {arc.output} within the window"
        if abs(delay) > corner.window / 2 or transition > corner.window / 2:
            return f"the {edge} edge of {arc.output} exceeds half the window"
        if transition <= 0:
            return f"the {edge} transition of {arc.output} is not positive"
    fastest = min(figures[(arc.key, edge)][1] for arc, edge in corner.figures)
    if fastest < 0.6 * STEPS_PER_FIGURE * corner.step:
        return "step"
    return None


def adjusted(corner, figures, reason):
    """The corner with twice its window, or with a step from its fastest transition when the step was short."""
    if reason == "step":
        fastest = min(figures[(arc.key, edge)][1] for arc, edge in corner.figures)
        return replace(corner, step=FAST_MARGIN * fastest / STEPS_PER_FIGURE)
    return replace(corner, window=2 * corner.window)


def run_corners(cell, corners, shifts, supply, model_lines, cells_file, kit, folder, title, subcircuit=None):
    """{corner key: figures} of one deck run, a list of them for a list of samples. A deck that ngspice abandons
    with a time step too small runs once more at the characterisation's tighter relative tolerance, which took the
    one such flip-flop sample of a trial through; a deck that fails again fails."""
    text = deck(cell, corners, shifts, supply, model_lines, cells_file, title, subcircuit=subcircuit)
    try:
        raw, = spice.run(text, folder, kit, name="deck", outputs=(WAVES,))
    except spice.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        text = deck(cell, corners, shifts, supply, model_lines, cells_file, title + ", tighter tolerance", TIGHT_OPTIONS,
                    subcircuit)
        raw, = spice.run(text, Path(folder) / "tight", kit, name="deck", outputs=(WAVES,))
    count = len(shifts) if isinstance(shifts, list) else 1
    found = [{} for _ in range(count)]
    for index, (times, traces) in enumerate(read_points(raw, len(corners) * count)):
        sample, place = divmod(index, len(corners))
        found[sample][corners[place].key] = corner_figures(cell, corners[place], times, traces, supply, raw)
    return found if isinstance(shifts, list) else found[0]


ROW_COLUMNS = ("cell", "arc", "edge", "place", "delay_s", "transition_s", "window_s", "step_s", "status", "reason")


def sample_rows(cell, corners, shifts, supply, model_lines, cells_file, kit, folder, title, subcircuit=None):
    """Rows of one sample: every corner's edges, run once more with a wider window or a finer step where a corner
    did not hold its figures; a corner that still does not hold them fails with the reason. A deck that ngspice
    rejects fails every row."""
    try:
        found = run_corners(cell, corners, shifts, supply, model_lines, cells_file, kit, folder, title, subcircuit)
        reasons = {corner.key: unsettled(corner, found[corner.key]) for corner in corners}
        again = [adjusted(corner, found[corner.key], reasons[corner.key]) for corner in corners if reasons[corner.key]]
        used = {corner.key: corner for corner in corners}
        if again:
            second = run_corners(cell, again, shifts, supply, model_lines, cells_file, kit, Path(folder) / "rerun",
                                 title + ", rerun", subcircuit)
            for corner in again:
                found[corner.key] = second[corner.key]
                reasons[corner.key] = unsettled(corner, second[corner.key])
                used[corner.key] = corner
    except (spice.SpiceError, CharacteriseError, waves.WaveError) as error:
        return [{"cell": cell.name, "arc": arc.key, "edge": edge, "place": corner.place, "delay_s": math.nan,
                 "transition_s": math.nan, "window_s": corner.window, "step_s": corner.step, "status": "failed",
                 "reason": str(error)} for corner in corners for arc, edge in corner.figures]
    rows = []
    for corner in corners:
        mine, reason = used[corner.key], reasons[corner.key]
        if reason == "step":
            reason = "the step gives a transition fewer steps than it needs"
        for arc, edge in corner.figures:
            delay, transition = found[corner.key].get((arc.key, edge), (None, None))
            rows.append({"cell": cell.name, "arc": arc.key, "edge": edge, "place": corner.place,
                         "delay_s": math.nan if delay is None or reason else delay,
                         "transition_s": math.nan if transition is None or reason else transition,
                         "window_s": mine.window, "step_s": mine.step, "status": "failed" if reason else "ok",
                         "reason": reason or ""})
    return rows


def samples_rows(cell, corners, samples, supply, model_lines, cells_file, kit, folder, title, subcircuit=None):
    """Rows of many samples run in one deck, each row with its sample's place in the list. A corner that does not
    hold its figures runs again in the sample's own deck, as sample_rows does, and a deck that ngspice rejects is
    run again one sample at a time, so that one sample cannot fail the others."""
    try:
        found = run_corners(cell, corners, samples, supply, model_lines, cells_file, kit, folder, title, subcircuit)
    except (spice.SpiceError, CharacteriseError, waves.WaveError):
        found = None
    rows = []
    for place, shifts in enumerate(samples):
        own = Path(folder) / f"sample_{place}"
        if found is None:
            mine = sample_rows(cell, corners, shifts, supply, model_lines, cells_file, kit, own,
                               f"{title}, sample {place} alone", subcircuit)
        else:
            held = [corner for corner in corners if unsettled(corner, found[place][corner.key]) is None]
            mine = [{"cell": cell.name, "arc": arc.key, "edge": edge, "place": corner.place,
                     "delay_s": found[place][corner.key][(arc.key, edge)][0],
                     "transition_s": found[place][corner.key][(arc.key, edge)][1], "window_s": corner.window,
                     "step_s": corner.step, "status": "ok", "reason": ""}
                    for corner in held for arc, edge in corner.figures]
            again = [corner for corner in corners if corner not in held]
            if again:
                redone = sample_rows(cell, again, shifts, supply, model_lines, cells_file, kit, own,
                                     f"{title}, sample {place} again", subcircuit)
                mine += redone
        rows += [dict(row, sample=place) for row in mine]
    return rows


def sample_job(arguments):
    return sample_rows(*arguments)


def corner_timing(cell, corners, estimates, shifts, supply, model_lines, cells_file, kit, folder, title):
    """Each corner's window and step for the sample runs, from the cell under the condition's mean shift: the
    Liberty file's figures give a first window, doubled until the figures hold, and the figures held set the
    final one."""
    current = [first_timing(corner, estimates[corner.key]) for corner in corners]
    held = {}
    for attempt in range(TIMING_PASSES):
        pending = [corner for corner in current if corner.key not in held]
        if not pending:
            break
        found = run_corners(cell, pending, shifts, supply, model_lines, cells_file, kit, Path(folder) / f"pass_{attempt}",
                            title)
        for corner in pending:
            reason = unsettled(corner, found[corner.key])
            if reason is None:
                held[corner.key] = found[corner.key]
            elif "start" in found[corner.key]:
                raise PerArcError(f"{cell.name} {corner.key} at {supply:g} V, {title}: {reason}")
            else:
                current = [adjusted(item, found[item.key], reason) if item.key == corner.key else item
                           for item in current]
    missing = [corner.key for corner in current if corner.key not in held]
    if missing:
        raise PerArcError(f"{cell.name} at {supply:g} V, {title}: corner {missing[0]} did not hold its figures in "
                          f"{TIMING_PASSES} runs")
    return [final_timing(corner, {key: held[corner.key][key] for key in held[corner.key] if key != "start"})
            for corner in current]


# Draws of a cell

def cell_devices(cell):
    from .montecarlo import device_size

    return variability.Devices.from_rows([(f"dut/{device.name}", device.polarity, *device_size(cell, device))
                                          for device in cell.transistors], f"{cell.name} transistors")


def shifts_of(devices, time_zero_mV, dependent_mV):
    """{transistor: V} of one sample under one condition."""
    return {path.split("/", 1)[1]: float(value) / 1000
            for path, value in zip(devices.paths, np.asarray(time_zero_mV) + np.asarray(dependent_mV))}


def mean_shifts(cell, model, condition, vth_cc_V):
    return {device.name: model.mean_shift_mV(device.polarity, condition, vth_cc_V) / 1000
            for device in cell.transistors}


def pick_resets(corners, zero_rows):
    """The flip-flop's reset corners at the slowest side state of each output and load, from the zero-shift run;
    every other corner is kept. A corner that only an unpicked output needs is dropped, and the arcs that a kept
    corner does not count are named in its place."""
    reset = [corner for corner in corners if corner.arc.kind == "reset"]
    if not reset:
        return list(corners), {}
    delays = {(row["arc"], row["edge"], row["place"]): row["delay_s"] for _, row in zero_rows.iterrows()}
    chosen = {}
    for corner in reset:
        for arc, edge in corner.figures:
            value = delays.get((arc.key, edge, corner.place))
            if value is None or not math.isfinite(value):
                raise PerArcError(f"{arc.cell} {arc.key} {edge} at the {corner.place} load: no zero-shift delay to "
                                  "pick the slowest side state with")
            key = (arc.output, corner.place)
            if key not in chosen or value > chosen[key][0]:
                chosen[key] = (value, corner.key, arc.key)
    kept_keys = {corner_key for _, corner_key, _ in chosen.values()}
    counted = {}
    for (output, place), (_, corner_key, arc_key) in chosen.items():
        counted.setdefault(corner_key, set()).add(arc_key)
    kept = [corner for corner in corners if corner.arc.kind != "reset" or corner.key in kept_keys]
    return kept, counted


# Run folders and the fresh Liberty file

def liberty_path(folder, supply):
    from .characterise import label

    return Path(folder) / f"ixtrap_sg13g2_tt_{label(supply)}_25C.lib"


def liberty_name(path):
    """The library's name in a Liberty file's first group."""
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*library\s*\(\s*(\w+)\s*\)", line)
        if match:
            return match.group(1)
    raise PerArcError(f"{path}: no library group")


def condition_folder(condition):
    from .montecarlo import folder_name

    return folder_name(condition)


def sample_folder(population, sample):
    return f"p{population}_s{sample:04d}"


def read_table(path, columns, numbers, what, error=PerArcError):
    """A CSV table with '#' comment lines, every row as long as its header, the named columns present and the
    number columns numbers (empty or nan allowed); a short, long or garbled row fails with its line."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise error(f"missing {what} {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise error(f"{path}: no header")
    rows = list(csv.reader([line for _, line in lines]))
    header = rows[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise error(f"{path}: no column {missing[0]}")
    for (number, _), row in zip(lines[1:], rows[1:]):
        if len(row) != len(header):
            raise error(f"{path}:{number}: {len(row)} fields for {len(header)} columns")
        for column in numbers:
            value = row[header.index(column)]
            try:
                float(value) if value != "" else None
            except ValueError:
                raise error(f"{path}:{number}: {column} '{value}' is not a number") from None
    table = pd.DataFrame(rows[1:], columns=header)
    for column in numbers:
        table[column] = [math.nan if value == "" else float(value) for value in table[column]]
    return table
