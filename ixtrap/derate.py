# Per-arc Monte Carlo and SDC derates

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import fit, netlist, progress, spice, variability
from .characterise import bilinear
from .opensta import FLOP
from .paths import TEMP_C
from .perarc import (ROW_COLUMNS, TABLE_NAMES, Corner, PerArcError, arc_group, cell_arcs, cell_devices,
                     condition_folder, corner_timing, liberty_name, liberty_path, mean_shifts, pick_resets,
                     read_liberty, read_table, reset_picks, sample_folder, sample_job, sample_rows, shifts_of,
                     table_figures)

# Populations of the cells' samples: training, held out, and the draws through the fit
TRAINING_POPULATION = 9
HELD_OUT_POPULATION = 10
DRAW_POPULATION = 11
HELD_OUT_SAMPLES = 50
DRAWS = 100_000
DRAW_BATCH = 5_000
TAIL_POINTS = (0.00135, 0.99865)

# Held-out and direct-run bound: 5 % of the ngspice figure or 2 ps, whichever is larger
BOUND_SHARE, BOUND_S = 0.05, 2e-12

PLACES = ("light", "heavy")


class DerateError(PerArcError):
    pass


FIXED_POINT_TRIES = 200
FIXED_POINT_SHARE = 1e-6


def own_transition(group, load, where):
    """The input transition equal to the mean of the cell's own rise and fall transitions at this load: the edge
    that a chain of the cell meets."""
    first = group.tables["rise_transition"][0]
    value = float(first[len(first) // 2])
    for name in ("rise_transition", "fall_transition"):
        if name not in group.tables:
            raise DerateError(f"{where}: no {name} table")
    for _ in range(FIXED_POINT_TRIES):
        new = 0.5 * sum(bilinear(*group.tables[name], value, load) for name in ("rise_transition", "fall_transition"))
        if not new > 0:
            raise DerateError(f"{where}: a transition of {new:.4g} s at load {load:.4g} F")
        if abs(new - value) <= FIXED_POINT_SHARE * value:
            value = new
            break
        value = new
    else:
        raise DerateError(f"{where}: the cell's own transition at load {load:.4g} F does not settle")
    if not first[0] <= value <= first[-1]:
        raise DerateError(f"{where}: the cell's own transition {value:.4g} s at load {load:.4g} F lies outside the "
                          f"table's {first[0]:.4g} to {first[-1]:.4g} s")
    return value


def plan_corners(cell, arcs, groups, clock_transition, where):
    """The lightest and heaviest load of each arc's grid, with the cell's own transition there (the clock's for
    the flip-flop, whose reset pin takes the same edge), and the Liberty file's figures there."""
    corners, estimates = [], {}
    together = {}
    for arc in arcs:
        together.setdefault((arc.kind, arc.pin, arc.sides, arc.output if arc.kind == "combinational" else ""),
                            []).append(arc)
    for members in together.values():
        found = {}
        for arc in members:
            group = arc_group(groups, arc, cell, where)
            loads = group.tables[TABLE_NAMES[arc.edges[0]][0]][1]
            for place, load in zip(PLACES, (float(loads[0]), float(loads[-1]))):
                label = f"{where}: {arc.cell} {arc.key} at {load:.4g} F"
                transition = own_transition(group, load, label) if arc.kind == "combinational" else clock_transition
                found.setdefault(place, []).append((arc, load, transition,
                                                    table_figures(group, arc.edges, transition, load, label)))
        for place, items in found.items():
            loads = {load for _, load, _, _ in items}
            if len(loads) != 1:
                raise DerateError(f"{where}: {cell.name} {', '.join(arc.key for arc, *_ in items)}: {place} loads "
                                  f"{', '.join(f'{load:.4g}' for load in sorted(loads))} F differ")
            captures = (0, 1) if items[0][0].kind == "clock" else (-1,)
            for capture in captures:
                corner = Corner(tuple(arc for arc, *_ in items), place, items[0][1], items[0][2], capture=capture)
                corners.append(corner)
                estimates[corner.key] = {(arc.key, edge): values for arc, _, _, figures in items
                                         for edge, values in figures.items() if edge in corner.edges(arc)}
    return corners, estimates



@dataclass(frozen=True)
class StageLike:
    index: int
    instance: str
    input_pin: str


def arc_terms(cell, arc):
    """The path-stage fit's terms for an arc of a cell alone: every transistor with its square, and the pairs of
    the series stack on the switching input; the input edge is fixed at each corner, so no slew term."""
    return fit.stage_terms(StageLike(1, "dut", f"dut/{arc.pin}"), cell)


# Beyond the path-stage fit's terms, each series-stack pair of the switching input among the four strongest
# transistors gains the cube and fourth power of the difference of its two shifts. A stack is as slow as its
# more shifted device, and a quadratic in the two shifts cannot follow that where they differ widely: at 10 years
# under nominal at 0.456 V, sg13g2_nand2_1's fall at the light load missed its held-out bound at 1.29 with 100
# training samples and 5 of 50 at 400, and read 0.34 at 100 with these terms.
STACK_POWERS = (3, 4)


def stack_pairs(terms):
    cubic = set(terms.cubic)
    return [(first, second) for first, second in terms.crosses if first in cubic and second in cubic]


def arc_features(terms, shifts_mV):
    columns = [fit.features(terms, shifts_mV)]
    for first, second in stack_pairs(terms):
        difference = (np.asarray(shifts_mV[first], float) - np.asarray(shifts_mV[second], float)) / fit.SHIFT_UNIT_MV
        columns += [(difference ** power)[:, None] for power in STACK_POWERS]
    return np.hstack(columns)


def most_terms(cell, arc):
    """The coefficients of an arc's fit at most: the path-stage fit adds pairs among the strongest transistors and
    cubes of the first of them, and the stack pairs among those gain two terms each, which are known only once the
    training rows rank them, so the count takes every pair as new."""
    terms = arc_terms(cell, arc)
    strong = min(fit.STRONG_TRANSISTORS, len(terms.transistors))
    cubic = min(fit.CUBIC_TRANSISTORS, strong)
    stacks = min(len(terms.crosses), math.comb(cubic, 2))
    return terms.count + math.comb(strong, 2) + cubic + len(STACK_POWERS) * stacks


# Training rows per coefficient, over the conditions of a supply. Five, the fit's least, left the 0.135 % points of
# sg13g2_a21oi_1's B1 fall at the light load 7.7 % from their direct run at 10 years under nominal at 0.456 V
# (share 1.55), and ten held every figure of the cell within 0.93.
ROWS_PER_COEFFICIENT = 10


def training_count(cell, arcs, conditions=1):
    """Training samples of a set of arcs: ROWS_PER_COEFFICIENT rows per coefficient of the arc with the most, over
    the conditions that every sample runs under."""
    rows = ROWS_PER_COEFFICIENT * max(most_terms(cell, arc) for arc in arcs)
    return math.ceil(rows / conditions)


def sample_corners(cell, corners, population, sample, conditions=1):
    """The corners that one sample runs: a held-out sample runs every corner, a training sample those whose
    arcs' fits still need it, so a flip-flop sample beyond the clock arcs' count runs the reset corners only."""
    if population != TRAINING_POPULATION:
        return list(corners)
    return [corner for corner in corners if sample < training_count(cell, corner.arcs, conditions)]


def draw_batch(model, devices, batch, mean_mV, size=DRAW_BATCH):
    """New samples of a cell drawn as one sample of size copies of it, under the sampler's law and seeded by
    (seed, DRAW_POPULATION, batch): time-zero shifts (size, devices) and time-dependent shifts (size,
    conditions, devices) in mV. Drawing each sample on its own generator took 19 s of processor time for 100,000
    samples of the flip-flop, and twenty batches of 5,000 took 0.84 s."""
    count = len(devices)
    mean_mV = np.atleast_2d(mean_mV)
    time_zero, dependent = variability.draw_vectors(
        variability.generator(model.seed, DRAW_POPULATION, batch), np.tile(model.sigma_mV(devices), size),
        np.tile(model.eta_mV(devices), size), np.tile(mean_mV, (1, size)))
    return time_zero.reshape(size, count), dependent.reshape(len(mean_mV), size, count).transpose(1, 0, 2)


def drawn_sample(model, devices, draw, mean_mV, size=DRAW_BATCH):
    """Time-zero (devices) and time-dependent (conditions, devices) shifts of one drawn sample by its number."""
    time_zero, dependent = draw_batch(model, devices, draw // size, mean_mV, size)
    return time_zero[draw % size], dependent[draw % size]


# The fit of one arc, edge and corner

@dataclass
class ArcFit:
    terms: object
    coefficients: np.ndarray

    def predict(self, shifts_mV):
        """Delays for rows of shifts_mV, {transistor: mV over the rows}."""
        return np.exp(arc_features(self.terms, shifts_mV) @ self.coefficients)


def train_arc(terms, shifts_mV, delays, label, extend=True):
    """log delay against the cell's shifts: the path-stage fit's specified terms ranked on the training rows, then
    with the strongest transistors' pairs and cubes and the stack differences' powers, by least squares."""
    delays = np.asarray(delays, float)
    if delays.size == 0 or not (np.isfinite(delays).all() and (delays > 0).all()):
        raise DerateError(f"{label}: a training delay is missing or not positive")
    if extend:
        terms = fit.extended(terms, shifts_mV, None, delays, label)
    matrix = arc_features(terms, shifts_mV)
    return ArcFit(terms, fit.least_squares(matrix, np.log(delays), label))


def tail_share(fitted, direct):
    """A tail point of the fit against the direct run of its draw, as a share of 5 % or 2 ps."""
    if not (math.isfinite(fitted) and math.isfinite(direct)):
        raise DerateError("a tail point or its direct run is not a number")
    return abs(fitted - direct) / max(BOUND_SHARE * abs(direct), BOUND_S)


# Derates

@dataclass(frozen=True)
class Derate:
    cell: str
    early: float
    late: float
    early_arc: str
    late_arc: str


def pick_derate(cell, rows):
    """Early and late cell-delay derates of a cell from rows of (arc label, low tail s, high tail s, zero-shift s):
    late is the largest ratio of a high tail to its zero-shift delay, early the smallest ratio of a low tail."""
    rows = list(rows)
    if not rows:
        raise DerateError(f"{cell}: no arc to take a derate from")
    late, early = None, None
    for label, low, high, zero in rows:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (low, high, zero)):
            raise DerateError(f"{cell} {label}: a tail point or zero-shift delay is not a number")
        if zero <= 0:
            raise DerateError(f"{cell} {label}: zero-shift delay {zero:.4g} s is not positive")
        if low > high:
            raise DerateError(f"{cell} {label}: the 0.135 % point {low:.4g} s lies above the 99.865 % point "
                              f"{high:.4g} s")
        if late is None or high / zero > late[0]:
            late = (high / zero, label)
        if early is None or low / zero < early[0]:
            early = (low / zero, label)
    return Derate(cell, early[0], late[0], early[1], late[1])


SDC_TITLE = "# ixtrap SDC derates"


def sdc_text(derates, library, liberty_name, supply, supply_label, condition, model, made_by, withheld=""):
    """The SDC file of one supply and condition: its header, then an early and a late cell-delay derate for every
    library cell. A withheld file says so, with the reasons, in its header."""
    if condition.fresh:
        mission = "none (fresh)"
        age = "0"
    else:
        mission = (f"{condition.mission} (stress {condition.stress_V:g} V, duty {condition.duty:g})")
        age = variability.age_label(condition.age_s)
    lines = [f"{SDC_TITLE} for {supply:g} V ({supply_label}), {condition.name}",
             f"# supply {supply:g} V; mission {mission}; age {age}; tt, {TEMP_C:g} C",
             f"# read with the fresh Liberty file {liberty_name} (library {library}) and never with an aged Liberty",
             "# checks are fresh: the aged setup, hold, recovery and removal margins are not built yet"]
    for polarity, law in sorted(model.laws.items()):
        lines.append(f"# assumed, not measured on this kit, {polarity}: A_Vth {law.A_vth_mV_um:g} mV um, "
                     f"B_eta {law.B_eta_mV_um2:g} mV um^2, g0 {law.g0_mV:g} mV, m {law.m:g}, n {law.n:g}")
    lines.append(f"# generated by {made_by}; do not edit")
    if withheld:
        lines.append(f"# provisional, not a view that ships: withheld, because {withheld}")
    lines.append("")
    for derate in derates:
        if not (math.isfinite(derate.early) and math.isfinite(derate.late)) or derate.early <= 0:
            raise DerateError(f"{derate.cell}: derates {derate.early} and {derate.late} are not positive numbers")
        if derate.early > derate.late:
            raise DerateError(f"{derate.cell}: early derate {derate.early:.6g} above late derate {derate.late:.6g}")
        lines.append(f"set_timing_derate -early -cell_delay {derate.early:.6f} [get_lib_cells {library}/{derate.cell}]")
        lines.append(f"set_timing_derate -late -cell_delay {derate.late:.6f} [get_lib_cells {library}/{derate.cell}]")
    return "\n".join(lines) + "\n"


_DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) -cell_delay (\S+) \[get_lib_cells (\S+)/(\S+)\]$")


def read_sdc(path):
    """{cell: (early, late)} of a derate file that sdc_text wrote; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"missing SDC file {path}")
    found = {}
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(SDC_TITLE):
        raise DerateError(f"{path}: no '{SDC_TITLE}' title line")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = _DERATE_LINE.match(line.strip())
        if not match:
            raise DerateError(f"{path}:{number}: not a cell-delay derate line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DerateError(f"{path}:{number}: derate '{match.group(2)}' is not a number") from None
        found.setdefault(match.group(4), {})[match.group(1)] = value
    derates = {}
    for cell, sides in found.items():
        if set(sides) != {"early", "late"}:
            raise DerateError(f"{path}: {cell} lacks its {'early' if 'early' not in sides else 'late'} derate")
        if not 0 < sides["early"] <= sides["late"]:
            raise DerateError(f"{path}: {cell} has early derate {sides['early']:g} and late derate {sides['late']:g}; "
                              "early must be positive and not above late")
        derates[cell] = (sides["early"], sides["late"])
    if not derates:
        raise DerateError(f"{path}: no derate line")
    return derates


# OpenSTA with the pair

def derated_arrivals(liberty_file, sdc_file, clock_transition_ns, folder, names):
    """OpenSTA's late and early arrival in ns at every capture D pin, read with exactly the fresh Liberty file and
    the derate file: {(path, edge): (early, late)}; any warning or error fails."""
    from .opensta import PathError
    from .timed import arrivals

    try:
        late = arrivals(liberty_file, clock_transition_ns, Path(folder) / "late", names=names, derates=sdc_file)
        early = arrivals(liberty_file, clock_transition_ns, Path(folder) / "early", names=names, derates=sdc_file,
                         delay="min")
    except PathError as error:
        raise DerateError(str(error)) from None
    return {key: (early[key], late[key]) for key in late}


ONE_CELL_BOUND_PCT = 10.0
CHAIN_BOUND_PCT = 20.0


def arrival_errors(found, quantiles, supply, condition, chain="chain"):
    """Each path edge's derated arrival against its path's tail points: late against 99.865 %, early against
    0.135 %, in percent of the tail point, with each path's bound."""
    rows = []
    for (path, edge), (early, late) in sorted(found.items()):
        for side, arrival, point in (("early", early, TAIL_POINTS[0]), ("late", late, TAIL_POINTS[1])):
            key = (path, edge, point)
            if key not in quantiles:
                raise DerateError(f"{path} {edge} at {supply:g} V, {condition}: no {100 * point:g} % point of the "
                                  "path quantiles")
            tail_ns = quantiles[key] * 1e9
            if not tail_ns > 0:
                raise DerateError(f"{path} {edge} at {supply:g} V, {condition}: tail point {tail_ns} ns")
            bound = CHAIN_BOUND_PCT if path == chain else ONE_CELL_BOUND_PCT
            error = 100 * (arrival / tail_ns - 1)
            rows.append({"supply_V": supply, "condition": condition, "path": path, "edge": edge, "side": side,
                         "point": point, "arrival_ns": arrival, "tail_ns": tail_ns, "error_pct": error,
                         "bound_pct": bound, "share": abs(error) / bound})
    return pd.DataFrame(rows, columns=["supply_V", "condition", "path", "edge", "side", "point", "arrival_ns",
                                       "tail_ns", "error_pct", "bound_pct", "share"])


# The per-arc Monte Carlo of one supply

@dataclass
class CellPlan:
    cell: object
    arcs: list
    corners: list
    devices: object
    training: int
    held_out: int = HELD_OUT_SAMPLES


@dataclass
class SupplyRun:
    """The per-arc Monte Carlo of one supply: its corners' timings under each condition, the zero-shift rows, the
    sample rows, the arcs that each kept reset corner counts, and the processor seconds per condition and cell."""
    supply: float
    liberty_file: Path
    library: str
    conditions: list
    plans: dict
    timings: dict
    zero: pd.DataFrame
    rows: pd.DataFrame
    counted: dict
    seconds: dict
    decks: dict


def _timing_job(arguments):
    cell, corners, estimates, shifts, supply, model_lines, cells_file, kit, folder, title = arguments
    return corner_timing(cell, corners, estimates, shifts, supply, model_lines, cells_file, kit, folder, title)


def _zero_job(arguments):
    return sample_rows(*arguments)


def plan_cells(cells, groups, picks, clock_transition, liberty_file, conditions=1):
    plans = {}
    estimates = {}
    for name, cell in cells.items():
        if name not in groups:
            raise DerateError(f"{liberty_file}: no cell {name}")
        arcs = cell_arcs(cell, picks if name == FLOP else None)
        corners, found = plan_corners(cell, arcs, groups[name], clock_transition, str(liberty_file))
        plans[name] = CellPlan(cell, arcs, corners, cell_devices(cell), training_count(cell, arcs, conditions))
        estimates[name] = found
    return plans, estimates


def supply_run(kit, cells, supply, supply_label, conditions, model, vth_cc_V, liberty_folder, clock_transition,
               folder, pool, model_lines, say=print):
    """Per-arc Monte Carlo of every cell at one supply under its conditions: timing, zero-shift runs, training and
    held-out samples. Fits, draws and tail runs come after."""
    folder = Path(folder)
    liberty_file = liberty_path(liberty_folder, supply)
    groups = read_liberty(liberty_file)
    extra = sorted(set(groups) - set(cells))
    if extra:
        raise DerateError(f"{liberty_file}: cell {extra[0]} has no per-arc Monte Carlo, so no file could give it a "
                          "derate")
    picks = reset_picks(Path(liberty_folder) / "groups.csv", supply)
    plans, estimates = plan_cells(cells, groups, picks, clock_transition, liberty_file, len(conditions))
    cells_file = folder / "cells.sp"
    cells_file.parent.mkdir(parents=True, exist_ok=True)
    cells_file.write_text(netlist.shifted_library(cells, kit.cell_netlist))
    say(f"derates at {supply:g} V ({supply_label}): {len(cells)} cells, "
        + ", ".join(f"{name} {len(plan.corners)} corners and {plan.training} + {plan.held_out} samples"
                    for name, plan in plans.items()))

    # Each corner's window and step under each condition's mean shift
    jobs, keys = [], []
    for condition in conditions:
        for name, plan in plans.items():
            jobs.append((plan.cell, plan.corners, estimates[name], mean_shifts(plan.cell, model, condition, vth_cc_V),
                         supply, model_lines, cells_file, kit,
                         folder / condition_folder(condition) / name / "timing",
                         f"{condition.name}, mean shift"))
            keys.append((condition.name, name))
    timings = dict(zip(keys, progress.results(_timing_job, jobs, f"derate timing at {supply:g} V", say, pool=pool,
                                              noun="cell")))

    # Zero-shift runs, which pick the reset side states and give every ratio's denominator
    jobs, keys = [], []
    for condition in conditions:
        for name, plan in plans.items():
            zero = {device.name: 0.0 for device in plan.cell.transistors}
            jobs.append((plan.cell, timings[(condition.name, name)], zero, supply, model_lines, cells_file, kit,
                         folder / condition_folder(condition) / name / "zero", f"{condition.name}, zero shift"))
            keys.append((condition.name, name))
    zero_frames = {}
    for key, rows in zip(keys, progress.results(_zero_job, jobs, f"derate zero shift at {supply:g} V", say, pool=pool,
                                                noun="cell")):
        frame = pd.DataFrame(rows, columns=ROW_COLUMNS)
        failed = frame[frame["status"] != "ok"]
        if not failed.empty:
            raise DerateError(f"{key[1]} at {supply:g} V, {key[0]}, zero shift: {failed.iloc[0]['arc']} "
                              f"{failed.iloc[0]['edge']} failed: {failed.iloc[0]['reason']}")
        zero_frames[key] = frame.assign(supply_V=supply, condition=key[0])
    zero = pd.concat(zero_frames.values(), ignore_index=True)

    # The first condition's zero-shift run picks the reset side states for every condition, so that every fit
    # takes the same arcs from every condition
    counted = {}
    for name in plans:
        kept, counted[name] = pick_resets(timings[(conditions[0].name, name)], zero_frames[(conditions[0].name, name)])
        keep = {corner.key for corner in kept}
        for condition in conditions:
            timings[(condition.name, name)] = [corner for corner in timings[(condition.name, name)]
                                               if corner.key in keep]

    # The samples: one deck per cell, sample and condition
    jobs, keys = [], []
    mean = {}
    for name, plan in plans.items():
        mean[name] = model.mean_shifts(plan.devices, conditions, vth_cc_V)
        for population, count in ((TRAINING_POPULATION, plan.training), (HELD_OUT_POPULATION, plan.held_out)):
            for sample in range(count):
                time_zero, dependent = model.draw(plan.devices, population, sample, mean[name])
                for row, condition in enumerate(conditions):
                    corners = sample_corners(plan.cell, timings[(condition.name, name)], population, sample,
                                             len(conditions))
                    if not corners:
                        continue
                    jobs.append((plan.cell, corners, shifts_of(plan.devices, time_zero, dependent[row]), supply,
                                 model_lines, cells_file, kit,
                                 folder / condition_folder(condition) / name / sample_folder(population, sample),
                                 f"sample {sample} of population {population}, {condition.name}"))
                    keys.append((condition.name, name, population, sample))
    frames = []
    for (condition_name, name, population, sample), rows in zip(
            keys, progress.results(sample_job, jobs, f"derate samples at {supply:g} V", say, pool=pool)):
        frames.append(pd.DataFrame(rows, columns=ROW_COLUMNS).assign(supply_V=supply, condition=condition_name,
                                                                     population=population, sample=sample))
    rows = pd.concat(frames, ignore_index=True)
    seconds, decks = {}, {}
    for name in plans:
        for condition in conditions:
            found = spice.cpu_seconds(folder / condition_folder(condition) / name)
            seconds[(condition.name, name)] = sum(found.values())
            decks[(condition.name, name)] = len(found)
    return SupplyRun(supply, liberty_file, liberty_name(liberty_file), conditions, plans, timings, zero, rows,
                     counted, seconds, decks)


# Fits, draws, tail runs and derates of one supply

def counted_figures(run, name):
    """(corner, arc, edge) of every figure of a cell that its fits and derates take."""
    counts = run.counted[name]
    found = []
    for corner in run.timings[(run.conditions[0].name, name)]:
        for arc, edge in corner.figures:
            if corner.arc.kind == "reset" and arc.key not in counts.get(corner.key, set()):
                continue
            found.append((corner, arc, edge))
    return found


def _shifts_mV(devices, time_zero, dependent):
    total = np.asarray(time_zero) + np.asarray(dependent)
    return {path.split("/", 1)[1]: total[..., place] for place, path in enumerate(devices.paths)}


ARC_COLUMNS = ("supply_V", "condition", "cell", "arc", "edge", "place", "load_F", "transition_s", "window_s",
               "step_s", "zero_s", "training", "held_out_share", "held_out_error_pct", "low_s", "high_s",
               "direct_low_s", "direct_high_s", "draw_low", "draw_high", "tail_share", "early_ratio", "late_ratio",
               "status", "reason")
CELL_COLUMNS = ("supply_V", "condition", "cell", "samples", "decks", "core_seconds", "failed_rows", "held_out_share",
                "tail_share", "early", "late", "early_arc", "late_arc", "judged", "reason")


def _direct_job(arguments):
    return sample_rows(*arguments)


def judge_supply(run, model, vth_cc_V, kit, model_lines, folder, pool, say=print, draws=DRAWS, chunk=DRAW_BATCH):
    """Fit every counted figure on the training samples of every condition, check it on the held-out samples,
    draw new samples through it, run the draw nearest to each tail point directly, and take each cell's derates.
    Returns the arc and cell tables."""
    folder = Path(folder)
    cells_file = folder / "cells.sp"
    supply, conditions = run.supply, run.conditions
    arcs_rows, fits, wanted, draws_of = {}, {}, {}, {}
    for name, plan in run.plans.items():
        mean = model.mean_shifts(plan.devices, conditions, vth_cc_V)
        mine = run.rows[run.rows["cell"] == name]
        samples = sorted(set(zip(mine["population"], mine["sample"])))
        drawn = {key: model.draw(plan.devices, key[0], key[1], mean) for key in samples}
        for corner, arc, edge in counted_figures(run, name):
            key = (name, arc.key, edge, corner.place)
            label = f"{name} {arc.key} {edge} at the {corner.place} load, {supply:g} V"
            rows = mine[(mine["arc"] == arc.key) & (mine["edge"] == edge) & (mine["place"] == corner.place)
                        & (mine["status"] == "ok")]
            try:
                parts = {}
                for population in (TRAINING_POPULATION, HELD_OUT_POPULATION):
                    chosen = rows[rows["population"] == population]
                    if chosen.empty:
                        raise DerateError(f"{label}: no measured sample of population {population}")
                    places = {condition.name: row for row, condition in enumerate(conditions)}
                    shifts = np.array([np.asarray(drawn[(population, sample)][0])
                                       + np.asarray(drawn[(population, sample)][1])[places[condition]]
                                       for sample, condition in zip(chosen["sample"], chosen["condition"])])
                    parts[population] = (chosen, {path.split("/", 1)[1]: shifts[:, place]
                                                  for place, path in enumerate(plan.devices.paths)})
                train_rows, train_shifts = parts[TRAINING_POPULATION]
                fitted = train_arc(arc_terms(plan.cell, arc), train_shifts, train_rows["delay_s"].to_numpy(float),
                                   label)
            except (fit.FitError, DerateError) as error:
                # Too few measured rows, where samples failed: the figure has no fit and its cell no derate
                fits[key] = (corner, arc, edge, None, len(rows[rows["population"] == TRAINING_POPULATION]), math.inf,
                             math.nan, str(error))
                continue
            held_rows, held_shifts = parts[HELD_OUT_POPULATION]
            predicted = fitted.predict(held_shifts)
            measured = held_rows["delay_s"].to_numpy(float)
            shares = fit.held_out_share(predicted, measured)
            worst = int(np.argmax(shares))
            fits[key] = (corner, arc, edge, fitted, len(train_rows), float(shares[worst]),
                         100 * float(predicted[worst] / measured[worst] - 1), "")

        # New samples through the fits, under every condition
        predictions = {}
        if draws % chunk:
            raise DerateError(f"{draws} draws are not a whole number of batches of {chunk}")
        for batch in range(draws // chunk):
            time_zero, dependent = draw_batch(model, plan.devices, batch, mean, chunk)
            for row, condition in enumerate(conditions):
                shifts = {path.split("/", 1)[1]: time_zero[:, place] + dependent[:, row, place]
                          for place, path in enumerate(plan.devices.paths)}
                for key, (corner, arc, edge, fitted, *_) in fits.items():
                    if key[0] == name and fitted is not None:
                        predictions.setdefault((key, condition.name), []).append(fitted.predict(shifts))
        for (key, condition_name), parts_ in predictions.items():
            values = np.concatenate(parts_)
            if not np.isfinite(values).all():
                raise DerateError(f"{key[0]} {key[1]} {key[2]} at the {key[3]} load, {supply:g} V, {condition_name}: "
                                  "a drawn delay is not finite")
            points = {point: float(np.quantile(values, point)) for point in TAIL_POINTS}
            for point, value in points.items():
                draw = int(np.argmin(np.abs(values - value)))
                wanted.setdefault((condition_name, name, draw), []).append((key, point, value))
                draws_of[(condition_name, key, point)] = draw
            arcs_rows[(condition_name, key)] = points
        say(f"derates at {supply:g} V: {name} fitted, {draws} draws through {sum(1 for key in fits if key[0] == name)} "
            "fits")

    # Direct runs of the draws nearest to the tail points, each with the corners that it checks
    jobs, job_keys = [], []
    for (condition_name, name, draw), uses in wanted.items():
        plan = run.plans[name]
        condition = next(item for item in conditions if item.name == condition_name)
        row = conditions.index(condition)
        mean = model.mean_shifts(plan.devices, conditions, vth_cc_V)
        time_zero, dependent = drawn_sample(model, plan.devices, draw, mean, chunk)
        needed = {fits[key][0].key for key, _, _ in uses}
        corners = [corner for corner in run.timings[(condition_name, name)] if corner.key in needed]
        jobs.append((plan.cell, corners, shifts_of(plan.devices, time_zero, dependent[row]), supply, model_lines,
                     cells_file, kit,
                     folder / condition_folder(condition) / name / f"tail_{sample_folder(DRAW_POPULATION, draw)}",
                     f"drawn sample {draw} of population {DRAW_POPULATION}, {condition_name}, tail point"))
        job_keys.append((condition_name, name, draw))
    direct = {}
    for job_key, rows in zip(job_keys, progress.results(_direct_job, jobs, f"derate tail runs at {supply:g} V", say,
                                                         pool=pool)):
        frame = pd.DataFrame(rows, columns=ROW_COLUMNS)
        for key, point, value in wanted[job_key]:
            found = frame[(frame["arc"] == key[1]) & (frame["edge"] == key[2]) & (frame["place"] == key[3])]
            if len(found) != 1 or found.iloc[0]["status"] != "ok":
                reason = found.iloc[0]["reason"] if len(found) == 1 else "the run gave no such figure"
                direct[(job_key[0], key, point)] = (math.nan, f"direct run failed: {reason}")
            else:
                direct[(job_key[0], key, point)] = (float(found.iloc[0]["delay_s"]), "")

    # Arc rows, then each cell's derates
    zero = run.zero.set_index(["condition", "cell", "arc", "edge", "place"])["delay_s"]
    arc_table, cell_table = [], []
    for condition in conditions:
        for name, plan in run.plans.items():
            mine = run.rows[(run.rows["cell"] == name) & (run.rows["condition"] == condition.name)]
            failed = mine[mine["status"] != "ok"]
            picked, misses = [], []
            for key, (corner, arc, edge, fitted, training, held_share, held_error, trouble) in fits.items():
                if key[0] != name:
                    continue
                zero_s = float(zero.loc[(condition.name, name, arc.key, edge, corner.place)])
                if fitted is None:
                    misses.append(f"{arc.key} {edge} at the {corner.place} load: {trouble}")
                    arc_table.append(dict(zip(ARC_COLUMNS, (
                        supply, condition.name, name, arc.key, edge, corner.place, corner.load, corner.transition,
                        corner.window, corner.step, zero_s, training, held_share, held_error, math.nan, math.nan,
                        math.nan, math.nan, -1, -1, math.nan, math.nan, math.nan, "failed", trouble))))
                    continue
                points = arcs_rows[(condition.name, key)]
                low, high = points[TAIL_POINTS[0]], points[TAIL_POINTS[1]]
                direct_low, reason_low = direct[(condition.name, key, TAIL_POINTS[0])]
                direct_high, reason_high = direct[(condition.name, key, TAIL_POINTS[1])]
                reason = reason_low or reason_high
                share = math.nan if reason else max(tail_share(low, direct_low), tail_share(high, direct_high))
                status = "ok"
                if reason:
                    status = "failed"
                elif held_share > 1:
                    status, reason = "missed", f"held-out error {held_error:+.2f} % ({held_share:.3f} of the bound)"
                elif share > 1:
                    status, reason = "missed", f"tail point against its direct run at {share:.3f} of the bound"
                if status != "ok":
                    misses.append(f"{arc.key} {edge} at the {corner.place} load: {reason}")
                picked.append((f"{arc.key} {edge} {corner.place}", low, high, zero_s))
                arc_table.append(dict(zip(ARC_COLUMNS, (
                    supply, condition.name, name, arc.key, edge, corner.place, corner.load, corner.transition,
                    corner.window, corner.step, zero_s, training, held_share, held_error, low, high, direct_low,
                    direct_high, draws_of[(condition.name, key, TAIL_POINTS[0])],
                    draws_of[(condition.name, key, TAIL_POINTS[1])], share, low / zero_s, high / zero_s, status,
                    reason))))
            mine_arcs = [row for row in arc_table if row["condition"] == condition.name and row["cell"] == name]
            held = max(row["held_out_share"] for row in mine_arcs)
            tails = [row["tail_share"] for row in mine_arcs]
            tail = max(tails) if tails and all(math.isfinite(value) for value in tails) else math.nan
            samples = len(set(zip(mine["population"], mine["sample"])))
            base = (supply, condition.name, name, samples, run.decks[(condition.name, name)],
                    run.seconds[(condition.name, name)], len(failed), held, tail)
            if not failed.empty:
                first = failed.sort_values(["population", "sample"]).iloc[0]
                reason = (f"{len(failed)} failed rows in {failed[['population', 'sample']].drop_duplicates().shape[0]} "
                          f"samples; first: sample {first['sample']} of population {first['population']}, "
                          f"{first['arc']} {first['edge']} at the {first['place']} load: {first['reason']}")
                cell_table.append(base + (math.nan, math.nan, "", "", False, reason))
            elif misses and not any(row["status"] == "failed" for row in mine_arcs):
                # The derates of a cell whose fit or tail missed are kept, unjudged, for the provisional file
                derate = pick_derate(name, picked)
                cell_table.append(base + (derate.early, derate.late, derate.early_arc, derate.late_arc, False,
                                          "; ".join(misses)))
            elif misses:
                cell_table.append(base + (math.nan, math.nan, "", "", False, "; ".join(misses)))
            else:
                derate = pick_derate(name, picked)
                cell_table.append(base + (derate.early, derate.late, derate.early_arc, derate.late_arc, True, ""))
    return (pd.DataFrame(arc_table, columns=ARC_COLUMNS), pd.DataFrame(cell_table, columns=CELL_COLUMNS))


# SDC files and their judgement

def path_tails(table, supply, condition):
    """{(path, edge, point): s} of the checked tail points of one supply and condition from a quantile table; a
    tail point whose direct run failed or missed is left out, so its path counts as withheld."""
    needed = {"supply_V", "condition", "path", "edge", "point", "fit_s", "check", "error"}
    missing = needed - set(table.columns)
    if missing:
        raise DerateError(f"the quantile table has no column {sorted(missing)[0]}")
    mine = table[np.isclose(table["supply_V"], supply) & (table["condition"] == condition)
                 & (table["check"] == "direct")]
    found = {}
    for row in mine.itertuples():
        if row.point in TAIL_POINTS and math.isfinite(row.error) and row.error <= 1 and math.isfinite(row.fit_s):
            found[(row.path, row.edge, float(row.point))] = float(row.fit_s)
    return found


QUANTILE_COLUMNS = ("supply_V", "condition", "path", "edge", "point", "fit_s", "check", "error")
QUANTILE_NUMBERS = ("supply_V", "point", "fit_s", "error")


def read_quantile_table(path):
    return read_table(path, QUANTILE_COLUMNS, QUANTILE_NUMBERS, "quantile table", DerateError)


@dataclass
class Judged:
    """The SDC file of one supply and condition, written or withheld, and its paths' arrivals."""
    supply: float
    condition: str
    sdc: Path
    withheld: str
    arrivals: pd.DataFrame


def judge_condition(run, cell_table, condition, tails, paths_, clock_transition, model, folder, made_by,
                    supply_label, say=print):
    """Time every path with the fresh Liberty file and the derates of one supply and condition, and write the SDC
    file when every cell has a judged derate, every path its tail points and every derated arrival its bound.
    A file that misses any of these is withheld with the reasons; when every cell still has derates (a fit or
    tail that missed gives them, a failed run does not), they are written under provisional/ and judged there, so
    that the report shows what they would give."""
    from .characterise import label

    supply = run.supply
    mine = cell_table[(cell_table["condition"] == condition.name)]
    reasons = [f"{row.cell}: {row.reason}" for row in mine[~mine["judged"].astype(bool)].itertuples()]
    missing_cells = sorted(set(run.plans) - set(mine["cell"]))
    reasons += [f"{name}: no per-arc Monte Carlo" for name in missing_cells]
    lacking = [f"{path} {edge}" for path in paths_ for edge in ("rise", "fall")
               if not all((path, edge, point) in tails for point in TAIL_POINTS)]
    if lacking:
        reasons.append(f"path quantiles withheld for {', '.join(lacking)}")
    name = f"derates_{label(supply)}_{condition.name}.sdc"
    shipped, provisional = Path(folder) / name, Path(folder) / "provisional" / name
    shipped.unlink(missing_ok=True)
    provisional.unlink(missing_ok=True)
    usable = not missing_cells and not lacking and mine[["early", "late"]].notna().all(axis=None)
    if not usable:
        say(f"derates at {supply:g} V, {condition.name}: no SDC file, because " + "; ".join(reasons))
        return Judged(supply, condition.name, shipped, "; ".join(reasons), pd.DataFrame())

    # Write the derates, and time the paths with them
    sdc = provisional if reasons else shipped
    sdc.parent.mkdir(parents=True, exist_ok=True)
    derates = [Derate(row.cell, row.early, row.late, row.early_arc, row.late_arc) for row in mine.itertuples()]
    sdc.write_text(sdc_text(derates, run.library, run.liberty_file.name, supply, supply_label, condition, model,
                            made_by))
    read = read_sdc(sdc)
    if set(read) != set(run.plans):
        raise DerateError(f"{sdc}: derates for {', '.join(sorted(read))}, not for every cell of {run.liberty_file}")
    found = derated_arrivals(run.liberty_file, sdc, clock_transition * 1e9,
                             Path(folder) / "opensta" / f"{label(supply)}_{condition.name}", paths_)
    rows = arrival_errors(found, tails, supply, condition.name)
    for row in rows.itertuples():
        say(f"derates at {supply:g} V, {condition.name}: {row.path} {row.edge} {row.side} arrival {row.arrival_ns:.5g} ns "
            f"against its {100 * row.point:g} % point {row.tail_ns:.5g} ns ({row.error_pct:+.2f} %, bound "
            f"{row.bound_pct:g} %)")
    missed = rows[rows["share"] > 1]
    if not missed.empty:
        worst = missed.loc[missed["share"].idxmax()]
        reasons.append(f"{len(missed)} of {len(rows)} derated arrivals miss their bounds, worst {worst['path']} "
                       f"{worst['edge']} {worst['side']} {worst['error_pct']:+.1f} % against {worst['bound_pct']:g} %")
        if sdc == shipped:
            provisional.parent.mkdir(parents=True, exist_ok=True)
            shipped.replace(provisional)
            sdc = provisional
    if reasons:
        sdc.write_text(sdc_text(derates, run.library, run.liberty_file.name, supply, supply_label, condition, model,
                                made_by, "; ".join(reasons)))
        say(f"derates at {supply:g} V, {condition.name}: SDC file withheld, because " + "; ".join(reasons)
            + f" (the derates are under {sdc.parent})")
    return Judged(supply, condition.name, sdc, "; ".join(reasons), rows)


# The derate step

@dataclass
class Study:
    runs: list
    arcs: pd.DataFrame
    cells: pd.DataFrame
    judged: list
    wall_seconds: float

    @property
    def arrivals(self):
        frames = [item.arrivals for item in self.judged if not item.arrivals.empty]
        return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame(
            columns=["supply_V", "condition", "path", "edge", "side", "point", "arrival_ns", "tail_ns", "error_pct",
                     "bound_pct", "share"])


def supply_label(factor):
    return "V_th,sup" if factor == 1 else f"{factor:g} V_th,sup"


def study(config, kit, cells, vnom, vth_sup, vth_cc_V, liberty_folder, quantile_table, clock_transitions, paths_,
          folder, pool, model_lines, made_by, say=print, draws=DRAWS):
    """Per-arc Monte Carlo of every cell at every supply and condition of [derates], each cell's early and late
    derates, an SDC file per supply and condition where every cell and path allows one, and OpenSTA's derated
    arrival of every path against its tail points."""
    from .montecarlo import conditions_of

    started = time.perf_counter()
    profile = config.derate_profile()
    model = variability.Model.from_config(config)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs, arcs, cell_tables, judged = [], [], [], []
    for factor in profile["supply_factors"]:
        supply = round(factor * vth_sup, 6)
        if supply not in clock_transitions:
            raise DerateError(f"no clock transition of the path step at {supply:g} V")
        conditions = conditions_of(model, [supply], vnom, profile["conditions"])
        from .characterise import label

        where = folder / "runs" / label(supply)
        run = supply_run(kit, cells, supply, supply_label(factor), conditions, model, vth_cc_V, liberty_folder,
                         clock_transitions[supply], where, pool, model_lines, say)
        pd.concat([run.zero.assign(population=0, sample=-1), run.rows], ignore_index=True).to_csv(
            folder / f"samples_{label(supply)}.csv", index=False, float_format="%.6g")
        arc_table, cell_table = judge_supply(run, model, vth_cc_V, kit, model_lines, where, pool, say, draws)
        for condition in conditions:
            tails = path_tails(quantile_table, supply, condition.name)
            judged.append(judge_condition(run, cell_table, condition, tails, paths_, clock_transitions[supply], model,
                                          folder, made_by, supply_label(factor), say))
        runs.append(run)
        arcs.append(arc_table)
        cell_tables.append(cell_table)
    result = Study(runs, pd.concat(arcs, ignore_index=True), pd.concat(cell_tables, ignore_index=True), judged,
                   time.perf_counter() - started)
    write(result, folder)
    return result


def write(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result.arcs.to_csv(folder / "arcs.csv", index=False, float_format="%.6g")
    result.cells.to_csv(folder / "cells.csv", index=False, float_format="%.6g")
    result.arrivals.to_csv(folder / "arrivals.csv", index=False, float_format="%.6g")
    pd.DataFrame([(item.supply, item.condition, item.sdc.name if not item.withheld else "",
                   str(item.sdc.relative_to(folder)) if item.withheld and item.sdc.exists() else "", item.withheld)
                  for item in result.judged], columns=["supply_V", "condition", "sdc", "provisional", "withheld"]).to_csv(
        folder / "files.csv", index=False)


def figures(result, chain="chain"):
    """The derate bench's figures: failed rows, the worst held-out and tail shares, withheld files, and the worst
    one-cell path and chain arrival as a share of their bounds. A figure that nothing gives is infinite."""
    arrivals = result.arrivals
    one_cell = arrivals[arrivals["path"] != chain]
    chains = arrivals[arrivals["path"] == chain]
    tails = result.arcs["tail_share"].to_numpy(float)
    return {
        "derate_failed_rows": int(result.cells["failed_rows"].sum()),
        "derate_held_out_share": float(result.arcs["held_out_share"].max()) if not result.arcs.empty else math.inf,
        "derate_tail_share": float(np.max(np.where(np.isfinite(tails), tails, np.inf))) if tails.size else math.inf,
        "derate_files_withheld": sum(1 for item in result.judged if item.withheld),
        "derate_one_cell_share": float(one_cell["share"].max()) if not one_cell.empty else math.inf,
        "derate_chain_share": float(chains["share"].max()) if not chains.empty else math.inf,
    }


# The committed fixture of the CI profile's derates

ARC_NUMBERS = ("supply_V", "load_F", "transition_s", "window_s", "step_s", "zero_s", "training", "held_out_share",
               "held_out_error_pct", "low_s", "high_s", "direct_low_s", "direct_high_s", "draw_low", "draw_high",
               "tail_share", "early_ratio", "late_ratio")


def read_arcs(path):
    return read_table(path, ARC_COLUMNS, ARC_NUMBERS, "arc table", DerateError)


def cell_derates(arcs, supply, condition, provisional=False):
    """{cell: Derate} of every cell whose arcs at one supply and condition all hold, from an arc table; with
    provisional, of every cell whose arcs all have tail points, held or missed."""
    mine = arcs[np.isclose(arcs["supply_V"], supply) & (arcs["condition"] == condition)]
    if mine.empty:
        raise DerateError(f"the arc table holds no row at {supply:g} V, {condition}")
    found = {}
    for cell, rows in mine.groupby("cell", sort=False):
        if (rows["status"] == "failed").any() or (not provisional and (rows["status"] != "ok").any()):
            continue
        found[cell] = pick_derate(cell, [(f"{row.arc} {row.edge} {row.place}", row.low_s, row.high_s, row.zero_s)
                                         for row in rows.itertuples()])
    return found
