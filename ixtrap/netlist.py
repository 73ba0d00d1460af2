# Shifted cell netlists

import re
from dataclasses import dataclass
from pathlib import Path

POLARITY = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    tail: str

    @property
    def polarity(self):
        return POLARITY[self.model]

    @property
    def parameter(self):
        """The subcircuit parameter that carries this transistor's shift, in V."""
        return f"dvt_{self.name.lower()}"

    @property
    def inner_gate(self):
        return f"gate_{self.name.lower()}"

    def value(self, key):
        found = re.search(rf"(?:^|\s){key}=(\S+)", self.tail, re.I)
        return found.group(1) if found else None


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    transistors: tuple

    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def _subcircuits(path):
    """Raw lines of every subcircuit of a SPICE file, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing cell netlist {path}")
    blocks = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None or not current[1]:
                raise NetlistError(f"{path}:{number}: continuation line outside a subcircuit")
            current[1][-1] = (current[1][-1][0], current[1][-1][1] + " " + stripped[1:].strip())
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt {words[1] if len(words) > 1 else ''} inside "
                                   f"subcircuit {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = (words[1], [(number, stripped)])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            blocks[current[0]] = current[1]
            current = None
        elif current is not None:
            current[1].append((number, stripped))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    return blocks


def read_cells(path, names):
    """The named cells of a kit netlist, each transistor parsed; any other line is an error."""
    blocks = _subcircuits(path)
    cells = {}
    for name in names:
        if name not in blocks:
            raise NetlistError(f"{path}: no subcircuit {name}")
        header = blocks[name][0][1].split()
        if any("=" in word for word in header[2:]):
            raise NetlistError(f"{path}: subcircuit {name} already takes parameters")
        transistors = []
        for number, line in blocks[name][1:]:
            words = line.split()
            if not words[0].upper().startswith("X") or len(words) < 6 or "=" in "".join(words[1:6]):
                raise NetlistError(f"{path}:{number}: {name}: '{line}' is not a four-terminal transistor line")
            model = words[5]
            if model not in POLARITY:
                raise NetlistError(f"{path}:{number}: {name}: {words[0]} is a {model}, not an lv MOS")
            tail = " ".join(words[6:])
            transistors.append(Transistor(words[0], *words[1:5], model, tail))
        if not transistors:
            raise NetlistError(f"{path}: subcircuit {name} holds no transistor")
        names_seen = [device.name.lower() for device in transistors]
        if len(set(names_seen)) != len(names_seen):
            raise NetlistError(f"{path}: subcircuit {name} repeats a transistor name")
        cells[name] = Cell(name, tuple(header[2:]), tuple(transistors))
    return cells


def shifted_subcircuit(cell):
    """The cell with a voltage source in series with every gate, valued by a parameter of the transistor.

    nMOS: the inner gate sits below the terminal by the shift. pMOS: above it. A positive shift
    raises abs(Vth) of either polarity, as in the device array.
    """
    nets = {net.lower() for net in cell.nets()}
    clashes = [device.inner_gate for device in cell.transistors if device.inner_gate in nets]
    if clashes:
        raise NetlistError(f"{cell.name}: inner gate node {clashes[0]} is already a net of the cell")
    parameters = " ".join(f"{device.parameter}=0" for device in cell.transistors)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)} {parameters}"]
    for device in cell.transistors:
        if device.polarity == "nmos":
            lines.append(f"vg_{device.name.lower()} {device.gate} {device.inner_gate} dc {{{device.parameter}}}")
        else:
            lines.append(f"vg_{device.name.lower()} {device.inner_gate} {device.gate} dc {{{device.parameter}}}")
        lines.append(f"{device.name} {device.drain} {device.inner_gate} {device.source} {device.bulk} "
                     f"{device.model} {device.tail}")
    lines.append(".ends")
    return "\n".join(lines)


def shifted_library(cells, source):
    header = (f"* Shifted cells, generated by ixtrap.netlist.shifted_library from {source}\n"
              "* Every transistor line is the kit's, with its gate moved behind a series source.\n")
    return header + "\n\n".join(shifted_subcircuit(cells[name]) for name in sorted(cells)) + "\n"


DELVTO_PREFIX = "delvto_"


def delvto_subcircuit(cell):
    """The cell built from the kit's PSP instances with delvto, named with a prefix so that it loads beside the
    shifted cell.

    It takes the shifted cell's parameters, and each transistor passes its own to delvto_lv_nmos or
    delvto_lv_pmos (kit.delvto_subcircuits) as delvto_v.
    """
    parameters = " ".join(f"{device.parameter}=0" for device in cell.transistors)
    lines = [f".subckt {DELVTO_PREFIX}{cell.name} {' '.join(cell.ports)} {parameters}"]
    for device in cell.transistors:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"delvto_lv_{device.polarity} {device.tail} delvto_v={{{device.parameter}}}")
    lines.append(".ends")
    return "\n".join(lines)


def delvto_library(cells, source):
    header = (f"* Cells built with delvto, generated by ixtrap.netlist.delvto_library from {source}\n"
              "* Every transistor line is the kit's, calling the kit's PSP subcircuit with delvto_v.\n")
    return header + "\n\n".join(delvto_subcircuit(cells[name]) for name in sorted(cells)) + "\n"


def scan_library(cells, source):
    """A cell file that OpenSTA's write_path_spice can scan.

    OpenSTA takes the last word of the line after each X line as a called subcircuit, so the
    transistor lines call empty stand-ins named after their model, listed first, and each cell
    ends with a comment that names one. The file is never simulated.
    """
    models = sorted({device.model for cell in cells.values() for device in cell.transistors})
    lines = [f"* Cells for OpenSTA's path writer, generated by ixtrap.netlist.scan_library from {source}",
             "* The stand-ins are empty: this file is scanned, never simulated."]
    for model in models:
        lines += [f".subckt scan_{model} d g s b", ".ends", ""]
    for name in sorted(cells):
        cell = cells[name]
        lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
        for device in cell.transistors:
            lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} scan_{device.model}")
        lines += [f"* scan_{cell.transistors[-1].model}", ".ends", ""]
    return "\n".join(lines)
