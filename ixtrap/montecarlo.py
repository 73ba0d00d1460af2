# Monte Carlo path decks

import math
import re
import resource
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import netlist, paths, progress, spice, variability
from .kit import delvto_subcircuits
from .waves import Crossing, WaveError, crossing_time
from .opensta import FLOP, design_cells, export, read_export
from .paths import (SLEW_HIGH, SLEW_LOW, TEMP_C, Timing, instance_line, loads, measured_nodes, measures, node,
                    results, stimulus, wire_lines)

# Population number of the Monte Carlo samples; the held-out samples take the next one
MONTECARLO_POPULATION = 6
HELD_OUT_POPULATION = 7

# Margins of a condition's step and period, taken from its mean-shifted paths. The step keeps six points in
# the fastest stage and three between the 20 % and 80 % points of the fastest slew, where the crossings are read
# from a cubic through the computed points (crossing_time). The period holds the slowest path twice over.
# Internal stack nodes settle through leakage long after the outputs, so a sg13g2_a21oi_1 rise stage moved by
# 0.97 % at 1.5 times the slowest path and by 0.62 % at twice it, against the second simulation at three times.
STEPS_PER_STAGE = 6
STEPS_PER_SLEW = 3
STEP_MARGIN = 0.98
PERIOD_PER_PATH = 2.0

# A path has settled when its capture pin lies within this share of the swing of its final level.
SETTLE_SHARE = 0.1
RERUN_PERIOD_FACTOR = 2

# The timing search doubles the first pass's period at most this often, and refines its step at most this often.
SEARCH_DOUBLINGS = 4
REFINE_PASSES = 3
CHAIN = "chain"

# The second simulation: half the step, the path step's period and whole capture flip-flops
REFERENCE_STEP_FACTOR = 0.5
REFERENCE_PERIOD_PER_PATH = 3.0
REFERENCE_BOUNDS_PCT = {"path": 0.5, "stage": 1.0, "slew": 2.0}

# Load model of a capture flip-flop: its D input stage and the master's input transmission gate, held off with
# its far side at ground, as it is while the clock is high. Without the gate the stage's output node is too light,
# and a nand2 fall slew on the capture pin read 1.7 % long against whole flip-flops; with it, 0.01 %.
CAPTURE_STAGE = ("XN0", "XN1", "XP0", "XP1", "XN4", "XP4")
CAPTURE_TIES = {"clkneg": "VSS", "clkpos": "VDD", "net6": "VSS"}
CAPTURE_CELL = f"{FLOP}_dstage"


class MonteCarloError(Exception):
    pass


# Device sizes

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, where):
    """A SPICE number with an optional scale suffix, such as 420.00n or 1.12u."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise MonteCarloError(f"{where}: '{text}' is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def device_size(cell, transistor):
    """W and L in um and the multiplier of one transistor line."""
    where = f"{cell.name} {transistor.name}"
    values = {}
    for key, default in (("w", None), ("l", None), ("m", "1")):
        text = transistor.value(key) or default
        if text is None:
            raise MonteCarloError(f"{where}: no {key}= on the transistor line")
        values[key] = spice_number(text, f"{where} {key}=")
    return values["w"] * 1e6, values["l"] * 1e6, values["m"]


# Deck contents

@dataclass(frozen=True)
class Contents:
    """The paths of one deck, the instances that they need and the capture flip-flops that only load them."""
    export: object
    paths: tuple
    instances: tuple
    captures: frozenset

    @property
    def names(self):
        return tuple(dict.fromkeys(path.name for path in self.paths))


def contents(export, names):
    """Every stage of the named paths, every instance with an input on a stage's output, and the captures."""
    known = list(dict.fromkeys(path.name for path in export.paths))
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise MonteCarloError(f"paths {', '.join(unknown) or '(none)'} are not paths of the export "
                              f"(known: {', '.join(known)})")
    selected = tuple(path for path in export.paths if path.name in names)
    stages, instances = set(), set()
    for path in selected:
        for stage in path.stages:
            stages.add(stage.instance)
            instances.add(stage.instance)
            instances.update(loads(export, node(export, *stage.output_pin.rsplit("/", 1)), stage.instance))
    captures = {path.capture_pin.rsplit("/", 1)[0] for path in selected} - stages
    wrong = [instance for instance in captures if export.instances[instance] != FLOP]
    if wrong:
        raise MonteCarloError(f"capture instance {wrong[0]} is a {export.instances[wrong[0]]}, not a {FLOP}")
    return Contents(export, selected, tuple(sorted(instances)), frozenset(captures))


def device_rows(contents, cells):
    """(instance path, polarity, W, L, multiplier) of every transistor of every instance, whole capture cells too.

    The draws of a sample do not depend on the capture model, so a deck with whole capture flip-flops carries
    the same shifts on the transistors that both decks hold.
    """
    rows = []
    for instance in contents.instances:
        cell = cells[contents.export.instances[instance]]
        for transistor in cell.transistors:
            rows.append((f"{instance}/{transistor.name}", transistor.polarity, *device_size(cell, transistor)))
    return rows


def capture_subcircuit(cell):
    """The shifted load model of the flip-flop, with the ports that it reaches."""
    kept = []
    for device in cell.transistors:
        if device.name in CAPTURE_STAGE:
            nets = {key: CAPTURE_TIES.get(getattr(device, key), getattr(device, key)) for key in ("drain", "gate", "source")}
            kept.append(replace(device, **nets))
    if len(kept) != len(CAPTURE_STAGE):
        raise MonteCarloError(f"{cell.name}: the D input stage {', '.join(CAPTURE_STAGE)} is not in the cell")
    reached = {net for device in kept for net in (device.drain, device.gate, device.source, device.bulk)}
    ports = tuple(port for port in cell.ports if port in reached)
    text = netlist.shifted_subcircuit(netlist.Cell(CAPTURE_CELL, ports, tuple(kept)))
    return ports, text


def cell_library(cells, source):
    """The shifted cells and the capture load model, as one file."""
    _, capture = capture_subcircuit(cells[FLOP])
    return (netlist.shifted_library(cells, source)
            + f"\n* Load model of a capture flip-flop: the D input stage of {FLOP} and its master's input transmission"
            f"\n* gate, held off\n{capture}\n")


# Shifts

def shift_table(devices, time_zero_mV, dependent_mV):
    """{instance: {transistor: V}} from the draws of one sample under one condition."""
    table = {}
    for path, value in zip(devices.paths, np.asarray(time_zero_mV) + np.asarray(dependent_mV)):
        instance, transistor = path.rsplit("/", 1)
        table.setdefault(instance, {})[transistor] = float(value) / 1000
    return table


def check_shifts(contents, cells, shifts):
    """Every transistor of every instance has exactly one shift, and nothing else does."""
    unknown = sorted(set(shifts) - set(contents.instances))
    if unknown:
        raise MonteCarloError(f"the shift table names instances that the paths lack: {', '.join(unknown[:5])}")
    for instance in contents.instances:
        expected = {device.name for device in cells[contents.export.instances[instance]].transistors}
        given = set(shifts.get(instance, {}))
        if given != expected:
            missing, extra = sorted(expected - given), sorted(given - expected)
            detail = (f"no shift for {', '.join(missing[:5])}" if missing else
                      f"shifts for transistors that it lacks: {', '.join(extra[:5])}")
            raise MonteCarloError(f"instance {instance} ({contents.export.instances[instance]}): {detail}")
        bad = [name for name, value in shifts[instance].items() if not math.isfinite(value)]
        if bad:
            raise MonteCarloError(f"instance {instance}: shift of {bad[0]} is not a number")


def mean_shift_table(contents, cells, model, condition, vth_cc_V):
    """The condition's mean time-dependent shift on every transistor, and no time-zero shift."""
    table = {}
    for instance in contents.instances:
        for device in cells[contents.export.instances[instance]].transistors:
            table.setdefault(instance, {})[device.name] = \
                model.mean_shift_mV(device.polarity, condition, vth_cc_V) / 1000
    return table


# One deck

def settle_measures(contents, timing):
    """The capture pin of every path and edge, read just before the launch edge that follows its event."""
    found = []
    for path in contents.paths:
        target = node(contents.export, *path.capture_pin.rsplit("/", 1))
        found.append((f"v_{path.name}_{path.edge}", path, target, timing.settle_times[path.launch_edge]))
    return found


# Measurements from the waveforms

WAVES = "waves.raw"
_CROSSING = re.compile(r"^trig v\((\S+)\) val=(\S+) (rise|fall)=1 td=(\S+) targ v\((\S+)\) val=(\S+) (rise|fall)=1 td=(\S+)$")


def crossings_of(item):
    """The trigger and target crossings of a path step measurement."""
    found = _CROSSING.match(item.command)
    if not found:
        raise MonteCarloError(f"measurement {item.name}: '{item.command}' is not a trigger and target crossing")
    words = found.groups()
    return (Crossing(words[0], float(words[1]), words[2], float(words[3])),
            Crossing(words[4], float(words[5]), words[6], float(words[7])))


def read_waves(path, nodes):
    """Time and the named node voltages of a raw file, at strictly rising times."""
    plot = spice.read_raw(path)[-1]
    if "time" not in plot:
        raise MonteCarloError(f"{path}: no time axis")
    times = plot["time"]
    keep = np.concatenate([[True], np.diff(times) > 0])
    waves = {}
    for name in nodes:
        trace = plot.get(f"v({name})".lower())
        if trace is None:
            raise MonteCarloError(f"{path}: no waveform of {name}")
        waves[name] = trace[keep]
    return times[keep], waves


def measure_waves(contents, timing, times, waves):
    """Every stage, path and settle measurement of a deck as {name: (value, reason)}, as read_measurements gives."""
    values = {}
    for item in measures(contents.export, timing, contents.paths):
        found = []
        problem = None
        for crossing in crossings_of(item):
            if crossing.node not in waves:
                raise MonteCarloError(f"measurement {item.name}: no waveform of {crossing.node}")
            try:
                found.append((crossing, crossing_time(times, waves[crossing.node], crossing)))
            except WaveError as error:
                problem = problem or f"measurement {item.name} failed: {error}"
                found.append((crossing, None))
        missing = [crossing for crossing, at in found if at is None]
        if problem:
            values[item.name.lower()] = (None, problem)
        elif missing:
            crossing = missing[0]
            values[item.name.lower()] = (None, f"measurement {item.name} failed: v({crossing.node}) does not "
                                               f"{crossing.sense} through {crossing.level:.4g} V after "
                                               f"{crossing.after:.4g} s")
        else:
            values[item.name.lower()] = (found[1][1] - found[0][1], None)
    for name, _, target, at in settle_measures(contents, timing):
        if target not in waves:
            raise MonteCarloError(f"measurement {name}: no waveform of {target}")
        if not times[0] <= at <= times[-1]:
            values[name] = (None, f"measurement {name} failed: {at:.4g} s lies outside the run")
        else:
            values[name] = (float(np.interp(at, times, waves[target])), None)
    return values


def compose(contents, timing, cells_file, model_lines, shifts=None, title="zero shift", whole_captures=False,
            measure=True):
    """One deck of the contents' paths; capture flip-flops are their D input stage unless whole_captures."""
    export = contents.export
    shifts = shifts or {}
    unknown = sorted(set(shifts) - set(contents.instances))
    if unknown:
        raise MonteCarloError(f"shifts name instances that the deck lacks: {', '.join(unknown[:5])}")
    capture_ports = None
    lines = []
    for instance in contents.instances:
        if instance in contents.captures and not whole_captures:
            if capture_ports is None:
                capture_ports = capture_ports_of(cells_file)
            nodes = " ".join(node(export, instance, port) for port in capture_ports)
            kept = {name: value for name, value in (shifts.get(instance) or {}).items() if name in CAPTURE_STAGE}
            values = " ".join(f"dvt_{name.lower()}={value:.9g}" for name, value in sorted(kept.items()))
            lines.append(f"x{instance} {nodes} {CAPTURE_CELL}" + (f" {values}" if values else ""))
        else:
            lines.append(instance_line(export, instance, shifts.get(instance)))
    wires = wire_lines(export, contents.instances)
    control = [f"tran {timing.max_step / 10:.6g} {timing.stop:.9g} 0 {timing.max_step:.6g}"]
    saves = ["v(clk)"]
    if measure:
        saves = [f"v({name})" for name in wave_nodes(contents)]
        control.append(f"write {WAVES}")
    return spice.render("path_deck.cir", title=title, supply=f"{timing.supply:.6g}", models=model_lines,
                        cells=str(Path(cells_file).resolve()), temp=f"{TEMP_C:g}", stimulus=stimulus(timing),
                        wires="\n".join(wires), instances="\n".join(lines),
                        saves=" ".join(sorted(set(saves))), control="\n".join(control))


def capture_ports_of(cells_file):
    """The ports of the capture load model in a cell file."""
    found = re.search(rf"^\.subckt\s+{CAPTURE_CELL}\s+(.*?)\s+dvt_", Path(cells_file).read_text(), re.M | re.I)
    if not found:
        raise MonteCarloError(f"{cells_file}: no subcircuit {CAPTURE_CELL}")
    return found.group(1).split()


def wave_nodes(contents):
    """Every node that a measurement of the deck reads."""
    found = set(measured_nodes(contents.export, contents.paths))
    found.update(node(contents.export, *path.capture_pin.rsplit("/", 1)) for path in contents.paths)
    return sorted(found)


RESULT_COLUMNS = ("path", "edge", "stage", "instance", "cell", "arc", "delay_s", "slew_s", "period_s", "status",
                  "reason")


def judge(contents, timing, values):
    """Rows of one run, and the path edges whose capture pin had not settled."""
    rows = results(contents.export, values, contents.paths)
    unsettled = {}
    for name, path, _, _ in settle_measures(contents, timing):
        value, reason = values[name]
        final = timing.supply if path.edge == "rise" else 0.0
        if value is None:
            unsettled[(path.name, path.edge)] = f"capture pin not read before the next launch edge: {reason}"
        elif abs(value - final) > SETTLE_SHARE * timing.supply:
            unsettled[(path.name, path.edge)] = (
                f"capture pin at {value:.4g} V before the next launch edge, more than {100 * SETTLE_SHARE:g} % of "
                f"the swing from {final:g} V at a period of {timing.period:.4g} s")
    rows["period_s"] = timing.period
    return rows, unsettled


def run_deck(contents, timing, cells_file, model_lines, kit, folder, shifts=None, title="", whole_captures=False):
    deck = compose(contents, timing, cells_file, model_lines, shifts, title, whole_captures)
    raw, = spice.run(deck, folder, kit, name="sample", outputs=(WAVES,))
    times, waves = read_waves(raw, wave_nodes(contents))
    # Drop the waveforms once read: a full study would keep gigabytes of them
    raw.unlink()
    return judge(contents, timing, measure_waves(contents, timing, times, waves))


def run_sample(contents, timing, cells_file, model_lines, kit, folder, shifts, title="", whole_captures=False):
    """Rows of one sample; an unsettled sample runs once more at twice the period, and its rows name that period.

    A path still unsettled then fails with the reason, and nothing is put in its place.
    """
    rows, unsettled = run_deck(contents, timing, cells_file, model_lines, kit, folder, shifts, title, whole_captures)
    if not unsettled:
        return rows
    longer = replace(timing, period=RERUN_PERIOD_FACTOR * timing.period)
    rows, unsettled = run_deck(contents, longer, cells_file, model_lines, kit, Path(folder) / "rerun", shifts,
                               f"{title}, rerun at twice the period", whole_captures)
    for (name, edge), reason in unsettled.items():
        mine = (rows["path"] == name) & (rows["edge"] == edge)
        rows.loc[mine, ["delay_s", "slew_s"]] = math.nan
        rows.loc[mine, "status"] = "failed"
        rows.loc[mine, "reason"] = reason
    return rows


# Step and period of a condition

def fastest(rows, quantity):
    found = rows[(rows["stage"] > 0) & (rows["status"] == "ok")][f"{quantity}_s"]
    if found.empty:
        raise MonteCarloError(f"no stage {quantity} was measured")
    return float(found.min())


def slowest_path(rows):
    found = rows[(rows["stage"] == 0) & (rows["status"] == "ok")]["delay_s"]
    if found.empty:
        raise MonteCarloError("no path delay was measured")
    return float(found.max())


def step_and_period(supply, edge, rows):
    """The timing that resolves the fastest stage and slew of rows and holds their slowest path."""
    failed = rows[rows["status"] != "ok"]
    if not failed.empty:
        row = failed.iloc[0]
        raise MonteCarloError(f"path {row['path']} {row['edge']} failed at {supply:g} V: {row['reason']}")
    step = STEP_MARGIN * min(fastest(rows, "delay") / STEPS_PER_STAGE, fastest(rows, "slew") / STEPS_PER_SLEW)
    return Timing(supply, period=PERIOD_PER_PATH * slowest_path(rows), edge=edge, max_step=step)


def check_resolution(timing, rows):
    """The measured pass keeps its step within a sixth of its fastest stage and a third of its fastest slew."""
    for quantity, count in (("delay", STEPS_PER_STAGE), ("slew", STEPS_PER_SLEW)):
        least = fastest(rows, quantity)
        if timing.max_step > least / count:
            raise MonteCarloError(f"at {timing.supply:g} V the step {timing.max_step:.4g} s exceeds 1/{count} of "
                                  f"the fastest stage {quantity}, {least:.4g} s")


@dataclass
class ConditionTiming:
    condition: object
    timing: Timing
    first: Timing
    passes: int
    rows: pd.DataFrame


def condition_timing(contents, start, cells_file, model_lines, kit, folder, mean_shifts, label, say=print):
    """Search the period at a coarse step until the mean-shifted paths settle, then set the step and period
    from them and check the result on a measured pass."""
    first = start
    for attempt in range(SEARCH_DOUBLINGS + 1):
        rows, unsettled = run_deck(contents, first, cells_file, model_lines, kit, Path(folder) / f"first_{attempt}",
                                   mean_shifts, f"{label}, mean shifts, first pass")
        if not unsettled and (rows["status"] == "ok").all():
            break
        first = replace(first, period=2 * first.period)
    else:
        raise MonteCarloError(f"{label}: the mean-shifted paths did not settle at a period of {first.period / 2:.4g} s")
    # Refine: a coarse pass reads slews long, so each measured pass sets the step again until it resolves its own
    for refined in range(REFINE_PASSES):
        timing = step_and_period(start.supply, start.edge, rows)
        rows, unsettled = run_deck(contents, timing, cells_file, model_lines, kit, Path(folder) / f"measured_{refined}",
                                   mean_shifts, f"{label}, mean shifts, measured pass")
        if unsettled:
            (name, edge), reason = next(iter(unsettled.items()))
            raise MonteCarloError(f"{label}: mean-shifted path {name} {edge} did not settle: {reason}")
        failed = rows[rows["status"] != "ok"]
        if not failed.empty:
            raise MonteCarloError(f"{label}: mean-shifted path {failed.iloc[0]['path']} {failed.iloc[0]['edge']} "
                                  f"failed: {failed.iloc[0]['reason']}")
        try:
            check_resolution(timing, rows)
            break
        except MonteCarloError:
            if refined == REFINE_PASSES - 1:
                raise
    say(f"montecarlo {label}: period {timing.period:.4g} s, step {timing.max_step:.4g} s "
        f"({attempt + 1} first and {refined + 1} measured passes)")
    return ConditionTiming(None, timing, first, attempt + 1, rows)


def reference_timing(timing, rows):
    """Half the step and three times the slowest mean-shifted path."""
    return replace(timing, period=REFERENCE_PERIOD_PER_PATH * slowest_path(rows),
                   max_step=REFERENCE_STEP_FACTOR * timing.max_step)


# The second simulation

def pick_samples(chain_delays):
    """Samples with the least, the median (the upper one of an even count) and the greatest chain delay.

    chain_delays maps a sample to its chain delay. A failed sample, whose delay is not finite, can't run again
    for comparison, so it is left out of the pick; it stands in the failure counts.
    """
    measured = {sample: value for sample, value in chain_delays.items() if math.isfinite(value)}
    if not measured:
        raise MonteCarloError(f"none of {len(chain_delays)} samples has a chain delay to pick from")
    ordered = sorted(measured, key=lambda sample: (measured[sample], sample))
    return {"least": ordered[0], "median": ordered[len(ordered) // 2], "greatest": ordered[-1]}


def chain_delay(rows, path=CHAIN):
    """Mean of the path's rise and fall delays, infinite when either failed."""
    mine = rows[(rows["path"] == path) & (rows["stage"] == 0)]
    if len(mine) != 2:
        raise MonteCarloError(f"no rise and fall delay of path {path}")
    if (mine["status"] != "ok").any():
        return math.inf
    return float(mine["delay_s"].mean())


def second_errors(rows, reference):
    """Errors of a Monte Carlo run against its second simulation, in percent of the second simulation."""
    keys = ["path", "edge", "stage"]
    merged = rows.merge(reference, on=keys, suffixes=("", "_reference"), how="outer", indicator=True)
    if (merged["_merge"] != "both").any():
        raise MonteCarloError("the deck and its second simulation measured different stages")
    failed = merged[(merged["status"] != "ok") | (merged["status_reference"] != "ok")]
    if not failed.empty:
        row = failed.iloc[0]
        raise MonteCarloError(f"{row['path']} {row['edge']} stage {row['stage']} failed: "
                              f"{row['reason'] or row['reason_reference']}")
    found = []
    for kind, mine, column in (("path", merged["stage"] == 0, "delay_s"), ("stage", merged["stage"] > 0, "delay_s"),
                               ("slew", merged["stage"] > 0, "slew_s")):
        part = merged[mine]
        error = 100 * (part[column] / part[f"{column}_reference"] - 1)
        found.append(pd.DataFrame({"path": part["path"], "edge": part["edge"], "stage": part["stage"],
                                   "kind": kind, "value_s": part[column], "reference_s": part[f"{column}_reference"],
                                   "error_pct": error}))
    return pd.concat(found, ignore_index=True)


def worst_errors(errors):
    """The worst absolute error of each kind, with its row."""
    found = {}
    for kind in REFERENCE_BOUNDS_PCT:
        part = errors[errors["kind"] == kind]
        if part.empty:
            raise MonteCarloError(f"no {kind} error to judge")
        if part["error_pct"].isna().any():
            raise MonteCarloError(f"a {kind} error is not a number")
        found[kind] = part.loc[part["error_pct"].abs().idxmax()]
    return found


# Sample count

# Comparisons that the quantile step makes: 2.5 % and 97.5 % points of every path edge, supply and condition
FULL_STUDY_COMPARISONS = 240
CI_COMPARISONS = 16
QUANTILE, CONFIDENCE = 0.025, 0.01


def sample_count(comparisons):
    """The least n for which 0.975^n <= 0.01 / (2 K): every distribution-free 99 % limit of the 2.5 % and 97.5 %
    points is finite, family-wise over K comparisons."""
    if comparisons < 1:
        raise MonteCarloError(f"{comparisons} comparisons: the count needs one or more")
    limit = CONFIDENCE / (2 * comparisons)
    count = math.ceil(math.log(limit) / math.log(1 - QUANTILE))
    # Guard the logarithm's rounding at an exact power
    while (1 - QUANTILE) ** count > limit:
        count += 1
    while count > 1 and (1 - QUANTILE) ** (count - 1) <= limit:
        count -= 1
    return count


# Draws of a profile

def conditions_of(model, supplies, vnom, names):
    """The named conditions at every supply, in the order of the model."""
    found = []
    for supply in supplies:
        listed = {condition.name: condition for condition in model.conditions(supply, vnom)}
        unknown = [name for name in names if name not in listed]
        if unknown:
            raise MonteCarloError(f"conditions {', '.join(unknown)} are unknown (known: {', '.join(listed)})")
        found += [listed[name] for name in names]
    return found


def draw(model, devices, conditions, vth_cc_V, sample, population=MONTECARLO_POPULATION):
    """Time-zero shifts and the time-dependent shifts of every condition of one sample, drawn together."""
    mean = model.mean_shifts(devices, conditions, vth_cc_V)
    return model.draw(devices, population, sample, mean)


# The deck bench

def start_timing(contents, supply, scale, clock_edge_ns):
    """A first pass at a supply from OpenSTA's figures of the contents' paths at V_nom, times the supply's scale."""
    slowest = max(path.arrival_ns for path in contents.paths) * 1e-9
    fastest_ = min(stage.delay_ns for path in contents.paths for stage in path.stages) * 1e-9
    if fastest_ <= 0:
        raise MonteCarloError("a stage delay of OpenSTA is not positive")
    return Timing(supply, period=paths.PERIOD_PER_PATH * slowest * scale,
                  edge=clock_edge_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW) * scale,
                  max_step=fastest_ * scale / paths.FIRST_STEPS_PER_STAGE)


def _timing_job(arguments):
    box, start, cells_file, model_lines, kit, folder, shifts, label = arguments
    return condition_timing(box, start, cells_file, model_lines, kit, folder, shifts, label, say=lambda _: None)


def _children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _sample_job(arguments):
    """Rows of one sample and the processor time of its ngspice runs, reruns included."""
    box, timing, cells_file, model_lines, kit, folder, shifts, title, whole = arguments
    started = _children_seconds()
    rows = run_sample(box, timing, cells_file, model_lines, kit, folder, shifts, title, whole)
    return rows, _children_seconds() - started


def label(condition):
    return f"{condition.name} at {condition.supply_V:g} V"


def folder_name(condition):
    return f"{paths.label(condition.supply_V)}_{condition.name}"


# The Monte Carlo step

HELD_OUT_SAMPLES = 50


def comparisons(contents, conditions):
    """K: the 2.5 % and 97.5 % points of every path edge under every supply and condition."""
    return 2 * len(contents.paths) * len(conditions)


@dataclass(frozen=True, order=True)
class SampleId:
    population: int
    sample: int

    @property
    def name(self):
        return f"p{self.population}_s{self.sample:04d}"


def sample_plan(count, held_out=HELD_OUT_SAMPLES):
    """Training samples of the Monte Carlo population, then the held-out samples of the next population."""
    if count <= held_out:
        raise MonteCarloError(f"{count} samples leave none for training beside {held_out} held out")
    return ([SampleId(MONTECARLO_POPULATION, sample) for sample in range(count - held_out)]
            + [SampleId(HELD_OUT_POPULATION, sample) for sample in range(held_out)])


@dataclass
class Setup:
    """What every run of a profile shares: the paths, cells, draws' devices, conditions and timings."""
    contents: Contents
    cells: dict
    cells_file: Path
    model: object
    devices: object
    conditions: list
    timings: dict
    vth_cc_V: dict
    model_lines: str
    kit: object
    folder: Path

    def shifts(self, sample_id):
        """Time-zero and time-dependent shifts of a sample, drawn once for every condition of the profile."""
        return draw(self.model, self.devices, self.conditions, self.vth_cc_V, sample_id.sample, sample_id.population)


def setup(config, kit, vnom, vth_sup, vth_cc_V, folder, pool, model_lines, say=print):
    """Export the paths, write the cells and set every condition's step and period."""
    profile = config.montecarlo_profile()
    folder = Path(folder)
    export(kit, folder / "export")
    found = read_export(folder / "export", kit, vnom)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells())
    cells_file = folder / "cells.sp"
    cells_file.write_text(cell_library(cells, kit.cell_netlist))
    box = contents(found, profile["paths"])
    if CHAIN not in box.names:
        raise MonteCarloError(f"{config.path}: [montecarlo] paths must hold the {CHAIN}, whose delay picks the samples "
                              "of the second simulation")
    model = variability.Model.from_config(config)
    supplies = [round(factor * vth_sup, 6) for factor in profile["supply_factors"]]
    conditions = conditions_of(model, supplies, vnom, profile["conditions"])
    devices = variability.Devices.from_rows(device_rows(box, cells), "Monte Carlo paths")
    say(f"montecarlo: paths {', '.join(box.names)}, {len(box.instances)} instances, {len(devices)} transistors, "
        f"{len(conditions)} supplies and conditions")

    jobs = [(kit, supply, folder / "runs" / f"scale_{paths.label(supply)}", model_lines) for supply in sorted({vnom, *supplies})]
    delays = dict(progress.results(paths._probe_job, jobs, "montecarlo supply probes", say, pool=pool))
    transition = paths.clock_transition()
    starts = {supply: start_timing(box, supply, delays[supply] / delays[vnom], transition) for supply in supplies}
    jobs = [(box, starts[condition.supply_V], cells_file, model_lines, kit,
             folder / "runs" / folder_name(condition) / "timing",
             mean_shift_table(box, cells, model, condition, vth_cc_V), label(condition)) for condition in conditions]
    timings = {}
    for condition, found_timing in zip(conditions, progress.results(_timing_job, jobs, "montecarlo timing", say,
                                                                   pool=pool, noun="condition")):
        found_timing.condition = condition
        timings[condition] = found_timing
        say(f"montecarlo {label(condition)}: period {found_timing.timing.period:.4g} s, "
            f"step {found_timing.timing.max_step:.4g} s, {found_timing.passes} first passes")
    return Setup(box, cells, cells_file, model, devices, conditions, timings, vth_cc_V, model_lines, kit, folder)


def deck_jobs(setup_, plan):
    """One job per sample, supply and condition whose deck repeats no other, and the decks that are reused.

    An aged condition in which no trap arrives on any device has exactly the sample's time-zero shifts, so its
    deck is the fresh deck of that sample at that supply: reused maps (condition, sample) to that fresh key.
    """
    fresh = {condition.supply_V: condition for condition in setup_.conditions if condition.fresh}
    jobs, keys, reused = [], [], {}
    for sample_id in plan:
        time_zero, dependent = setup_.shifts(sample_id)
        for row, condition in enumerate(setup_.conditions):
            if not condition.fresh and condition.supply_V in fresh and not dependent[row].any():
                reused[(condition, sample_id)] = (fresh[condition.supply_V], sample_id)
                continue
            shifts = shift_table(setup_.devices, time_zero, dependent[row])
            check_shifts(setup_.contents, setup_.cells, shifts)
            jobs.append((setup_.contents, setup_.timings[condition].timing, setup_.cells_file, setup_.model_lines,
                         setup_.kit, setup_.folder / "runs" / folder_name(condition) / sample_id.name, shifts,
                         f"sample {sample_id.sample} of population {sample_id.population}, {label(condition)}", False))
            keys.append((condition, sample_id))
    return jobs, keys, reused


def failed_rows(contents, timing, reason):
    """Every row of a deck that ngspice rejected, failed with the reason and empty."""
    values = {item.name.lower(): (None, reason) for item in measures(contents.export, timing, contents.paths)}
    rows = results(contents.export, values, contents.paths)
    rows["period_s"] = timing.period
    return rows


def assemble(setup_, plan, keys, outcomes, reused):
    """Rows of every sample under every supply and condition, reused decks taking their fresh rows.

    A job that ngspice rejected fails every row of its sample with the reason. Any other error is a fault of the
    step and is raised.
    """
    found, seconds = {}, {}
    for key, outcome in zip(keys, outcomes):
        condition, _ = key
        if outcome.failed:
            if not isinstance(outcome.error, spice.SpiceError):
                raise outcome.error
            found[key] = failed_rows(setup_.contents, setup_.timings[condition].timing, str(outcome.error))
            seconds[key] = math.nan
        else:
            found[key], seconds[key] = outcome.result
    for key, source in reused.items():
        if source not in found:
            raise MonteCarloError(f"sample {key[1].name} under {label(key[0])} reuses a fresh deck that did not run")
    tables = {}
    for condition in setup_.conditions:
        frames = []
        for sample_id in plan:
            key = (condition, sample_id)
            source = reused.get(key, key)
            frames.append(found[source].assign(sample=sample_id.sample, population=sample_id.population,
                                               from_fresh=key in reused))
        tables[condition] = pd.concat(frames, ignore_index=True)[list(TABLE_COLUMNS)]
    return tables, seconds


TABLE_COLUMNS = ("sample", "population", "path", "edge", "stage", "instance", "cell", "arc", "delay_s", "slew_s",
                 "period_s", "status", "reason", "from_fresh")


def failure_counts(tables):
    """Failed samples per supply, condition and path: a sample fails a path when any row of that path failed."""
    rows = []
    for condition, table in tables.items():
        for path in dict.fromkeys(table["path"]):
            mine = table[table["path"] == path]
            failed = mine[mine["status"] != "ok"]
            samples = failed[["population", "sample"]].drop_duplicates()
            first = failed.sort_values(["population", "sample"]).iloc[0] if not failed.empty else None
            rows.append({"supply_V": condition.supply_V, "condition": condition.name, "path": path,
                         "samples": int(len(mine[["population", "sample"]].drop_duplicates())),
                         "failed": int(len(samples)),
                         "first_failed": "" if first is None else f"p{first['population']}_s{first['sample']:04d}",
                         "reason": "" if first is None else first["reason"]})
    return pd.DataFrame(rows, columns=["supply_V", "condition", "path", "samples", "failed", "first_failed", "reason"])


# Results tables

TABLE_HEADER = "# ixtrap Monte Carlo results"


def write_table(path, condition, table, samples):
    """One supply and condition; the first line names the rows that the table must hold."""
    per_sample = len(table) // samples if samples else 0
    with open(path, "w") as handle:
        handle.write(f"{TABLE_HEADER}: supply_V={condition.supply_V:.6g} condition={condition.name} "
                     f"samples={samples} rows_per_sample={per_sample}\n")
        table.to_csv(handle, index=False, float_format="%.9g")


def read_table(path):
    """A results table, checked: its header, columns, row count, statuses and figures."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"missing Monte Carlo results table {path}")
    with open(path) as handle:
        first = handle.readline()
    found = re.match(rf"^{re.escape(TABLE_HEADER)}: supply_V=(\S+) condition=(\w+) samples=(\d+) "
                     r"rows_per_sample=(\d+)\s*$", first)
    if not found:
        raise MonteCarloError(f"{path}:1: not a Monte Carlo results table header: '{first.strip()}'")
    samples, per_sample = int(found.group(3)), int(found.group(4))
    try:
        table = pd.read_csv(path, skiprows=1, keep_default_na=False, na_values=[""])
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"{path}: unreadable table: {error}") from None
    if list(table.columns) != list(TABLE_COLUMNS):
        raise MonteCarloError(f"{path}: columns {', '.join(table.columns)} are not {', '.join(TABLE_COLUMNS)}")
    if len(table) != samples * per_sample:
        raise MonteCarloError(f"{path}: {len(table)} rows where the header names {samples} samples of "
                              f"{per_sample} rows; the table is truncated or garbled")
    for column in ("sample", "population", "stage"):
        values = pd.to_numeric(table[column], errors="coerce")
        bad = table[values.isna() | (values != values.round())]
        if not bad.empty:
            raise MonteCarloError(f"{path}:{bad.index[0] + 3}: {column} '{bad.iloc[0][column]}' is not a whole number")
    for column in ("delay_s", "slew_s", "period_s"):
        values = pd.to_numeric(table[column], errors="coerce")
        garbled = table[values.isna() & table[column].notna()]
        if not garbled.empty:
            raise MonteCarloError(f"{path}:{garbled.index[0] + 3}: {column} '{garbled.iloc[0][column]}' is not a number")
        table[column] = values
    unknown = table[~table["status"].isin(["ok", "failed"])]
    if not unknown.empty:
        raise MonteCarloError(f"{path}:{unknown.index[0] + 3}: status '{unknown.iloc[0]['status']}' is not ok or failed")
    flags = table["from_fresh"].astype(str)
    if not flags.isin(["True", "False"]).all():
        bad = table[~flags.isin(["True", "False"])]
        raise MonteCarloError(f"{path}:{bad.index[0] + 3}: from_fresh '{bad.iloc[0]['from_fresh']}' is not True or False")
    table["from_fresh"] = flags == "True"
    ok = table[table["status"] == "ok"]
    measured = ok["delay_s"].notna() & (ok["delay_s"] > 0) & ((ok["stage"] == 0) | (ok["slew_s"] > 0))
    if not measured.all():
        bad = ok[~measured]
        raise MonteCarloError(f"{path}:{bad.index[0] + 3}: an ok row without a positive delay and slew")
    failed = table[table["status"] == "failed"]
    if (failed["delay_s"].notna() | failed["reason"].isna()).any():
        bad = failed[failed["delay_s"].notna() | failed["reason"].isna()]
        raise MonteCarloError(f"{path}:{bad.index[0] + 3}: a failed row with a figure or without a reason")
    if not (table["period_s"] > 0).all():
        raise MonteCarloError(f"{path}: a period is missing or not positive")
    return table


# Second checks of the shift routing

DELVTO_BOUND_SHARE, DELVTO_BOUND_S = 0.05, 2e-12
READBACK_STANDARD_ERRORS = 5
DELVTO_LIBRARY = "delvto_lv.lib"


def delvto_deck(setup_, timing, time_zero_mV, dependent_mV, title):
    """One sample's deck built flat from the kit's PSP instances with delvto.

    Every transistor of every instance is its own line, and its delvto comes straight from the sampler's vector by
    its instance path, so the deck shares nothing with compose's shift tables, instance lines and series sources.
    Capture flip-flops keep the transistors and ties of the load model.
    """
    box, export = setup_.contents, setup_.contents.export
    values = dict(zip(setup_.devices.paths, (np.asarray(time_zero_mV) + np.asarray(dependent_mV)) / 1000))
    lines = []
    for instance in box.instances:
        cell = setup_.cells[export.instances[instance]]
        ports = {port: node(export, instance, port) for port in cell.ports}
        capture = instance in box.captures
        for device in cell.transistors:
            if capture and device.name not in CAPTURE_STAGE:
                continue
            nets = []
            for key in ("drain", "gate", "source", "bulk"):
                net = getattr(device, key)
                net = CAPTURE_TIES.get(net, net) if capture else net
                nets.append(ports.get(net, f"n_{instance}_{net}".lower()))
            lines.append(f"x{instance}_{device.name.lower()} {' '.join(nets)} delvto_lv_{device.polarity} {device.tail} "
                         f"delvto_v={values[f'{instance}/{device.name}']:.9g}")
    wires = wire_lines(export, box.instances)
    control = [f"tran {timing.max_step / 10:.6g} {timing.stop:.9g} 0 {timing.max_step:.6g}", f"write {WAVES}"]
    return spice.render("path_deck.cir", title=title, supply=f"{timing.supply:.6g}", models=setup_.model_lines,
                        cells=DELVTO_LIBRARY, temp=f"{TEMP_C:g}", stimulus=stimulus(timing), wires="\n".join(wires),
                        instances="\n".join(lines), saves=" ".join(f"v({name})" for name in wave_nodes(box)),
                        control="\n".join(control))


def _delvto_job(arguments):
    setup_, timing, time_zero, dependent, folder, title = arguments
    folder = spice.prepare(folder, setup_.kit)
    (folder / DELVTO_LIBRARY).write_text(delvto_subcircuits(setup_.kit))
    raw, = spice.run(delvto_deck(setup_, timing, time_zero, dependent, title), folder, setup_.kit, name="delvto",
                     outputs=(WAVES,))
    times, waves = read_waves(raw, wave_nodes(setup_.contents))
    raw.unlink()
    rows, unsettled = judge(setup_.contents, timing, measure_waves(setup_.contents, timing, times, waves))
    return rows


def delvto_shares(rows, reference):
    """Every path delay of the Monte Carlo deck against the flat delvto deck, as a share of 5 % or 2 ps."""
    mine = rows[rows["stage"] == 0].merge(reference[reference["stage"] == 0], on=["path", "edge"],
                                          suffixes=("", "_delvto"), how="outer", indicator=True)
    if (mine["_merge"] != "both").any():
        raise MonteCarloError("the Monte Carlo deck and the delvto deck measured different paths")
    failed = mine[(mine["status"] != "ok") | (mine["status_delvto"] != "ok")]
    if not failed.empty:
        row = failed.iloc[0]
        raise MonteCarloError(f"path {row['path']} {row['edge']} failed: {row['reason'] or row['reason_delvto']}")
    bound = np.maximum(DELVTO_BOUND_SHARE * mine["delay_s_delvto"].abs(), DELVTO_BOUND_S)
    return pd.DataFrame({"path": mine["path"], "edge": mine["edge"], "delay_s": mine["delay_s"],
                         "delvto_s": mine["delay_s_delvto"], "share": (mine["delay_s"] - mine["delay_s_delvto"]).abs() / bound})


_INSTANCE = re.compile(r"^x(\S+)\s+(.*)$")


def read_deck_shifts(path, contents):
    """{instance: (cell, {transistor: V})} from the instance lines of a written deck."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"missing deck {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        matched = _INSTANCE.match(line)
        if not matched:
            continue
        words = matched.group(2).split()
        values = [word for word in words if word.startswith("dvt_")]
        plain = [word for word in words if not word.startswith("dvt_")]
        if not plain or words[len(plain):] != values:
            raise MonteCarloError(f"{path}:{number}: unreadable instance line '{line}'")
        shifts = {}
        for word in values:
            name, _, value = word.partition("=")
            try:
                shifts[name[len("dvt_"):].upper()] = float(value)
            except ValueError:
                raise MonteCarloError(f"{path}:{number}: shift '{word}' is not a number") from None
        found[matched.group(1)] = (plain[-1], shifts)
    missing = sorted(set(contents.instances) - set(found))
    if missing:
        raise MonteCarloError(f"{path}: no instance line of {', '.join(missing[:5])}")
    return found


def readback(setup_, plan, decks):
    """Shifts read back from the written decks against the sampler's law, per polarity, size and condition.

    decks maps (condition, sample) to the deck that ran it. The mean is held to READBACK_STANDARD_ERRORS standard
    errors of the law's variance over the devices read, and the variance to as many standard errors of a variance,
    sqrt((kappa4 + 2 var^2) / N), with kappa4 = 24 lambda eta^4 of the traps' compound Poisson law.
    """
    sizes = {}
    for cell in setup_.cells.values():
        for device in cell.transistors:
            sizes[(cell.name, device.name)] = (device.polarity, *device_size(cell, device))
    box = setup_.contents
    rows = []
    for condition in setup_.conditions:
        groups = {}
        for sample_id in plan:
            deck = decks[(condition, sample_id)]
            for instance, (cell, shifts) in read_deck_shifts(deck, box).items():
                kit_cell = box.export.instances.get(instance)
                expected = CAPTURE_CELL if instance in box.captures else kit_cell
                if cell != expected:
                    raise MonteCarloError(f"{deck}: instance {instance} calls {cell}, not {expected}")
                for transistor, value in shifts.items():
                    if (kit_cell, transistor) not in sizes:
                        raise MonteCarloError(f"{deck}: instance {instance} has no transistor {transistor}")
                    groups.setdefault(sizes[(kit_cell, transistor)], []).append(1000 * value)
        for (polarity, width, length, multiplier), values in sorted(groups.items()):
            law = setup_.model.laws[polarity]
            area = width * length * multiplier
            mean = setup_.model.mean_shift_mV(polarity, condition, setup_.vth_cc_V)
            eta = float(law.eta_mV(area))
            variance = float(law.sigma_mV(area)) ** 2 + 2 * eta * mean
            kappa4 = 24 * (mean / eta) * eta ** 4
            count = len(values)
            found_mean, found_variance = float(np.mean(values)), float(np.var(values, ddof=1))
            mean_bound = READBACK_STANDARD_ERRORS * math.sqrt(variance / count)
            variance_bound = READBACK_STANDARD_ERRORS * math.sqrt((kappa4 + 2 * variance ** 2) / count)
            rows.append({"supply_V": condition.supply_V, "condition": condition.name, "polarity": polarity,
                         "w_um": width, "l_um": length, "devices": count, "mean_mV": found_mean, "law_mean_mV": mean,
                         "mean_share": abs(found_mean - mean) / mean_bound, "variance_mV2": found_variance,
                         "law_variance_mV2": variance, "variance_share": abs(found_variance - variance) / variance_bound})
    return pd.DataFrame(rows)


# The study

@dataclass
class Study:
    setup: Setup
    plan: list
    comparisons: int
    tables: dict
    seconds: dict
    reused: dict
    failures: pd.DataFrame
    picks: dict
    errors: pd.DataFrame
    delvto: pd.DataFrame
    readback: pd.DataFrame
    wall_seconds: float


def study(config, kit, vnom, vth_sup, vth_cc_V, folder, pool, model_lines, say=print):
    """Every sample of the profile under every supply and condition, with the second simulation and the second
    checks of the shift routing."""
    started = time.perf_counter()
    folder = Path(folder)
    setup_ = setup(config, kit, vnom, vth_sup, vth_cc_V, folder, pool, model_lines, say)
    count = sample_count(comparisons(setup_.contents, setup_.conditions))
    plan = sample_plan(count)
    say(f"montecarlo: {count} samples for K = {comparisons(setup_.contents, setup_.conditions)} comparisons, "
        f"{count - HELD_OUT_SAMPLES} of population {MONTECARLO_POPULATION} and {HELD_OUT_SAMPLES} held out from the fit, "
        f"of population {HELD_OUT_POPULATION}")

    # Run every deck that repeats no other
    jobs, keys, reused = deck_jobs(setup_, plan)
    say(f"montecarlo: {len(jobs)} decks, and {len(reused)} that repeat a fresh deck are taken from it")
    outcomes = progress.outcomes(_sample_job, jobs, "montecarlo samples", say, pool=pool)
    tables, seconds = assemble(setup_, plan, keys, outcomes, reused)
    failures = failure_counts(tables)
    for row in failures[failures["failed"] > 0].itertuples():
        say(f"montecarlo: {row.path} failed in {row.failed} of {row.samples} samples, {row.condition} at "
            f"{row.supply_V:g} V; first {row.first_failed}: {row.reason}")

    # Run the second simulation and the delvto deck
    first = [sample_id for sample_id in plan if sample_id.population == MONTECARLO_POPULATION]
    first = first[:config.montecarlo_profile()["second_simulation_samples"]]
    picks, reference_jobs, reference_keys, delvto_jobs, delvto_keys = {}, [], [], [], []
    for row, condition in enumerate(setup_.conditions):
        table = tables[condition]
        delays = {}
        for sample_id in first:
            mine = table[(table["population"] == sample_id.population) & (table["sample"] == sample_id.sample)]
            delays[sample_id] = chain_delay(mine)
        picks[condition] = pick_samples(delays)
        reference = reference_timing(setup_.timings[condition].timing, setup_.timings[condition].rows)
        for which, sample_id in picks[condition].items():
            time_zero, dependent = setup_.shifts(sample_id)
            reference_jobs.append((setup_.contents, reference, setup_.cells_file, model_lines, kit,
                                   folder / "runs" / folder_name(condition) / f"reference_{which}",
                                   shift_table(setup_.devices, time_zero, dependent[row]),
                                   f"sample {sample_id.sample} ({which}), {label(condition)}, second simulation", True))
            reference_keys.append((condition, which, sample_id))
        chosen = picks[condition]["median"]
        time_zero, dependent = setup_.shifts(chosen)
        delvto_jobs.append((setup_, setup_.timings[condition].timing, time_zero, dependent[row],
                            folder / "runs" / folder_name(condition) / "delvto",
                            f"sample {chosen.sample}, {label(condition)}, built flat with delvto"))
        delvto_keys.append((condition, chosen))
    frames = []
    for (condition, which, sample_id), (rows, _) in zip(reference_keys, progress.results(
            _sample_job, reference_jobs, "montecarlo second simulation", say, pool=pool)):
        table = tables[condition]
        mine = table[(table["population"] == sample_id.population) & (table["sample"] == sample_id.sample)]
        frames.append(second_errors(mine.drop(columns=["sample", "population", "from_fresh"]), rows).assign(
            supply_V=condition.supply_V, condition=condition.name, sample=sample_id.sample, pick=which))
    errors = pd.concat(frames, ignore_index=True)
    frames = []
    for (condition, sample_id), rows in zip(delvto_keys, progress.results(_delvto_job, delvto_jobs,
                                                                          "montecarlo delvto decks", say, pool=pool)):
        table = tables[condition]
        mine = table[(table["population"] == sample_id.population) & (table["sample"] == sample_id.sample)]
        frames.append(delvto_shares(mine, rows).assign(supply_V=condition.supply_V, condition=condition.name,
                                                       sample=sample_id.sample))
    delvto = pd.concat(frames, ignore_index=True)

    # Read the shifts back from the decks that ran
    decks = {}
    for condition in setup_.conditions:
        for sample_id in plan:
            source_condition, _ = reused.get((condition, sample_id), (condition, sample_id))
            decks[(condition, sample_id)] = folder / "runs" / folder_name(source_condition) / sample_id.name / "sample.cir"
    found_readback = readback(setup_, plan, decks)
    return Study(setup_, plan, comparisons(setup_.contents, setup_.conditions), tables, seconds, reused, failures,
                 picks, errors, delvto, found_readback, time.perf_counter() - started)


def figures(result):
    """Figures of the Monte Carlo rows of signoff/paths.toml."""
    found = {"samples": len(result.plan), "comparisons": result.comparisons}
    for kind, row in worst_errors(result.errors).items():
        found[f"second_{kind}_error_pct"] = abs(float(row["error_pct"]))
    found["delvto_path_share"] = float(result.delvto["share"].max())
    found["readback_mean_share"] = float(result.readback["mean_share"].max())
    found["readback_variance_share"] = float(result.readback["variance_share"].max())
    found["failed_samples"] = int(result.failures["failed"].sum())
    found["reused_decks"] = len(result.reused)
    measured = [value for value in result.seconds.values() if math.isfinite(value)]
    found["deck_seconds_median"] = float(np.median(measured)) if measured else math.nan
    return found


def write(result, folder):
    """Results tables, failures, reuse, timing and the checks of a study under its folder."""
    folder = Path(folder)
    setup_ = result.setup
    pd.DataFrame([{"supply_V": condition.supply_V, "condition": condition.name, "period_s": found.timing.period,
                   "max_step_s": found.timing.max_step, "edge_s": found.timing.edge, "first_passes": found.passes,
                   "slowest_path_s": slowest_path(found.rows), "fastest_stage_s": fastest(found.rows, "delay"),
                   "fastest_slew_s": fastest(found.rows, "slew")}
                  for condition, found in setup_.timings.items()]).to_csv(folder / "timing.csv", index=False,
                                                                           float_format="%.6g")
    for condition, table in result.tables.items():
        write_table(folder / f"results_{folder_name(condition)}.csv", condition, table, len(result.plan))
    result.failures.to_csv(folder / "failures.csv", index=False)
    withheld = result.failures[result.failures["failed"] > 0][["supply_V", "condition", "path", "failed", "reason"]]
    withheld.to_csv(folder / "withheld.csv", index=False)
    reuse = pd.DataFrame([{"supply_V": condition.supply_V, "condition": condition.name,
                           "reused": sum(1 for key in result.reused if key[0] == condition)}
                          for condition in setup_.conditions])
    reuse.to_csv(folder / "reuse.csv", index=False)
    pd.DataFrame([{"supply_V": condition.supply_V, "condition": condition.name, "population": sample_id.population,
                   "sample": sample_id.sample, "seconds": seconds}
                  for (condition, sample_id), seconds in result.seconds.items()]).to_csv(
        folder / "deck_seconds.csv", index=False, float_format="%.4g")
    result.errors.to_csv(folder / "second_simulation.csv", index=False, float_format="%.6g")
    result.delvto.to_csv(folder / "delvto.csv", index=False, float_format="%.6g")
    result.readback.to_csv(folder / "readback.csv", index=False, float_format="%.6g")


def bare_seconds(arguments):
    """Processor time of a condition's deck with no shifts and no measurements."""
    box, timing, cells_file, model_lines, kit, folder = arguments
    deck = compose(box, timing, cells_file, model_lines, None, "no shifts and no measurements", measure=False)
    started = _children_seconds()
    spice.run(deck, folder, kit, name="bare")
    return _children_seconds() - started


def restore(config, kit, vnom, vth_sup, vth_cc_V, folder, model_lines, export_folder, cells_file, timing, where):
    """A study's setup from its export, its cell file and its timing table (read from where), running nothing."""
    profile = config.montecarlo_profile()
    found = read_export(export_folder, kit, vnom)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells())
    box = contents(found, profile["paths"])
    model = variability.Model.from_config(config)
    supplies = [round(factor * vth_sup, 6) for factor in profile["supply_factors"]]
    conditions = conditions_of(model, supplies, vnom, profile["conditions"])
    devices = variability.Devices.from_rows(device_rows(box, cells), "Monte Carlo paths")
    timings = {}
    for condition in conditions:
        row = timing[(np.isclose(timing["supply_V"], condition.supply_V)) & (timing["condition"] == condition.name)]
        if len(row) != 1:
            raise MonteCarloError(f"{where}: no single timing row of {label(condition)}")
        row = row.iloc[0]
        found_timing = Timing(condition.supply_V, period=float(row["period_s"]), edge=float(row["edge_s"]),
                              max_step=float(row["max_step_s"]))
        timings[condition] = ConditionTiming(condition, found_timing, found_timing, int(row["first_passes"]), None)
    return Setup(box, cells, cells_file, model, devices, conditions, timings, vth_cc_V, model_lines, kit, Path(folder))


def study_plan(setup_, tables, where):
    """The plan and K of a profile, checked against the samples that every results table holds."""
    count = sample_count(comparisons(setup_.contents, setup_.conditions))
    plan = sample_plan(count)
    wanted = {(sample_id.population, sample_id.sample) for sample_id in plan}
    for condition, table in tables.items():
        if set(zip(table["population"], table["sample"])) != wanted:
            raise MonteCarloError(f"results of {label(condition)} under {where} do not hold the {count} samples of "
                                  f"the profile")
    return plan, comparisons(setup_.contents, setup_.conditions)


def load(config, kit, vnom, vth_sup, vth_cc_V, folder, model_lines):
    """The setup, plan and results tables of a study written under its folder, for the steps that read it."""
    folder = Path(folder)
    path = folder / "timing.csv"
    if not path.is_file():
        raise MonteCarloError(f"missing Monte Carlo timing table {path}")
    cells_file = folder / "cells.sp"
    if not cells_file.is_file():
        raise MonteCarloError(f"missing cell file {cells_file}")
    setup_ = restore(config, kit, vnom, vth_sup, vth_cc_V, folder, model_lines, folder / "export", cells_file,
                     pd.read_csv(path), path)
    tables = {condition: read_table(folder / f"results_{folder_name(condition)}.csv")
              for condition in setup_.conditions}
    plan, count = study_plan(setup_, tables, folder)
    return setup_, plan, tables, count
