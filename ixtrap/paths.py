# Composed path decks and their comparisons

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import netlist, progress, spice
from .opensta import NUMBER, SDC, Export, PathError, design_cells, export, read_export

CORNER = "tt"
TEMP_C = 25

# Slew thresholds of the kit's typical library, and the share of the swing where delays are taken
SLEW_LOW, SLEW_HIGH, DELAY_LEVEL = 0.2, 0.8, 0.5

# Bounds of the zero-shift rows
OPENSTA_BOUND_PCT = 25.0
ALONE_BOUND_SHARE, ALONE_BOUND_S = 0.05, 2e-12
STEPS_PER_STAGE = 6


# Deck composition

def node(export, instance, port):
    return export.pins.get(f"{instance}/{port}", f"open_{instance}_{port}".lower())


@dataclass(frozen=True)
class Timing:
    """Clock, stimulus and simulation step at one supply."""
    supply: float
    period: float
    edge: float
    max_step: float

    @property
    def release(self):
        """Midpoint of the reset's release."""
        return self.edge

    @property
    def events(self):
        """Clock edges that launch Q high and low.

        The first comes one whole period after the reset's release has ended, so that a shifted launch
        flip-flop recovers from its reset before it launches.
        """
        first = self.release + self.edge + self.period
        return {"rise": first, "fall": first + self.period}

    @property
    def data_change(self):
        """Midpoint of D's fall, half a period from both launch edges."""
        return self.events["rise"] + self.period / 2

    @property
    def settle_times(self):
        """Just before the ramp of the launch edge that follows each event."""
        return {edge: at + self.period - self.edge for edge, at in self.events.items()}

    @property
    def stop(self):
        return self.events["fall"] + self.period


def _ramp(start_level, end_level, at, edge):
    """PWL points of a ramp whose midpoint is at 'at', rail to rail in 'edge'."""
    return [(at - edge / 2, start_level), (at + edge / 2, end_level)]


def stimulus(timing):
    """Supply, clock, data and reset sources: the reset released, a whole period, then Q launched high and low.

    The clock has a 50 % duty cycle, so D falls with the clock, half a period from either rising edge.
    """
    v, period, edge = timing.supply, timing.period, timing.edge
    first, second = timing.events["rise"], timing.events["fall"]
    clock = [(0, 0)] + _ramp(0, v, first, edge) + _ramp(v, 0, first + period / 2, edge) + _ramp(0, v, second, edge) \
        + _ramp(v, 0, second + period / 2, edge)
    data = [(0, v)] + _ramp(v, 0, timing.data_change, edge)
    reset = [(0, 0)] + _ramp(0, v, timing.release, edge)
    return "\n".join([f"vdd vdd 0 dc {v:.6g}", _pwl("vclk", "clk", clock, timing.stop), _pwl("vd", "d", data, timing.stop),
                      _pwl("vrst", "rst_n", reset, timing.stop)])


def _pwl(name, net, points, stop):
    points = list(points)
    if points[-1][0] < stop:
        points.append((stop, points[-1][1]))
    body = "\n".join(f"+ {time:.9g} {value:.9g}" for time, value in points)
    return f"{name} {net} 0 pwl(\n{body}\n+ )"


def instance_line(export, instance, shifts=None):
    cell = export.instances[instance]
    nodes = " ".join(node(export, instance, port) for port in export.ports[cell])
    values = " ".join(f"dvt_{transistor.lower()}={value:.9g}" for transistor, value in sorted((shifts or {}).items()))
    return f"x{instance} {nodes} {cell}" + (f" {values}" if values else "")


@dataclass(frozen=True)
class Measure:
    name: str
    path: str
    edge: str
    stage: int
    quantity: str
    command: str


def _cross(edge, level, timing, at):
    word = "rise" if edge == "rise" else "fall"
    return f"val={level * timing.supply:.9g} {word}=1 td={at:.9g}"


def measures(export, timing, selected=None):
    """One delay and slew per stage and one delay per path, each edge in its own event window."""
    found = []
    for path in export.paths if selected is None else selected:
        start = timing.events[path.launch_edge] - timing.edge
        key = f"{path.name}_{path.edge}"
        for stage in path.stages:
            source = node(export, *stage.input_pin.rsplit("/", 1))
            target = node(export, *stage.output_pin.rsplit("/", 1))
            found.append(Measure(f"d_{key}_{stage.index}", path.name, path.edge, stage.index, "delay",
                                 f"trig v({source}) {_cross(stage.input_edge, DELAY_LEVEL, timing, start)} "
                                 f"targ v({target}) {_cross(stage.output_edge, DELAY_LEVEL, timing, start)}"))
            first, second = (SLEW_LOW, SLEW_HIGH) if stage.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            found.append(Measure(f"s_{key}_{stage.index}", path.name, path.edge, stage.index, "slew",
                                 f"trig v({target}) {_cross(stage.output_edge, first, timing, start)} "
                                 f"targ v({target}) {_cross(stage.output_edge, second, timing, start)}"))
        end = node(export, *path.capture_pin.rsplit("/", 1))
        found.append(Measure(f"p_{key}", path.name, path.edge, 0, "path",
                             f"trig v(clk) {_cross('rise', DELAY_LEVEL, timing, start)} "
                             f"targ v({end}) {_cross(path.edge, DELAY_LEVEL, timing, start)}"))
    return found


def measured_nodes(export, selected=None):
    found = {"clk"}
    for path in export.paths if selected is None else selected:
        for stage in path.stages:
            found.add(node(export, *stage.input_pin.rsplit("/", 1)))
            found.add(node(export, *stage.output_pin.rsplit("/", 1)))
    return sorted(found)


def wire_lines(export, instances=None):
    """A capacitor for the wire load of every path net that the instances reach (every instance by default)."""
    nets = set(export.nets)
    if instances is not None:
        nets &= {node(export, instance, port) for instance in instances
                 for port in export.ports[export.instances[instance]]}
    return [f"cw_{net} {net} 0 {export.capacitance[net]['wire_pF']:.9g}p" for net in sorted(nets)
            if export.capacitance[net]["wire_pF"] > 0]


def compose(export, timing, cells_file, model_lines, shifts=None, title="zero shift", write_raw=False):
    """One deck of every path, with the shifted cells; shifts maps an instance to {transistor: volts}."""
    shifts = shifts or {}
    unknown = sorted(set(shifts) - set(export.instances))
    if unknown:
        raise PathError(f"shifts name instances that the paths lack: {', '.join(unknown[:5])}")
    wires = wire_lines(export)
    found = measures(export, timing)
    control = [f"tran {timing.max_step / 10:.6g} {timing.stop:.9g} 0 {timing.max_step:.6g}"]
    control += [f"meas tran {measure.name} {measure.command}" for measure in found]
    if write_raw:
        control.append("write waves.raw")
    return spice.render("path_deck.cir", title=title, supply=f"{timing.supply:.6g}", models=model_lines,
                        cells=str(Path(cells_file).resolve()), temp=f"{TEMP_C:g}", stimulus=stimulus(timing),
                        wires="\n".join(wires),
                        instances="\n".join(instance_line(export, instance, shifts.get(instance))
                                            for instance in sorted(export.instances)),
                        saves=" ".join(f"v({name})" for name in measured_nodes(export)),
                        control="\n".join(control))


RESULT_COLUMNS = ("path", "edge", "stage", "instance", "cell", "arc", "delay_s", "slew_s", "status", "reason")


def results(export, values, selected=None):
    """Stage and path rows from measured values; a failed measurement fails every row of its path."""
    rows = []
    for path in export.paths if selected is None else selected:
        key = f"{path.name}_{path.edge}"
        names = [f"p_{key}"] + [f"{kind}_{key}_{stage.index}" for stage in path.stages for kind in ("d", "s")]
        reasons = [values[name][1] for name in names if values[name][0] is None]
        # A stage whose output never settles in its window reads as a negative slew or delay.
        reasons += [f"measurement {name} is not positive" for name in names
                    if values[name][0] is not None and values[name][0] <= 0]
        status, reason = ("failed", reasons[0]) if reasons else ("ok", "")

        def value(name):
            return math.nan if reasons else values[name][0]

        rows.append({"path": path.name, "edge": path.edge, "stage": 0, "instance": "", "cell": "",
                     "arc": "path", "delay_s": value(f"p_{key}"), "slew_s": math.nan, "status": status, "reason": reason})
        for stage in path.stages:
            rows.append({"path": path.name, "edge": path.edge, "stage": stage.index, "instance": stage.instance,
                         "cell": stage.cell, "arc": stage.arc, "delay_s": value(f"d_{key}_{stage.index}"),
                         "slew_s": value(f"s_{key}_{stage.index}"), "status": status, "reason": reason})
    return pd.DataFrame(rows, columns=RESULT_COLUMNS)


def simulate(export, timing, cells_file, model_lines, kit, folder, shifts=None, title="zero shift", write_raw=False):
    """Run one composed deck and return its stage and path rows."""
    deck = compose(export, timing, cells_file, model_lines, shifts, title, write_raw)
    outputs = ("waves.raw",) if write_raw else ()
    spice.run(deck, folder, kit, name="paths", outputs=outputs, measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "paths"), [m.name for m in measures(export, timing)])
    return results(export, values)


# Time scale of a supply

PROBE_WINDOWS = (4e-9, 32e-9, 256e-9, 2.048e-6, 16.384e-6)
PROBE_POINTS = 4000


def stage_delay(kit, supply, folder, model_lines):
    """Mean rise and fall delay of a loaded sg13g2_nand2_1 at a supply, from the shortest window that resolves it."""
    for window in PROBE_WINDOWS:
        step = window / PROBE_POINTS
        rise_start, fall_start = window / 8, window * 9 / 16
        edge = window / 400
        deck = spice.render("supply_scale.cir", models=model_lines, cells=str(kit.file(kit.cell_netlist)),
                            temp=f"{TEMP_C:g}", supply=f"{supply:.6g}", rise_start=f"{rise_start:.6g}",
                            rise_end=f"{rise_start + edge:.6g}", fall_start=f"{fall_start:.6g}",
                            fall_end=f"{fall_start + edge:.6g}", step=f"{step:.6g}", stop=f"{window:.6g}",
                            half=f"{supply / 2:.6g}")
        spice.run(deck, folder, kit, name="supply_scale", measurements=True)
        values = spice.read_measurements(spice.log_path(folder, "supply_scale"), ("rise", "fall"))
        delays = [value for value, _ in values.values()]
        # Resolved: both edges crossed inside their half of the window, over at least 10 steps
        if all(value is not None and 10 * step < value < window * 3 / 8 for value in delays):
            return float(np.mean(delays))
    raise PathError(f"supply {supply:g} V: sg13g2_nand2_1 does not switch within {PROBE_WINDOWS[-1]:g} s")


def first_timing(export, supply, scale, clock_edge_ns):
    """Clock period, edge and a coarse step at a supply: OpenSTA's figures at V_nom times the supply's scale."""
    slowest = max(path.arrival_ns for path in export.paths) * 1e-9
    fastest = min(stage.delay_ns for path in export.paths for stage in path.stages) * 1e-9
    if fastest <= 0:
        raise PathError(f"{export.folder}: a stage delay of OpenSTA is not positive")
    return Timing(supply, period=PERIOD_PER_PATH * slowest * scale,
                  edge=clock_edge_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW) * scale,
                  max_step=fastest * scale / FIRST_STEPS_PER_STAGE)


def final_timing(first, rows):
    """The period and step of the measured pass from the first pass's slowest path and fastest stage."""
    paths_ = rows[(rows["stage"] == 0) & (rows["status"] == "ok")]
    if len(paths_) != len(rows[rows["stage"] == 0]):
        failed = rows[rows["status"] != "ok"].iloc[0]
        raise PathError(f"first pass at {first.supply:g} V: path {failed['path']} {failed['edge']} failed: {failed['reason']}")
    slowest = float(paths_["delay_s"].max())
    return Timing(first.supply, period=PERIOD_PER_PATH * slowest, edge=first.edge,
                  max_step=STEP_MARGIN * fastest_stage(rows) / STEPS_PER_STAGE)


def check_timing(timing, rows):
    """The measured pass must keep six steps in its fastest stage and its slowest path in the first half period."""
    fastest = fastest_stage(rows)
    if timing.max_step > fastest / STEPS_PER_STAGE:
        raise PathError(f"at {timing.supply:g} V the step {timing.max_step:.4g} s exceeds a sixth of the fastest "
                        f"stage, {fastest:.4g} s")
    slowest = float(rows[rows["stage"] == 0]["delay_s"].max())
    if not slowest < timing.period / 2:
        raise PathError(f"at {timing.supply:g} V the slowest path, {slowest:.4g} s, exceeds half the period")


# The period holds the slowest path three times over. The first pass runs at a third of a stage;
# the measured pass at a sixth, less 2 %, so that a slightly faster stage in it still has six steps.
PERIOD_PER_PATH = 3.0
FIRST_STEPS_PER_STAGE = 3
STEP_MARGIN = 0.98


def clock_transition(sdc=SDC):
    found = re.findall(rf"^\s*set_clock_transition\s+({NUMBER})\s", Path(sdc).read_text(), re.M)
    if len(found) != 1:
        raise PathError(f"{sdc}: no single set_clock_transition")
    return float(found[0])


def fastest_stage(rows):
    stages = rows[(rows["stage"] > 0) & (rows["status"] == "ok")]
    if stages.empty:
        raise PathError("no stage was measured")
    return float(stages["delay_s"].min())


# Each stage alone

def stage_instances(export):
    """Every instance that is a stage of some path, with that path's stages."""
    found = {}
    for path in export.paths:
        for stage in path.stages:
            found.setdefault(stage.instance, []).append((path, stage))
    return found


def loads(export, net, driver):
    """Instances with an input on a net, other than its driver."""
    found = []
    for instance in sorted(export.instances):
        if instance == driver:
            continue
        for port in export.ports[export.instances[instance]]:
            if export.pins.get(f"{instance}/{port}") == net:
                found.append(instance)
                break
    return found


def _alone_node(export, copy, instance, port, keep):
    """Node of a port in one stage's copy: shared stimulus and rails, kept nets, else a node of the copy."""
    name = node(export, instance, port)
    if name in ("0", "vdd", "clk", "d", "rst_n") or name in keep:
        return keep.get(name, name)
    return f"{copy}_{instance}_{port}".lower()


def alone_deck(export, timing, waves, kit, model_lines, title, instances=None):
    """Stage instances as the kit's own cells, each driven by its recorded input and loaded as in the paths."""
    lines = []
    found = []
    every = stage_instances(export)
    for instance in instances or list(every):
        uses = every[instance]
        copy = f"a_{instance}"
        path, stage = uses[0]
        input_net = node(export, *stage.input_pin.rsplit("/", 1))
        output_net = node(export, *stage.output_pin.rsplit("/", 1))
        keep = {output_net: f"{copy}_out"}
        if input_net != "clk":
            keep[input_net] = f"{copy}_in"
            times, values = simplify(*waves[input_net], WAVE_TOLERANCE * timing.supply)
            lines.append(_pwl(f"v{copy}_in", f"{copy}_in", zip(times, values), timing.stop))
        # The stage's loads, and the loads of any load that is the next stage of a path, so that the
        # next stage switches as it does in the paths.
        members = [instance] + loads(export, output_net, instance)
        wires = [output_net]
        for member in members[1:]:
            for _, following in every.get(member, [])[:1]:
                net = node(export, *following.output_pin.rsplit("/", 1))
                keep.setdefault(net, f"{copy}_{net}")
                wires.append(net)
                members += [load for load in loads(export, net, member) if load not in members]
        for member in members:
            cell = export.instances[member]
            nodes = " ".join(_alone_node(export, copy, member, port, keep) for port in export.ports[cell])
            lines.append(f"x{copy}_{member} {nodes} {cell}")
        for net in wires:
            wire = export.capacitance[net]["wire_pF"]
            if wire > 0:
                lines.append(f"c{copy}_{net} {keep[net]} 0 {wire:.9g}p")
        for path_, stage_ in uses:
            start = timing.events[path_.launch_edge] - timing.edge
            key = f"{path_.name}_{path_.edge}_{stage_.index}"
            source = "clk" if input_net == "clk" else f"{copy}_in"
            first, second = (SLEW_LOW, SLEW_HIGH) if stage_.output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            found.append(Measure(f"d_{key}", path_.name, path_.edge, stage_.index, "delay",
                                 f"trig v({source}) {_cross(stage_.input_edge, DELAY_LEVEL, timing, start)} "
                                 f"targ v({copy}_out) {_cross(stage_.output_edge, DELAY_LEVEL, timing, start)}"))
            found.append(Measure(f"s_{key}", path_.name, path_.edge, stage_.index, "slew",
                                 f"trig v({copy}_out) {_cross(stage_.output_edge, first, timing, start)} "
                                 f"targ v({copy}_out) {_cross(stage_.output_edge, second, timing, start)}"))
    saves = sorted({word for measure in found for word in re.findall(r"v\((\S+?)\)", measure.command)})
    control = [f"tran {timing.max_step / 10:.6g} {timing.stop:.9g} 0 {timing.max_step:.6g}"]
    control += [f"meas tran {measure.name} {measure.command}" for measure in found]
    deck = spice.render("stage_alone.cir", title=title, models=model_lines, cells=str(kit.file(kit.cell_netlist)),
                        temp=f"{TEMP_C:g}", stimulus=stimulus(timing), stages="\n".join(lines),
                        saves=" ".join(f"v({name})" for name in saves), control="\n".join(control))
    return deck, found


# A recorded input may leave out points that lie within this share of the supply of the line through its neighbours.
WAVE_TOLERANCE = 1e-4


def simplify(times, values, tolerance):
    """The points of a piecewise-linear waveform that keep it within a tolerance (Ramer, Douglas and Peucker)."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise PathError("a waveform needs two or more points, as many times as values")
    if np.any(np.diff(times) < 0):
        raise PathError("a waveform's times must not fall")
    keep = np.zeros(len(times), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        slope = (values[last] - values[first]) / (times[last] - times[first]) if times[last] > times[first] else 0.0
        line = values[first] + slope * (times[inner] - times[first])
        errors = np.abs(values[inner] - line)
        farthest = int(np.argmax(errors))
        if errors[farthest] > tolerance:
            middle = first + 1 + farthest
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return times[keep], values[keep]


def read_waves(path, nets):
    plots = spice.read_raw(path)
    plot = plots[-1]
    if "time" not in plot:
        raise PathError(f"{path}: no time axis")
    waves = {}
    for net in nets:
        trace = plot.get(f"v({net})".lower(), plot.get(net.lower()))
        if trace is None:
            raise PathError(f"{path}: no waveform of {net}")
        waves[net] = (plot["time"], trace)
    return waves


def simulate_alone(export, timing, waves, kit, model_lines, folder, title, instances=None):
    deck, found = alone_deck(export, timing, waves, kit, model_lines, title, instances)
    spice.run(deck, folder, kit, name="alone", measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "alone"), [measure.name for measure in found])
    rows = []
    for measure in found:
        if measure.quantity != "delay":
            continue
        key = f"{measure.path}_{measure.edge}_{measure.stage}"
        delay, slew = values[f"d_{key}"], values[f"s_{key}"]
        reasons = [reason for value, reason in (delay, slew) if value is None]
        reasons += [f"measurement of {key} is not positive" for value, _ in (delay, slew)
                    if value is not None and value <= 0]
        rows.append({"path": measure.path, "edge": measure.edge, "stage": measure.stage,
                     "delay_s": math.nan if reasons else delay[0], "slew_s": math.nan if reasons else slew[0],
                     "status": "failed" if reasons else "ok", "reason": reasons[0] if reasons else ""})
    return pd.DataFrame(rows)


# Comparisons

def opensta_errors(export, composed):
    """Every path and stage delay of the composed deck against OpenSTA, in percent of OpenSTA's value."""
    rows = []
    for path in export.paths:
        mine = composed[(composed["path"] == path.name) & (composed["edge"] == path.edge)]
        if mine.empty or (mine["status"] != "ok").any():
            raise PathError(f"path {path.key} has no measured delay to compare with OpenSTA")
        pairs = [(0, "path", path.arrival_ns, float(mine[mine["stage"] == 0]["delay_s"].iloc[0]))]
        for stage in path.stages:
            row = mine[mine["stage"] == stage.index].iloc[0]
            pairs.append((stage.index, "stage", stage.delay_ns, float(row["delay_s"])))
        for index, kind, reference, value in pairs:
            rows.append({"path": path.name, "edge": path.edge, "stage": index, "kind": kind,
                         "opensta_s": reference * 1e-9, "ngspice_s": value,
                         "error_pct": 100 * (value / (reference * 1e-9) - 1)})
    return pd.DataFrame(rows)


def alone_share(composed, alone):
    """Every stage delay and slew against the cell alone, as a share of 5 % of the lone cell's figure or 2 ps."""
    merged = composed[composed["stage"] > 0].merge(alone, on=("path", "edge", "stage"), suffixes=("", "_alone"),
                                                    how="outer", indicator=True)
    if (merged["_merge"] != "both").any():
        raise PathError("the composed deck and the lone cells measured different stages")
    failed = merged[(merged["status"] != "ok") | (merged["status_alone"] != "ok")]
    if not failed.empty:
        row = failed.iloc[0]
        raise PathError(f"stage {row['stage']} of {row['path']} {row['edge']} failed: {row['reason'] or row['reason_alone']}")
    rows = []
    for quantity in ("delay", "slew"):
        mine, theirs = merged[f"{quantity}_s"], merged[f"{quantity}_s_alone"]
        bound = np.maximum(ALONE_BOUND_SHARE * theirs.abs(), ALONE_BOUND_S)
        rows.append(pd.DataFrame({"path": merged["path"], "edge": merged["edge"], "stage": merged["stage"],
                                  "instance": merged["instance"], "quantity": quantity, "composed_s": mine,
                                  "alone_s": theirs, "share": (mine - theirs).abs() / bound}))
    return pd.concat(rows, ignore_index=True)


def worst(frame, column, absolute=True):
    """The row with the largest (absolute) value of a column."""
    if frame.empty:
        raise PathError(f"nothing to pick the worst {column} from")
    values = frame[column].abs() if absolute else frame[column]
    if values.isna().any():
        raise PathError(f"a {column} is not a number")
    return frame.loc[values.idxmax()]


# The zero-shift step

def _probe_job(arguments):
    kit, supply, folder, model_lines = arguments
    return supply, stage_delay(kit, supply, folder, model_lines)


def _composed_job(arguments):
    export, timing, cells_file, model_lines, kit, folder, write_raw = arguments
    return timing.supply, simulate(export, timing, cells_file, model_lines, kit, folder, write_raw=write_raw,
                                   title=f"every path at zero shift at {timing.supply:g} V")


def _alone_job(arguments):
    export, timing, waves, kit, model_lines, folder, instance = arguments
    return timing.supply, simulate_alone(export, timing, waves, kit, model_lines, folder,
                                         f"{instance} at {timing.supply:g} V", [instance])


@dataclass
class ZeroShift:
    export: Export
    timings: dict
    first: dict
    composed: dict
    alone: dict
    scale: dict


def label(supply):
    return f"{supply:.3f}V".replace(".", "p")


def zero_shift(kit, vnom, supplies, folder, workers, model_lines, say=print):
    """Export the paths, compose them at zero shift at each supply and simulate every stage alone."""
    folder = Path(folder)
    started = time.perf_counter()
    export(kit, folder / "export")
    found = read_export(folder / "export", kit, vnom)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells())
    cells_file = folder / "shifted_cells.sp"
    cells_file.write_text(netlist.shifted_library(cells, kit.cell_netlist))
    say(f"paths: {len(found.paths)} paths and {len(found.instances)} instances exported by OpenSTA to {folder / 'export'}")

    with spice.pool(workers) as pool:
        probes = [(kit, supply, folder / "runs" / f"scale_{label(supply)}", model_lines)
                  for supply in sorted({vnom, *supplies})]
        delays = dict(progress.results(_probe_job, probes, "paths supply probes", say, pool=pool))
        scale = {supply: delays[supply] / delays[vnom] for supply in supplies}
        transition = clock_transition()
        first_timings = {supply: first_timing(found, supply, scale[supply], transition) for supply in supplies}
        jobs = [(found, timing, cells_file, model_lines, kit, folder / "runs" / f"first_{label(supply)}", False)
                for supply, timing in first_timings.items()]
        first = dict(progress.results(_composed_job, jobs, "paths first pass", say, pool=pool))
        timings = {supply: final_timing(first_timings[supply], first[supply]) for supply in supplies}
        jobs = [(found, timing, cells_file, model_lines, kit, folder / "runs" / f"paths_{label(supply)}", True)
                for supply, timing in timings.items()]
        composed = dict(progress.results(_composed_job, jobs, "paths measured pass", say, pool=pool))
        for supply in supplies:
            check_timing(timings[supply], composed[supply])
            say(f"paths at {supply:g} V: supply scale {scale[supply]:.3g}, period {timings[supply].period:.4g} s, "
                f"step {timings[supply].max_step:.4g} s")

        jobs = []
        for supply in supplies:
            waves = read_waves(folder / "runs" / f"paths_{label(supply)}" / "waves.raw", measured_nodes(found))
            jobs += [(found, timings[supply], waves, kit, model_lines,
                      folder / "runs" / f"alone_{label(supply)}" / instance, instance)
                     for instance in stage_instances(found)]
        alone = {}
        for supply, rows in progress.results(_alone_job, jobs, "paths stages alone", say, pool=pool):
            alone.setdefault(supply, []).append(rows)
        alone = {supply: pd.concat(rows, ignore_index=True) for supply, rows in alone.items()}
    say(f"paths: zero-shift decks at {', '.join(f'{supply:g} V' for supply in supplies)} in "
        f"{time.perf_counter() - started:.1f} s")
    return ZeroShift(found, timings, first, composed, alone, scale)


def figures(study, vnom, vth_sup):
    """Figures of the zero-shift rows."""
    found = {}
    errors = opensta_errors(study.export, study.composed[vnom])
    for kind in ("path", "stage"):
        row = worst(errors[errors["kind"] == kind], "error_pct")
        found[f"opensta_{kind}_delay_error_pct"] = abs(float(row["error_pct"]))
    for name, supply in (("vnom", vnom), ("vth_sup", vth_sup)):
        row = worst(alone_share(study.composed[supply], study.alone[supply]), "share", absolute=False)
        found[f"alone_{name}_share"] = float(row["share"])
    found["vth_sup_mV"] = 1000 * vth_sup
    return found


def write(study, folder, vnom, vth_sup):
    """Tables of the step under its folder."""
    folder = Path(folder)
    timing = pd.DataFrame([{"supply_V": supply, "scale": study.scale[supply], "period_s": timing.period,
                            "edge_s": timing.edge, "max_step_s": timing.max_step,
                            "fastest_stage_s": fastest_stage(study.composed[supply])}
                           for supply, timing in study.timings.items()])
    timing.to_csv(folder / "timing.csv", index=False, float_format="%.6g")
    for supply in study.timings:
        study.composed[supply].to_csv(folder / f"zero_shift_{label(supply)}.csv", index=False, float_format="%.6g")
        alone_share(study.composed[supply], study.alone[supply]).to_csv(
            folder / f"alone_{label(supply)}.csv", index=False, float_format="%.6g")
    opensta_errors(study.export, study.composed[vnom]).to_csv(folder / "opensta.csv", index=False, float_format="%.6g")
