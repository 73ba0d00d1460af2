# Statistical Liberty tables and the reader

import math
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from ixtrap import liberty
from ixtrap.liberty import LibertyError, Table
from test_liberty import replace_cell, replace_pin, sample_library, text

# Moment tables
#
# Every moment value below is a made-up test input derived from the made-up nominal tables of test_liberty.py:
# mean shifts of either sign, standard deviations of 5 % of the nominal value and skewness from -0.2 to 0.3.
# They are not measured figures and nothing here compares them with ngspice.

FRESH = ROOT / "tests" / "cases" / "derates_ci" / "fresh.lib"


def scaled(table, scale, offset=0.0):
    return Table(table.index_1, table.index_2,
                 tuple(tuple(round(scale * value + offset, 9) for value in row) for row in table.values))


def moments(table):
    skewness = tuple(tuple(round(0.3 - 0.1 * row - 0.05 * column, 9) for column in range(len(line)))
                     for row, line in enumerate(table.values))
    return (("ocv_mean_shift", scaled(table, 0.03, -0.01)), ("ocv_std_dev", scaled(table, 0.05)),
            ("ocv_skewness", Table(table.index_1, table.index_2, skewness)))


def with_moments(timing):
    if timing.timing_type in liberty.CONSTRAINT_TYPES:
        return timing
    tables = []
    for group, table in timing.tables:
        tables.append((group, table))
        tables += [(f"{moment}_{group}", found) for moment, found in moments(table)]
    return replace(timing, tables=tuple(tables))


def statistical(library):
    return replace(library, cells=tuple(
        replace(cell, pins=tuple(replace(pin, timings=tuple(map(with_moments, pin.timings))) for pin in cell.pins))
        for cell in library.cells))


def nominal_delay_tables(library):
    return sum(1 for cell in library.cells for pin in cell.pins for timing in pin.timings
               if timing.timing_type not in liberty.CONSTRAINT_TYPES for group, _ in timing.tables
               if group in liberty.DELAY_GROUPS)


def change_tables(library, change, cell="sg13g2_nand2_1", pin="Y"):
    """The library with the tables of a pin's first timing group changed."""
    def on_pin(found):
        timing = found.timings[0]
        return replace(found, timings=(replace(timing, tables=tuple(change(list(timing.tables)))), *found.timings[1:]))
    return replace_cell(library, cell, lambda found: replace_pin(found, pin, on_pin))


def swap_table(name, table):
    return lambda tables: [(group, table if group == name else found) for group, found in tables]


def table_of(library, name, cell="sg13g2_nand2_1", pin="Y"):
    found = [item for item in library.cells if item.name == cell][0]
    timing = [item for item in found.pins if item.name == pin][0].timings[0]
    return dict(timing.tables)[name]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("statistical") / "statistical.lib"
    liberty.write(statistical(sample_library()), path)
    print(f"statistical sample written to {path} ({path.stat().st_size} bytes)")
    return path


# Round trip

def test_sample_without_moments_round_trips(tmp_path):
    path = liberty.write(sample_library(), tmp_path / "nominal.lib")
    read = liberty.read_library(path)
    print(f"read {len(read.cells)} cells of {path}")
    assert liberty.render(read) == path.read_text()
    assert liberty.round_trip(path) == []
    assert "ocv_" not in path.read_text()


def test_sample_with_moments_round_trips(written):
    read = liberty.read_library(written)
    moment_tables = [group for cell in read.cells for pin in cell.pins for timing in pin.timings
                     for group, _ in timing.tables if group in liberty.MOMENT_GROUPS]
    print(f"read {len(moment_tables)} moment tables of {written}")
    assert liberty.render(read) == written.read_text()
    assert liberty.round_trip(written) == []
    assert len(moment_tables) == 3 * nominal_delay_tables(sample_library()) > 0


def test_committed_fresh_file_round_trips(tmp_path):
    copy = tmp_path / FRESH.name
    copy.write_text(FRESH.read_text())
    differences = liberty.round_trip(copy)
    print(f"{FRESH}: {len(differences)} lines differ after the round trip")
    assert differences == []


def test_moments_leave_the_nominal_text_unchanged(written):
    nominal = liberty.render(sample_library())
    stripped = re.sub(r"^( +)ocv_\w+ \(\w+\) \{\n.*?^\1\}\n", "", written.read_text(), flags=re.M | re.S)
    assert stripped == nominal


def test_moments_are_written_in_a_fixed_order():
    def moments_first(tables):
        return [pair for pair in tables if pair[0] in liberty.MOMENT_GROUPS][::-1] + \
               [pair for pair in tables if pair[0] not in liberty.MOMENT_GROUPS]

    library = statistical(sample_library())
    reordered = change_tables(library, moments_first)
    print([group for group, _ in reordered.cells[0].pins[-1].timings[0].tables])
    assert liberty.render(reordered) == liberty.render(library)


# Read-back through liberty-parser

def numbers(value):
    return [float(number) for number in str(text(value)).split(",")]


def test_every_moment_table_lies_on_its_nominal_indices(written):
    from liberty.parser import parse_liberty
    read = parse_liberty(written.read_text())
    library = statistical(sample_library())
    checked = 0
    for cell_group, cell in zip(read.get_groups("cell"), library.cells):
        for pin_group, pin in zip(cell_group.get_groups("pin"), cell.pins):
            for timing_group, timing in zip(pin_group.get_groups("timing"), pin.timings):
                if timing.timing_type in liberty.CONSTRAINT_TYPES:
                    assert not [group for group in timing_group.groups if group.group_name.startswith("ocv_")]
                    continue
                given = dict(timing.tables)
                names = [group.group_name for group in timing_group.groups]
                for place, group in enumerate(timing_group.groups):
                    if group.group_name not in liberty.DELAY_GROUPS:
                        continue
                    where = f"{cell.name} pin {pin.name} {group.group_name} related to {timing.related_pin}"
                    assert names[place + 1:place + 4] == [f"{moment}_{group.group_name}" for moment in liberty.MOMENTS]
                    for moment_group in timing_group.groups[place + 1:place + 4]:
                        assert moment_group.args == group.args, where
                        assert text(moment_group["index_1"][0]) == text(group["index_1"][0]), where
                        assert text(moment_group["index_2"][0]) == text(group["index_2"][0]), where
                        values = [numbers(line) for line in moment_group["values"]]
                        expected = [list(line) for line in given[moment_group.group_name].values]
                        assert values == [pytest.approx(line, rel=1e-7, abs=1e-12) for line in expected], where
                        checked += 1
    print(f"{checked} moment tables read back on their nominal indices")
    assert checked == 3 * nominal_delay_tables(library) > 0


# Refused moment tables

def test_moment_on_other_indices_is_refused():
    library = statistical(sample_library())
    table = table_of(library, "ocv_std_dev_cell_rise")
    moved = replace(table, index_2=(table.index_2[0], table.index_2[1] * (1 + 1e-6), table.index_2[2]))
    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y ocv_std_dev_cell_rise related to A: index_2 \(0.001, "
                                           r"0.01000001, 0.05\) differs from the index_2 of cell_rise") as error:
        liberty.render(change_tables(library, swap_table("ocv_std_dev_cell_rise", moved)))
    print(error.value)

    # A step below the printed precision writes the same index
    close = replace(table, index_2=(table.index_2[0], table.index_2[1] * (1 + 1e-12), table.index_2[2]))
    assert liberty.render(change_tables(library, swap_table("ocv_std_dev_cell_rise", close))) == liberty.render(library)


def test_moment_with_one_index_of_two_is_refused():
    library = statistical(sample_library())
    table = table_of(library, "ocv_skewness_fall_transition")
    flat = Table(table.index_1, (), tuple(row[:1] for row in table.values))
    with pytest.raises(LibertyError, match=r"ocv_skewness_fall_transition related to A: index_2 \(none\) differs"):
        liberty.render(change_tables(library, swap_table("ocv_skewness_fall_transition", flat)))


@pytest.mark.parametrize("dropped", ["ocv_mean_shift_cell_fall", "ocv_std_dev_cell_fall", "ocv_skewness_cell_fall"])
def test_missing_moment_of_three_is_refused(dropped):
    library = change_tables(statistical(sample_library()),
                            lambda tables: [pair for pair in tables if pair[0] != dropped])
    with pytest.raises(LibertyError, match=f"sg13g2_nand2_1 pin Y cell_fall related to A: no {dropped} ") as error:
        liberty.render(library)
    print(error.value)


def test_two_missing_moments_are_named():
    dropped = ("ocv_mean_shift_rise_transition", "ocv_skewness_rise_transition")
    library = change_tables(statistical(sample_library()), lambda tables: [pair for pair in tables
                                                                           if pair[0] not in dropped])
    with pytest.raises(LibertyError, match="rise_transition related to A: no ocv_mean_shift_rise_transition or "
                                           "ocv_skewness_rise_transition"):
        liberty.render(library)


def test_moment_without_its_nominal_is_refused():
    library = change_tables(statistical(sample_library()), lambda tables: [pair for pair in tables
                                                                           if pair[0] != "cell_rise"])
    with pytest.raises(LibertyError, match="sg13g2_nand2_1 pin Y ocv_mean_shift_cell_rise related to A: no cell_rise "
                                           "table in the timing group") as error:
        liberty.render(library)
    print(error.value)


def test_negative_std_dev_is_refused_and_zero_taken():
    library = statistical(sample_library())
    table = table_of(library, "ocv_std_dev_cell_rise")

    def with_value(value):
        values = [list(row) for row in table.values]
        values[1][2] = value
        changed = replace(table, values=tuple(map(tuple, values)))
        return change_tables(library, swap_table("ocv_std_dev_cell_rise", changed))

    with pytest.raises(LibertyError, match=r"sg13g2_nand2_1 pin Y ocv_std_dev_cell_rise related to A: values row 2 "
                                           r"column 3 is -1e-12, a standard deviation below zero") as error:
        liberty.render(with_value(-1e-12))
    print(error.value)
    assert ", 0\"" in liberty.render(with_value(0.0))


@pytest.mark.parametrize("name", ["ocv_mean_shift_cell_rise", "ocv_skewness_cell_rise"])
def test_negative_mean_shift_and_skewness_are_taken(name):
    library = statistical(sample_library())
    negative = scaled(table_of(library, name), -1.0)
    assert min(value for row in negative.values for value in row) < 0
    liberty.render(change_tables(library, swap_table(name, negative)))


@pytest.mark.parametrize("name, value, shown", [("ocv_mean_shift_rise_transition", math.nan, "nan"),
                                                ("ocv_std_dev_cell_fall", math.inf, "inf"),
                                                ("ocv_skewness_fall_transition", -math.inf, "-inf")])
def test_non_finite_moment_is_refused(name, value, shown):
    library = statistical(sample_library())
    table = table_of(library, name)
    values = ((value, *table.values[0][1:]), *table.values[1:])
    with pytest.raises(LibertyError, match=f"sg13g2_nand2_1 pin Y {name} related to A: values row 1 column 1 is "
                                           f"{shown}, not a finite number"):
        liberty.render(change_tables(library, swap_table(name, replace(table, values=values))))


@pytest.mark.parametrize("name", ["ocv_std_dev_rise_constraint", "ocv_mean_shift_cell_rise"])
def test_moment_on_a_constraint_is_refused(name):
    library = sample_library()
    table = table_of(library, "rise_constraint", liberty.FLOP_CELL, "D")
    library = change_tables(library, lambda tables: tables + [(name, table)], liberty.FLOP_CELL, "D")
    with pytest.raises(LibertyError, match=f"sg13g2_dfrbp_1 pin D {name} related to CLK: statistical tables are "
                                           "written for delay arcs only, not for a setup_rising check") as error:
        liberty.render(library)
    print(error.value)


@pytest.mark.parametrize("name", ["ocv_std_dev_cell_rise", "ocv_skewness_rise_power"])
def test_moment_on_a_power_table_is_refused(name):
    library = sample_library()

    def on_pin(pin):
        power = pin.powers[0]
        tables = (*power.tables, (name, power.tables[0][1]))
        return replace(pin, powers=(replace(power, tables=tables), *pin.powers[1:]))

    library = replace_cell(library, "sg13g2_inv_1", lambda cell: replace_pin(cell, "Y", on_pin))
    with pytest.raises(LibertyError, match=f"sg13g2_inv_1 pin Y {name} related to A: statistical tables are written "
                                           "for delay arcs only, not for internal_power"):
        liberty.render(library)


@pytest.mark.parametrize("name, message", [("ocv_sigma_cell_rise", "unknown group for a combinational arc"),
                                           ("ocv_std_dev_cell_rise", "group given twice")])
def test_unknown_or_repeated_moment_is_refused(name, message):
    library = statistical(sample_library())
    table = table_of(library, "ocv_std_dev_cell_rise")
    with pytest.raises(LibertyError, match=f"sg13g2_nand2_1 pin Y {name} related to A: {message}"):
        liberty.render(change_tables(library, lambda tables: tables + [(name, table)]))


# Refused files

def edited(written, folder, old, new, count=1):
    source = written.read_text()
    assert source.count(old) >= count, old
    path = folder / "edited.lib"
    path.write_text(source.replace(old, new, count))
    return path


def test_truncated_file_fails_with_the_file_named(written, tmp_path):
    path = tmp_path / "cut.lib"
    source = written.read_text()
    path.write_text(source[:len(source) // 2])
    with pytest.raises(LibertyError, match=f"{path}: liberty-parser cannot read it .*UnexpectedEndOfFile") as error:
        liberty.read_library(path)
    print(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match=f"missing Liberty file {tmp_path / 'none.lib'}"):
        liberty.read_library(tmp_path / "none.lib")


def test_garbled_value_names_file_cell_pin_and_group(written, tmp_path):
    source = written.read_text()
    found = re.search(r"ocv_std_dev_cell_rise \(\w+\) \{\n.*?values \(\"([^,]*), ([^,\"]*)", source, re.S)
    path = tmp_path / "garbled.lib"
    path.write_text(source[:found.start(2)] + "0.0x1" + source[found.end(2):])
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_nand2_1 pin Y ocv_std_dev_cell_rise related to A: values "
                                           "entry 2 '0.0x1' is not a number") as error:
        liberty.read_library(path)
    print(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : combinational;\n        sigma_type : early;",
     "sg13g2_nand2_1 pin Y timing: attribute sigma_type is not written by ixtrap"),
    ("ocv_skewness_cell_rise (delay_3x3) {", "ocv_sigma_cell_rise (delay_3x3) {",
     "sg13g2_nand2_1 pin Y timing related to A: group ocv_sigma_cell_rise is not written by ixtrap"),
    ("ocv_std_dev_cell_rise (delay_3x3) {", "ocv_std_dev_cell_rise (delay_4x3) {",
     "sg13g2_nand2_1 pin Y ocv_std_dev_cell_rise related to A: template delay_4x3, where a delay table of this shape "
     "takes delay_3x3"),
    ("ocv_skewness_cell_fall (delay_3x3) {", "ocv_skewness_cell_fail (delay_3x3) {",
     "group ocv_skewness_cell_fail is not written by ixtrap"),
    (' Supply 0.456 V, corner tt, 25 C\n', ' Supply 0.456 V at tt, 25 C\n',
     "header: 'Supply 0.456 V at tt, 25 C' is not a line"),
    ("  nom_voltage : 0.456;", "  nom_voltage : 0.45;", "library ixtrap_tt_0p456V_25C: nom_voltage is 0.45, the writer "
     "gives 0.456"),
    ('  time_unit : "1ns";', '  time_unit : "1ps";', "time_unit is 1ps, the writer gives 1ns"),
])
def test_item_the_writer_does_not_write_is_refused(written, tmp_path, old, new, message):
    path = edited(written, tmp_path, old, new)
    with pytest.raises(LibertyError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)) as error:
        liberty.read_library(path)
    print(error.value)


def test_moment_on_other_indices_in_a_file_is_refused(written, tmp_path):
    source = written.read_text()
    found = re.search(r"ocv_mean_shift_cell_fall \(\w+\) \{\n\s*index_1 \(\"0.05, ", source)
    path = tmp_path / "moved.lib"
    path.write_text(source[:found.end()] + "0.6" + source[found.end() + 3:])
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_nand2_1 pin Y ocv_mean_shift_cell_fall related to A: "
                                           r"index_1 \(0.05, 0.6, 2\) differs from the index_1 of cell_fall"):
        liberty.read_library(path)


def test_cell_leakage_just_past_the_mean_is_refused(written, tmp_path):
    library = sample_library()
    inverter = [cell for cell in library.cells if cell.name == "sg13g2_inv_1"][0]
    mean = liberty._text(inverter.leakage_pW)
    line = f"    cell_leakage_power : {mean};"
    assert written.read_text().count(line) == 1

    # A last digit off is taken, and the round trip names the line
    near = liberty._text(inverter.leakage_pW * (1 + 5e-8))
    path = edited(written, tmp_path, line, f"    cell_leakage_power : {near};")
    differences = liberty.round_trip(path)
    print(f"cell_leakage_power {near} for {mean}: {differences}")
    assert [(found, given) for _, found, given in differences] == [(line.replace(mean, near), line)]

    far = liberty._text(inverter.leakage_pW * (1 + 2e-7))
    path = edited(written, tmp_path, line, f"    cell_leakage_power : {far};")
    with pytest.raises(LibertyError, match=f"{path}: sg13g2_inv_1: cell_leakage_power {far} is not the mean {mean}"):
        liberty.read_library(path)


def test_round_trip_names_a_line_past_the_end(written, tmp_path):
    path = tmp_path / "extra.lib"
    path.write_text(written.read_text() + "\n")
    differences = liberty.round_trip(path)
    print(differences)
    assert differences == [(len(written.read_text().split("\n")) + 1, "", None)]


# OpenSTA

def test_opensta_reads_the_statistical_sample(sta, written):
    cells = liberty.read_check(written)
    print(f"OpenSTA read {', '.join(cells)} with their moment tables")
    assert sorted(cells) == sorted(liberty.CELLS)
