# Flip-flop constraints

import math
import os
import selectors
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import netlist, progress, spice
from .opensta import FLOP, OUTPUT_PINS, POWER_PINS
from .paths import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW, TEMP_C

# Capture criterion: Q within 10 % of its rail three nominal clock-to-Q delays after the clock edge
SETTLE_SHARE = 0.10
WINDOW_FACTOR = 3.0

# Resolution of every search, a share of the shorter nominal clock-to-Q
RESOLUTION_SHARE = 0.01

# Brackets of each search in units of the longer nominal clock-to-Q plus half the full ramps of both pins.
# On 3 x 3 grids every constraint lay within 0.92 of a unit of zero at 0.456 V and within 0.45 at 1.2 V.
BRACKETS = {
    "setup": (-0.5, 1.5),
    "hold": (-1.5, 0.5),
    "recovery": (-0.5, 1.5),
    "removal": (-1.5, 0.5),
    "clock_high": (0.0, 1.5),
    "clock_low": (0.0, 1.5),
    "reset_low": (0.0, 1.5),
}

# Second check of the setup: clock-to-Q pushed out by 10 %, which must lie between the capture setup and
# the setup that signoff disturbs, 30 % short of it
PUSHOUT_SHARE = 0.10
DISTURB_SHARE = 0.7

# Load on Q and Q_N
LOAD_F = 5e-15

# Time step: at most 1/40 of the shorter nominal clock-to-Q, with ngspice's truncation error held tight
# (trtol=1 in the deck). With 1/20 and the default trtol, a hold at 0.456 V came out one resolution
# short of a run at 1/200, and with 1/40 and trtol=1 every search matched that run. With 1/20 and
# trtol=1 in the nominal runs and the searches, a setup at 0.456 V came out 1.09 resolutions from the
# run at 1/40, so a coarser step only steers the searches (COARSE_FACTOR).
STEP_SHARE = 0.025

# Every search runs first at four times its time step, where a run costs a quarter to a half as much,
# and then at its own step from the last bracket of the coarse runs, widened where the two steps
# disagree. Only runs at the own step decide a value.
COARSE_FACTOR = 4

# Coarse runs start this many grid steps either side of the guess from the searches done in their group
ESTIMATE_MARGIN = 4

# Longest wait for one run of a session
RUN_TIMEOUT_S = 600.0

CLOCK = "CLK"
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising"}
PULSES = {"clock_high": ("CLK", "high"), "clock_low": ("CLK", "low"), "reset_low": ("RESET_B", "low")}


# A ValueError, so that the command line reports it as it reports the other steps' errors
class ConstraintError(ValueError):
    pass


# A bracket without a change between pass and fail
class NoChange(ConstraintError):
    pass


# Search

def steps_needed(span, resolution):
    """Bisection steps that bring a bracket of this span within the resolution."""
    return max(0, math.ceil(math.log2(abs(span) / resolution) - 1e-9))


def _decided(result, label, offset):
    if not isinstance(result, bool):
        raise ConstraintError(f"{label}: the result at offset {offset:.6g} is {result!r}, neither a pass nor a fail")
    return result


# Rounding allowed when an estimate and its margin land on a grid step
GRID_SLACK = 1e-9


def _check_bracket(low, high, resolution, max_steps, label):
    if not all(math.isfinite(value) for value in (low, high, resolution)):
        raise ConstraintError(f"{label}: the bracket {low!r} to {high!r} or the resolution {resolution!r} is not "
                              f"a finite number")
    if low == high:
        raise ConstraintError(f"{label}: the bracket from {low:.6g} to {high:.6g} is empty")
    if resolution <= 0:
        raise ConstraintError(f"{label}: the resolution {resolution:.6g} is not positive")
    if int(max_steps) != max_steps or max_steps < 0:
        raise ConstraintError(f"{label}: max_steps {max_steps!r} is not a count")


def search(passes, low, high, resolution, max_steps, label="constraint search"):
    """The passing side of the change between pass and fail of a function on one offset, to within the
    resolution.

    The bracket may be given in either order, and exactly one of its ends must pass. Each step halves the
    bracket between the last passing and the last failing offset, so the result is always an offset that
    ran and passed. The search fails when the ends do not hold a change and when it has not resolved
    within max_steps steps.
    """
    _check_bracket(low, high, resolution, max_steps, label)

    # Run both ends
    low_passes = _decided(passes(low), label, low)
    high_passes = _decided(passes(high), label, high)
    if low_passes == high_passes:
        state = "pass" if low_passes else "fail"
        raise NoChange(f"{label}: the bracket from {low:.6g} to {high:.6g} holds no change between pass and fail "
                       f"(both ends {state})")
    passing, failing = (low, high) if low_passes else (high, low)

    # Halve the bracket
    steps = 0
    while abs(passing - failing) > resolution:
        if steps >= max_steps:
            raise ConstraintError(f"{label}: not resolved to {resolution:.3g} within {max_steps} steps (passes at "
                                  f"{passing:.6g}, fails at {failing:.6g})")
        middle = (passing + failing) / 2
        if _decided(passes(middle), label, middle):
            passing = middle
        else:
            failing = middle
        steps += 1
    return passing


def search_near(passes, failing, passing, resolution, max_steps, estimate, margin, label="constraint search"):
    """The passing side of the change between pass and fail, found on the offsets that search would try on
    the bracket from failing to passing, but starting from the grid steps that lie margin steps or more
    either side of an estimate.

    The grid divides the whole bracket into 2 ** max_steps equal steps, which must reach the resolution.
    While both ends of the bracket pass, it is moved on toward the failing end, and while both fail,
    toward the passing end, first by its own width and then by twice the last move each time. The result
    is always an offset that ran and passed. The search fails when the bracket reaches an end of the
    whole bracket without a change, and when a change lies the wrong way round.
    """
    _check_bracket(failing, passing, resolution, max_steps, label)
    if not isinstance(estimate, (int, float)) or not math.isfinite(estimate):
        raise ConstraintError(f"{label}: the estimate {estimate!r} is not a finite number")
    if not isinstance(margin, (int, float)) or not 0.5 <= margin < math.inf:
        raise ConstraintError(f"{label}: the margin {margin!r} is not a number of grid steps from 0.5 up")
    steps = 2 ** int(max_steps)
    step = (passing - failing) / steps
    if abs(step) > resolution:
        raise ConstraintError(f"{label}: not resolved to {resolution:.3g} within {max_steps} steps (a bracket from "
                              f"{failing:.6g} to {passing:.6g})")

    def offset(index):
        return passing if index == steps else failing + index * step

    def run(index):
        return _decided(passes(offset(index)), label, offset(index))

    # Run both ends of the bracket about the estimate, to the grid steps outside it
    middle = min(steps, max(0, (estimate - failing) / step))
    low = max(0, math.floor(middle - margin + GRID_SLACK))
    high = min(steps, math.ceil(middle + margin - GRID_SLACK))
    low_passes, high_passes = run(low), run(high)

    # Widen toward the change, first by the bracket's width and then by twice as much each time
    reach = high - low
    while low_passes == high_passes:
        if low_passes and low == 0 or not low_passes and high == steps:
            state = "pass" if low_passes else "fail"
            raise NoChange(f"{label}: the bracket from {offset(low):.6g} to {offset(high):.6g} holds no change "
                           f"between pass and fail (both ends {state})")
        if low_passes:
            high, high_passes = low, True
            low = max(0, low - reach)
            low_passes = run(low)
        else:
            low, low_passes = high, False
            high = min(steps, high + reach)
            high_passes = run(high)
        reach *= 2
    if low_passes:
        raise ConstraintError(f"{label}: passes at {offset(low):.6g} and fails at {offset(high):.6g}, the wrong way "
                              f"round for a bracket that passes toward {passing:.6g}")

    # Halve the bracket on the grid
    while abs((high - low) * step) > resolution:
        middle = (low + high) // 2
        if run(middle):
            high = middle
        else:
            low = middle
    return offset(high)


def search_coarse_first(coarse, fine, failing, passing, resolution, max_steps, label="constraint search",
                        estimate=None):
    """search_near on the fine judge, started from the last bracket of a search on the coarse judge over
    the whole bracket from failing to passing, or about an estimate when one is given. Only offsets that
    the fine judge ran decide the result, and a coarse search without a change hands the whole bracket to
    the fine judge."""

    # Ask the fine judge where ngspice cannot finish a coarse run
    def rough(offset):
        try:
            return coarse(offset)
        except spice.SpiceError:
            return fine(offset)

    step = (passing - failing) / 2 ** max_steps
    try:
        if estimate is None:
            found = search(rough, failing, passing, resolution, max_steps, f"{label}, coarse step")
        else:
            found = search_near(rough, failing, passing, resolution, max_steps, estimate, ESTIMATE_MARGIN,
                                f"{label}, coarse step")
    except NoChange:
        return search(fine, failing, passing, resolution, max_steps, label)
    return search_near(fine, failing, passing, resolution, max_steps, found - step / 2, 0.5, label)


def estimate(done, pin_ramp, clock_ramp, pins, clocks):
    """A first guess of a search's result at a grid point from the results of its group so far, given as
    {(pin ramp, clock ramp): value} on a grid of the pin ramps and clock ramps given, or None.

    The guess adds the changes along the two ramps over the nearest rectangle of finished points. Without
    one it takes the nearest finished point of the same row or column. Guesses as near as each other are
    averaged.
    """
    if (pin_ramp, clock_ramp) in done:
        return done[(pin_ramp, clock_ramp)]
    pins, clocks = sorted(pins), sorted(clocks)
    for pin, clock in [(pin_ramp, clock_ramp), *done]:
        if pin not in pins or clock not in clocks:
            raise ConstraintError(f"the ramps {pin:.4g} s and {clock:.4g} s lie off the grid of the guesses")
    row, column = pins.index(pin_ramp), clocks.index(clock_ramp)

    def distance(pin, clock):
        return abs(pins.index(pin) - row) + abs(clocks.index(clock) - column)

    # Add the changes over the nearest rectangle
    rectangles = [(distance(pin, clock), done[(pin_ramp, clock)] + done[(pin, clock_ramp)] - value)
                  for (pin, clock), value in done.items() if pin != pin_ramp and clock != clock_ramp
                  and (pin_ramp, clock) in done and (pin, clock_ramp) in done]
    if rectangles:
        nearest = min(length for length, _ in rectangles)
        guesses = [guess for length, guess in rectangles if length == nearest]
        return sum(guesses) / len(guesses)

    # Take the nearest point of the same row or column
    lines = [(distance(pin, clock), value) for (pin, clock), value in done.items()
             if pin == pin_ramp or clock == clock_ramp]
    if lines:
        nearest = min(length for length, _ in lines)
        values = [value for length, value in lines if length == nearest]
        return sum(values) / len(values)
    return None


# Stimulus

# Storage nodes of the kit's flip-flop. The slave holds Q on net5 while CLK is low, and the master holds
# the inverse of its value on net6 while CLK is high. Every run sets its starting state there with .ic,
# because the operating point of an idle latch may settle either way.
STATE_NODES = {"slave": "net5", "master": "net6"}


@dataclass(frozen=True)
class Probe:
    """One flip-flop of a deck: a search kind and variant at one offset (s), with the full ramps of the
    constrained pin and the clock and the capture window. An infinite setup leaves D at its new value
    from the start."""
    kind: str
    variant: str
    offset: float
    pin_ramp: float
    clock_ramp: float
    window: float
    delay: bool = False


def full_ramp(transition):
    return transition / (SLEW_HIGH - SLEW_LOW)


def _level(variant):
    return 1 if variant in ("rise", "1") else 0


def waves(probe):
    """One probe's stimulus, with times relative to the measured edge at 0.

    Returns the sources as {pin: (initial level, [(50 % time, level, full ramp)])}, the starting state as
    {storage: level of Q}, the level Q must reach, the time it is checked at, and the pin and edge that
    start the clock-to-Q or reset-to-Q delay.
    """
    kind, offset = probe.kind, probe.offset
    clock, pin = probe.clock_ramp, probe.pin_ramp
    edge = (0, [(0.0, 1, clock)])
    inactive = (1, [])
    start = ("CLK", "rise")
    if kind == "setup":
        new = _level(probe.variant)
        data = (new, []) if offset == math.inf else (1 - new, [(-offset, new, pin)])
        return ({"CLK": edge, "D": data, "RESET_B": inactive}, {"slave": 1 - new}, new, probe.window, start)
    if kind == "hold":
        new = _level(probe.variant)
        return ({"CLK": edge, "D": (1 - new, [(offset, new, pin)]), "RESET_B": inactive}, {"slave": new}, 1 - new,
                max(offset, 0) + probe.window, start)
    if kind == "recovery":
        return ({"CLK": edge, "D": (1, []), "RESET_B": (0, [(-offset, 1, pin)])}, {}, 1,
                max(-offset, 0) + probe.window, start)
    if kind == "removal":
        return ({"CLK": edge, "D": (1, []), "RESET_B": (0, [(offset, 1, pin)])}, {}, 0,
                max(offset, 0) + probe.window, start)
    if kind == "clock_high":
        value = _level(probe.variant)
        return ({"CLK": (0, [(0.0, 1, clock), (offset, 0, clock)]), "D": (value, []), "RESET_B": inactive},
                {"slave": 1 - value}, value, max(offset, 0) + probe.window, start)
    if kind == "clock_low":
        value = _level(probe.variant)
        return ({"CLK": (1, [(-offset, 0, clock), (0.0, 1, clock)]), "D": (value, []), "RESET_B": inactive},
                {"master": 1 - value}, value, probe.window, start)
    if kind == "reset_low":
        clock_level = 1 if probe.variant == "high" else 0
        storage = "master" if clock_level else "slave"
        return ({"CLK": (clock_level, []), "D": (1, []), "RESET_B": (1, [(0.0, 0, pin), (offset, 1, pin)])},
                {storage: 1}, 0, max(offset, 0) + probe.window, ("RESET_B", "fall"))
    raise ConstraintError(f"unknown constraint search kind '{kind}'")


def pwl_points(initial, events, shift, stop):
    """Points of a source in levels (0 or 1), ramping through each event at a fixed slope with its 50 %
    point at the event's time plus shift. A pulse shorter than its ramp turns where its two edges meet,
    short of the rail, and keeps its width at 50 %."""
    points = [(0.0, float(initial))]
    level = float(initial)
    previous = None
    for time_50, target, ramp in events:
        time_50 += shift
        if target == level:
            continue
        begin, end = time_50 - ramp / 2, time_50 + ramp / 2
        if begin <= points[-1][0]:
            if previous is None:
                raise ConstraintError(f"an event at {time_50:.6g} s starts before the run")
            if time_50 < previous[0] or ramp != previous[1]:
                raise ConstraintError(f"an event at {time_50:.6g} s overlaps the ramp before it")
            # Turn where the two edges meet, halfway between their 50 % points
            meeting = (previous[0] + time_50) / 2
            height = 0.5 + (meeting - previous[0]) / ramp
            points[-1] = (meeting, height if target < level else 1 - height)
        else:
            points.append((begin, level))
        points.append((end, float(target)))
        previous, level = (time_50, ramp), float(target)
    if points[-1][0] >= stop:
        raise ConstraintError(f"an event at {points[-1][0]:.6g} s lies past the end of the run at {stop:.6g} s")
    points.append((stop, level))
    return points


@dataclass(frozen=True)
class Timeline:
    """The start check, the measured edge and the end of one run, set by the probes that reach furthest
    either way.

    Every ramp begins after two settling times, the start check lies at one, and the run ends one
    settling time after the last ramp or check. The settling time is the longest full ramp, at most one
    nominal clock-to-Q (a third of the shortest window).
    """
    settle: float
    edge: float
    stop: float

    @classmethod
    def spanning(cls, probes):
        ramp = max(max(probe.pin_ramp, probe.clock_ramp) for probe in probes)
        settle = min(ramp, min(probe.window for probe in probes) / WINDOW_FACTOR)
        earliest, latest = 0.0, 0.0
        for probe in probes:
            sources, _, _, check, _ = waves(probe)
            ramps = [(time_50, width) for _, events in sources.values() for time_50, _, width in events]
            earliest = min(earliest, *(time_50 - width / 2 for time_50, width in ramps))
            latest = max(latest, check, *(time_50 + width / 2 for time_50, width in ramps))
        edge = 2 * settle - earliest
        return cls(settle, edge, edge + latest + settle)


# Deck

def flop_cell(kit):
    """The kit's flip-flop, checked for its pins and its storage nodes."""
    path = kit.file(kit.cell_netlist)
    cell = netlist.read_cells(path, [FLOP])[FLOP]
    inputs = sorted(port for port in cell.ports if port not in POWER_PINS and port not in OUTPUT_PINS[FLOP])
    outputs = [port for port in cell.ports if port in OUTPUT_PINS[FLOP]]
    if inputs != ["CLK", "D", "RESET_B"] or outputs != ["Q", "Q_N"]:
        raise ConstraintError(f"{path}: the pins {', '.join(cell.ports)} of {FLOP} differ from a reset flip-flop's")
    nets = {net.lower() for device in cell.transistors for net in (device.drain, device.gate, device.source)}
    for storage, node in STATE_NODES.items():
        if node not in nets:
            raise ConstraintError(f"{path}: {FLOP} has no node {node}, where its {storage} latch is set")
    return cell


def check_models(kit, model_lines):
    """Every file that the model lines include must exist; a relative name is looked up in the kit's models."""
    for number, line in enumerate(model_lines.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        path = Path(words[1].strip("'\""))
        if not path.is_absolute():
            path = kit.models / path
        if not path.is_file():
            raise ConstraintError(f"missing model file {path} (model line {number}: '{line.strip()}')")


def check_inputs(kit, model_lines):
    """The kit's flip-flop, once the cell netlist and every model file are found."""
    cell = flop_cell(kit)
    check_models(kit, model_lines)
    return cell


def _nets(index):
    return {"CLK": f"c{index}", "D": f"d{index}", "RESET_B": f"r{index}", "Q": f"q{index}", "Q_N": f"n{index}"}


@dataclass(frozen=True)
class Measures:
    """Measurement names of one probe and the levels its Q must show (0 or 1)."""
    start: str
    level: str
    delay: str
    initial: int
    expected: int

    @property
    def names(self):
        return [name for name in (self.start, self.level, self.delay) if name]


def sources(line, probes, supply):
    """The PWL points of every source of a run as {source name: text}."""
    found = {}
    for index, probe in enumerate(probes):
        nets = _nets(index)
        for pin, (initial, events) in waves(probe)[0].items():
            found[f"v{nets[pin]}"] = " ".join(f"{time_50:.9g} {level * supply:.9g}"
                                               for time_50, level in pwl_points(initial, events, line.edge, line.stop))
    return found


def measurements(line, probes, supply, max_step, where):
    """The transient and the measurements of a run, and the Measures of every probe."""
    commands = [f"tran {max_step / 10:.6g} {line.stop:.9g} 0 {max_step:.6g}"]
    threshold = f"val={DELAY_LEVEL * supply:.9g}"
    found = []
    for index, probe in enumerate(probes):
        nets = _nets(index)
        _, state, expected, check, (source, edge) = waves(probe)
        if line.edge + check > line.stop:
            raise ConstraintError(f"{where}: probe {index} is checked after the run ends")
        names = Measures(f"s{index}", f"l{index}", f"t{index}" if probe.delay else "",
                         next(iter(state.values()), 0), expected)
        commands.append(f"meas tran {names.start} find v({nets['Q']}) at={line.settle:.9g}")
        commands.append(f"meas tran {names.level} find v({nets['Q']}) at={line.edge + check:.9g}")
        if probe.delay:
            commands.append(f"meas tran {names.delay} trig v({nets[source]}) {threshold} {edge}=1 "
                            f"td={line.settle:.9g} targ v({nets['Q']}) {threshold} {'rise' if expected else 'fall'}=1 "
                            f"td={line.settle:.9g}")
        found.append(names)
    return commands, found


def deck(cell, line, probes, supply, model_lines, cells_file, max_step, title, control=True):
    """A deck with one flip-flop a probe, with its transient and measurements in a control block when
    asked, and the Measures of every probe."""
    stimulus = [f"vdd vdd 0 dc {supply:.9g}"]
    stimulus += [f"{name} {name[1:]} 0 pwl({points})" for name, points in sources(line, probes, supply).items()]
    instances, loads, states, saves = [], [], [], []
    for index, probe in enumerate(probes):
        nets = _nets(index)
        nodes = [POWER_PINS[port] if port in POWER_PINS else nets[port] for port in cell.ports]
        instances.append(f"x{index} {' '.join(nodes)} {cell.name}")
        loads += [f"c{nets[pin]} {nets[pin]} 0 {LOAD_F:.9g}" for pin in ("Q", "Q_N")]
        for storage, value in waves(probe)[1].items():
            stored = value if storage == "slave" else 1 - value
            states.append(f".ic v(x{index}.{STATE_NODES[storage]})={stored * supply:.9g}")
        saves += [f"v({nets[pin]})" for pin in ("Q", "CLK", "RESET_B")]
    commands, measures = measurements(line, probes, supply, max_step, title)
    return spice.render("constraint.cir", title=title, models=model_lines, cells=str(Path(cells_file).resolve()),
                        temp=f"{TEMP_C:g}", stimulus="\n".join(stimulus), instances="\n".join(instances),
                        loads="\n".join(loads), states="\n".join(states), saves=" ".join(saves),
                        control="\n".join(commands) if control else ""), measures


@dataclass(frozen=True)
class Outcome:
    """What one probe did: Q's level at its check time, whether that lies within SETTLE_SHARE of the
    expected rail, and its delay (infinite when Q never crossed 50 %, NaN when not measured)."""
    level: float
    captured: bool
    delay: float


def outcomes(values, measures, supply, where):
    """The Outcome of every probe of a run; a probe that did not start in its state is an error."""
    found = []
    for index, names in enumerate(measures):
        start, reason = values[names.start]
        if start is None:
            raise ConstraintError(f"{where}: probe {index}: {reason}")
        if abs(start - names.initial * supply) > SETTLE_SHARE * supply:
            raise ConstraintError(f"{where}: probe {index} starts with Q at {start:.4g} V, not at "
                                  f"{names.initial * supply:.4g} V")
        level, reason = values[names.level]
        if level is None:
            raise ConstraintError(f"{where}: probe {index}: {reason}")
        captured = abs(level - names.expected * supply) <= SETTLE_SHARE * supply
        delay = math.nan
        if names.delay:
            delay, reason = values[names.delay]
            if delay is None:
                # Only a Q that never settled may miss its crossing
                if captured:
                    raise ConstraintError(f"{where}: probe {index}: Q settled at {level:.4g} V but {reason}")
                delay = math.inf
            elif delay <= 0:
                raise ConstraintError(f"{where}: probe {index}: measurement {names.delay} is {delay:g} s, "
                                      f"not a positive delay")
        found.append(Outcome(level, captured, delay))
    return found


def run_probes(kit, supply, probes, folder, model_lines, max_step, title):
    """Run one deck of probes in batch in its own folder and return the Outcome of each."""
    cell = check_inputs(kit, model_lines)
    text, measures = deck(cell, Timeline.spanning(probes), probes, supply, model_lines, kit.cell_netlist, max_step,
                          title)
    spice.run(text, folder, kit, name="constraint", measurements=True)
    values = spice.read_measurements(spice.log_path(folder, "constraint"),
                                     [name for names in measures for name in names.names])
    return outcomes(values, measures, supply, title)


# Sessions

def _errors(lines):
    bad = [line.strip() for line in lines if spice.ERROR_LINE.search(line) and not spice.MEASURE_FAILURE.search(line)]
    return ": " + "; ".join(bad[:3]) if bad else ""


class Session:
    """One ngspice process in pipe mode that loads a deck once and runs its flip-flops again and again.

    Every run alters the PWL points of all sources, then runs the transient and the measurements. The
    probes of every run must be of the kinds and variants that the deck was built with, because those
    set the starting states. Each exchange is written to a log of its own in the session's folder.
    """

    def __init__(self, kit, folder, cell, probes, supply, model_lines, max_step, title):
        self.folder = spice.prepare(folder, kit)
        self.supply, self.max_step, self.title = supply, max_step, title
        self.kinds = [(probe.kind, probe.variant) for probe in probes]
        self.runs = 0
        self.buffer = b""
        text, _ = deck(cell, Timeline.spanning(probes), probes, supply, model_lines, kit.cell_netlist, max_step,
                       title, control=False)
        self.netlist = self.folder / "session.cir"
        self.netlist.write_text(text)
        executable = shutil.which("ngspice")
        if not executable:
            raise spice.SpiceError(f"{self.netlist}: ngspice is not on PATH")
        try:
            self.process = subprocess.Popen([executable, "-p", self.netlist.name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            env={**os.environ, **kit.environment()})
        except OSError as error:
            raise spice.SpiceError(f"{self.netlist}: ngspice could not be started: {error}") from None
        try:
            self.exchange([], "load")
        except BaseException:
            self.process.kill()
            self.process.wait()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
        return False

    def exchange(self, commands, name):
        """Send commands and an echo of a marker; return the log of everything up to the marker."""
        marker = f"ixtrap-{name}-done"
        log = self.folder / f"{name}.log"
        self._send([*commands, f"echo {marker}"], name)

        # Read lines up to the marker
        lines = []
        deadline = time.monotonic() + RUN_TIMEOUT_S
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while not lines or lines[-1].strip() != marker:
                if b"\n" in self.buffer:
                    text, self.buffer = self.buffer.split(b"\n", 1)
                    lines.append(text.decode(errors="replace"))
                    continue
                left = deadline - time.monotonic()
                if left <= 0 or not selector.select(left):
                    log.write_text("\n".join(lines) + "\n")
                    raise spice.SpiceError(f"{self.netlist}: ngspice gave no answer to {name} within "
                                           f"{RUN_TIMEOUT_S:g} s (see {log})")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    log.write_text("\n".join(lines) + "\n")
                    raise spice.SpiceError(f"{self.netlist}: ngspice ended during {name}{_errors(lines)} (see {log})")
                self.buffer += chunk
        log.write_text("\n".join(lines[:-1]) + "\n")
        if _errors(lines):
            raise spice.SpiceError(f"{self.netlist}: ngspice failed in {name}{_errors(lines)} (see {log})")
        return log

    def _send(self, commands, name):
        # A process that has ended closes its input, and its output still tells why
        try:
            self.process.stdin.write(("\n".join(commands) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            lines = (self.buffer + self.process.stdout.read()).decode(errors="replace").splitlines()
            log = self.folder / f"{name}.log"
            log.write_text("\n".join(lines) + "\n")
            raise spice.SpiceError(f"{self.netlist}: ngspice ended before {name}{_errors(lines)} (see {log})") from None

    def run(self, probes, max_step=None):
        """Run the flip-flops with new probes, at the session's time step unless another is given, and return
        the Outcome of each."""
        if [(probe.kind, probe.variant) for probe in probes] != self.kinds:
            raise ConstraintError(f"{self.title}: a run of other probes than the session was built for")
        self.runs += 1
        where = f"{self.title}, run {self.runs}"
        line = Timeline.spanning(probes)
        alter = [f"alter @{name}[pwl] = [ {points} ]" for name, points in sources(line, probes, self.supply).items()]
        commands, measures = measurements(line, probes, self.supply, max_step or self.max_step, where)
        log = self.exchange(["destroy all", *alter, *commands], f"run{self.runs}")
        values = spice.read_measurements(log, [name for names in measures for name in names.names])
        return outcomes(values, measures, self.supply, where)

    def close(self):
        self._send(["quit"], "quit")
        code = spice.reap(self.process, self.netlist, timeout=RUN_TIMEOUT_S)
        if code != 0:
            raise spice.SpiceError(f"{self.netlist}: ngspice quit with exit code {code}")


# Nominal delays

# First guess of the capture window, three times the slowest clock-to-Q or reset-to-Q expected at 0.456 V
GUESS_WINDOW_S = 100e-9
GUESS_TRIES = 3
GUESS_STEPS = 100


@dataclass(frozen=True)
class Nominal:
    """Clock-to-Q of Q rising and falling at each CLK transition, after a long setup, and reset-to-Q at
    each RESET_B transition (the slower of CLK low and CLK high), in s."""
    clock_to_q: dict
    reset_to_q: dict

    def window(self, clock_transition, reset_transition=None):
        delays = list(self.clock_to_q[clock_transition])
        if reset_transition is not None:
            delays.append(self.reset_to_q[reset_transition])
        return WINDOW_FACTOR * max(delays)

    def shortest(self, clock_transition):
        return min(self.clock_to_q[clock_transition])

    @classmethod
    def from_delays(cls, transitions_clk, transitions_reset, delays):
        """Delays in the order of the reference probes: Q rising and falling at each CLK transition, then Q
        cleared with CLK low and with CLK high at each RESET_B transition."""
        delays = iter(delays)
        clock_to_q = {transition: (next(delays), next(delays)) for transition in transitions_clk}
        reset_to_q = {transition: max(next(delays), next(delays)) for transition in transitions_reset}
        return cls(clock_to_q, reset_to_q)


def _reference_probes(transitions_clk, transitions_reset, window):
    probes = []
    for transition in transitions_clk:
        probes += [Probe("setup", edge, math.inf, full_ramp(transition), full_ramp(transition), window, True)
                   for edge in ("rise", "fall")]
    for transition in transitions_reset:
        probes += [Probe("reset_low", level, window, full_ramp(transition), full_ramp(transition), window, True)
                   for level in ("low", "high")]
    return probes


def nominal_delays(kit, supply, transitions_clk, transitions_reset, folder, model_lines, divisor=1):
    """Clock-to-Q and reset-to-Q at every transition given, with no constraint near its limit.

    A first run on a guessed window sets the scale, and a second run with the window and the time step
    of the searches (divided by divisor, for a second run at a finer step) gives the delays.
    """
    folder = Path(folder)
    window = GUESS_WINDOW_S
    for attempt in range(1, GUESS_TRIES + 1):
        probes = _reference_probes(transitions_clk, transitions_reset, window)
        found = run_probes(kit, supply, probes, folder / f"guess{attempt}", model_lines, window / GUESS_STEPS,
                           f"{FLOP} nominal delays at {supply:g} V, guess {attempt}")
        delays = [outcome.delay for outcome in found]
        if all(outcome.captured for outcome in found) and max(delays) <= window / WINDOW_FACTOR:
            break
        window *= 4
    else:
        raise ConstraintError(f"{FLOP} at {supply:g} V: Q did not switch within {window / 4 / WINDOW_FACTOR:.4g} s "
                              f"of a clock or reset edge")

    # Measure again on the window and step of the searches
    window = 1.5 * WINDOW_FACTOR * max(delays)
    probes = _reference_probes(transitions_clk, transitions_reset, window)
    found = run_probes(kit, supply, probes, folder / "nominal", model_lines, STEP_SHARE * min(delays) / divisor,
                       f"{FLOP} nominal delays at {supply:g} V")
    for probe, outcome in zip(probes, found):
        if not outcome.captured or not math.isfinite(outcome.delay) or outcome.delay > window / WINDOW_FACTOR:
            raise ConstraintError(f"{FLOP} at {supply:g} V: {probe.kind} {probe.variant} at a ramp of "
                                  f"{probe.pin_ramp:.4g} s did not switch Q within {window / WINDOW_FACTOR:.4g} s")
    return Nominal.from_delays(transitions_clk, transitions_reset, [outcome.delay for outcome in found])


def given_nominal(nominal, supply, transitions_clk, transitions_reset):
    """Nominal delays run once for several searches, checked for every transition that these need."""
    missing = [f"clock-to-Q at a CLK transition of {transition:.4g} s" for transition in transitions_clk
               if transition not in nominal.clock_to_q]
    missing += [f"reset-to-Q at a RESET_B transition of {transition:.4g} s" for transition in transitions_reset
                if transition not in nominal.reset_to_q]
    if missing:
        raise ConstraintError(f"{FLOP} at {supply:g} V: the nominal delays hold no {', '.join(missing)}")
    delays = [delay for pair in nominal.clock_to_q.values() for delay in pair] + list(nominal.reset_to_q.values())
    for delay in delays:
        if not isinstance(delay, float) or not math.isfinite(delay) or delay <= 0:
            raise ConstraintError(f"{FLOP} at {supply:g} V: the nominal delay {delay!r} is not a positive time")
    return nominal


# Searches in sessions

@dataclass(frozen=True)
class ConstraintSearch:
    """One search at one grid point: its bracket, resolution and steps, the probes that every offset runs
    (all must pass), its time step, and whether it judges a push-out of clock-to-Q against a long setup
    instead of the capture."""
    label: str
    kind: str
    variants: tuple
    low: float
    high: float
    resolution: float
    max_steps: int
    pin_ramp: float
    clock_ramp: float
    window: float
    max_step: float
    pushout: bool = False

    def probes(self, offset):
        return [Probe(self.kind, variant, offset, self.pin_ramp, self.clock_ramp, self.window, self.pushout)
                for variant in self.variants]


def _label(kind, pin, edge, supply, transition_pin, transition_clk):
    timing = TIMING_TYPES.get(kind, "min_pulse_width")
    return (f"{FLOP} {timing} of {pin} ({pin} {edge}, CLK rise) at {supply:g} V, {pin} transition "
            f"{transition_pin:.4g} s, CLK transition {transition_clk:.4g} s")


def make_search(kind, variants, label, transition_pin, transition_clk, nominal, reset=False, pushout=False):
    """A search of one kind at one grid point, with its bracket, resolution, window and time step from the
    nominal delays (reset-to-Q counts in the window when reset is set), allowed exactly the steps that its
    bracket needs."""
    window = nominal.window(transition_clk, transition_pin if reset else None)
    shortest = nominal.shortest(transition_clk)
    pin_ramp, clock_ramp = full_ramp(transition_pin), full_ramp(transition_clk)
    unit = window / WINDOW_FACTOR + (pin_ramp + clock_ramp) / 2
    low, high = (unit * bound for bound in BRACKETS[kind])
    resolution = RESOLUTION_SHARE * shortest
    return ConstraintSearch(label, kind, tuple(variants), low, high, resolution,
                            steps_needed(high - low, resolution), pin_ramp, clock_ramp, window,
                            STEP_SHARE * shortest, pushout)


def _search_in(session, plan, guess=None):
    """One search in an open session, first at COARSE_FACTOR times its time step, about the guess when one
    is given, and then at its own step (a push-out search at its own step alone)."""
    session.title = plan.label

    def judge(max_step):
        reference = math.nan
        if plan.pushout:
            (outcome,) = session.run([Probe(plan.kind, plan.variants[0], math.inf, plan.pin_ramp, plan.clock_ramp,
                                            plan.window, True)], max_step)
            if not outcome.captured or not math.isfinite(outcome.delay):
                raise ConstraintError(f"{plan.label}: Q did not switch after a long setup")
            reference = outcome.delay

        def passes(offset):
            found = session.run(plan.probes(offset), max_step)
            if plan.pushout:
                return all(item.captured and item.delay <= (1 + PUSHOUT_SHARE) * reference for item in found)
            return all(item.captured for item in found)
        return passes

    # Search a push-out at its own step only. Its reference delay moves with the step, and the check runs
    # at one grid point, not over the tables.
    if plan.pushout:
        return search(judge(plan.max_step), plan.low, plan.high, plan.resolution, plan.max_steps, plan.label)
    return search_coarse_first(judge(COARSE_FACTOR * plan.max_step), judge(plan.max_step), plan.low, plan.high,
                               plan.resolution, plan.max_steps, plan.label, guess)


def run_search(plan, kit, supply, folder, model_lines):
    """Run one search in a session of its own: the passing offset and the number of runs it took."""
    (value,), runs = run_group([plan], kit, supply, folder, model_lines)
    return value, runs


def run_group(plans, kit, supply, folder, model_lines):
    """Run searches of one kind and variants one after another in one session, which loads the deck once,
    each from a guess of its result by those before it: their passing offsets and the number of runs they
    took."""
    kinds = {(plan.kind, plan.variants) for plan in plans}
    if len(kinds) != 1:
        raise ConstraintError(f"{FLOP}: one session cannot run searches of {len(kinds)} kinds and variants")
    cell = check_inputs(kit, model_lines)
    first = plans[0]
    with Session(kit, folder, cell, first.probes(first.high), supply, model_lines, first.max_step,
                 first.label) as session:
        pins, clocks = {plan.pin_ramp for plan in plans}, {plan.clock_ramp for plan in plans}
        values, done = [], {}
        for plan in plans:
            values.append(_search_in(session, plan, estimate(done, plan.pin_ramp, plan.clock_ramp, pins, clocks)))
            done[(plan.pin_ramp, plan.clock_ramp)] = values[-1]
        return values, session.runs


def _group_job(arguments):
    return run_group(*arguments)


def run_searches(plans, kit, supply, folder, model_lines, workers=1, say=print, step="constraints"):
    """Run every search, those of one kind and variants in one session and folder, and the groups in
    parallel on workers."""
    folder = Path(folder)
    groups = {}
    for index, plan in enumerate(plans):
        groups.setdefault((plan.kind, plan.variants), []).append(index)
    jobs = [([plans[index] for index in indices], kit, supply, folder / f"group{number}", model_lines)
            for number, indices in enumerate(groups.values())]
    found = progress.results(_group_job, jobs, f"{step} at {supply:g} V", say, workers=workers, noun="group")
    values = [None] * len(plans)
    for indices, (group_values, _) in zip(groups.values(), found):
        for index, value in zip(indices, group_values):
            values[index] = value
    return values


# Results

@dataclass(frozen=True)
class Constraint:
    """One constraint of a pin against the rising CLK, in s. Each edge of the constrained pin has a grid of
    values, one row per index_1 (the pin's transition, s) and one column per index_2 (the CLK transition)."""
    timing_type: str
    pin: str
    index_1: tuple
    index_2: tuple
    values: dict
    related_pin: str = CLOCK


@dataclass(frozen=True)
class PulseWidth:
    """The shortest pulse of a pin at a level (50 % to 50 %, s) with which the flip-flop still works."""
    pin: str
    level: str
    transition: float
    value: float


def _axis(name, values):
    values = tuple(float(value) for value in values)
    if not values:
        raise ConstraintError(f"the {name} transitions are empty")
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise ConstraintError(f"the {name} transition {value!r} s is not a positive time")
    if any(second <= first for first, second in zip(values, values[1:])):
        raise ConstraintError(f"the {name} transitions {values} do not increase")
    return values


def _supply(supply):
    if not math.isfinite(supply) or supply <= 0:
        raise ConstraintError(f"the supply {supply!r} V is not a positive voltage")
    return float(supply)


def _grid(found, axis_1, axis_2):
    return tuple(tuple(found[(first, second)] for second in axis_2) for first in axis_1)


def setup_hold(kit, supply, transitions_d, transitions_clk, folder, model_lines, workers=1, say=print, nominal=None):
    """Setup and hold of D against the rising CLK, both edges of D over the grid of transitions (s).

    Signs follow Liberty (setup_rising, hold_rising). The setup is the time from D's 50 % point to CLK's,
    positive when D arrives before CLK. The hold is the time from CLK's 50 % point to D's, positive when D
    must stay after CLK, and it is often negative. rise_constraint holds D rising, fall_constraint D falling.
    Each value is the smallest offset at which Q settles to the captured value within SETTLE_SHARE of its
    rail by WINDOW_FACTOR nominal clock-to-Q delays after the clock (after the later of clock and D for a
    hold). A setup starts from Q at the old value of D, and a hold from Q at the new value.
    """
    supply = _supply(supply)
    transitions_d, transitions_clk = _axis("D", transitions_d), _axis("CLK", transitions_clk)
    folder = Path(folder) / "setup_hold"
    check_inputs(kit, model_lines)
    if nominal is None:
        nominal = nominal_delays(kit, supply, transitions_clk, (), folder / "nominal", model_lines)
    nominal = given_nominal(nominal, supply, transitions_clk, ())
    plans = {(kind, edge, transition_d, transition_clk):
             make_search(kind, (edge,), _label(kind, "D", edge, supply, transition_d, transition_clk), transition_d,
                         transition_clk, nominal)
             for kind in ("setup", "hold") for edge in ("rise", "fall")
             for transition_d in transitions_d for transition_clk in transitions_clk}
    values = dict(zip(plans, run_searches(list(plans.values()), kit, supply, folder, model_lines, workers, say,
                                          "setup and hold")))
    return tuple(Constraint(TIMING_TYPES[kind], "D", transitions_d, transitions_clk,
                            {edge: _grid({key[2:]: value for key, value in values.items() if key[:2] == (kind, edge)},
                                         transitions_d, transitions_clk) for edge in ("rise", "fall")})
                 for kind in ("setup", "hold"))


def recovery_removal(kit, supply, transitions_reset, transitions_clk, folder, model_lines, workers=1, say=print,
                     nominal=None):
    """Recovery and removal of the rising (de-asserting) RESET_B against the rising CLK, over the grid of
    transitions (s), as rise_constraint.

    Signs follow Liberty (recovery_rising, removal_rising). The recovery is the time from RESET_B's 50 %
    point to CLK's, positive when the reset must end before the clock, and the flip-flop must then capture
    D high. The removal is the time from CLK's 50 % point to RESET_B's, positive when the reset must last
    past the clock, and Q must then stay cleared.
    """
    supply = _supply(supply)
    transitions_reset, transitions_clk = _axis("RESET_B", transitions_reset), _axis("CLK", transitions_clk)
    folder = Path(folder) / "recovery_removal"
    check_inputs(kit, model_lines)
    if nominal is None:
        nominal = nominal_delays(kit, supply, transitions_clk, (), folder / "nominal", model_lines)
    nominal = given_nominal(nominal, supply, transitions_clk, ())
    plans = {(kind, transition_reset, transition_clk):
             make_search(kind, ("rise",), _label(kind, "RESET_B", "rise", supply, transition_reset, transition_clk),
                         transition_reset, transition_clk, nominal)
             for kind in ("recovery", "removal") for transition_reset in transitions_reset
             for transition_clk in transitions_clk}
    values = dict(zip(plans, run_searches(list(plans.values()), kit, supply, folder, model_lines, workers, say,
                                          "recovery and removal")))
    return tuple(Constraint(TIMING_TYPES[kind], "RESET_B", transitions_reset, transitions_clk,
                            {"rise": _grid({key[1:]: value for key, value in values.items() if key[0] == kind},
                                           transitions_reset, transitions_clk)})
                 for kind in ("recovery", "removal"))


def pulse_widths(kit, supply, transition_clk, transition_reset, folder, model_lines, workers=1, say=print,
                 nominal=None):
    """The minimum pulse widths of CLK high, CLK low and RESET_B low, 50 % to 50 %, at one transition of
    each pin (s).

    A clock pulse passes when the flip-flop captures D both high and low, and a reset pulse when it clears
    Q with CLK held low and with CLK held high.
    """
    supply = _supply(supply)
    (transition_clk,), (transition_reset,) = _axis("CLK", [transition_clk]), _axis("RESET_B", [transition_reset])
    folder = Path(folder) / "pulse_widths"
    check_inputs(kit, model_lines)
    if nominal is None:
        nominal = nominal_delays(kit, supply, (transition_clk,), (transition_reset,), folder / "nominal", model_lines)
    nominal = given_nominal(nominal, supply, (transition_clk,), (transition_reset,))
    plans = []
    for kind, (pin, level) in PULSES.items():
        reset = pin == "RESET_B"
        transition = transition_reset if reset else transition_clk
        label = f"{FLOP} min_pulse_width of {pin} {level} at {supply:g} V, {pin} transition {transition:.4g} s"
        plans.append(make_search(kind, ("low", "high") if reset else ("1", "0"), label, transition, transition_clk,
                                 nominal, reset=reset))
    values = run_searches(plans, kit, supply, folder, model_lines, workers, say, "pulse widths")
    return tuple(PulseWidth(pin, level, transition_reset if pin == "RESET_B" else transition_clk, value)
                 for (pin, level), value in zip(PULSES.values(), values))


# Second check of the setup

def setup_pushout_check(kit, supply, transition_d, transition_clk, folder, model_lines, edge="rise", workers=1,
                        say=print):
    """The setup at one grid point by capture and by a 10 % push-out of clock-to-Q over its value after a
    long setup, found by two searches.

    The push-out setup must lie at or above the capture setup and at most at 1/DISTURB_SHARE of it, so
    that a setup 30 % short of the shipped one really disturbs the cell. Returns the figures, with
    setup_pushout_ratio the push-out over the capture setup.
    """
    supply = _supply(supply)
    (transition_d,), (transition_clk,) = _axis("D", [transition_d]), _axis("CLK", [transition_clk])
    if edge not in ("rise", "fall"):
        raise ConstraintError(f"the D edge '{edge}' is neither rise nor fall")
    folder = Path(folder) / "setup_pushout_check"
    check_inputs(kit, model_lines)
    nominal = nominal_delays(kit, supply, (transition_clk,), (), folder / "nominal", model_lines)
    label = _label("setup", "D", edge, supply, transition_d, transition_clk)
    plans = [make_search("setup", (edge,), label, transition_d, transition_clk, nominal),
             make_search("setup", (edge,), label + ", push-out", transition_d, transition_clk, nominal,
                         pushout=True)]
    capture, pushout = run_searches(plans, kit, supply, folder, model_lines, workers, say, "setup push-out check")
    if capture <= 0:
        raise ConstraintError(f"{label}: the capture setup {capture:.4g} s is not positive, so no push-out ratio "
                              f"can be formed")
    ratio = pushout / capture
    high = 1 / DISTURB_SHARE
    return {"setup_capture_s": capture, "setup_pushout_s": pushout, "setup_pushout_ratio": ratio,
            "setup_pushout_ratio_low": 1.0, "setup_pushout_ratio_high": high,
            "setup_pushout_within": 1.0 <= ratio <= high, "resolution_s": plans[0].resolution}
