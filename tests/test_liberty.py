# Liberty writer

import itertools
import math
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from ixtrap import liberty
from ixtrap.cellcheck import LOGIC
from ixtrap.liberty import Cell, Flop, Library, LibertyError, Pin, Power, Table, Timing

DESIGN = liberty.DESIGN
SUPPLY_V = 0.456

# Cells that ABC and dfflibmap give designs/logic.v with the sample library: a nand2 and an inverter for the AND,
# a nand2 of two inverted inputs for the OR, an a21oi and an inverter for the AND-OR, the xor2, the mux2, the
# buffer instantiated by name, and one flip-flop for each of the five registers. The kit's own tables of these
# seven cells (typical, slow and fast) gave the same counts.
MAPPED = {"sg13g2_nand2_1": 2, "sg13g2_a21oi_1": 1, "sg13g2_mux2_1": 1, "sg13g2_xor2_1": 1, "sg13g2_buf_8": 1,
          "sg13g2_inv_1": 4, "sg13g2_dfrbp_1": 5}


# Sample library
#
# The tables below are made-up test inputs on small grids (3x3, 3x4 for the buffer, three points for pulse
# widths and passive power), smooth and rising with transition and load in the manner of a slow supply. They
# are not measured figures and nothing here compares them with ngspice.

SLEWS = (0.05, 0.5, 2.0)
LOADS = (0.001, 0.01, 0.05)
PULSE_SLEWS = (0.05, 0.5, 2.0)
BUFFER_LOADS = (0.001, 0.02, 0.1, 0.3)
XOR_LOADS = (0.002, 0.02, 0.08)


def grid(scale, slope, offset, first=SLEWS, second=LOADS):
    return Table(first, second, tuple(tuple(round(scale * (1 + slope * x) * (offset + y), 9) for y in second)
                                      for x in first))


def line(scale, slope, first=PULSE_SLEWS):
    return Table(first, (), tuple((round(scale * (1 + slope * x), 9),) for x in first))


def arc(related, sense, scale, when="", timing_type="combinational", edges=("rise", "fall"), loads=LOADS):
    tables = []
    for number, edge in enumerate(edges):
        tables.append((f"cell_{edge}", grid(scale * (1 + 0.2 * number), 0.3, 0.01, second=loads)))
        tables.append((f"{edge}_transition", grid(scale * (1.6 + 0.2 * number), 0.2, 0.008, second=loads)))
    return Timing(related, timing_type, sense, when, tuple(tables))


def energy(related, scale, when=""):
    return Power(related, when, (("rise_power", grid(scale, 0.1, 0.02)), ("fall_power", grid(scale * 0.9, 0.1, 0.02))))


def states(pins, scale, extra=None):
    found = []
    for number, levels in enumerate(itertools.product((0, 1), repeat=len(pins))):
        when = "&".join(name if level else f"!{name}" for name, level in zip(pins, levels))
        if extra:
            when += "&" + extra(dict(zip(pins, levels)))
        found.append((when, round(scale * (1 + 0.07 * number), 6)))
    return tuple(found)


def inputs(names, capacitance):
    return tuple(Pin(name, "input", capacitance_pF=round(capacitance * (1 + 0.05 * number), 6))
                 for number, name in enumerate(names))


def combinational(name, area, arcs, capacitance, leakage):
    pin_names, output, _ = LOGIC[name]
    powers = tuple(energy(pin, 0.0004 * (1 + 0.1 * number)) for number, pin in enumerate(pin_names))
    out = Pin(output, "output", function=liberty.FUNCTIONS[name][output], max_capacitance_pF=0.3,
              timings=tuple(arcs), powers=powers)
    return Cell(name, area, (*inputs(pin_names, capacitance), out), states(pin_names, leakage))


def constraint(related, timing_type, scale, edges=("rise", "fall")):
    tables = tuple((f"{edge}_constraint", grid(scale * (1 + 0.3 * number), 0.4, 1.0, SLEWS, SLEWS))
                   for number, edge in enumerate(edges))
    return Timing(related, timing_type, "", "", tables)


def pulse(related, scale, edges):
    return Timing(related, "min_pulse_width", "", "",
                  tuple((f"{edge}_constraint", line(scale * (1 + 0.2 * number), 0.2)) for number, edge in enumerate(edges)))


def passive(scale, when=""):
    return Power("", when, (("rise_power", line(scale, 0.05)), ("fall_power", line(scale * 1.1, 0.05))))


def flop():
    clock = Pin("CLK", "input", capacitance_pF=0.0028, clock=True,
                timings=(pulse("CLK", 3.1, ("rise", "fall")),), powers=(passive(0.0011),))
    data = Pin("D", "input", capacitance_pF=0.0015,
               timings=(constraint("CLK", "setup_rising", 0.9), constraint("CLK", "hold_rising", -0.3)),
               powers=(passive(0.0005, "CLK"), passive(0.0006, "!CLK")))
    reset = Pin("RESET_B", "input", capacitance_pF=0.0051,
                timings=(constraint("CLK", "recovery_rising", 0.7, ("rise",)),
                         constraint("CLK", "removal_rising", 0.2, ("rise",)),
                         pulse("RESET_B", 2.4, ("fall",))),
                powers=(passive(0.0007),))
    scalar = Table((), (), ((0.0021,),))
    q = Pin("Q", "output", function="IQ", max_capacitance_pF=0.3,
            timings=(arc("CLK", "non_unate", 80.0, timing_type="rising_edge"),
                     arc("RESET_B", "positive_unate", 60.0, timing_type="clear", edges=("fall",))),
            powers=(energy("CLK", 0.0031),
                    Power("RESET_B", "", (("rise_power", scalar), ("fall_power", grid(0.0012, 0.1, 0.02))))))
    q_n = Pin("Q_N", "output", function="IQN", max_capacitance_pF=0.3,
              timings=(arc("CLK", "non_unate", 90.0, timing_type="rising_edge"),
                       arc("RESET_B", "negative_unate", 70.0, timing_type="preset", edges=("rise",))),
              powers=(energy("CLK", 0.0033),))
    leakage = states(("CLK", "D", "RESET_B"), 480.0,
                     lambda levels: "Q&!Q_N" if levels["RESET_B"] and levels["D"] else "!Q&Q_N")
    return Cell(liberty.FLOP_CELL, 52.6, (q, q_n, clock, data, reset), leakage, liberty.FLOPS[liberty.FLOP_CELL])


def sample_library(supply=SUPPLY_V):
    cells = (
        combinational("sg13g2_nand2_1", 7.26, (arc("A", "negative_unate", 40.0), arc("B", "negative_unate", 44.0)),
                      0.0029, 49.0),
        combinational("sg13g2_a21oi_1", 9.07, (arc("A1", "negative_unate", 52.0), arc("A2", "negative_unate", 55.0),
                                                arc("B1", "negative_unate", 48.0)), 0.0031, 61.0),
        combinational("sg13g2_mux2_1", 18.14, (arc("A0", "positive_unate", 70.0), arc("A1", "positive_unate", 72.0),
                                                arc("S", "positive_unate", 75.0, when="!A0&A1"),
                                                arc("S", "negative_unate", 77.0, when="A0&!A1")), 0.0025, 140.0),
        combinational("sg13g2_xor2_1", 14.51, (arc("A", "positive_unate", 64.0, when="!B", loads=XOR_LOADS),
                                                arc("A", "negative_unate", 66.0, when="B", loads=XOR_LOADS),
                                                arc("B", "positive_unate", 62.0, when="!A", loads=XOR_LOADS),
                                                arc("B", "negative_unate", 68.0, when="A", loads=XOR_LOADS)), 0.0042, 120.0),
        combinational("sg13g2_buf_8", 21.77, (arc("A", "positive_unate", 12.0, loads=BUFFER_LOADS),), 0.0058, 410.0),
        combinational("sg13g2_inv_1", 5.44, (arc("A", "negative_unate", 30.0),), 0.0024, 36.0),
        flop(),
    )
    name = f"ixtrap_tt_{str(supply).replace('.', 'p')}V_25C"
    return Library(name, supply, "tt", 25.0,
                   ("Made by tests/test_liberty.py from made-up tables", "Commit of the test run"), cells)


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "sample.lib"
    liberty.write(sample_library(), path)
    print(f"sample library written to {path} ({path.stat().st_size} bytes)")
    return path


def replace_cell(library, name, change):
    return replace(library, cells=tuple(change(cell) if cell.name == name else cell for cell in library.cells))


def replace_pin(cell, name, change):
    return replace(cell, pins=tuple(change(pin) if pin.name == name else pin for pin in cell.pins))


def replace_first_table(library, cell, pin, table):
    """The library with the first table of a pin's first timing group swapped."""
    def on_pin(found):
        timing = found.timings[0]
        group, _ = timing.tables[0]
        tables = ((group, table), *timing.tables[1:])
        return replace(found, timings=(replace(timing, tables=tables), *found.timings[1:]))
    return replace_cell(library, cell, lambda found: replace_pin(found, pin, on_pin))


# Read-back through liberty-parser

def text(value):
    return getattr(value, "value", value)


def rows(strings):
    return [[float(number) for number in str(text(line)).split(",")] for line in strings]


def close(read, given):
    return read == pytest.approx(given, rel=1e-7, abs=1e-12)


def check_table(group, name, table, templates, kind):
    where = f"{group.group_name} {name}"
    assert group.group_name == name, where
    first, second = list(table.index_1), list(table.index_2)
    given = [list(row) if isinstance(row, (tuple, list)) else [row] for row in table.values]
    if not first:
        assert group.args == ["scalar"], where
    else:
        template = templates[group.args[0]]
        assert template[0] == kind and template[1] == bool(second), f"{where}: template {group.args[0]} is {template}"
    assert (rows(group["index_1"])[0] if first else None) == (pytest.approx(first, rel=1e-7) if first else None), where
    assert (rows(group["index_2"])[0] if second else None) == (pytest.approx(second, rel=1e-7) if second else None), where
    read = rows(group["values"])
    if second:
        assert len(read) == len(given) and all(close(row, row_given) for row, row_given in zip(read, given)), where
    else:
        assert len(read) == 1 and close(read[0], [row[0] for row in given]), where


def check_arc(group, arc, templates, kind, groups):
    assert text(group["related_pin"]) == (arc.related_pin or None)
    assert text(group["when"]) == (arc.when or None)
    names = [table.group_name for table in group.groups]
    assert names == [name for name, _ in arc.tables]
    assert set(names) <= set(groups)
    for table_group, (name, table) in zip(group.groups, arc.tables):
        check_table(table_group, name, table, templates, kind)


def read_back(path, library):
    from liberty.parser import parse_liberty
    read = parse_liberty(path.read_text())
    checked = 0

    # Check the header
    assert read.group_name == "library" and read.args == [library.name]
    assert text(read["time_unit"]) == liberty.TIME_UNIT
    assert read["capacitive_load_unit"] == list(liberty.CAPACITANCE_UNIT)
    for key, value in (("voltage_unit", liberty.VOLTAGE_UNIT), ("current_unit", liberty.CURRENT_UNIT),
                       ("leakage_power_unit", liberty.LEAKAGE_POWER_UNIT),
                       ("pulling_resistance_unit", liberty.PULLING_RESISTANCE_UNIT)):
        assert text(read[key]) == value, key
    for edge in ("rise", "fall"):
        assert read[f"input_threshold_pct_{edge}"] == read[f"output_threshold_pct_{edge}"] == liberty.DELAY_THRESHOLD_PCT
        assert read[f"slew_lower_threshold_pct_{edge}"] == liberty.SLEW_LOWER_PCT
        assert read[f"slew_upper_threshold_pct_{edge}"] == liberty.SLEW_UPPER_PCT
    assert read["delay_model"] == "table_lookup"
    assert read["nom_voltage"] == pytest.approx(library.supply_V) and read["nom_temperature"] == library.temp_C
    conditions = read.get_groups("operating_conditions")
    assert len(conditions) == 1 and read["default_operating_conditions"] == conditions[0].args[0]
    assert conditions[0]["voltage"] == pytest.approx(library.supply_V)
    assert conditions[0]["temperature"] == library.temp_C
    assert conditions[0].args[0].startswith(library.process + "_")

    # Check the templates
    templates = {}
    for group in read.get_groups("lu_table_template") + read.get_groups("power_lut_template"):
        variables = (group["variable_1"], group["variable_2"])
        kind = [name for name, pair in liberty.VARIABLES.items() if pair[0] == variables[0]
                and (variables[1] is None or pair[1] == variables[1])]
        assert len(kind) == 1, f"template {group.args[0]} has variables {variables}"
        assert (kind[0] == "power") == (group.group_name == "power_lut_template")
        templates[group.args[0]] = (kind[0], variables[1] is not None)

    # Check the cells, pins and arcs in order
    cells = read.get_groups("cell")
    assert [cell.args[0] for cell in cells] == [cell.name for cell in library.cells]
    for group, cell in zip(cells, library.cells):
        assert {sub.group_name for sub in group.groups} <= {"leakage_power", "pin", "ff"}
        assert group["area"] == pytest.approx(cell.area_um2, rel=1e-7)
        assert group["cell_leakage_power"] == pytest.approx(cell.leakage_pW, rel=1e-7)
        leakage = group.get_groups("leakage_power")
        assert [(text(item["when"]) or "", item["value"]) for item in leakage] == \
            [(when, pytest.approx(value, rel=1e-7)) for when, value in cell.leakage]
        pins = group.get_groups("pin")
        assert [pin.args[0] for pin in pins] == [pin.name for pin in cell.pins]
        for pin_group, pin in zip(pins, cell.pins):
            where = f"{cell.name}/{pin.name}"
            assert pin_group["direction"] == pin.direction, where
            assert (pin_group["clock"] == "true") == pin.clock, where
            if pin.direction == "input":
                assert pin_group["capacitance"] == pytest.approx(pin.capacitance_pF, rel=1e-7), where
                assert pin_group["function"] is None
            else:
                assert text(pin_group["function"]) == (pin.function or liberty.FUNCTIONS[cell.name][pin.name]), where
                assert pin_group["max_capacitance"] == pytest.approx(pin.max_capacitance_pF, rel=1e-7), where
            assert {sub.group_name for sub in pin_group.groups} <= {"timing", "internal_power"}, where
            timings = pin_group.get_groups("timing")
            assert len(timings) == len(pin.timings), where
            for timing_group, timing in zip(timings, pin.timings):
                assert timing_group["timing_type"] == timing.timing_type, where
                assert timing_group["timing_sense"] == (timing.timing_sense or None), where
                kind = "constraint" if timing.timing_type in liberty.CONSTRAINT_TYPES else "delay"
                groups = liberty.CONSTRAINT_GROUPS if kind == "constraint" else liberty.DELAY_GROUPS
                check_arc(timing_group, timing, templates, kind, groups)
                checked += len(timing.tables)
            powers = pin_group.get_groups("internal_power")
            assert len(powers) == len(pin.powers), where
            for power_group, power in zip(powers, pin.powers):
                check_arc(power_group, power, templates, "power", liberty.POWER_GROUPS)
                checked += len(power.tables)
        flops = group.get_groups("ff")
        assert len(flops) == (cell.flop is not None)
        if cell.flop:
            assert flops[0].args == [cell.flop.state, cell.flop.inverted]
            assert {attribute.name: text(attribute.value) for attribute in flops[0].attributes} == \
                {"clocked_on": cell.flop.clocked_on, "next_state": cell.flop.next_state, "clear": cell.flop.clear}
    return checked


def test_round_trip_through_liberty_parser(sample):
    library = sample_library()
    checked = read_back(sample, library)
    print(f"{len(library.cells)} cells and {checked} tables read back as written")
    assert checked > 100


@pytest.mark.parametrize("supply", [0.456, 0.684, 1.2])
def test_every_supply_round_trips_and_names_its_conditions(tmp_path, supply):
    library = sample_library(supply)
    path = liberty.write(library, tmp_path / "view.lib")
    read_back(path, library)
    header = path.read_text().split("library (")[0]
    print(header)
    assert f"Supply {supply:g} V, corner tt, 25 C" in header
    assert all(line in header for line in library.made_by)


def test_read_back_catches_a_swapped_value(sample, tmp_path):
    text_written = sample.read_text()
    swapped = tmp_path / "swapped.lib"
    first = re.search(r'values \("([^"]*)"', text_written)
    numbers = first.group(1).split(", ")
    numbers[0], numbers[1] = numbers[1], numbers[0]
    swapped.write_text(text_written.replace(first.group(0), f'values ("{", ".join(numbers)}"', 1))
    with pytest.raises(AssertionError):
        read_back(swapped, sample_library())


# Refused input

def test_nan_value_is_refused_with_cell_pin_group_and_related_pin():
    table = grid(40.0, 0.3, 0.01)
    values = (table.values[0], (table.values[1][0], math.nan, table.values[1][2]), table.values[2])
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", replace(table, values=values))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y cell_rise related to A: values row 2 column 2 is nan, not a finite number"):
        liberty.render(library)


def test_infinite_index_is_refused():
    table = replace(grid(40.0, 0.3, 0.01), index_2=(0.001, 0.01, math.inf))
    library = replace_first_table(sample_library(), "sg13g2_xor2_1", "X", table)
    with pytest.raises(LibertyError, match=r"sg13g2_xor2_1 pin X cell_rise related to A: index_2 entry 3 is inf, not a finite number"):
        liberty.render(library)


@pytest.mark.parametrize("index", [(0.05, 2.0, 0.5), (0.05, 0.5, 0.5), (0.1, 0.1000000001, 0.5)])
def test_index_that_does_not_rise_is_refused(index):
    table = replace(grid(40.0, 0.3, 0.01), index_1=index)
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", table)
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y cell_rise related to A: index_1 does not rise"):
        liberty.render(library)


def test_bare_and_array_values_write_the_same_text():
    import numpy
    table = line(3.0, 0.2)
    bare = replace(table, values=tuple(row[0] for row in table.values))
    square = grid(40.0, 0.3, 0.01)
    array = replace(square, index_1=numpy.array(square.index_1), values=numpy.array(square.values))
    texts = []
    for first, second in ((table, square), (bare, array)):
        library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", second)
        flop = [cell for cell in library.cells if cell.name == liberty.FLOP_CELL][0]
        clock = [pin for pin in flop.pins if pin.name == "CLK"][0]
        timing = replace(clock.timings[0], tables=(("rise_constraint", first),))
        library = replace_cell(library, liberty.FLOP_CELL,
                               lambda cell: replace_pin(cell, "CLK", lambda pin: replace(pin, timings=(timing,))))
        texts.append(liberty.render(library))
    assert texts[0] == texts[1]


def test_index_rising_at_print_precision_is_taken(tmp_path):
    table = replace(grid(40.0, 0.3, 0.01), index_1=(0.1, 0.10000001, 0.5))
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", table)
    read_back(liberty.write(library, tmp_path / "close.lib"), library)


def test_index_below_zero_is_refused_and_zero_is_taken(tmp_path):
    below = replace(grid(40.0, 0.3, 0.01), index_2=(-1e-6, 0.01, 0.05))
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", below)
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y cell_rise related to A: index_2 starts below zero"):
        liberty.render(library)
    zero = replace(below, index_2=(0.0, 0.01, 0.05))
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y", zero)
    read_back(liberty.write(library, tmp_path / "zero.lib"), library)


def test_falling_load_index_is_refused():
    table = replace(grid(40.0, 0.3, 0.01), index_2=(0.05, 0.01, 0.001))
    library = replace_first_table(sample_library(), "sg13g2_a21oi_1", "Y", table)
    with pytest.raises(LibertyError, match=r"sg13g2_a21oi_1 pin Y cell_rise related to A1: index_2 does not rise"):
        liberty.render(library)


@pytest.mark.parametrize("change", ["row short", "row long", "rows short", "rows long"])
def test_values_shape_mismatch_is_refused(change):
    table = grid(40.0, 0.3, 0.01)
    values = [list(row) for row in table.values]
    if change == "row short":
        values[1] = values[1][:-1]
    elif change == "row long":
        values[1] = values[1] + [9.0]
    elif change == "rows short":
        values = values[:-1]
    else:
        values = values + [values[-1]]
    library = replace_first_table(sample_library(), "sg13g2_nand2_1", "Y",
                                  replace(table, values=tuple(map(tuple, values))))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y cell_rise related to A: values are .* the indices "
                                           r"need 3 rows of 3"):
        liberty.render(library)


def test_one_index_table_shape_is_checked():
    library = sample_library()
    flop = [cell for cell in library.cells if cell.name == liberty.FLOP_CELL][0]
    clock = [pin for pin in flop.pins if pin.name == "CLK"][0]
    short = Table(PULSE_SLEWS, (), ((1.0,), (2.0,)))
    timing = replace(clock.timings[0], tables=(("rise_constraint", short),))
    library = replace_cell(library, liberty.FLOP_CELL,
                           lambda cell: replace_pin(cell, "CLK", lambda pin: replace(pin, timings=(timing,))))
    with pytest.raises(LibertyError, match=r"sg13g2_dfrbp_1 pin CLK rise_constraint related to CLK: values are"):
        liberty.render(library)


def test_unknown_group_is_refused():
    library = sample_library()
    nand = library.cells[0]
    timing = nand.pins[-1].timings[0]
    tables = (("cell_rize", timing.tables[0][1]), *timing.tables[1:])
    library = replace_cell(library, nand.name, lambda cell: replace_pin(
        cell, "Y", lambda pin: replace(pin, timings=(replace(timing, tables=tables), *pin.timings[1:]))))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y cell_rize related to A: unknown group"):
        liberty.render(library)


def test_constraint_group_on_a_delay_arc_is_refused():
    library = sample_library()
    timing = library.cells[0].pins[-1].timings[0]
    tables = (("rise_constraint", timing.tables[0][1]),)
    library = replace_cell(library, "sg13g2_nand2_1", lambda cell: replace_pin(
        cell, "Y", lambda pin: replace(pin, timings=(replace(timing, tables=tables),))))
    with pytest.raises(LibertyError, match=r"rise_constraint related to A: unknown group for a combinational arc"):
        liberty.render(library)


def test_unknown_power_group_is_refused():
    library = sample_library()
    power = library.cells[0].pins[-1].powers[0]
    library = replace_cell(library, "sg13g2_nand2_1", lambda cell: replace_pin(
        cell, "Y", lambda pin: replace(pin, powers=(replace(power, tables=(("leak_power", power.tables[0][1]),)),))))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y leak_power related to A: unknown group"):
        liberty.render(library)


@pytest.mark.parametrize("field, value, message", [
    ("timing_type", "combinatorial", "timing_type 'combinatorial' is not one of Liberty's"),
    ("timing_type", "", "timing_type '' is not one of Liberty's"),
    ("timing_sense", "negative", "timing_sense 'negative' is not one of Liberty's"),
    ("related_pin", "C", "related pin 'C' is not a pin of sg13g2_nand2_1"),
    ("when", "!C", r"when: \"!C\" names C, not a pin of the cell"),
])
def test_timing_names_outside_liberty_are_refused(field, value, message):
    library = sample_library()
    timing = library.cells[0].pins[-1].timings[0]
    library = replace_cell(library, "sg13g2_nand2_1", lambda cell: replace_pin(
        cell, "Y", lambda pin: replace(pin, timings=(replace(timing, **{field: value}), *pin.timings[1:]))))
    with pytest.raises(LibertyError, match=message):
        liberty.render(library)


def test_timing_sense_on_a_check_is_refused():
    library = sample_library()
    data = [pin for pin in library.cells[-1].pins if pin.name == "D"][0]
    setup = replace(data.timings[0], timing_sense="positive_unate")
    library = replace_cell(library, liberty.FLOP_CELL, lambda cell: replace_pin(
        cell, "D", lambda pin: replace(pin, timings=(setup, *pin.timings[1:]))))
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1 pin D timing related to CLK: a setup_rising check takes no "
                                           "timing_sense"):
        liberty.render(library)


def test_missing_capacitance_and_leakage_are_refused():
    library = replace_cell(sample_library(), "sg13g2_buf_8",
                           lambda cell: replace_pin(cell, "A", lambda pin: replace(pin, capacitance_pF=math.nan)))
    with pytest.raises(LibertyError, match="sg13g2_buf_8 pin A: capacitance is nan, not a finite number"):
        liberty.render(library)
    library = replace_cell(sample_library(), "sg13g2_buf_8", lambda cell: replace(cell, leakage=()))
    with pytest.raises(LibertyError, match="sg13g2_buf_8: no leakage_power"):
        liberty.render(library)


def test_library_header_is_checked():
    with pytest.raises(LibertyError, match="no lines naming the command and commit"):
        liberty.render(replace(sample_library(), made_by=()))
    with pytest.raises(LibertyError, match="corner 'nokit' is not one of"):
        liberty.render(replace(sample_library(), process="nokit"))
    with pytest.raises(LibertyError, match="holds '\\*/'"):
        liberty.render(replace(sample_library(), made_by=("made by */ something",)))


def test_flop_group_is_checked():
    library = sample_library()
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1: a flip-flop needs its ff group"):
        liberty.render(replace_cell(library, liberty.FLOP_CELL, lambda cell: replace(cell, flop=None)))
    wrong = Flop("IQ", "IQN", clocked_on="CLK", next_state="D", clear="RESET_B")
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1 ff: .* differs from the flip-flop's"):
        liberty.render(replace_cell(library, liberty.FLOP_CELL, lambda cell: replace(cell, flop=wrong)))
    with pytest.raises(LibertyError, match="sg13g2_dfrbp_1 pin Q function: \"IQN\" differs"):
        liberty.render(replace_cell(library, liberty.FLOP_CELL,
                                    lambda cell: replace_pin(cell, "Q", lambda pin: replace(pin, function="IQN"))))


# Function strings against the cells' logic

def test_every_function_agrees_with_the_cell_logic():
    for cell, (_, output, _) in LOGIC.items():
        liberty.check_function(cell, output, liberty.FUNCTIONS[cell][output])
        print(f"{cell} {output} = {liberty.FUNCTIONS[cell][output]}")
    assert set(liberty.FUNCTIONS) == set(liberty.CELLS)


@pytest.mark.parametrize("cell, function, message", [
    ("sg13g2_nand2_1", "A&B", r"\"A&B\" gives 0 at A=0, B=0, the cell gives 1"),
    ("sg13g2_nand2_1", "!(A|B)", r"gives 0 at A=0, B=1"),
    ("sg13g2_a21oi_1", "!(A1&A2|B1)", None),
    ("sg13g2_a21oi_1", "!(A1&(A2|B1))", r"gives 1 at A1=0, A2=0, B1=1, the cell gives 0"),
    ("sg13g2_mux2_1", "(A0&S)|(A1&!S)", r"gives 1 at A0=0, A1=1, S=0"),
    ("sg13g2_mux2_1", "A0*S'+A1*S", None),
    ("sg13g2_xor2_1", "!(A^B)", r"gives 1 at A=0, B=0"),
    ("sg13g2_xor2_1", "(A&!B)|(!A&B)", None),
    ("sg13g2_buf_8", "!A", r"gives 1 at A=0"),
    ("sg13g2_inv_1", "A", r"\"A\" gives 0 at A=0, the cell gives 1"),
    ("sg13g2_inv_1", "A'", None),
])
def test_function_check(cell, function, message):
    output = LOGIC[cell][1]
    if message is None:
        liberty.check_function(cell, output, function)
        return
    with pytest.raises(LibertyError, match=message):
        liberty.check_function(cell, output, function)


@pytest.mark.parametrize("function, message", [
    ("!(A&B", "unbalanced parentheses"),
    ("A B", "unexpected 'B'"),
    ("A&&B", "operand expected"),
    ("A&C", "names C, not an input"),
    ("A#B", "unreadable character '#'"),
    ("", "empty expression"),
])
def test_garbled_function_is_refused(function, message):
    with pytest.raises(LibertyError, match=message):
        liberty.check_function("sg13g2_nand2_1", "Y", function)


def test_writer_refuses_a_wrong_function():
    library = replace_cell(sample_library(), "sg13g2_nand2_1",
                           lambda cell: replace_pin(cell, "Y", lambda pin: replace(pin, function="A&B")))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y function: \"A&B\" gives 0"):
        liberty.render(library)


def test_cell_outside_the_logic_is_refused():
    library = sample_library()
    stranger = replace(library.cells[0], name="sg13g2_nor2_1")
    with pytest.raises(LibertyError, match="no logic of sg13g2_nor2_1"):
        liberty.render(replace(library, cells=(*library.cells, stranger)))


# OpenSTA

def test_opensta_reads_the_sample(sta, sample):
    cells = liberty.read_check(sample)
    print(f"OpenSTA read {', '.join(cells)}")
    assert sorted(cells) == sorted(liberty.CELLS)


def test_opensta_warning_fails(sta, sample, tmp_path):
    bad = tmp_path / "warning.lib"
    written = sample.read_text()
    assert written.count('when : "!B";') == 1
    bad.write_text(written.replace('when : "!B";', 'when : "!Z";'))
    with pytest.raises(LibertyError, match=r"OpenSTA on .*warning.lib: .*[Ww]arning"):
        liberty.read_check(bad)


def test_garbled_library_fails_opensta(sta, sample, tmp_path):
    cut = tmp_path / "cut.lib"
    written = sample.read_text()
    cut.write_text(written[:len(written) // 2])
    with pytest.raises(LibertyError, match=r"OpenSTA on .*cut.lib: .*[Ee]rror") as error:
        liberty.read_check(cut)
    print(error.value)


def test_missing_library_fails_opensta(tmp_path):
    with pytest.raises(LibertyError, match=f"missing Liberty file {tmp_path / 'none.lib'}"):
        liberty.read_check(tmp_path / "none.lib")


def test_missing_sta_fails(sample, monkeypatch):
    monkeypatch.setattr(liberty.shutil, "which", lambda name: None)
    with pytest.raises(LibertyError, match=r"OpenSTA \(sta\) is not on PATH"):
        liberty.read_check(sample)


def test_opensta_time_out_fails(sta, sample):
    with pytest.raises(LibertyError, match="OpenSTA did not finish within"):
        liberty.read_check(sample, timeout=0.001)


# Yosys

def without(library, name):
    return replace(library, cells=tuple(cell for cell in library.cells if cell.name != name))


def test_yosys_maps_the_free_logic_to_the_expected_cells(sample, tmp_path):
    counts = liberty.map_check(sample, DESIGN, tmp_path / "map")
    print(f"Yosys cell counts: {counts}")
    assert counts == MAPPED
    log = (tmp_path / "map" / "yosys.log").read_text()
    left = [line for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    assert set(left) <= {liberty.ABC_COMBINATIONAL}


def test_yosys_maps_with_no_terminal_and_a_long_tmpdir(sample, tmp_path, monkeypatch):
    # Yosys's abc pass hangs with TERM unset and a long TMPDIR unless map_check gives it TMPDIR=/tmp
    long = tmp_path / ("a_long_folder_for_temporary_files_of_the_mapping_check_" * 2)
    long.mkdir()
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(long))
    counts = liberty.map_check(sample, DESIGN, tmp_path / "map")
    print(f"Yosys cell counts with TERM unset and TMPDIR {long}: {counts}")
    assert counts == MAPPED


def test_abc_reads_the_sample(sample):
    found = liberty.abc_read_check(sample)
    print(f"ABC took {found} cells of {sample}")
    assert found == len(liberty.CELLS) - 1


@pytest.mark.parametrize("cell, gate", [("sg13g2_inv_1", "invertor"), ("sg13g2_buf_8", "buffer")])
def test_library_without_the_inverter_or_the_buffer_is_refused_by_abc(tmp_path, cell, gate):
    path = liberty.write(without(sample_library(), cell), tmp_path / "six.lib")
    with pytest.raises(LibertyError, match="ABC reading .*six.lib: Warnings: genlib library reader cannot detect the "
                                           f"{gate} gate") as error:
        liberty.map_check(path, DESIGN, tmp_path / "map")
    print(error.value)
    assert not (tmp_path / "map" / "yosys.log").exists()


def test_garbled_library_fails_abc(sample, tmp_path):
    cut = tmp_path / "cut.lib"
    written = sample.read_text()
    cut.write_text(written[:len(written) // 2])
    with pytest.raises(LibertyError, match=r"ABC reading .*cut.lib: ") as error:
        liberty.map_check(cut, DESIGN, tmp_path / "map")
    print(error.value)


def test_abc_without_a_library_line_fails(sample, monkeypatch):
    monkeypatch.setattr(liberty, "_run", lambda *arguments, **options: (0, "Parsing finished successfully.\n", []))
    with pytest.raises(LibertyError, match="ABC reading .*sample.lib: no library read"):
        liberty.abc_read_check(sample)


def test_missing_library_or_design_fails_yosys(sample, tmp_path):
    with pytest.raises(LibertyError, match=f"missing Liberty file {tmp_path / 'none.lib'}"):
        liberty.map_check(tmp_path / "none.lib", DESIGN, tmp_path / "map")
    with pytest.raises(LibertyError, match=f"missing Liberty file {tmp_path / 'none.lib'}"):
        liberty.abc_read_check(tmp_path / "none.lib")
    with pytest.raises(LibertyError, match=f"missing design {tmp_path / 'none.v'}"):
        liberty.map_check(sample, tmp_path / "none.v", tmp_path / "map")


def test_garbled_design_fails_yosys(sample, tmp_path):
    design = tmp_path / "garbled.v"
    design.write_text(DESIGN.read_text().replace("q_xor    <= a ^ c;", "q_xor    <= a ^ ;"))
    with pytest.raises(LibertyError, match=r"Yosys mapping garbled.v with .*sample.lib: .*garbled.v:31: ERROR: syntax error") as error:
        liberty.map_check(sample, design, tmp_path / "map")
    print(error.value)


def test_missing_yosys_fails(sample, tmp_path, monkeypatch):
    monkeypatch.setattr(liberty.shutil, "which", lambda name: None)
    with pytest.raises(LibertyError, match=r"Yosys \(yosys\) is not on PATH"):
        liberty.map_check(sample, DESIGN, tmp_path / "map")


def test_missing_abc_fails(sample, tmp_path, monkeypatch):
    which = liberty.shutil.which
    monkeypatch.setattr(liberty.shutil, "which", lambda name: None if name == "yosys-abc" else which(name))
    with pytest.raises(LibertyError, match=r"ABC \(yosys-abc\) is not on PATH"):
        liberty.map_check(sample, DESIGN, tmp_path / "map")


def test_abc_and_yosys_time_outs_fail(sample, tmp_path):
    with pytest.raises(LibertyError, match="ABC did not finish within"):
        liberty.abc_read_check(sample, timeout=0.001)
    with pytest.raises(LibertyError, match="Yosys did not finish within"):
        liberty.map_check(sample, DESIGN, tmp_path / "map", timeout=0.001)


def test_library_without_a_cell_fails_yosys(tmp_path):
    path = liberty.write(without(sample_library(), "sg13g2_mux2_1"), tmp_path / "six.lib")
    with pytest.raises(LibertyError, match="Yosys mapping logic.v with .*six.lib: no sg13g2_mux2_1 in the netlist") \
            as error:
        liberty.map_check(path, DESIGN, tmp_path / "map")
    print(error.value)

    # ABC maps the multiplexer onto the other gates
    cells = tuple(name for name in liberty.CELLS if name != "sg13g2_mux2_1")
    counts = liberty.map_check(path, DESIGN, tmp_path / "map", cells=cells)
    print(f"Yosys cell counts without the mux2: {counts}")
    assert set(counts) == set(cells)


def test_design_without_a_cell_fails_yosys(sample, tmp_path):
    design = tmp_path / "logic.v"
    source = DESIGN.read_text()
    line = [text_line for text_line in source.splitlines() if "sg13g2_buf_8 u_drive" in text_line][0]
    design.write_text(source.replace(line, "  assign y = q_mux;"))
    with pytest.raises(LibertyError, match=r"no sg13g2_buf_8 in the netlist"):
        liberty.map_check(sample, design, tmp_path / "map")


def test_latch_fails_yosys(sample, tmp_path):
    design = tmp_path / "latch.v"
    design.write_text("module latch (input en, input d, output reg q);\n"
                      "  always @*\n"
                      "    if (en) q = d;\n"
                      "endmodule\n")
    with pytest.raises(LibertyError, match=r"Yosys mapping latch.v with .*: Warning: Latch inferred") as error:
        liberty.map_check(sample, design, tmp_path / "map", cells=())
    print(error.value)


# Cell counts of a mapped netlist

def test_register_bits_count_flip_flops_latches_and_instances():
    types = {"$_DFF_PN0_": 3, "$_DFFE_PP_": 1, "$_SDFF_PP0_": 1, "$_DLATCH_P_": 1, "$_SR_PP_": 1, "$_FF_": 1,
             "sg13g2_dfrbp_1": 2, "$_NOT_": 6, "$_MUX_": 1, "$_XOR_": 1, "sg13g2_buf_8": 1}
    assert liberty.registers(types) == 10
    assert liberty.registers({"$_AND_": 2}) == 0


@pytest.mark.parametrize("flops, problem", [(5, None), (4, "4 sg13g2_dfrbp_1 for the design's 5 register bits"),
                                            (6, "6 sg13g2_dfrbp_1 for the design's 5 register bits")])
def test_flip_flops_must_equal_the_register_bits(flops, problem):
    counts = dict(MAPPED, sg13g2_dfrbp_1=flops)
    if problem is None:
        assert liberty.judge_counts(counts, 5, liberty.CELLS, "check") == counts
        return
    with pytest.raises(LibertyError, match=problem):
        liberty.judge_counts(counts, 5, liberty.CELLS, "check")


@pytest.mark.parametrize("change, problem", [
    ({"$_AND_": 1}, r"unmapped cells \$_AND_"),
    ({"sg13g2_inv_1": 0}, "no sg13g2_inv_1 in the netlist"),
    ({"sg13g2_nor2_1": 1}, "sg13g2_nor2_1 in the netlist, not among the library's cells"),
])
def test_counts_with_a_cell_unmapped_missing_or_foreign_fail(change, problem):
    counts = {name: count for name, count in {**MAPPED, **change}.items() if count}
    with pytest.raises(LibertyError, match=problem):
        liberty.judge_counts(counts, 5, liberty.CELLS, "check")


def test_unreadable_counts_fail(sample, tmp_path, monkeypatch):
    original = liberty._types

    def garble(report, top):
        if report.name == "stat.json":
            report.write_text("{\"modules\": ")
        return original(report, top)

    monkeypatch.setattr(liberty, "_types", garble)
    with pytest.raises(LibertyError, match=r"Yosys mapping logic.v with .*: unreadable cell counts in .*stat.json"):
        liberty.map_check(sample, DESIGN, tmp_path / "map")


@pytest.mark.parametrize("line, bad", [
    (liberty.ABC_COMBINATIONAL, False),
    ("  " + liberty.ABC_COMBINATIONAL, False),
    (liberty.ABC_COMBINATIONAL.replace("combinational", "sequential"), True),
    ("ABC: Warning: Some parts of the supergate-based technology mapper may not work correctly.", True),
    ("ERROR: ABC failed with status B", True),
])
def test_only_the_combinational_network_line_of_abc_passes(line, bad):
    found = liberty._bad(f"Running ABC\n{line}\nEnd of script\n", allowed=(liberty.ABC_COMBINATIONAL,))
    assert found == ([line.strip()] if bad else [])


# Units and thresholds of the kit's library

def test_units_and_thresholds_match_the_kit(kit):
    header = {}
    with open(kit.file(kit.typical_liberty), errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            found = re.match(r"\s*(\w+)\s*(?::\s*(.*?)\s*;|\((.*?)\)\s*;)", line)
            if found:
                header[found.group(1)] = (found.group(2) if found.group(2) is not None else found.group(3)).strip('"')
    print({key: value for key, value in header.items() if "unit" in key or "threshold" in key})
    assert header["time_unit"] == liberty.TIME_UNIT
    assert header["capacitive_load_unit"].replace(" ", "") == f"{liberty.CAPACITANCE_UNIT[0]},{liberty.CAPACITANCE_UNIT[1]}"
    assert header["voltage_unit"] == liberty.VOLTAGE_UNIT
    assert header["current_unit"] == liberty.CURRENT_UNIT
    assert header["leakage_power_unit"] == liberty.LEAKAGE_POWER_UNIT
    assert header["pulling_resistance_unit"] == liberty.PULLING_RESISTANCE_UNIT
    for edge in ("rise", "fall"):
        assert float(header[f"input_threshold_pct_{edge}"]) == liberty.DELAY_THRESHOLD_PCT
        assert float(header[f"output_threshold_pct_{edge}"]) == liberty.DELAY_THRESHOLD_PCT
        assert float(header[f"slew_lower_threshold_pct_{edge}"]) == liberty.SLEW_LOWER_PCT
        assert float(header[f"slew_upper_threshold_pct_{edge}"]) == liberty.SLEW_UPPER_PCT
