# OpenSTA export of the timing paths

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "paths.v"
SDC = ROOT / "designs" / "paths.sdc"
EXPORT_SCRIPT = ROOT / "tcl" / "export_paths.tcl"
TOP = "paths"
PATHS = ("nand2", "a21oi", "mux2", "xor2", "buf8", "chain")
EDGES = ("rise", "fall")

# The flip-flop of every path, by its kit port names
FLOP = "sg13g2_dfrbp_1"
CLOCK_PIN, DATA_PIN, RESET_PIN = "CLK", "D", "RESET_B"
POWER_PINS = {"VDD": "vdd", "VSS": "0"}

# Output pins of the design's cells, the only pins that an export may leave open
OUTPUT_PINS = {
    "sg13g2_nand2_1": ("Y",),
    "sg13g2_a21oi_1": ("Y",),
    "sg13g2_mux2_1": ("X",),
    "sg13g2_xor2_1": ("X",),
    "sg13g2_buf_8": ("X",),
    "sg13g2_inv_1": ("Y",),
    "sg13g2_dfrbp_1": ("Q", "Q_N"),
}


class PathError(Exception):
    pass


# OpenSTA's reports

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    slew_ns: float
    delay_ns: float
    time_ns: float


@dataclass(frozen=True)
class Stage:
    index: int
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    delay_ns: float
    slew_ns: float
    load_pF: float = math.nan

    @property
    def arc(self):
        mark = {"rise": "^", "fall": "v"}
        return (f"{self.input_pin.split('/')[-1]}{mark[self.input_edge]}->"
                f"{self.output_pin.split('/')[-1]}{mark[self.output_edge]}")


@dataclass
class TimingPath:
    name: str
    edge: str
    stages: list
    arrival_ns: float
    capture_pin: str

    @property
    def launch_edge(self):
        return self.stages[0].output_edge

    @property
    def key(self):
        return f"{self.name}_{self.edge}"


EDGE_MARK = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_PIN_LINE = re.compile(rf"^\s*(?:(\d+)\s+({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def read_path_report(path):
    """The data path of one report_checks -format full report, as points from the launch clock pin on."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA path report {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = [number for number, line in enumerate(lines) if re.match(r"^\s*Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description", line)]
    if len(header) != 1:
        raise PathError(f"{path}: no single column header (Fanout Cap Slew Delay Time Description)")
    points = []
    arrival = None
    for number in range(header[0] + 2, len(lines)):
        line = lines[number]
        if re.match(r"^\s*$", line):
            break
        if re.match(rf"^\s*({NUMBER}\s+)?{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)\s*$", line) or \
                re.match(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock network delay \(ideal\)\s*$", line):
            continue
        found = re.match(rf"^\s*({NUMBER})\s+data arrival time\s*$", line)
        if found:
            arrival = float(found.group(1))
            break
        found = _PIN_LINE.match(line)
        if not found:
            raise PathError(f"{path}:{number + 1}: unreadable path line '{line.strip()}'")
        points.append(Point(found.group(7), found.group(8), EDGE_MARK[found.group(6)],
                            float(found.group(3)), float(found.group(4)), float(found.group(5))))
    if arrival is None:
        raise PathError(f"{path}: no data arrival time")
    if len(points) < 3:
        raise PathError(f"{path}: a path needs a clock pin, a flip-flop output and an end pin; found {len(points)} points")
    if abs(points[-1].time_ns - arrival) > 1e-4:
        raise PathError(f"{path}: data arrival time {arrival} differs from the end pin's time {points[-1].time_ns}")
    return points


def path_stages(points, source="path report"):
    """Stages of a path: consecutive input and output pins of one instance."""
    stages = []
    for previous, point in zip(points, points[1:]):
        instance = point.pin.rsplit("/", 1)[0]
        if previous.pin.rsplit("/", 1)[0] != instance:
            if point.delay_ns != 0 or point.edge != previous.edge:
                raise PathError(f"{source}: net from {previous.pin} to {point.pin} has a delay or changes edge")
            continue
        if previous.cell != point.cell:
            raise PathError(f"{source}: pins of {instance} name two cells")
        stages.append(Stage(len(stages) + 1, instance, point.cell, previous.pin, point.pin, previous.edge, point.edge,
                            point.delay_ns, point.slew_ns))
    if not stages or stages[0].cell != FLOP or stages[0].input_pin.rsplit("/", 1)[1] != CLOCK_PIN:
        raise PathError(f"{source}: a path must start at the {CLOCK_PIN} pin of a {FLOP}")
    return stages


def read_dcalc(path):
    """Arcs of report_dcalc output in file order: instance arc, edges, delay, slew and load."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA delay calculation {path}")
    arcs = []
    stage = None
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = re.match(r"^Stage: (\S+) -> (\S+)$", line.strip())
        if found:
            stage = (found.group(1), found.group(2))
            continue
        found = re.match(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$", line.strip())
        if found:
            if stage is None:
                raise PathError(f"{path}:{number}: arc before any stage line")
            current = {"from_pin": stage[0], "to_pin": stage[1], "from_edge": EDGE_MARK[found.group(2)],
                       "to_edge": EDGE_MARK[found.group(4)]}
            arcs.append(current)
            continue
        for key, label in (("load_pF", "total_output_net_capacitance"), ("input_slew_ns", "input_net_transition")):
            found = re.search(rf"\b{label} = ({NUMBER})$", line.strip())
            if found and current is not None:
                current.setdefault(key, float(found.group(1)))
        for key, label in (("delay_ns", "Delay"), ("slew_ns", "Slew")):
            found = re.match(rf"^{label} = ({NUMBER})$", line.strip())
            if found:
                if current is None:
                    raise PathError(f"{path}:{number}: {label} before any arc")
                current[key] = float(found.group(1))
    for arc in arcs:
        missing = [key for key in ("delay_ns", "slew_ns", "load_pF") if key not in arc]
        if missing:
            raise PathError(f"{path}: arc {arc['from_pin']} -> {arc['to_pin']} has no {', '.join(missing)}")
    if not arcs:
        raise PathError(f"{path}: no arc")
    return arcs


def read_nets(path):
    """Wire and total capacitance of every net from report_net output, in pF."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA net report {path}")
    nets = {}
    name = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = re.match(r"^Net (\S+)$", line.strip())
        if found:
            name = found.group(1)
            nets[name] = {}
            continue
        found = re.match(rf"^(Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$", line.strip())
        if found:
            if name is None:
                raise PathError(f"{path}:{number}: capacitance before any net")
            nets[name][found.group(1).lower() + "_pF"] = float(found.group(3) or found.group(2))
    for name, values in nets.items():
        if set(values) != {"wire_pF", "total_pF"}:
            raise PathError(f"{path}: net {name} lacks its wire or total capacitance")
    if not nets:
        raise PathError(f"{path}: no net")
    return nets


@dataclass
class Written:
    """One file of write_path_spice: instances, ties and nets of the stages."""
    title: tuple
    instances: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


def read_written(path, ports, vnom):
    """A write_path_spice deck: every cell instance with its pins, the tied pins and the nets by name."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing OpenSTA path deck {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PathError(f"{path}: empty file")
    title = re.match(r"^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])$", lines[0].strip())
    if not title:
        raise PathError(f"{path}:1: title '{lines[0].strip()}' is not 'Path from PIN EDGE to PIN EDGE'")
    written = Written((title.group(1), EDGE_MARK[title.group(2)], title.group(3), EDGE_MARK[title.group(4)]))
    in_source = False
    net = None
    ended = False
    for number, line in enumerate(lines[1:], 2):
        text = line.strip()
        where = f"{path}:{number}"
        if in_source:
            if not text.startswith("+"):
                raise PathError(f"{where}: source not closed")
            if text == "+)":
                in_source = False
            continue
        if not text or text == "*" * len(text):
            continue
        found = re.match(r"^\* Net (\S+)$", text)
        if found:
            net = found.group(1)
            continue
        if text.startswith("*") or re.match(r"^\.(include|tran|print|ends)\b", text, re.I):
            continue
        if re.match(r"^\.subckt stage\d+\b", text, re.I) or re.match(r"^xstage\d+\s", text, re.I):
            net = None
            continue
        if text.lower() == ".end":
            ended = True
            continue
        found = re.match(r"^v\d+\s+(\S+)\s+0\s+pwl\($", text, re.I)
        if found:
            in_source = True
            continue
        found = re.match(rf"^v\d+\s+(\S+)\s+0\s+({NUMBER})$", text, re.I)
        if found:
            pin, value = found.group(1), float(found.group(2))
            if abs(value) < 1e-6:
                written.ties[pin] = "0"
            elif abs(value - vnom) < 1e-3:
                written.ties[pin] = "1"
            else:
                raise PathError(f"{where}: {pin} tied to {value} V, neither ground nor V_nom = {vnom:g} V")
            continue
        found = re.match(rf"^R\d+\s+(\S+)\s+(\S+)\s+{NUMBER}$", text, re.I)
        if found:
            if net is None:
                raise PathError(f"{where}: connection outside a net")
            written.nets.setdefault(net, set()).update((found.group(1), found.group(2)))
            continue
        words = text.split()
        if words[0].lower().startswith("x") and len(words) >= 3:
            instance, cell = words[0][1:], words[-1]
            if cell not in ports:
                raise PathError(f"{where}: instance {instance} of unknown cell {cell}")
            expected = [f"{instance}/{port}" for port in ports[cell]]
            if words[1:-1] != expected:
                raise PathError(f"{where}: pins of {instance} are not {' '.join(expected)}")
            written.instances[instance] = cell
            continue
        raise PathError(f"{where}: unreadable line '{text}'")
    if in_source or not ended:
        raise PathError(f"{path}: cut short (no .end)")
    if not written.instances:
        raise PathError(f"{path}: no cell instance")
    return written


# Export through OpenSTA

def design_cells(design=DESIGN):
    found = re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", Path(design).read_text(), re.M)
    if not found:
        raise PathError(f"{design}: no kit cell instance")
    return sorted(set(found))


def export(kit, folder, design=DESIGN, sdc=SDC, names=PATHS):
    """Run tcl/export_paths.tcl in OpenSTA; any warning or error fails the step."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells(design))
    (folder / "cells_scan.sp").write_text(netlist.scan_library(cells, kit.cell_netlist))
    (folder / "models.sp").write_text("* OpenSTA names this file in each path deck; ixtrap composes its own decks\n")
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, IXTRAP_LIBERTY=str(kit.file(kit.typical_liberty)), IXTRAP_VERILOG=str(Path(design).resolve()),
                       IXTRAP_SDC=str(Path(sdc).resolve()), IXTRAP_CELLS=str(folder / "cells_scan.sp"),
                       IXTRAP_MODELS=str(folder / "models.sp"), IXTRAP_EXPORT=str(folder), IXTRAP_PATHS=" ".join(names))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(EXPORT_SCRIPT)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if re.match(r"^\s*(warning|error)\b", line, re.I)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise PathError(f"OpenSTA on {EXPORT_SCRIPT.name}: {detail} (log {folder / 'sta.log'})")
    return folder


@dataclass
class Export:
    """Everything ixtrap reads back from one OpenSTA export folder."""
    folder: Path
    vnom: float
    paths: list
    instances: dict
    pins: dict
    nets: dict
    capacitance: dict
    ports: dict

    def path(self, name, edge):
        for path in self.paths:
            if path.name == name and path.edge == edge:
                return path
        raise PathError(f"{self.folder}: no path {name} {edge}")


def _arc(arcs, stage, source="delay calculation"):
    """The calculated arc of a stage; of several arcs between two pins (when conditions), the one with the path's delay."""
    found = [arc for arc in arcs if arc["from_pin"] == stage.input_pin and arc["to_pin"] == stage.output_pin
             and arc["from_edge"] == stage.input_edge and arc["to_edge"] == stage.output_edge
             and abs(arc["delay_ns"] - stage.delay_ns) <= 2e-5]
    if len(found) != 1:
        raise PathError(f"{source}: {len(found)} arcs for {stage.input_pin} -> {stage.output_pin} "
                        f"with the path report's delay {stage.delay_ns} ns")
    return found[0]


def read_export(folder, kit, vnom, names=PATHS, design=DESIGN):
    """Paths, instances, pin connections and net loads of an export, checked across its files."""
    folder = Path(folder)
    cells = netlist.read_cells(kit.file(kit.cell_netlist), design_cells(design))
    ports = {name: cell.ports for name, cell in cells.items()}
    for name in ports:
        if name not in OUTPUT_PINS:
            raise PathError(f"{design}: {name} has no table of output pins (OUTPUT_PINS in ixtrap/opensta.py)")
        unknown = [pin for pin in OUTPUT_PINS[name] if pin not in ports[name]]
        if unknown:
            raise PathError(f"{name}: output pin {unknown[0]} of OUTPUT_PINS is not a port of the kit's cell")
    capacitance = read_nets(folder / "nets.rpt")
    paths, instances, ties, nets = [], {}, {}, {}
    launch_data = {}
    for name in names:
        for edge in EDGES:
            stem = folder / f"{name}_{edge}"
            points = read_path_report(stem.with_suffix(".path"))
            stages = path_stages(points, f"{stem}.path")
            arcs = read_dcalc(stem.with_suffix(".dcalc"))
            # The path report gives the worst slew of every arc into a pin; a stage's own slew is its arc's.
            stages = [replace(stage, slew_ns=arc["slew_ns"], load_pF=arc["load_pF"])
                      for stage, arc in zip(stages, [_arc(arcs, stage, f"{stem}.dcalc") for stage in stages])]
            if points[-1].edge != edge:
                raise PathError(f"{stem}.path: ends with a {points[-1].edge} edge, not {edge}")
            path = TimingPath(name, edge, stages, points[-1].time_ns, points[-1].pin)
            paths.append(path)

            written = read_written(stem.with_suffix(".sp_1.sp"), ports, vnom)
            launch = stages[0].output_pin
            if written.title[:2] != (launch, path.launch_edge) or written.title[2:] != (path.capture_pin, edge):
                raise PathError(f"{stem}.sp_1.sp: title does not match the path report")
            for instance, cell in written.instances.items():
                if instances.setdefault(instance, cell) != cell:
                    raise PathError(f"{stem}.sp_1.sp: {instance} is a {cell} here and a {instances[instance]} elsewhere")
            data_pin = f"{stages[0].instance}/{DATA_PIN}"
            for pin, value in written.ties.items():
                if pin == data_pin:
                    launch_data.setdefault(stages[0].instance, {})[path.launch_edge] = value
                    continue
                if pin.rsplit("/", 1)[1] in POWER_PINS:
                    continue
                if ties.setdefault(pin, value) != value:
                    raise PathError(f"{stem}.sp_1.sp: {pin} tied to {value} here and to {ties[pin]} elsewhere")
            for net, members in written.nets.items():
                nets.setdefault(net, set()).update(members)

    # The launch flip-flop's data input is the stimulus: high before Q rises, low before it falls
    for instance, values in launch_data.items():
        if values != {"rise": "1", "fall": "0"}:
            raise PathError(f"{folder}: data input of {instance} is not tied high for the rising launch and low for the falling one")

    # Capture flip-flops, which OpenSTA leaves out of its decks
    for path in paths:
        instance = path.capture_pin.rsplit("/", 1)[0]
        instances[instance] = FLOP

    pins = {}
    for net, members in nets.items():
        if net not in capacitance:
            raise PathError(f"{folder}/nets.rpt: no net {net}")
        for pin in members:
            if pins.setdefault(pin, net) != net:
                raise PathError(f"{folder}: {pin} is on nets {pins[pin]} and {net}")
    for pin, value in ties.items():
        if pin in pins:
            raise PathError(f"{folder}: {pin} is both tied and on net {pins[pin]}")
        pins[pin] = "vdd" if value == "1" else "0"
    for path in paths:
        capture = path.capture_pin.rsplit("/", 1)[0]
        if path.capture_pin not in pins:
            raise PathError(f"{folder}: end pin {path.capture_pin} is on no net")
        pins[f"{capture}/{CLOCK_PIN}"] = "clk"
        pins[f"{capture}/{RESET_PIN}"] = "rst_n"
        launch = path.stages[0].instance
        pins[f"{launch}/{DATA_PIN}"] = "d"
        pins[f"{launch}/{RESET_PIN}"] = "rst_n"
        if pins.get(f"{launch}/{CLOCK_PIN}") != "clk":
            raise PathError(f"{folder}: {launch}/{CLOCK_PIN} is not on the clock net clk")
    for instance, cell in instances.items():
        for port in ports[cell]:
            if port in POWER_PINS:
                pins[f"{instance}/{port}"] = POWER_PINS[port]

    # Check that every input is on a net, tied or driven by a stimulus
    for instance, cell in sorted(instances.items()):
        for port in ports[cell]:
            if port not in OUTPUT_PINS[cell] and f"{instance}/{port}" not in pins:
                raise PathError(f"{folder}: input {instance}/{port} of {cell} is driven by nothing "
                                "(no net, tie or stimulus)")
    return Export(folder, vnom, paths, instances, pins, nets, capacitance, ports)
