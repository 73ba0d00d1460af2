# Shifted cells against delvto

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import netlist, progress, spice
from .kit import delvto_subcircuits
from .opensta import FLOP, OUTPUT_PINS, POWER_PINS, design_cells
from .paths import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW, TEMP_C

# Pattern of shifts in V, a positive shift raising abs(Vth)
SHIFT_LOW, SHIFT_HIGH = 0.010, 0.040

# Bound of every delay and slew, as in the stage-alone row
BOUND_SHARE, BOUND_S = 0.05, 2e-12

# Stimulus at V_th,sup. The step is about a tenth of the fastest slew there (0.99 ns), and compare holds
# every delvto figure to six steps or more.
RAMP_S = 2e-9
LOAD_F = 5e-15
MAX_STEP_S = 100e-12
STEPS_PER_FIGURE = 6
START_S = 5e-9
WINDOW_S = 40e-9
CLOCK_WINDOW_S = 80e-9
RESET_WINDOW_S = 120e-9

# Logic of the combinational cells: inputs, output and function
LOGIC = {
    "sg13g2_nand2_1": (("A", "B"), "Y", lambda a, b: not (a and b)),
    "sg13g2_a21oi_1": (("A1", "A2", "B1"), "Y", lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "sg13g2_mux2_1": (("A0", "A1", "S"), "X", lambda a0, a1, s: a1 if s else a0),
    "sg13g2_xor2_1": (("A", "B"), "X", lambda a, b: a != b),
    "sg13g2_buf_8": (("A",), "X", lambda a: a),
    "sg13g2_inv_1": (("A",), "Y", lambda a: not a),
}
COPIES = ("shifted", "delvto")


# A ValueError, so that the command line reports it as it reports the other steps' errors
class CellCheckError(ValueError):
    pass


def pattern(cell):
    """A shift in V for every transistor of a cell, all different, alternating in sign in sorted name order.

    The magnitudes run evenly from SHIFT_LOW to SHIFT_HIGH. They are dealt from the low and the high end
    in the order low, high, high, low, so that either sign, and the transistors of either polarity, get
    small and large shifts alike.
    """
    names = sorted(device.name for device in cell.transistors)
    if len(names) < 2:
        raise CellCheckError(f"{cell.name}: a pattern of both signs needs two transistors or more")
    count = len(names)
    low, high = iter(range(count)), iter(range(count - 1, -1, -1))
    ranks = [next(low) if place % 4 in (0, 3) else next(high) for place in range(count)]
    return {name: round((1 if place % 2 == 0 else -1)
                        * (SHIFT_LOW + (SHIFT_HIGH - SHIFT_LOW) * rank / (count - 1)), 9)
            for place, (name, rank) in enumerate(zip(names, ranks))}


@dataclass(frozen=True)
class Edge:
    """One output edge of an arc: its input edge and its measurement window."""
    output: str
    source: str
    source_edge: str
    start: float
    window: float


@dataclass(frozen=True)
class Arc:
    index: int
    cell: str
    pin: str
    output: str
    sides: tuple
    pair: int
    edges: tuple

    @property
    def label(self):
        sides = ", ".join(f"{pin}={level}" for pin, level in self.sides)
        return f"{self.pin} to {self.output}" + (f" ({sides})" if sides else "")


@dataclass(frozen=True)
class Plan:
    """The instance pairs of one cell's deck, their stimulus and their arcs."""
    cell: str
    pairs: tuple
    stimulus: tuple
    arcs: tuple
    stop: float


def _ports(cell):
    outputs = OUTPUT_PINS.get(cell.name)
    if outputs is None:
        raise CellCheckError(f"{cell.name}: no output pins known for this cell")
    missing = [pin for pin in (*outputs, *POWER_PINS) if pin not in cell.ports]
    if missing:
        raise CellCheckError(f"{cell.name}: the kit's cell has no pin {missing[0]}")
    return outputs, [pin for pin in cell.ports if pin not in outputs and pin not in POWER_PINS]


def combinational_plan(cell):
    """Every input to the output under each side state that sensitises it, one instance pair an arc.

    The switching input of every pair is the same ramp, rising at START_S and falling a window later.
    """
    if cell.name not in LOGIC:
        raise CellCheckError(f"{cell.name}: no logic function known for this cell")
    inputs, output, function = LOGIC[cell.name]
    outputs, pins = _ports(cell)
    if sorted(pins) != sorted(inputs) or outputs != (output,):
        raise CellCheckError(f"{cell.name}: the kit's pins {', '.join(cell.ports)} differ from the logic's")
    rise, fall = START_S, START_S + WINDOW_S
    pairs, arcs = [], []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = bool(function(**{name.lower(): value for name, value in {**state, pin: 0}.items()}))
            high = bool(function(**{name.lower(): value for name, value in {**state, pin: 1}.items()}))
            if low == high:
                continue
            connections = {pin: "in", **{other: "vdd" if level else "0" for other, level in state.items()}}
            edges = (Edge("rise" if high else "fall", "in", "rise", rise, WINDOW_S),
                     Edge("fall" if high else "rise", "in", "fall", fall, WINDOW_S))
            arcs.append(Arc(len(arcs), cell.name, pin, output, tuple(state.items()), len(pairs), edges))
            pairs.append(connections)
    ramp = ("vin", "in", 0, ((rise, 1), (fall, 0)))
    return Plan(cell.name, tuple(pairs), (ramp,), tuple(arcs), START_S + 2 * WINDOW_S)


def flop_plan(cell):
    """Clock to Q and Q_N on both edges, then the reset to both outputs on a second pair.

    The resets are released at START_S. The clock rises one clock window later (Q rises), falls half a
    window after that, and D falls just after it, so recovery and setup are over 30 ns at 0.456 V, where
    a clock-to-Q takes 11 to 18 ns. The second rise lets Q fall. The second pair keeps D high, and its
    reset is asserted one clock window after the second rise, when the clock has long been still.
    """
    outputs, pins = _ports(cell)
    if sorted(pins) != ["CLK", "D", "RESET_B"] or outputs != ("Q", "Q_N"):
        raise CellCheckError(f"{cell.name}: the kit's pins {', '.join(cell.ports)} differ from a reset flip-flop's")
    window = CLOCK_WINDOW_S
    first, second = window, 2 * window
    reset = second + window
    clock = ((first, 1), (first + window / 2, 0), (second, 1), (second + window / 2, 0))
    stimulus = (("vclk", "clk", 0, clock), ("vd", "d", 1, ((first + 0.55 * window, 0),)),
                ("vrst", "rst", 0, ((START_S, 1),)), ("vrst_late", "rst_late", 0, ((START_S, 1), (reset, 0))))
    pairs = ({"CLK": "clk", "D": "d", "RESET_B": "rst"}, {"CLK": "clk", "D": "vdd", "RESET_B": "rst_late"})
    launch = [Edge(output, "clk", "rise", start, window)
              for output, start in (("rise", first), ("fall", second), ("fall", first), ("rise", second))]
    arcs = (
        Arc(0, cell.name, "CLK", "Q", (), 0, tuple(launch[:2])),
        Arc(1, cell.name, "CLK", "Q_N", (), 0, tuple(launch[2:])),
        Arc(2, cell.name, "RESET_B", "Q", (), 1, (Edge("fall", "rst_late", "fall", reset, RESET_WINDOW_S),)),
        Arc(3, cell.name, "RESET_B", "Q_N", (), 1, (Edge("rise", "rst_late", "fall", reset, RESET_WINDOW_S),)),
    )
    return Plan(cell.name, pairs, stimulus, arcs, reset + RESET_WINDOW_S)


def plan_for(cell):
    return flop_plan(cell) if cell.name == FLOP else combinational_plan(cell)


# Deck

def output_node(copy, pair, pin):
    return f"{copy[0]}{pair}_{pin}".lower()


# ngspice runs a longer measurement name into its '=' when it prints the result
NAME_LENGTH = 19


def measure_name(quantity, copy, arc, edge):
    name = f"{quantity[0]}_{copy}_{arc.index}_{edge.output}"
    if len(name) > NAME_LENGTH:
        raise CellCheckError(f"{arc.cell}: measurement name {name} is longer than {NAME_LENGTH} characters")
    return name


def _cross(edge, level, supply, start):
    return f"val={level * supply:.9g} {edge}=1 td={start:.9g}"


def measures(plan, supply):
    """Delay (50 % to 50 %) and slew (20 % to 80 %) of every arc, output edge and copy, by measurement name."""
    found = {}
    for arc in plan.arcs:
        for edge in arc.edges:
            for copy in COPIES:
                target = output_node(copy, arc.pair, arc.output)
                first, second = (SLEW_LOW, SLEW_HIGH) if edge.output == "rise" else (SLEW_HIGH, SLEW_LOW)
                found[measure_name("delay", copy, arc, edge)] = (
                    f"trig v({edge.source}) {_cross(edge.source_edge, DELAY_LEVEL, supply, edge.start)} "
                    f"targ v({target}) {_cross(edge.output, DELAY_LEVEL, supply, edge.start)}")
                found[measure_name("slew", copy, arc, edge)] = (
                    f"trig v({target}) {_cross(edge.output, first, supply, edge.start)} "
                    f"targ v({target}) {_cross(edge.output, second, supply, edge.start)}")
    return found


def _pwl(name, net, initial, events, supply, stop):
    """A source that starts at a level (0 or 1) and ramps to each new level at its time, 20 % to 80 % in RAMP_S."""
    ramp = RAMP_S / (SLEW_HIGH - SLEW_LOW)
    points = [(0.0, initial)]
    for time, level in events:
        points += [(time, points[-1][1]), (time + ramp, level)]
    points.append((stop, points[-1][1]))
    body = " ".join(f"{time:.9g} {level * supply:.9g}" for time, level in points)
    return f"{name} {net} 0 pwl({body})"


def deck(cell, plan, shifts, supply, model_lines, shifted_file, delvto_file):
    values = " ".join(f"dvt_{name.lower()}={value:.9g}" for name, value in sorted(shifts.items()))

    # Place both copies of every pair, with their loads
    instances, loads = [], []
    for index, connections in enumerate(plan.pairs):
        for copy, subcircuit in zip(COPIES, (cell.name, netlist.DELVTO_PREFIX + cell.name)):
            nodes = []
            for port in cell.ports:
                if port in POWER_PINS:
                    nodes.append(POWER_PINS[port])
                elif port in OUTPUT_PINS[cell.name]:
                    output = output_node(copy, index, port)
                    nodes.append(output)
                    loads.append(f"c{output} {output} 0 {LOAD_F:.9g}")
                else:
                    nodes.append(connections[port])
            instances.append(f"x{copy[0]}{index} {' '.join(nodes)} {subcircuit} {values}")

    # Drive, save and measure
    sources = [f"vdd vdd 0 dc {supply:.9g}"]
    sources += [_pwl(*source, supply, plan.stop) for source in plan.stimulus]
    saves = sorted({source[1] for source in plan.stimulus}
                   | {output_node(copy, arc.pair, arc.output) for arc in plan.arcs for copy in COPIES})
    control = [f"tran {MAX_STEP_S / 10:.6g} {plan.stop:.9g} 0 {MAX_STEP_S:.6g}"]
    control += [f"meas tran {name} {command}" for name, command in measures(plan, supply).items()]
    return spice.render("shifted_cell.cir", title=f"{cell.name} at {supply:g} V", models=model_lines,
                        shifted_cells=str(Path(shifted_file).resolve()),
                        delvto_cells=str(Path(delvto_file).resolve()), delvto_lib="delvto_lv.lib",
                        temp=f"{TEMP_C:g}", stimulus="\n".join(sources), instances="\n".join(instances),
                        loads="\n".join(loads), saves=" ".join(f"v({net})" for net in saves),
                        control="\n".join(control))


# Comparison

def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND_S)


def share(value, reference):
    return abs(value - reference) / bound(reference)


ROW_COLUMNS = ("cell", "arc", "edge", "quantity", "shifted_s", "delvto_s", "bound_s", "share")


def _where(plan, arc, edge, quantity, copy):
    return f"{plan.cell}, {arc.label}, output {edge.output}, {quantity} of the {copy} cell"


def compare(plan, values):
    """One row per arc, output edge and quantity; a failed or missing measurement is an error."""
    rows = []
    for arc in plan.arcs:
        for edge in arc.edges:
            for quantity in ("delay", "slew"):
                found = {}
                for copy in COPIES:
                    name = measure_name(quantity, copy, arc, edge)
                    where = _where(plan, arc, edge, quantity, copy)
                    if name not in values:
                        raise CellCheckError(f"{where}: no measurement {name}")
                    value, reason = values[name]
                    if value is None:
                        raise CellCheckError(f"{where}: {reason}")
                    if not math.isfinite(value) or value <= 0:
                        raise CellCheckError(f"{where}: measurement {name} is {value:g}, not a positive time")
                    found[copy] = value

                # Hold the window and the step to the delvto cell only: a shifted cell far off it is a
                # miss of the row, not a failed run.
                where = _where(plan, arc, edge, quantity, "delvto")
                if found["delvto"] > edge.window / 2:
                    raise CellCheckError(f"{where}: {found['delvto']:.4g} s exceeds half its window of "
                                         f"{edge.window:g} s")
                if found["delvto"] < STEPS_PER_FIGURE * MAX_STEP_S:
                    raise CellCheckError(f"{where}: {found['delvto']:.4g} s holds fewer than {STEPS_PER_FIGURE} "
                                         f"steps of {MAX_STEP_S:g} s")
                rows.append({"cell": plan.cell, "arc": arc.label, "edge": edge.output, "quantity": quantity,
                             "shifted_s": found["shifted"], "delvto_s": found["delvto"],
                             "bound_s": bound(found["delvto"]), "share": share(found["shifted"], found["delvto"])})
    return pd.DataFrame(rows, columns=ROW_COLUMNS)


def worst(rows):
    if rows.empty:
        raise CellCheckError("no comparison to pick the worst from")
    if rows["share"].isna().any():
        raise CellCheckError("a share is not a number")
    return rows.loc[rows["share"].idxmax()]


# Runs

def check_cell(kit, cell, supply, folder, model_lines, shifted_file, delvto_file):
    """Run one cell's deck and compare its two copies."""
    # Write the kit's delvto subcircuits beside the deck
    folder = spice.prepare(folder, kit)
    (folder / "delvto_lv.lib").write_text(delvto_subcircuits(kit))
    plan = plan_for(cell)
    text = deck(cell, plan, pattern(cell), supply, model_lines, shifted_file, delvto_file)
    spice.run(text, folder, kit, name="cell", measurements=True)
    return read(plan, spice.log_path(folder, "cell"), supply)


def read(plan, log, supply):
    """The comparison rows of a cell from its ngspice log."""
    return compare(plan, spice.read_measurements(log, list(measures(plan, supply))))


def libraries(kit, cells, folder):
    """The shifted and the delvto cells of a run, written into its folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shifted_file, delvto_file = folder / "shifted_cells.sp", folder / "delvto_cells.sp"
    shifted_file.write_text(netlist.shifted_library(cells, kit.cell_netlist))
    delvto_file.write_text(netlist.delvto_library(cells, kit.cell_netlist))
    return shifted_file, delvto_file


def _cell_job(arguments):
    return check_cell(*arguments)


def figures(kit, vth_sup, folder, model_lines, workers, say=print):
    """Every design cell at V_th,sup; the worst share of the bound over every cell, arc, edge and quantity."""
    folder = Path(folder)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells())
    shifted_file, delvto_file = libraries(kit, cells, folder)

    # Run one deck a cell
    jobs = [(kit, cells[name], vth_sup, folder / "runs" / name, model_lines, shifted_file, delvto_file)
            for name in sorted(cells)]
    rows = pd.concat(progress.results(_cell_job, jobs, "shifted cells", say, workers=workers), ignore_index=True)
    rows.to_csv(folder / "shifted_cells.csv", index=False, float_format="%.6g")

    # Report the worst comparison
    found = worst(rows)
    say(f"shifted cells: worst {found['cell']} {found['arc']}, output {found['edge']}, {found['quantity']} "
        f"{found['shifted_s']:.4g} s shifted against {found['delvto_s']:.4g} s with delvto, "
        f"share {found['share']:.3g}")
    return {"shifted_cell_share": float(found["share"]), "shifted_cell_comparisons": len(rows),
            "vth_sup_mV": 1000 * vth_sup}
