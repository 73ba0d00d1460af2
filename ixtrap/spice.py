# ngspice runs

import os
import re
import string
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent.parent / "decks"


class SpiceError(Exception):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"missing deck template {path}")
    text = path.read_text()
    if not text.startswith("*"):
        raise SpiceError(f"{path}: a deck must begin with its title line")
    return string.Template(text)


def render(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as error:
        raise SpiceError(f"{DECKS / name}: no value for field {error}") from None


def prepare(folder, kit):
    """A run folder of its own with a copy of the kit's .spiceinit."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.file(kit.spiceinit).read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* ixtrap: one thread per run\nset num_threads=1\n")
    return folder


def _simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class KitNgspice(NGspiceSimulator):
        # Run with ngspice's own behaviour, which the kit's models expect.
        _compatibility_mode = None

    return KitNgspice


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|^\s*\S*error:|could not find|unknown subckt|no such vector|"
                        r"simulation\(s\) aborted|is not converged|timestep too small", re.I)


# A measurement that finds no crossing prints these two lines; read_measurements reports them.
MEASURE_FAILURE = re.compile(r"^\s*error: measure\s|^\s*meas\s+\w+\s+\S+\s.*failed!\s*$", re.I)


def run(deck, folder, kit, name="deck", outputs=(), measurements=False):
    """Run one deck in its folder with one thread; return the paths of the raw files it must write.

    With measurements, a failed measurement does not fail the deck: read_measurements tells which failed.
    """
    folder = prepare(folder, kit)
    netlist = folder / f"{name}.cir"
    if f"{name}.raw" in outputs:
        # ngspice's batch raw file takes the deck's name and would overwrite the output.
        raise SpiceError(f"{netlist}: an output may not be named {name}.raw")
    netlist.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    os.environ.update(kit.environment())
    simulator = _simulator()
    if not simulator.is_available():
        raise SpiceError(f"{netlist}: ngspice is not on PATH")
    log = netlist.with_suffix(".log")
    command = [*simulator.spice_exe, "-b", "-o", log.name, "-r", netlist.with_suffix(".raw").name, netlist.name]
    try:
        with open(netlist.with_suffix(".exe.log"), "w") as console:
            process = subprocess.Popen(command, cwd=folder, stdout=console, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SpiceError(f"{netlist}: ngspice could not be started: {error}") from None
    code = reap(process, netlist)
    lines = []
    for candidate in (log, netlist.with_suffix(".exe.log")):
        if candidate.is_file():
            lines += candidate.read_text(errors="replace").splitlines()
    bad = [line.strip() for line in lines
           if ERROR_LINE.search(line) and not (measurements and MEASURE_FAILURE.search(line))]
    if code != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {code}"
        raise SpiceError(f"{netlist}: ngspice failed: {detail}")
    paths = [folder / output for output in outputs]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SpiceError(f"{netlist}: ngspice wrote no {', '.join(missing)}")
    return paths


# Processor time of each run, for the step reports

def reap(process, netlist, timeout=None):
    """Wait for an ngspice process and write its user and system seconds beside its deck (NAME.cpu); its exit
    code. With a timeout in seconds, a process still running then is killed and fails."""
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SpiceError(f"{netlist}: ngspice did not end within {timeout:g} s")
        time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    Path(netlist).with_suffix(".cpu").write_text(f"{usage.ru_utime:.3f} {usage.ru_stime:.3f}\n")
    return process.returncode


def cpu_seconds(folder):
    """User plus system seconds of every ngspice run under a folder, as {deck path: seconds}."""
    found = {}
    for path in sorted(Path(folder).resolve().rglob("*.cpu")):
        words = path.read_text().split()
        try:
            found[path.with_suffix(".cir")] = float(words[0]) + float(words[1])
        except (IndexError, ValueError):
            raise SpiceError(f"{path}: not two numbers of seconds") from None
    return found


def log_path(folder, name="deck"):
    return Path(folder).resolve() / f"{name}.log"


def read_measurements(path, names):
    """Each named measurement of an ngspice log as {name: (value, reason)}; a failed one has value None.

    A name that the log neither gives nor reports as failed is an error, as is a name given twice.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing ngspice log {path}")
    wanted = {name.lower() for name in names}
    values, reasons = {}, {}
    last_error = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = re.match(r"^(\w+)\s+=\s+(\S+)(?:\s+(?:targ|from)=.*)?$", line.strip())
        if found and found.group(1).lower() in wanted:
            key = found.group(1).lower()
            if key in values or key in reasons:
                raise SpiceError(f"{path}:{number}: measurement {key} given twice")
            try:
                values[key] = float(found.group(2))
            except ValueError:
                raise SpiceError(f"{path}:{number}: measurement {key} is not a number: '{found.group(2)}'") from None
            continue
        failed = re.match(r"^\s*error: measure\s+(\w+)\s+(.*)$", line, re.I)
        if failed:
            last_error = (failed.group(1).lower(), failed.group(2).strip())
            continue
        failed = re.match(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", line, re.I)
        if failed and failed.group(1).lower() in wanted:
            key = failed.group(1).lower()
            if key in values or key in reasons:
                raise SpiceError(f"{path}:{number}: measurement {key} given twice")
            detail = last_error[1] if last_error and last_error[0] == key else "no crossing found"
            reasons[key] = f"measurement {key} failed: {detail}"
    missing = sorted(wanted - set(values) - set(reasons))
    if missing:
        raise SpiceError(f"{path}: no result for measurement {', '.join(missing[:5])}")
    return {key: (values.get(key), reasons.get(key)) for key in wanted}


def read_raw(path):
    """Every plot of a raw file as a list of {trace name: array}."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing result file {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        plots = []
        for plot in raw.plots:
            names = plot.get_trace_names()
            # Read every trace in one pass: spicelib otherwise opens the file again for each trace
            plot.read_trace_data(set(names))
            plots.append({name.lower(): np.real(np.asarray(plot.get_trace(name).get_wave(), dtype=complex)).astype(float)
                          for name in names})
    except SpiceError:
        raise
    except Exception as error:
        raise SpiceError(f"{path}: unreadable raw file: {error}") from None
    if not plots:
        raise SpiceError(f"{path}: raw file holds no plot")
    return plots


def workers(count=0):
    return count or os.cpu_count() or 1


def pool(count=0):
    return ProcessPoolExecutor(max_workers=workers(count))


@contextmanager
def executor(scheduler="", count=0):
    """The local pool, or a Dask cluster's executor when a scheduler's address is given."""
    if not scheduler:
        with pool(count) as local:
            yield local
        return
    from dask.distributed import Client

    with Client(scheduler) as client:
        with client.get_executor() as remote:
            yield remote
