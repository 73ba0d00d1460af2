# Whole timed paths with a written Liberty file

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .opensta import _PIN_LINE, DESIGN, EDGE_MARK, NUMBER, PATHS, SDC, PathError, read_path_report

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "timed_paths.tcl"
POCV_SCRIPT = SCRIPT.with_name("pocv_paths.tcl")
TIMEOUT_S = 300

# OpenSTA's arrival with the written Liberty against the composed deck, in percent of the deck
BOUND_PCT = 10.0


DELAYS = ("max", "min")

# OpenSTA 3.1.0 warns at every derate above 2.0 and applies it. Derates taken against the fresh Liberty file reach
# 5 to 9 after 10 years under nominal at V_th,sup, so a derate file lets exactly this warning through, for lines
# of that file that set a derate above 2.0, and fails on every other warning (listed on signoff/pending).
LARGE_DERATE = re.compile(r"^Warning 469: (\S+) line (\d+), derating factor greater than 2\.0\.$")


def arrivals(liberty_file, clock_transition_ns, folder, design=DESIGN, sdc=SDC, names=PATHS, derates=None,
             delay="max"):
    """OpenSTA's arrival in ns of every path edge at its capture D pin, {(path, edge): ns}: the latest with delay
    max, the earliest with min, read with a file of timing derates when one is given; any warning or error
    fails."""
    if delay not in DELAYS:
        raise PathError(f"unknown path delay '{delay}' (known: {', '.join(DELAYS)})")
    folder, liberty_file, sta = _prepare(folder, liberty_file)
    environment = _environment(liberty_file, clock_transition_ns, folder, design, sdc, names, IXTRAP_DELAY=delay)
    if derates is not None:
        derates = Path(derates)
        if not derates.is_file():
            raise PathError(f"missing SDC file {derates}")
        environment["IXTRAP_DERATES"] = str(derates.resolve())
    read_with = f"{liberty_file}" + (f" and {derates}" if derates is not None else "")
    _run(sta, SCRIPT, environment, folder, liberty_file, read_with,
         lambda line: derates is not None and large_derate(line, derates))
    return {(name, edge): read_path_report(folder / f"{name}_{edge}.path")[-1].time_ns
            for name in names for edge in ("rise", "fall")}


def _prepare(folder, liberty_file):
    """An emptied run folder, the checked Liberty file and the OpenSTA binary."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    liberty_file = Path(liberty_file)
    if not liberty_file.is_file():
        raise PathError(f"missing Liberty file {liberty_file}")
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on PATH")
    return folder, liberty_file, sta


def _environment(liberty_file, clock_transition_ns, folder, design, sdc, names, **settings):
    environment = dict(os.environ, IXTRAP_LIBERTY=str(liberty_file.resolve()), IXTRAP_VERILOG=str(Path(design).resolve()),
                       IXTRAP_SDC=str(Path(sdc).resolve()), IXTRAP_CLOCK_TRANSITION=f"{clock_transition_ns:.9g}",
                       IXTRAP_OUT=str(folder), IXTRAP_PATHS=" ".join(names), **settings)
    environment.pop("IXTRAP_DERATES", None)
    return environment


def _run(sta, script, environment, folder, liberty_file, read_with, allowed=lambda line: False):
    """Run one script in OpenSTA and keep its log in the folder; an exit code, a time-out or any warning or
    error line that is not allowed fails."""
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA on {script.name} with {liberty_file} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if re.match(r"^\s*(warning|error)\b", line, re.I)
           and not allowed(line.strip())]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise PathError(f"OpenSTA on {script.name} with {read_with}: {detail} (log {folder / 'sta.log'})")
    return log


def large_derate(line, derates):
    """Whether a line of OpenSTA's log is its warning of a derate above 2.0 on a line of the derate file that
    does set one."""
    found = LARGE_DERATE.match(line)
    if not found or found.group(1) != Path(derates).name:
        return False
    lines = Path(derates).read_text().splitlines()
    number = int(found.group(2))
    if not 1 <= number <= len(lines):
        return False
    words = lines[number - 1].split()
    try:
        return len(words) >= 4 and words[0] == "set_timing_derate" and float(words[3]) > 2.0
    except ValueError:
        return False


def errors(found, composed, supply):
    """Every path edge's OpenSTA arrival against the composed deck's delay at zero shift, in percent of the deck."""
    rows = []
    for (name, edge), arrival_ns in sorted(found.items()):
        mine = composed[(composed["path"] == name) & (composed["edge"] == edge) & (composed["stage"] == 0)]
        if len(mine) != 1:
            raise PathError(f"path {name} {edge}: the composed deck at {supply:g} V holds {len(mine)} path rows")
        row = mine.iloc[0]
        if row["status"] != "ok" or not row["delay_s"] > 0:
            raise PathError(f"path {name} {edge}: the composed deck at {supply:g} V measured no delay "
                            f"({row['reason']})")
        deck_ns = float(row["delay_s"]) * 1e9
        rows.append({"supply_V": supply, "path": name, "edge": edge, "opensta_ns": arrival_ns, "deck_ns": deck_ns,
                     "error_pct": 100 * (arrival_ns / deck_ns - 1)})
    return pd.DataFrame(rows, columns=["supply_V", "path", "edge", "opensta_ns", "deck_ns", "error_pct"])


def worst(rows):
    """The row with the largest error of either sign."""
    if rows.empty:
        raise PathError("no timed path to pick the worst from")
    if rows["error_pct"].isna().any():
        raise PathError("a timed-path error is not a number")
    return rows.loc[rows["error_pct"].abs().idxmax()]


# Statistical (POCV) arrivals

# OpenSTA 3.1.0 drops ocv_mean_shift in its normal mode, so statistical files are read in skew_normal mode only
POCV_MODE = "skew_normal"

# The late arrival against the path's 99.865 % point, in percent of the point. OpenSTA 3.1.0 places both tails
# at q + (q^2 - 1) * skewness / 6 standard deviations from the mean. With q = 3, a nand2 path of skewness 0.489 was
# placed at +3.652 and -3.652, where a skew-normal law of that skewness has its 99.865 % and 0.135 % points at
# +3.590 and -2.456, so the early arrival is printed beside its point and not gated.
POCV_BOUND_PCT = 10.0

# The 0.135 % and 99.865 % points of the path tails
TAIL_POINTS = (0.00135, 0.99865)

# OpenSTA keeps the quantile in single precision (3.09 reads back as 3.0899999141693115)
QUANTILE_READBACK = 1e-6

# Rounding of the sum of a path's stage means at five printed digits
ROUNDING_NS = 1e-4

MOMENTS = ("mean", "mean_shift", "std_dev", "skewness")
_MOMENT = rf"({NUMBER})\[({NUMBER}),({NUMBER}),({NUMBER})\]"
_ARRIVAL_LINE = re.compile(rf"^\(\S+ \^\) r {_MOMENT}:{_MOMENT} f {_MOMENT}:{_MOMENT}$")
_READBACK_LINE = re.compile(r"^POCV mode (\S+) quantile (\S+)$")


@dataclass(frozen=True)
class PocvArrival:
    """A path edge's arrival at its D pin in ns: OpenSTA's late and early quantile arrivals, and the late path's
    nominal arrival, mean (nominal plus mean shift), standard deviation and skewness."""
    early_ns: float
    late_ns: float
    nominal_ns: float
    mean_ns: float
    sigma_ns: float
    skewness: float


@dataclass(frozen=True)
class PocvStage:
    """One stage of a POCV path report: the output pin and edge, the reported delay (the step of the quantile
    arrival) and the arc's moments."""
    pin: str
    edge: str
    delay_ns: float
    nominal_ns: float
    mean_shift_ns: float
    sigma_ns: float
    skewness: float


def pocv_arrivals(liberty_file, clock_transition_ns, folder, names=PATHS, quantile=3.0, mode=POCV_MODE):
    """OpenSTA's statistical arrival of every path edge at its capture D pin, {(path, edge): PocvArrival}, with
    the POCV mode and quantile read back; any warning or error, a missing or unreadable report and a missing path
    fail."""
    if not isinstance(quantile, (int, float)) or not math.isfinite(quantile) or quantile <= 0:
        raise PathError(f"POCV quantile {quantile!r} is not a positive number")
    folder, liberty_file, sta = _prepare(folder, liberty_file)
    environment = _environment(liberty_file, clock_transition_ns, folder, DESIGN, SDC, names,
                               IXTRAP_POCV_MODE=str(mode), IXTRAP_POCV_QUANTILE=f"{quantile:.9g}")
    log = _run(sta, POCV_SCRIPT, environment, folder, liberty_file, f"{liberty_file}")
    where = f"OpenSTA on {POCV_SCRIPT.name} with {liberty_file} (log {folder / 'sta.log'})"

    # Check the settings that OpenSTA holds
    readback = [match for match in map(_READBACK_LINE.match, log.splitlines()) if match]
    if len(readback) != 1:
        raise PathError(f"{where}: {len(readback)} POCV read-back lines, not one")
    held_mode, held_quantile = readback[0].groups()
    if held_mode != mode:
        raise PathError(f"{where}: the POCV mode reads back as '{held_mode}', not '{mode}'")
    try:
        held_quantile = float(held_quantile)
    except ValueError:
        raise PathError(f"{where}: the POCV quantile reads back as '{held_quantile}'") from None
    if not math.isclose(held_quantile, quantile, rel_tol=QUANTILE_READBACK):
        raise PathError(f"{where}: the POCV quantile reads back as {held_quantile:g}, not {quantile:g}")
    if mode != POCV_MODE:
        raise PathError(f"{where}: POCV mode {mode} is not read, because OpenSTA 3.1.0 drops ocv_mean_shift "
                        f"outside {POCV_MODE}")

    # Read each path's moments and both tails. report_arrival gives the D pin's arrival over every path into
    # it, so its nominal part must be the sum of the reported path's stage means.
    found = {}
    for name in names:
        moments = read_pocv_moments(folder / f"{name}.arrival")
        for edge in ("rise", "fall"):
            late_ns, late_stages = read_pocv_report(folder / f"{name}_{edge}_late.path")
            early_ns, early_stages = read_pocv_report(folder / f"{name}_{edge}_early.path")
            for tail, stages, side in (("late", late_stages, "max"), ("early", early_stages, "min")):
                nominal = sum(stage.nominal_ns for stage in stages)
                if abs(nominal - moments[edge][side][0]) > ROUNDING_NS * len(stages):
                    raise PathError(f"{folder / f'{name}.arrival'}: {edge} {side} arrival {moments[edge][side][0]} "
                                    f"ns is not the sum {nominal:.5f} ns of the {tail} report's stage means")
            nominal_ns, shift_ns, sigma_ns, skewness = moments[edge]["max"]
            found[(name, edge)] = PocvArrival(early_ns, late_ns, nominal_ns, nominal_ns + shift_ns, sigma_ns,
                                              skewness)
    return found


def _number(text, path, number, item):
    value = float(text)
    if not math.isfinite(value):
        raise PathError(f"{path}:{number}: {item} {text} is not finite")
    return value


def read_pocv_report(path):
    """The quantile arrival in ns and the stages of one report_checks -format full report with the variation
    field."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA path report {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = [number for number, line in enumerate(lines)
              if re.match(r"^\s*Fanout\s+Cap\s+Slew\s+Delay\s+Variation\s+Time\s+Description\s*$", line)]
    if len(header) != 1:
        raise PathError(f"{path}: no single column header (Fanout Cap Slew Delay Variation Time Description)")
    stages = []
    pending = {}
    last_time = None
    previous = None
    arrival = None
    for number in range(header[0] + 2, len(lines)):
        line = lines[number]
        where = number + 1
        if not line.strip():
            break
        if re.match(rf"^\s*({NUMBER}\s+)?{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)\s*$", line) or \
                re.match(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock network delay \(ideal\)\s*$", line):
            continue
        found = re.match(rf"^\s*({NUMBER})\s+data arrival time\s*$", line)
        if found:
            arrival = _number(found.group(1), path, where, "data arrival time")
            break
        found = re.match(rf"^\s*({NUMBER})\s+(\w+)\s*$", line)
        if found and found.group(2) in MOMENTS:
            moment = found.group(2)
            expected = MOMENTS[len(pending)] if len(pending) < len(MOMENTS) else "a pin line"
            if moment != expected:
                raise PathError(f"{path}:{where}: {moment} out of order (expected {expected})")
            pending[moment] = _number(found.group(1), path, where, moment)
            continue
        found = _PIN_LINE.match(line)
        if not found:
            raise PathError(f"{path}:{where}: unreadable path line '{line.strip()}'")
        pin = found.group(7)
        delay_ns = _number(found.group(4), path, where, f"delay of {pin}")
        last_time = _number(found.group(5), path, where, f"time of {pin}")
        if pending:
            if len(pending) != len(MOMENTS):
                raise PathError(f"{path}:{where}: {pin} has only {', '.join(pending)} of its moments")
            if previous is None or previous.rsplit("/", 1)[0] != pin.rsplit("/", 1)[0]:
                raise PathError(f"{path}:{where}: the moments before {pin} follow no input pin of its instance")
            if pending["std_dev"] < 0:
                raise PathError(f"{path}:{where}: {pin} has a negative std_dev {pending['std_dev']}")
            stages.append(PocvStage(pin, EDGE_MARK[found.group(6)], delay_ns, pending["mean"], pending["mean_shift"],
                                    pending["std_dev"], pending["skewness"]))
            pending = {}
        previous = pin
    if arrival is None:
        raise PathError(f"{path}: no data arrival time")
    if pending:
        raise PathError(f"{path}: moments after the last stage")
    if not stages:
        raise PathError(f"{path}: no stage with moments (was the variation field reported?)")
    if abs(last_time - arrival) > ROUNDING_NS:
        raise PathError(f"{path}: data arrival time {arrival} differs from the end pin's time {last_time}")
    return arrival, stages


def read_pocv_moments(path):
    """A D pin's arrival moments from report_arrival -report_variance: {edge: {"min" or "max": (nominal,
    mean shift, std_dev, skewness)}} in ns."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA arrival report {path}")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if len(lines) != 1:
        raise PathError(f"{path}: {len(lines)} arrival lines, not one")
    number, line = lines[0]
    found = _ARRIVAL_LINE.match(line)
    if not found:
        raise PathError(f"{path}:{number}: unreadable arrival line '{line}'")
    values = [_number(text, path, number, "arrival moment") for text in found.groups()]
    moments = {}
    for index, (edge, side) in enumerate((("rise", "min"), ("rise", "max"), ("fall", "min"), ("fall", "max"))):
        nominal, shift, sigma, skewness = values[4 * index:4 * index + 4]
        if sigma < 0:
            raise PathError(f"{path}:{number}: {edge} {side} std_dev {sigma} is negative")
        moments.setdefault(edge, {})[side] = (nominal, shift, sigma, skewness)
    return moments


POCV_COLUMNS = ("supply_V", "condition", "path", "edge", "late_ns", "late_point_ns", "late_error_pct", "bound_pct",
                "share", "early_ns", "early_point_ns", "early_error_pct", "mean_ns", "sigma_ns")


def pocv_errors(found, tails, supply, condition):
    """Every path edge's POCV arrivals against its path's tail points ({(path, edge, point): s}): the late one
    against 99.865 % with its share of the bound, the early one beside 0.135 % with no share, because OpenSTA
    widens both tails by the skewness."""
    rows = []
    for (name, edge), arrival in sorted(found.items()):
        points = {}
        for point in TAIL_POINTS:
            key = (name, edge, point)
            if key not in tails:
                raise PathError(f"path {name} {edge} at {supply:g} V, {condition}: no {100 * point:g} % point of "
                                "the path tails")
            points[point] = tails[key] * 1e9
            if not points[point] > 0 or not math.isfinite(points[point]):
                raise PathError(f"path {name} {edge} at {supply:g} V, {condition}: {100 * point:g} % point "
                                f"{points[point]} ns")
        for tail in ("early_ns", "late_ns"):
            if not math.isfinite(getattr(arrival, tail)):
                raise PathError(f"path {name} {edge} at {supply:g} V, {condition}: {tail} is not a number")
        early_point, late_point = points[TAIL_POINTS[0]], points[TAIL_POINTS[1]]
        late_error = 100 * (arrival.late_ns / late_point - 1)
        rows.append({"supply_V": supply, "condition": condition, "path": name, "edge": edge,
                     "late_ns": arrival.late_ns, "late_point_ns": late_point, "late_error_pct": late_error,
                     "bound_pct": POCV_BOUND_PCT, "share": abs(late_error) / POCV_BOUND_PCT,
                     "early_ns": arrival.early_ns, "early_point_ns": early_point,
                     "early_error_pct": 100 * (arrival.early_ns / early_point - 1),
                     "mean_ns": arrival.mean_ns, "sigma_ns": arrival.sigma_ns})
    return pd.DataFrame(rows, columns=POCV_COLUMNS)


def worst_pocv(rows):
    """The row with the largest share of the late bound."""
    if rows.empty:
        raise PathError("no POCV path to pick the worst from")
    if rows["share"].isna().any():
        raise PathError("a POCV share is not a number")
    return rows.loc[rows["share"].idxmax()]
