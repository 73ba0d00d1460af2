# Whole timed paths with a written Liberty file

import os
import re
import shutil
import subprocess
from pathlib import Path

import pandas as pd

from .opensta import DESIGN, PATHS, SDC, PathError, read_path_report

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "timed_paths.tcl"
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
    environment = dict(os.environ, IXTRAP_LIBERTY=str(liberty_file.resolve()), IXTRAP_VERILOG=str(Path(design).resolve()),
                       IXTRAP_SDC=str(Path(sdc).resolve()), IXTRAP_CLOCK_TRANSITION=f"{clock_transition_ns:.9g}",
                       IXTRAP_OUT=str(folder), IXTRAP_PATHS=" ".join(names), IXTRAP_DELAY=delay)
    environment.pop("IXTRAP_DERATES", None)
    if derates is not None:
        derates = Path(derates)
        if not derates.is_file():
            raise PathError(f"missing SDC file {derates}")
        environment["IXTRAP_DERATES"] = str(derates.resolve())
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA on {SCRIPT.name} with {liberty_file} ran past {TIMEOUT_S} s") from None
    read_with = f"{liberty_file}" + (f" and {derates}" if derates is not None else "")
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if re.match(r"^\s*(warning|error)\b", line, re.I)
           and not (derates is not None and large_derate(line.strip(), derates))]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise PathError(f"OpenSTA on {SCRIPT.name} with {read_with}: {detail} (log {folder / 'sta.log'})")
    return {(name, edge): read_path_report(folder / f"{name}_{edge}.path")[-1].time_ns
            for name in names for edge in ("rise", "fall")}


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
