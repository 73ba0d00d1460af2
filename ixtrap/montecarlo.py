# Monte Carlo path decks

import math
import re
import resource
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import netlist, paths, progress, spice, variability
from .opensta import FLOP, design_cells, export, read_export
from .paths import (SLEW_HIGH, SLEW_LOW, TEMP_C, Timing, instance_line, loads, measured_nodes, measures, node,
                    results, stimulus)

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


@dataclass(frozen=True)
class Crossing:
    node: str
    level: float
    sense: str
    after: float


def crossings_of(item):
    """The trigger and target crossings of a path step measurement."""
    found = _CROSSING.match(item.command)
    if not found:
        raise MonteCarloError(f"measurement {item.name}: '{item.command}' is not a trigger and target crossing")
    words = found.groups()
    return (Crossing(words[0], float(words[1]), words[2], float(words[3])),
            Crossing(words[4], float(words[5]), words[6], float(words[7])))


def crossing_time(times, values, crossing):
    """The first time after crossing.after at which values pass its level in its sense, or None.

    Between the two points that bracket the level, the time comes from the cubic through those points and their
    outer neighbours. ngspice's measure interpolates linearly, which reads a slew of three steps 2.8 % long
    where the cubic reads it 0.7 % long (a launch flip-flop's 1.4 ns slew at V_th,sup against a run at a tenth
    of the step).
    """
    below = values < crossing.level
    if crossing.sense == "rise":
        candidates = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        candidates = np.nonzero(~below[:-1] & below[1:])[0]
    for index in candidates[times[candidates + 1] > crossing.after]:
        found = _cubic_root(times, values, index, crossing.level)
        if found >= crossing.after:
            return found
    return None


def _cubic_root(times, values, index, level):
    start = min(max(index - 1, 0), max(len(times) - 4, 0))
    stop = min(start + 4, len(times))
    span = times[index + 1] - times[index]
    if span <= 0:
        return float(times[index])
    if stop - start < 4:
        return float(times[index] + (level - values[index]) * span / (values[index + 1] - values[index]))
    # Scale time to the bracketing interval, so that the fit is well conditioned
    scaled = (times[start:stop] - times[index]) / span
    coefficients = np.polyfit(scaled, values[start:stop] - level, 3)
    low, high = 0.0, 1.0
    at_low = float(np.polyval(coefficients, low))
    for _ in range(50):
        middle = (low + high) / 2
        at_middle = float(np.polyval(coefficients, middle))
        if at_middle == 0:
            low = high = middle
            break
        if (at_middle < 0) == (at_low < 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return float(times[index] + span * (low + high) / 2)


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
        for crossing in crossings_of(item):
            if crossing.node not in waves:
                raise MonteCarloError(f"measurement {item.name}: no waveform of {crossing.node}")
            found.append((crossing, crossing_time(times, waves[crossing.node], crossing)))
        missing = [crossing for crossing, at in found if at is None]
        if missing:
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
    reached = {node(export, instance, port) for instance in contents.instances
               for port in export.ports[export.instances[instance]]}
    wires = []
    for net in sorted(set(export.nets) & reached):
        value = export.capacitance[net]["wire_pF"]
        if value > 0:
            wires.append(f"cw_{net} {net} 0 {value:.9g}p")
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

    chain_delays maps a sample to its chain delay; a failed sample, whose delay is not finite, can't be picked.
    """
    if not chain_delays:
        raise MonteCarloError("no sample to pick from")
    bad = [sample for sample, value in chain_delays.items() if not math.isfinite(value)]
    if bad:
        raise MonteCarloError(f"sample {bad[0]} has no chain delay; the second simulation needs every sample of "
                              "its set measured")
    ordered = sorted(chain_delays, key=lambda sample: (chain_delays[sample], sample))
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


@dataclass
class Bench:
    contents: Contents
    conditions: list
    timings: dict
    samples: dict
    seconds: dict
    picks: dict
    errors: pd.DataFrame


def label(condition):
    return f"{condition.name} at {condition.supply_V:g} V"


def folder_name(condition):
    return f"{paths.label(condition.supply_V)}_{condition.name}"


def bench(config, kit, vnom, vth_sup, vth_cc_V, folder, workers, model_lines, say=print):
    """Sample decks of the configured profile and their second simulation."""
    settings = config.montecarlo_profile()
    folder = Path(folder)
    export(kit, folder / "export")
    found = read_export(folder / "export", kit, vnom)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells())
    cells_file = folder / "cells.sp"
    cells_file.write_text(cell_library(cells, kit.cell_netlist))
    box = contents(found, settings["paths"])
    if CHAIN not in box.names:
        raise MonteCarloError(f"{config.path}: [montecarlo] paths must hold the {CHAIN}, whose delay picks the samples "
                              "of the second simulation")
    model = variability.Model.from_config(config)
    supplies = [round(factor * vth_sup, 6) for factor in settings["supply_factors"]]
    conditions = conditions_of(model, supplies, vnom, settings["conditions"])
    devices = variability.Devices.from_rows(device_rows(box, cells), "Monte Carlo paths")
    count = settings["second_simulation_samples"]
    say(f"montecarlo bench: paths {', '.join(box.names)}, {len(box.instances)} instances, {len(devices)} transistors, "
        f"{len(conditions)} conditions, {count} samples each")

    with spice.pool(workers) as pool:
        jobs = [(kit, supply, folder / "runs" / f"scale_{paths.label(supply)}", model_lines) for supply in sorted({vnom, *supplies})]
        delays = dict(progress.results(paths._probe_job, jobs, "montecarlo supply probes", say, pool=pool))
        transition = paths.clock_transition()
        starts = {supply: start_timing(box, supply, delays[supply] / delays[vnom], transition) for supply in supplies}

        jobs = [(box, starts[condition.supply_V], cells_file, model_lines, kit,
                 folder / "runs" / folder_name(condition) / "timing",
                 mean_shift_table(box, cells, model, condition, vth_cc_V), label(condition)) for condition in conditions]
        timed = progress.results(_timing_job, jobs, "montecarlo timing", say, pool=pool, noun="condition")
        timings = {}
        for condition, found_timing in zip(conditions, timed):
            found_timing.condition = condition
            timings[condition] = found_timing
            say(f"montecarlo {label(condition)}: period {found_timing.timing.period:.4g} s, "
                f"step {found_timing.timing.max_step:.4g} s, {found_timing.passes} first passes")

        draws = {sample: draw(model, devices, conditions, vth_cc_V, sample) for sample in range(count)}
        jobs, keys = [], []
        for row, condition in enumerate(conditions):
            for sample in range(count):
                time_zero, dependent = draws[sample]
                shifts = shift_table(devices, time_zero, dependent[row])
                check_shifts(box, cells, shifts)
                jobs.append((box, timings[condition].timing, cells_file, model_lines, kit,
                             folder / "runs" / folder_name(condition) / f"sample_{sample:04d}", shifts,
                             f"sample {sample}, {label(condition)}", False))
                keys.append((condition, sample))
        samples, seconds = {}, {}
        for key, (rows, spent) in zip(keys, progress.results(_sample_job, jobs, "montecarlo samples", say, pool=pool)):
            samples[key], seconds[key] = rows, spent

        picks, jobs, keys = {}, [], []
        for row, condition in enumerate(conditions):
            chosen = pick_samples({sample: chain_delay(samples[(condition, sample)]) for sample in range(count)})
            picks[condition] = chosen
            reference = reference_timing(timings[condition].timing, timings[condition].rows)
            for which, sample in chosen.items():
                time_zero, dependent = draws[sample]
                jobs.append((box, reference, cells_file, model_lines, kit,
                             folder / "runs" / folder_name(condition) / f"reference_{which}", 
                             shift_table(devices, time_zero, dependent[row]),
                             f"sample {sample} ({which}), {label(condition)}, second simulation", True))
                keys.append((condition, which, sample))
        frames = []
        for (condition, which, sample), (rows, _) in zip(keys, progress.results(_sample_job, jobs,
                                                                               "montecarlo second simulation", say,
                                                                               pool=pool)):
            errors = second_errors(samples[(condition, sample)], rows)
            frames.append(errors.assign(supply_V=condition.supply_V, condition=condition.name, sample=sample,
                                        pick=which))
    return Bench(box, conditions, timings, samples, seconds, picks, pd.concat(frames, ignore_index=True))


def bench_figures(result):
    """Figures of the second-simulation rows and of the sample decks."""
    found = {}
    for kind, row in worst_errors(result.errors).items():
        found[f"second_{kind}_error_pct"] = abs(float(row["error_pct"]))
    rows = pd.concat(result.samples.values(), ignore_index=True)
    found["unsettled_reruns"] = int(sum(frame["period_s"].iloc[0] > result.timings[condition].timing.period
                                        for (condition, _), frame in result.samples.items()))
    found["failed_rows"] = int((rows["status"] != "ok").sum())
    found["deck_seconds_median"] = float(np.median(list(result.seconds.values())))
    return found


def write_bench(result, folder):
    """Timing, sample rows and second-simulation errors of the bench under its folder."""
    folder = Path(folder)
    pd.DataFrame([{"supply_V": condition.supply_V, "condition": condition.name, "period_s": found.timing.period,
                   "max_step_s": found.timing.max_step, "edge_s": found.timing.edge, "first_passes": found.passes,
                   "slowest_path_s": slowest_path(found.rows), "fastest_stage_s": fastest(found.rows, "delay"),
                   "fastest_slew_s": fastest(found.rows, "slew")}
                  for condition, found in result.timings.items()]).to_csv(folder / "timing.csv", index=False,
                                                                           float_format="%.6g")
    frames = [rows.assign(supply_V=condition.supply_V, condition=condition.name, sample=sample,
                          seconds=result.seconds[(condition, sample)])
              for (condition, sample), rows in result.samples.items()]
    pd.concat(frames, ignore_index=True).to_csv(folder / "samples.csv", index=False, float_format="%.6g")
    result.errors.to_csv(folder / "second_simulation.csv", index=False, float_format="%.6g")


def bare_seconds(arguments):
    """Processor time of a condition's deck with no shifts and no measurements."""
    box, timing, cells_file, model_lines, kit, folder = arguments
    deck = compose(box, timing, cells_file, model_lines, None, "no shifts and no measurements", measure=False)
    started = _children_seconds()
    spice.run(deck, folder, kit, name="bare")
    return _children_seconds() - started
