# Liberty views

import itertools
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from collections.abc import Mapping
from dataclasses import dataclass, field, replace
from pathlib import Path

from .cellcheck import LOGIC
from .kit import CORNERS

# Units and thresholds, the same as the kit's library
TIME_UNIT = "1ns"
CAPACITANCE_UNIT = (1, "pf")
VOLTAGE_UNIT = "1V"
CURRENT_UNIT = "1uA"
LEAKAGE_POWER_UNIT = "1pW"
PULLING_RESISTANCE_UNIT = "1kohm"
DELAY_THRESHOLD_PCT = 50
SLEW_LOWER_PCT, SLEW_UPPER_PCT = 20, 80

# Groups of a timing arc and of an internal power arc
DELAY_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_GROUPS = ("rise_constraint", "fall_constraint")
POWER_GROUPS = ("rise_power", "fall_power")

# Statistical (LVF) tables of a delay group, each written after its nominal table in this order
MOMENTS = ("ocv_mean_shift", "ocv_std_dev", "ocv_skewness")
MOMENT_GROUPS = {f"{moment}_{group}": (group, moment) for group in DELAY_GROUPS for moment in MOMENTS}
MOMENT_PREFIXES = tuple(f"{moment}_" for moment in MOMENTS)


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """Values of one table in the library's units. A delay, transition or power table runs over index_1, the
    input transition (ns), and index_2, the output load (pF). A constraint table runs over index_1, the
    constrained pin's transition, and index_2, the related pin's transition (ns). A table of one index has
    an empty index_2 and one value per row."""
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Timing:
    """One timing group of an output or constrained pin. Its tables are (group, Table) pairs, for example
    ("cell_rise", table), or a dict of them by group. A delay table can have its three moment tables in the same
    pairs, for example ("ocv_std_dev_cell_rise", table), on its own indices."""
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    tables: tuple = ()


@dataclass(frozen=True)
class Power:
    """One internal_power group: energy per transition in pJ (1 V x 1 pF), as (group, Table) pairs like
    Timing's. An input pin's own power has no related pin and tables over its transition alone."""
    related_pin: str
    when: str = ""
    tables: tuple = ()


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance_pF: float = math.nan
    function: str = ""
    clock: bool = False
    max_capacitance_pF: float = math.nan
    timings: tuple = ()
    powers: tuple = ()


@dataclass(frozen=True)
class Flop:
    """The ff group of a flip-flop."""
    state: str
    inverted: str
    clocked_on: str
    next_state: str
    clear: str = ""


@dataclass(frozen=True)
class Cell:
    """A cell, its leakage as (when, pW) pairs, one for each state."""
    name: str
    area_um2: float
    pins: tuple
    leakage: tuple = ()
    flop: Flop = None

    @property
    def leakage_pW(self):
        """Mean leakage over the cell's states."""
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else math.nan


@dataclass(frozen=True)
class Library:
    name: str
    supply_V: float
    process: str
    temp_C: float
    made_by: tuple
    cells: tuple = field(default_factory=tuple)


# Cells of the views
FLOP_CELL = "sg13g2_dfrbp_1"
COMBINATIONAL_CELLS = tuple(LOGIC)
CELLS = (*COMBINATIONAL_CELLS, FLOP_CELL)

# Output functions, each held to cellcheck.LOGIC when a library is written
FUNCTIONS = {
    "sg13g2_nand2_1": {"Y": "!(A&B)"},
    "sg13g2_a21oi_1": {"Y": "!((A1&A2)|B1)"},
    "sg13g2_mux2_1": {"X": "(A0&!S)|(A1&S)"},
    "sg13g2_xor2_1": {"X": "A^B"},
    "sg13g2_buf_8": {"X": "A"},
    "sg13g2_inv_1": {"Y": "!A"},
    FLOP_CELL: {"Q": "IQ", "Q_N": "IQN"},
}
FLOPS = {FLOP_CELL: Flop("IQ", "IQN", clocked_on="CLK", next_state="D", clear="!RESET_B")}

# Liberty's names of timing types and senses
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "three_state_enable",
               "three_state_disable", "three_state_enable_rise", "three_state_enable_fall",
               "three_state_disable_rise", "three_state_disable_fall", "rising_edge", "falling_edge", "preset",
               "clear", "max_clock_tree_path", "min_clock_tree_path")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "skew_rising", "skew_falling",
                    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
                    "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
                    "min_pulse_width", "minimum_period")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout")

# Table templates: the variables of each kind of table, two indices or one
VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "power": ("input_transition_time", "total_output_net_capacitance"),
}

NUMBER_FORMAT = "%.8g"
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

STA_TIMEOUT_S = 120
ABC_TIMEOUT_S = 120
YOSYS_TIMEOUT_S = 600

# Free-logic design that Yosys maps with every written file
DESIGN = Path(__file__).resolve().parent.parent / "designs" / "logic.v"

# The default abc script runs scorr, which prints this line on any network without latches. Yosys hands ABC the
# combinational logic alone, so every design with free logic gets it, and the mapping check lets this line pass.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

# Yosys's fine-grained flip-flop and latch types
REGISTER_TYPE = re.compile(r"^\$_(?:[A-Z]*FF[A-Z]*|DLATCH[A-Z]*|SR)_")


# Boolean expressions of Liberty: ! and postfix ' first, then ^, then & or *, then | or +

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def parse_expression(text, where="expression"):
    """A Liberty function or when string as a tree of tuples: (name,), (const,), (not, x), (and|or|xor, x, y)."""
    tokens = []
    position = 0
    text = str(text)
    while position < len(text):
        if not text[position:].strip():
            break
        found = _TOKEN.match(text, position)
        if not found:
            raise LibertyError(f"{where}: unreadable character '{text[position:].strip()[0]}' in \"{text}\"")
        if found.group(1):
            tokens.append(("name", found.group(1)))
        elif found.group(2):
            tokens.append(("const", found.group(2) == "1"))
        else:
            tokens.append(("op", found.group(3)))
        position = found.end()
    if not tokens:
        raise LibertyError(f"{where}: empty expression")
    state = {"at": 0}

    def peek():
        return tokens[state["at"]] if state["at"] < len(tokens) else ("end", None)

    def take():
        token = peek()
        state["at"] += 1
        return token

    def binary(operators, label, operand):
        left = operand()
        while peek()[0] == "op" and peek()[1] in operators:
            take()
            left = (label, left, operand())
        return left

    def unary():
        kind, value = take()
        if (kind, value) == ("op", "!"):
            node = ("not", unary())
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        elif (kind, value) == ("op", "("):
            node = either()
            if take() != ("op", ")"):
                raise LibertyError(f"{where}: unbalanced parentheses in \"{text}\"")
        else:
            raise LibertyError(f"{where}: operand expected in \"{text}\", found {value or 'the end'}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        return binary("^", "xor", unary)

    def both():
        return binary("&*", "and", exclusive)

    def either():
        return binary("|+", "or", both)

    tree = either()
    if peek()[0] != "end":
        # Liberty reads a space as AND; the writer takes none, so that a slip cannot pass as a product
        raise LibertyError(f"{where}: unexpected '{peek()[1]}' in \"{text}\" (write & for AND)")
    return tree


def expression_names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(expression_names(part) for part in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def check_function(cell, pin, function):
    """Compare a Liberty function with the cell's logic in cellcheck.LOGIC on every input vector."""
    where = f"{cell} pin {pin} function"
    if cell not in LOGIC:
        raise LibertyError(f"{where}: no logic of {cell} in cellcheck.LOGIC")
    inputs, output, logic = LOGIC[cell]
    if pin != output:
        raise LibertyError(f"{where}: the output of {cell} is {output}, not {pin}")
    tree = parse_expression(function, where)
    unknown = sorted(expression_names(tree) - set(inputs))
    if unknown:
        raise LibertyError(f"{where}: \"{function}\" names {', '.join(unknown)}, not an input of {cell}")
    for levels in itertools.product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        expected = bool(logic(*levels))
        if evaluate(tree, state) != expected:
            vector = ", ".join(f"{name}={int(level)}" for name, level in state.items())
            raise LibertyError(f"{where}: \"{function}\" gives {int(not expected)} at {vector}, the cell gives {int(expected)}")


# Checks of the writer's input

def _number(value, where, item="value"):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {item} '{value}' is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {item} is {number}, not a finite number")
    return number


def _text(value):
    return NUMBER_FORMAT % value


def _index(values, where, label):
    numbers = [_number(value, where, f"{label} entry {number}") for number, value in enumerate(values, 1)]
    for before, after in zip(numbers, numbers[1:]):
        if not float(_text(after)) > float(_text(before)):
            raise LibertyError(f"{where}: {label} does not rise strictly ({_text(before)} then {_text(after)})")
    if numbers and numbers[0] < 0:
        raise LibertyError(f"{where}: {label} starts below zero ({_text(numbers[0])})")
    return numbers


def _rows(table, where):
    """The values of a table as rows, checked against its indices."""
    if not isinstance(table, Table):
        raise LibertyError(f"{where}: not a Table ({type(table).__name__})")
    first = _index(table.index_1, where, "index_1")
    second = _index(table.index_2, where, "index_2")
    if not first and second:
        raise LibertyError(f"{where}: index_2 without index_1")
    rows_expected = max(len(first), 1)
    columns_expected = max(len(second), 1)

    # Take a bare value as a row of one where a table has one index or none
    rows = []
    for row in table.values:
        if isinstance(row, (str, bytes)) or not hasattr(row, "__len__"):
            row = (row,) if len(second) <= 1 else None
        rows.append(None if row is None else tuple(row))
    if len(rows) != rows_expected or any(row is None or len(row) != columns_expected for row in rows):
        lengths = sorted({len(row) if row is not None else 1 for row in rows})
        raise LibertyError(f"{where}: values are {len(rows)} rows of {', '.join(map(str, lengths)) or 'no'} values, "
                           f"the indices need {rows_expected} rows of {columns_expected}")
    return first, second, [[_number(value, where, f"values row {row} column {column}")
                            for column, value in enumerate(line, 1)] for row, line in enumerate(rows, 1)]


def _kind(timing_type):
    return "constraint" if timing_type in CONSTRAINT_TYPES else "delay"


def _template(kind, first, second):
    if not first:
        return "scalar"
    return f"{kind}_{len(first)}x{len(second)}" if second else f"{kind}_{len(first)}"


def _pairs(tables):
    return list(tables.items()) if isinstance(tables, Mapping) else list(tables)


def _expression(text, names, where):
    tree = parse_expression(text, where)
    unknown = sorted(expression_names(tree) - set(names))
    if unknown:
        raise LibertyError(f"{where}: \"{text}\" names {', '.join(unknown)}, not a pin of the cell")
    return text


def _condition(library):
    volts = (_text(library.supply_V).replace(".", "p") + "V").replace("-", "m")
    degrees = (_text(library.temp_C).replace(".", "p") + "C").replace("-", "m")
    return f"{library.process}_{volts}_{degrees}"


# Writer

class _Writer:
    def __init__(self, library):
        self.library = library
        self.lines = []
        self.templates = {}

    def add(self, depth, text):
        self.lines.append("  " * depth + text)

    def table(self, depth, group, kind, table, where, rows=None):
        first, second, rows = rows or _rows(table, where)
        name = _template(kind, first, second)
        if name != "scalar":
            self.templates.setdefault(name, (kind, first, second))
        self.add(depth, f"{group} ({name}) {{")
        if first:
            self.add(depth + 1, f'index_1 ("{", ".join(map(_text, first))}");')
        if second:
            self.add(depth + 1, f'index_2 ("{", ".join(map(_text, second))}");')
        if second:
            text = [f'"{", ".join(map(_text, row))}"' for row in rows]
            self.add(depth + 1, "values (" + text[0] + (", \\" if len(text) > 1 else ");"))
            for number, line in enumerate(text[1:], 2):
                self.add(depth + 2, line + (", \\" if number < len(text) else ");"))
        else:
            self.add(depth + 1, f'values ("{", ".join(_text(row[0]) for row in rows)}");')
        self.add(depth, "}")

    def timing(self, cell, pin, timing, names):
        related = timing.related_pin
        label = f"{cell.name} pin {pin.name} timing related to {related or '(none)'}"
        if timing.timing_type not in DELAY_TYPES + CONSTRAINT_TYPES:
            raise LibertyError(f"{label}: timing_type '{timing.timing_type}' is not one of Liberty's")
        kind = _kind(timing.timing_type)
        if timing.timing_sense and timing.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{label}: timing_sense '{timing.timing_sense}' is not one of Liberty's")
        if timing.timing_sense and kind == "constraint":
            raise LibertyError(f"{label}: a {timing.timing_type} check takes no timing_sense")
        if related not in names:
            raise LibertyError(f"{label}: related pin '{related}' is not a pin of {cell.name}")
        if kind == "delay" and pin.direction == "input" or kind == "constraint" and pin.direction == "output":
            raise LibertyError(f"{label}: a {timing.timing_type} arc on an {pin.direction} pin")
        groups = DELAY_GROUPS if kind == "delay" else CONSTRAINT_GROUPS
        tables = _pairs(timing.tables)
        if not tables:
            raise LibertyError(f"{label}: no table")
        self.add(3, "timing () {")
        self.add(4, f'related_pin : "{related}";')
        if timing.timing_sense:
            self.add(4, f"timing_sense : {timing.timing_sense};")
        self.add(4, f"timing_type : {timing.timing_type};")
        if timing.when:
            self.add(4, f'when : "{_expression(timing.when, names, label + " when")}";')

        def place(group):
            return f"{cell.name} pin {pin.name} {group} related to {related or '(none)'}"

        seen = set()
        moments = {}
        for group, table in tables:
            if group.startswith(MOMENT_PREFIXES) and kind != "delay":
                raise LibertyError(f"{place(group)}: statistical tables are written for delay arcs only, "
                                   f"not for a {timing.timing_type} check")
            if group not in groups and group not in MOMENT_GROUPS:
                known = ", ".join(groups) + (f" and their {', '.join(MOMENTS)} tables" if kind == "delay" else "")
                raise LibertyError(f"{place(group)}: unknown group for a {timing.timing_type} arc (known: {known})")
            if group in seen:
                raise LibertyError(f"{place(group)}: group given twice")
            seen.add(group)
            if group in MOMENT_GROUPS:
                moments[group] = table

        # Pair the moments with their nominal tables
        for group in moments:
            if MOMENT_GROUPS[group][0] not in seen:
                raise LibertyError(f"{place(group)}: no {MOMENT_GROUPS[group][0]} table in the timing group")
        for group in groups:
            missing = [f"{moment}_{group}" for moment in MOMENTS if f"{moment}_{group}" not in moments]
            if 0 < len(missing) < len(MOMENTS):
                raise LibertyError(f"{place(group)}: no {' or '.join(missing)} "
                                   "(a table takes all three moment tables or none)")

        # Write each nominal table, then its moments
        for group, table in tables:
            if group in MOMENT_GROUPS:
                continue
            nominal = _rows(table, place(group))
            self.table(4, group, kind, table, place(group), nominal)
            if f"{MOMENTS[0]}_{group}" not in moments:
                continue
            for moment in MOMENTS:
                name = f"{moment}_{group}"
                rows = self.moment(moment, group, moments[name], nominal, place(name))
                self.table(4, name, kind, moments[name], place(name), rows)
        self.add(3, "}")

    def moment(self, moment, group, table, nominal, where):
        """The rows of a moment table, held to its nominal table's indices."""
        first, second, rows = _rows(table, where)

        # Compare the indices as printed, because the moment is written under the nominal table's template
        for label, mine, theirs in (("index_1", first, nominal[0]), ("index_2", second, nominal[1])):
            if list(map(_text, mine)) != list(map(_text, theirs)):
                raise LibertyError(f"{where}: {label} ({', '.join(map(_text, mine)) or 'none'}) differs from the "
                                   f"{label} of {group} ({', '.join(map(_text, theirs)) or 'none'})")
        if moment == "ocv_std_dev":
            for row, line in enumerate(rows, 1):
                for column, value in enumerate(line, 1):
                    if value < 0:
                        raise LibertyError(f"{where}: values row {row} column {column} is {_text(value)}, "
                                           "a standard deviation below zero")
        return first, second, rows

    def power(self, cell, pin, power, names):
        related = power.related_pin
        label = f"{cell.name} pin {pin.name} internal_power related to {related or '(none)'}"
        if related and related not in names:
            raise LibertyError(f"{label}: related pin '{related}' is not a pin of {cell.name}")
        tables = _pairs(power.tables)
        if not tables:
            raise LibertyError(f"{label}: no table")
        self.add(3, "internal_power () {")
        if related:
            self.add(4, f'related_pin : "{related}";')
        if power.when:
            self.add(4, f'when : "{_expression(power.when, names, label + " when")}";')
        seen = set()
        for group, table in tables:
            where = f"{cell.name} pin {pin.name} {group} related to {related or '(none)'}"
            if group.startswith(MOMENT_PREFIXES):
                raise LibertyError(f"{where}: statistical tables are written for delay arcs only, "
                                   "not for internal_power")
            if group not in POWER_GROUPS:
                raise LibertyError(f"{where}: unknown group of internal_power (known: {', '.join(POWER_GROUPS)})")
            if group in seen:
                raise LibertyError(f"{where}: group given twice")
            seen.add(group)
            self.table(4, group, "power", table, where)
        self.add(3, "}")

    def function(self, cell, pin, flop):
        function = pin.function or FUNCTIONS.get(cell.name, {}).get(pin.name, "")
        where = f"{cell.name} pin {pin.name} function"
        if not function:
            raise LibertyError(f"{where}: an output needs a function")
        if flop is None:
            check_function(cell.name, pin.name, function)
            return function
        tree = parse_expression(function, where)
        unknown = sorted(expression_names(tree) - {flop.state, flop.inverted})
        if unknown:
            raise LibertyError(f"{where}: \"{function}\" names {', '.join(unknown)}, not {flop.state} or {flop.inverted}")
        known = FUNCTIONS.get(cell.name, {}).get(pin.name)
        if known is not None and function != known:
            raise LibertyError(f"{where}: \"{function}\" differs from the flip-flop's \"{known}\"")
        return function

    def pin(self, cell, pin, names, flop):
        where = f"{cell.name} pin {pin.name}"
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{where}: direction '{pin.direction}' is not one of {', '.join(DIRECTIONS)}")
        self.add(2, f"pin ({pin.name}) {{")
        self.add(3, f"direction : {pin.direction};")
        if pin.clock:
            if pin.direction != "input":
                raise LibertyError(f"{where}: a clock pin must be an input")
            self.add(3, "clock : true;")
        if pin.direction == "input":
            self.add(3, f"capacitance : {_text(_number(pin.capacitance_pF, where, 'capacitance'))};")
            if pin.function:
                raise LibertyError(f"{where}: an input takes no function")
        else:
            self.add(3, f'function : "{self.function(cell, pin, flop)}";')
            self.add(3, f"max_capacitance : {_text(_number(pin.max_capacitance_pF, where, 'max_capacitance'))};")
        for timing in pin.timings:
            self.timing(cell, pin, timing, names)
        for power in pin.powers:
            self.power(cell, pin, power, names)
        self.add(2, "}")

    def flop(self, cell, flop, names):
        where = f"{cell.name} ff"
        inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
        for label in ("state", "inverted"):
            if not NAME.match(getattr(flop, label) or "") or getattr(flop, label) in names:
                raise LibertyError(f"{where}: {label} variable '{getattr(flop, label)}' must be a new name")
        known = FLOPS.get(cell.name)
        if known is not None and flop != known:
            raise LibertyError(f"{where}: {flop} differs from the flip-flop's {known}")
        self.add(2, f"ff ({flop.state},{flop.inverted}) {{")
        for label in ("clocked_on", "next_state", "clear"):
            value = getattr(flop, label)
            if value:
                self.add(3, f'{label} : "{_expression(value, inputs, f"{where} {label}")}";')
            elif label != "clear":
                raise LibertyError(f"{where}: no {label}")
        self.add(2, "}")

    def cell(self, cell):
        if not NAME.match(cell.name):
            raise LibertyError(f"cell '{cell.name}': not a Liberty name")
        names = [pin.name for pin in cell.pins]
        for name in names:
            if not NAME.match(name) or names.count(name) > 1:
                raise LibertyError(f"{cell.name}: pin name '{name}' is not a Liberty name or is given twice")
        flop = cell.flop
        if cell.name in FLOPS and flop is None:
            raise LibertyError(f"{cell.name}: a flip-flop needs its ff group")
        if cell.name in LOGIC and flop is not None:
            raise LibertyError(f"{cell.name}: a combinational cell takes no ff group")
        if not cell.leakage:
            raise LibertyError(f"{cell.name}: no leakage_power")
        self.add(1, f"cell ({cell.name}) {{")
        self.add(2, f"area : {_text(_number(cell.area_um2, cell.name, 'area'))};")
        values = []
        for when, value in cell.leakage:
            values.append(_number(value, f"{cell.name} leakage_power when \"{when}\""))
        self.add(2, f"cell_leakage_power : {_text(sum(values) / len(values))};")
        for (when, _), value in zip(cell.leakage, values):
            self.add(2, "leakage_power () {")
            self.add(3, f"value : {_text(value)};")
            if when:
                self.add(3, f'when : "{_expression(when, names, f"{cell.name} leakage_power when")}";')
            self.add(2, "}")
        for pin in cell.pins:
            self.pin(cell, pin, names, flop)
        if flop is not None:
            self.flop(cell, flop, names)
        self.add(1, "}")

    def header(self):
        library = self.library
        if not NAME.match(library.name):
            raise LibertyError(f"library name '{library.name}' is not a Liberty name")
        if library.process not in CORNERS:
            raise LibertyError(f"library {library.name}: corner '{library.process}' is not one of {', '.join(CORNERS)}")
        supply = _number(library.supply_V, f"library {library.name}", "supply")
        temperature = _number(library.temp_C, f"library {library.name}", "temperature")
        if not 0 < supply < 10:
            raise LibertyError(f"library {library.name}: supply {supply} V is out of range")
        if not library.made_by:
            raise LibertyError(f"library {library.name}: no lines naming the command and commit that made it")
        comment = [f"{library.name}", f"Supply {_text(supply)} V, corner {library.process}, {_text(temperature)} C",
                   *map(str, library.made_by)]
        for line in comment:
            if "*/" in line or "\n" in line:
                raise LibertyError(f"library {library.name}: header line '{line}' holds '*/' or a line break")
        condition = _condition(library)
        lines = ["/*", *(f" {line}" for line in comment), "*/", f"library ({library.name}) {{",
                 "  delay_model : table_lookup;",
                 f'  time_unit : "{TIME_UNIT}";',
                 f"  capacitive_load_unit ({CAPACITANCE_UNIT[0]},{CAPACITANCE_UNIT[1]});",
                 f'  voltage_unit : "{VOLTAGE_UNIT}";',
                 f'  current_unit : "{CURRENT_UNIT}";',
                 f'  leakage_power_unit : "{LEAKAGE_POWER_UNIT}";',
                 f'  pulling_resistance_unit : "{PULLING_RESISTANCE_UNIT}";']
        for edge in ("rise", "fall"):
            lines += [f"  input_threshold_pct_{edge} : {DELAY_THRESHOLD_PCT};",
                      f"  output_threshold_pct_{edge} : {DELAY_THRESHOLD_PCT};",
                      f"  slew_lower_threshold_pct_{edge} : {SLEW_LOWER_PCT};",
                      f"  slew_upper_threshold_pct_{edge} : {SLEW_UPPER_PCT};"]
        lines += ["  slew_derate_from_library : 1;",
                  "  nom_process : 1;",
                  f"  nom_temperature : {_text(temperature)};",
                  f"  nom_voltage : {_text(supply)};",
                  f"  operating_conditions ({condition}) {{",
                  "    process : 1;",
                  f"    temperature : {_text(temperature)};",
                  f"    voltage : {_text(supply)};",
                  "  }",
                  f"  default_operating_conditions : {condition};"]
        for name, (kind, first, second) in sorted(self.templates.items()):
            group = "power_lut_template" if kind == "power" else "lu_table_template"
            lines.append(f"  {group} ({name}) {{")
            lines.append(f"    variable_1 : {VARIABLES[kind][0]};")
            if second:
                lines.append(f"    variable_2 : {VARIABLES[kind][1]};")
            lines.append(f'    index_1 ("{", ".join(map(_text, first))}");')
            if second:
                lines.append(f'    index_2 ("{", ".join(map(_text, second))}");')
            lines.append("  }")
        return lines

    def text(self):
        names = [cell.name for cell in self.library.cells]
        if not names:
            raise LibertyError(f"library {self.library.name}: no cell")
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LibertyError(f"library {self.library.name}: cell {twice[0]} given twice")
        for cell in self.library.cells:
            self.cell(cell)

        # Write the header last, once the cells have named the table shapes they use
        return "\n".join(self.header() + self.lines + ["}"]) + "\n"


def render(library):
    """The Liberty text of a library, or a LibertyError naming the first item that is wrong."""
    return _Writer(library).text()


def write(library, path):
    text = render(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Reading a written file back

SUPPLY_LINE = re.compile(r"^Supply (\S+) V, corner (\S+), (\S+) C$")

# A cell_leakage_power within this share of the largest state value is taken as their mean. The writer prints
# the mean of the unrounded values, and the mean of the printed values can differ from it in the last digit.
LEAKAGE_MEAN_TOLERANCE = 1e-7


def _plain(value):
    """An attribute value as the text the writer gave it."""
    if isinstance(value, list):
        return ",".join(map(_plain, value))
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return _text(value)
    return str(getattr(value, "value", value))


class _Reader:
    def __init__(self, path):
        self.path = path
        self.templates = {}

    def fail(self, where, problem):
        raise LibertyError(f"{self.path}: {where}: {problem}")

    def fields(self, group, where, known):
        """A group's attributes by name, with none unknown and none given twice."""
        found = {}
        if group.defines:
            self.fail(where, f"define {group.defines[0].attribute_name} is not written by ixtrap")
        for attribute in group.attributes:
            if attribute.name not in known:
                self.fail(where, f"attribute {attribute.name} is not written by ixtrap (known: {', '.join(known)})")
            if attribute.name in found:
                self.fail(where, f"attribute {attribute.name} given twice")
            found[attribute.name] = attribute.value
        return found

    def number(self, value, where, item):
        return _number(_plain(value) if value is not None else None, f"{self.path}: {where}", item)

    def numbers(self, strings, where, item):
        if not isinstance(strings, list) or not all(hasattr(line, "value") for line in strings):
            self.fail(where, f"{item} is not a list of quoted numbers")
        return [[self.number(entry.strip(), where, f"{item} entry {number}")
                 for number, entry in enumerate(str(line.value).split(","), 1)] for line in strings]

    def single(self, group, where, count=1):
        if len(group.args) != count:
            self.fail(where, f"{len(group.args)} names in the group's parentheses, not {count}")
        return [str(argument) for argument in group.args]

    def groups(self, group, where, known):
        for member in group.groups:
            if member.group_name not in known:
                self.fail(where, f"group {member.group_name} is not written by ixtrap (known: {', '.join(known)})")
        return group.groups

    def table(self, group, kind, where):
        (template,) = self.single(group, where)
        found = self.fields(group, where, ("index_1", "index_2", "values"))
        self.groups(group, where, ())
        first = self.numbers(found["index_1"], where, "index_1")[0] if "index_1" in found else []
        second = self.numbers(found["index_2"], where, "index_2")[0] if "index_2" in found else []
        if "values" not in found:
            self.fail(where, "no values")
        values = self.numbers(found["values"], where, "values")
        if not second:
            if len(values) != 1:
                self.fail(where, f"values of a table without index_2 on {len(values)} lines, not one")
            values = [[value] for value in values[0]]
        expected = _template(kind, first, second)
        if template != expected:
            self.fail(where, f"template {template}, where a {kind} table of this shape takes {expected}")
        if expected != "scalar" and expected not in self.templates:
            self.fail(where, f"template {template} is not defined in the library")
        return Table(tuple(first), tuple(second), tuple(map(tuple, values)))

    def tables(self, group, kind, cell, pin, label, related, known):
        def place(name):
            return f"{cell} pin {pin} {name} related to {related or '(none)'}"

        members = self.groups(group, place(label), known)
        return tuple((member.group_name, self.table(member, kind, place(member.group_name))) for member in members)

    def timing(self, group, cell, pin):
        found = self.fields(group, f"{cell} pin {pin} timing", ("related_pin", "timing_sense", "timing_type", "when"))
        related = _plain(found.get("related_pin", ""))
        timing_type = _plain(found.get("timing_type", ""))
        kind = _kind(timing_type)
        known = DELAY_GROUPS + tuple(MOMENT_GROUPS) if kind == "delay" else CONSTRAINT_GROUPS
        return Timing(related, timing_type, _plain(found.get("timing_sense", "")), _plain(found.get("when", "")),
                      self.tables(group, kind, cell, pin, "timing", related, known))

    def power(self, group, cell, pin):
        found = self.fields(group, f"{cell} pin {pin} internal_power", ("related_pin", "when"))
        related = _plain(found.get("related_pin", ""))
        return Power(related, _plain(found.get("when", "")),
                     self.tables(group, "power", cell, pin, "internal_power", related, POWER_GROUPS))

    def pin(self, group, cell):
        (name,) = self.single(group, f"{cell} pin")
        where = f"{cell} pin {name}"
        found = self.fields(group, where, ("direction", "clock", "capacitance", "function", "max_capacitance"))
        direction = _plain(found.get("direction", ""))
        if "clock" in found and _plain(found["clock"]) != "true":
            self.fail(where, f"clock is '{_plain(found['clock'])}', and ixtrap writes only 'true'")
        for label, wanted in (("capacitance", True), ("max_capacitance", False)):
            if (label in found) != ((direction == "input") == wanted):
                self.fail(where, f"{label} on an {direction} pin" if label in found else f"no {label}")
        loads = {label: self.number(found[label], where, label) if label in found else math.nan
                 for label in ("capacitance", "max_capacitance")}
        members = self.groups(group, where, ("timing", "internal_power"))
        return Pin(name, direction, capacitance_pF=loads["capacitance"], function=_plain(found.get("function", "")),
                   clock="clock" in found, max_capacitance_pF=loads["max_capacitance"],
                   timings=tuple(self.timing(member, cell, name) for member in members
                                 if member.group_name == "timing"),
                   powers=tuple(self.power(member, cell, name) for member in members
                                if member.group_name == "internal_power"))

    def flop(self, group, cell):
        where = f"{cell} ff"
        state, inverted = self.single(group, where, 2)
        found = self.fields(group, where, ("clocked_on", "next_state", "clear"))
        self.groups(group, where, ())
        return Flop(state, inverted, _plain(found.get("clocked_on", "")), _plain(found.get("next_state", "")),
                    _plain(found.get("clear", "")))

    def cell(self, group):
        (name,) = self.single(group, "cell")
        found = self.fields(group, name, ("area", "cell_leakage_power"))
        members = self.groups(group, name, ("leakage_power", "pin", "ff"))
        for label in ("area", "cell_leakage_power"):
            if label not in found:
                self.fail(name, f"no {label}")

        # Check the state leakage against its mean
        leakage = []
        for member in members:
            if member.group_name == "leakage_power":
                values = self.fields(member, f"{name} leakage_power", ("value", "when"))
                when = _plain(values.get("when", ""))
                where = f"{name} leakage_power when \"{when}\""
                if "value" not in values:
                    self.fail(where, "no value")
                leakage.append((when, self.number(values["value"], where, "value")))
        mean = self.number(found["cell_leakage_power"], name, "cell_leakage_power")
        if leakage:
            average = sum(value for _, value in leakage) / len(leakage)
            if abs(mean - average) > LEAKAGE_MEAN_TOLERANCE * max(abs(value) for _, value in leakage):
                self.fail(name, f"cell_leakage_power {_text(mean)} is not the mean {_text(average)} of its "
                                "leakage_power values")

        flops = [self.flop(member, name) for member in members if member.group_name == "ff"]
        if len(flops) > 1:
            self.fail(name, f"{len(flops)} ff groups")
        return Cell(name, self.number(found["area"], name, "area"),
                    tuple(self.pin(member, name) for member in members if member.group_name == "pin"),
                    tuple(leakage), flops[0] if flops else None)

    def comment(self, text):
        """The library name, supply line and made_by lines of the comment block at the top."""
        found = re.match(r"/\*\n(.*?)\n\*/\n", text, re.S)
        if not found:
            self.fail("header", "no comment block at the top of the file")
        lines = found.group(1).split("\n")
        if len(lines) < 3:
            self.fail("header", f"{len(lines)} comment lines, where the name, the supply and made_by lines are needed")
        if not all(line.startswith(" ") for line in lines):
            self.fail("header", "a comment line without its leading space")
        return [line[1:] for line in lines]

    def header(self, top, comment):
        name = self.single(top, "library")[0]
        if comment[0] != name:
            self.fail("header", f"comment names '{comment[0]}', the library is {name}")
        supply = SUPPLY_LINE.match(comment[1])
        if not supply:
            self.fail("header", f"'{comment[1]}' is not a line 'Supply <V> V, corner <corner>, <T> C'")
        library = Library(name, self.number(supply.group(1), "header", "supply"), supply.group(2),
                          self.number(supply.group(3), "header", "temperature"), tuple(comment[2:]))

        # Compare the library attributes with the writer's
        condition = _condition(library)
        expected = {"delay_model": "table_lookup", "time_unit": TIME_UNIT,
                    "capacitive_load_unit": _plain(list(CAPACITANCE_UNIT)), "voltage_unit": VOLTAGE_UNIT,
                    "current_unit": CURRENT_UNIT, "leakage_power_unit": LEAKAGE_POWER_UNIT,
                    "pulling_resistance_unit": PULLING_RESISTANCE_UNIT}
        for edge in ("rise", "fall"):
            expected.update({f"input_threshold_pct_{edge}": _text(DELAY_THRESHOLD_PCT),
                             f"output_threshold_pct_{edge}": _text(DELAY_THRESHOLD_PCT),
                             f"slew_lower_threshold_pct_{edge}": _text(SLEW_LOWER_PCT),
                             f"slew_upper_threshold_pct_{edge}": _text(SLEW_UPPER_PCT)})
        expected.update({"slew_derate_from_library": "1", "nom_process": "1", "nom_temperature": _text(library.temp_C),
                         "nom_voltage": _text(library.supply_V), "default_operating_conditions": condition})
        found = self.fields(top, f"library {name}", tuple(expected))
        for label, value in expected.items():
            if label not in found:
                self.fail(f"library {name}", f"no {label}")
            if _plain(found[label]) != value:
                self.fail(f"library {name}", f"{label} is {_plain(found[label])}, the writer gives {value}")
        conditions = top.get_groups("operating_conditions")
        if len(conditions) != 1 or conditions[0].args != [condition]:
            self.fail(f"library {name}", f"operating_conditions must be one group named {condition}")
        values = self.fields(conditions[0], f"operating_conditions {condition}", ("process", "temperature", "voltage"))
        for label, value in (("process", "1"), ("temperature", _text(library.temp_C)),
                             ("voltage", _text(library.supply_V))):
            if _plain(values.get(label)) != value:
                self.fail(f"operating_conditions {condition}", f"{label} is {_plain(values.get(label))}, "
                                                               f"the writer gives {value}")

        # Collect the templates, each of a known kind
        for group in top.get_groups("lu_table_template") + top.get_groups("power_lut_template"):
            (template,) = self.single(group, group.group_name)
            where = f"{group.group_name} {template}"
            values = self.fields(group, where, ("variable_1", "variable_2", "index_1", "index_2"))
            kind = template.rsplit("_", 1)[0]
            variables = VARIABLES.get(kind, ())
            given = tuple(_plain(values[label]) for label in ("variable_1", "variable_2") if label in values)
            if not given or given != variables[:len(given)]:
                self.fail(where, f"variables {', '.join(given) or 'none'} are not those of a {kind} table")
            if (kind == "power") != (group.group_name == "power_lut_template"):
                self.fail(where, f"a {kind} template in a {group.group_name} group")
            if template in self.templates:
                self.fail(where, "template given twice")
            self.templates[template] = kind
        return library

    def library(self, top, text):
        library = self.header(top, self.comment(text))
        self.groups(top, f"library {library.name}",
                    ("operating_conditions", "lu_table_template", "power_lut_template", "cell"))
        return replace(library, cells=tuple(self.cell(group) for group in top.get_groups("cell")))


def read_library(path):
    """A Library from a Liberty file that the writer wrote, with its moment tables, or a LibertyError naming the
    file and the first item that cannot be taken."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None
    try:
        top = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser cannot read it ({error})") from None
    if top.group_name != "library":
        raise LibertyError(f"{path}: the top group is {top.group_name}, not library")
    library = _Reader(path).library(top, text)

    # Run the writer's checks
    try:
        render(library)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    return library


def round_trip(path):
    """Lines where the writer's text of read_library(path) differs from the file, as (line number, line in the
    file, line written), with None past either end; an empty list when the round trip is exact."""
    path = Path(path)
    written = render(read_library(path))
    text = path.read_text()
    if written == text:
        return []
    return [(number, found, given) for number, (found, given)
            in enumerate(itertools.zip_longest(text.split("\n"), written.split("\n")), 1) if found != given]


# Readers of a written file

def _bad(log, allowed=()):
    return [line.strip() for line in log.splitlines()
            if re.search(r"\b(warning|error)s?\b", line, re.I) and line.strip() not in allowed]


def _run(command, tool, timeout, allowed=(), **options):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        raise LibertyError(f"{tool} did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    return result.returncode, log, _bad(log, allowed)


def _first(bad, code, log=""):
    if not bad:
        last = [line.strip() for line in log.splitlines() if line.strip()]
        return f"exit code {code}" + (f" ({last[-1]})" if code and last else "")
    return bad[0] + (f" (and {len(bad) - 1} more warning or error lines)" if len(bad) > 1 else "")


def read_check(path, timeout=STA_TIMEOUT_S):
    """OpenSTA reads the file with no warning or error; the names of the cells it read."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    sta = shutil.which("sta")
    if not sta:
        raise LibertyError(f"OpenSTA (sta) is not on PATH, so {path} cannot be read")
    with tempfile.TemporaryDirectory(prefix="ixtrap_sta_") as folder:
        script = Path(folder) / "read.tcl"
        script.write_text("read_liberty $env(IXTRAP_LIBERTY)\n"
                          "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
        code, log, bad = _run([sta, "-no_init", "-no_splash", "-exit", str(script)], "OpenSTA", timeout, cwd=folder,
                              env=dict(os.environ, IXTRAP_LIBERTY=str(path)))
    if bad or code != 0:
        raise LibertyError(f"OpenSTA on {path}: {_first(bad, code)}")
    cells = re.findall(r"^cell (\S+)$", log, re.M)
    if not cells:
        raise LibertyError(f"OpenSTA on {path}: no cell read")
    return cells


def _top(design):
    modules = re.findall(r"^\s*module\s+(\w+)", re.sub(r"//.*", "", design.read_text()), re.M)
    if len(modules) != 1:
        raise LibertyError(f"{design}: {len(modules)} modules, so name the top one")
    return modules[0]


def abc_read_check(path, timeout=ABC_TIMEOUT_S):
    """ABC reads the file by itself with no warning or error; the number of cells it takes for mapping.

    Yosys 0.69 drops ABC's output when ABC faults, and ABC faults while mapping onto a library that it finds no
    inverter in, so ABC's own reading is what names the cause."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    if '"' in str(path):
        raise LibertyError(f"{path}: a path with a double quote cannot go into an ABC command")
    abc = shutil.which("yosys-abc")
    if not abc:
        raise LibertyError(f"ABC (yosys-abc) is not on PATH, so {path} cannot be read")
    code, log, bad = _run([abc, "-c", f'read_lib "{path}"'], "ABC", timeout)
    if bad or code != 0:
        raise LibertyError(f"ABC reading {path}: {_first(bad, code, log)}")
    found = re.search(r"^Library \S+ from .* has (\d+) cells", log, re.M)
    if not found:
        raise LibertyError(f"ABC reading {path}: no library read (exit code {code})")
    return int(found.group(1))


def registers(types, flop=FLOP_CELL):
    """Register bits of a netlist before mapping, from its cell counts by type."""
    return sum(count for name, count in types.items() if REGISTER_TYPE.match(name) or name == flop)


def judge_counts(counts, register_bits, cells, where, flop=FLOP_CELL):
    """Hold a mapped netlist's cell counts: no cell left unmapped, every named cell and no other, and one
    flip-flop for each register bit of the design."""
    listing = ", ".join(f"{name} {count}" for name, count in sorted(counts.items()))
    unmapped = sorted(name for name in counts if name.startswith("$"))
    if unmapped:
        raise LibertyError(f"{where}: unmapped cells {', '.join(unmapped)}")
    missing = [name for name in cells if counts.get(name, 0) < 1]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)} in the netlist (cells: {listing})")
    strangers = sorted(set(counts) - set(cells))
    if strangers:
        raise LibertyError(f"{where}: {', '.join(strangers)} in the netlist, not among the library's cells "
                           f"(cells: {listing})")
    if counts.get(flop, 0) != register_bits:
        raise LibertyError(f"{where}: {counts.get(flop, 0)} {flop} for the design's {register_bits} register bits "
                           f"(cells: {listing})")
    return counts


def _types(report, top):
    try:
        modules = json.loads(report.read_text())["modules"]
        return {name: int(count) for name, count in modules[f"\\{top}"]["num_cells_by_type"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"unreadable cell counts in {report} ({error})") from None


def map_check(path, design, folder, top=None, cells=CELLS, timeout=YOSYS_TIMEOUT_S):
    """Yosys maps a design with the library, with no warning or error, onto every cell named and no other,
    with one flip-flop for each register bit; its cell counts."""
    path, design, folder = Path(path).resolve(), Path(design).resolve(), Path(folder).resolve()
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    if not design.is_file():
        raise LibertyError(f"missing design {design}")
    yosys = shutil.which("yosys")
    if not yosys:
        raise LibertyError(f"Yosys (yosys) is not on PATH, so {path} cannot be mapped")
    for name in (path, design, folder):
        if '"' in str(name):
            raise LibertyError(f"{name}: a path with a double quote cannot go into a Yosys script")
    abc_read_check(path)
    top = top or _top(design)
    folder.mkdir(parents=True, exist_ok=True)
    written, report = folder / "registers.json", folder / "stat.json"
    written.unlink(missing_ok=True)
    report.unlink(missing_ok=True)

    # Load the library's cells as black boxes first, so that the design can instantiate them by name, and count
    # the design's register bits as written before synth optimises any away
    script = folder / "map.ys"
    script.write_text(f'read_liberty -lib "{path}"\n'
                      f'read_verilog "{design}"\n'
                      f"hierarchy -top {top}\n"
                      "design -save written\n"
                      "proc\n"
                      "simplemap\n"
                      f'tee -q -o "{written}" stat -json\n'
                      "design -load written\n"
                      f"synth -top {top}\n"
                      f'dfflibmap -liberty "{path}"\n'
                      f'abc -liberty "{path}"\n'
                      f'stat -liberty "{path}"\n'
                      f'tee -q -o "{report}" stat -json -liberty "{path}"\n')

    # Give Yosys a short TMPDIR, because its abc pass hangs where TMPDIR is long and TERM is unset or dumb
    code, log, bad = _run([yosys, "-s", str(script)], "Yosys", timeout, allowed=(ABC_COMBINATIONAL,), cwd=folder,
                          env=dict(os.environ, TMPDIR="/tmp"))
    (folder / "yosys.log").write_text(log)
    where = f"Yosys mapping {design.name} with {path}"
    if bad or code != 0:
        raise LibertyError(f"{where}: {_first(bad, code, log)} (log {folder / 'yosys.log'})")
    try:
        register_bits = registers(_types(written, top))
        counts = _types(report, top)
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None
    return judge_counts(counts, register_bits, cells, where)
