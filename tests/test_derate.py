# Per-arc Monte Carlo and SDC derates

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ixtrap import derate, devices, liberty, netlist, perarc, timed, variability
from ixtrap.config import YEAR_S
from ixtrap.opensta import FLOP

from test_liberty import sample_library

SUPPLY = 0.456


def aged():
    return variability.Condition(SUPPLY, "nominal", "nominal", 1.2, 0.5, 10 * YEAR_S)


# Picking the derates

def test_late_is_the_largest_high_ratio_and_early_the_smallest_low_ratio_in_either_order():
    rows = [("A rise light", 0.9e-9, 1.6e-9, 1.0e-9), ("A fall heavy", 1.7e-9, 4.2e-9, 2.0e-9),
            ("B rise heavy", 2.7e-9, 3.3e-9, 3.0e-9)]
    for order in (rows, rows[::-1]):
        found = derate.pick_derate("sg13g2_nand2_1", order)
        assert found.late == pytest.approx(2.1) and found.late_arc == "A fall heavy"
        assert found.early == pytest.approx(0.85) and found.early_arc == "A fall heavy"
    # The smallest low ratio and the largest high ratio may come from different arcs
    rows[2] = ("B rise heavy", 2.4e-9, 3.3e-9, 3.0e-9)
    for order in (rows, rows[::-1]):
        found = derate.pick_derate("sg13g2_nand2_1", order)
        assert found.early == pytest.approx(0.8) and found.early_arc == "B rise heavy"
        assert found.late_arc == "A fall heavy"


def test_an_arc_with_its_low_tail_above_its_high_tail_is_refused():
    with pytest.raises(derate.DerateError, match="0.135 % point .* lies above the 99.865 % point"):
        derate.pick_derate("sg13g2_inv_1", [("A rise light", 1.2e-9, 1.1e-9, 1.0e-9)])


def test_early_never_lies_above_late_and_a_file_with_it_is_refused(tmp_path):
    # Each arc's low tail lies below its high tail, so the smallest low ratio lies below the largest high ratio
    rows = [("A rise light", 1.5e-9, 1.6e-9, 1.0e-9), ("A fall heavy", 2.1e-9, 2.8e-9, 2.0e-9)]
    found = derate.pick_derate("sg13g2_inv_1", rows)
    assert found.early == pytest.approx(1.05) and found.late == pytest.approx(1.6)
    with pytest.raises(derate.DerateError, match="early derate 1.4 above late derate 1.3"):
        sdc_file(tmp_path, [derate.Derate("sg13g2_inv_1", 1.4, 1.3, "", "")])
    path = sdc_file(tmp_path, every_cell())
    text = path.read_text()
    path.write_text(text.replace("-early -cell_delay 0.900000", "-early -cell_delay 1.310000"))
    with pytest.raises(derate.DerateError, match="sg13g2_nand2_1 has early derate 1.31 and late derate 1.3"):
        derate.read_sdc(path)


def test_a_missing_or_garbled_arc_row_is_refused():
    with pytest.raises(derate.DerateError, match="no arc"):
        derate.pick_derate("sg13g2_inv_1", [])
    with pytest.raises(derate.DerateError, match="not a number"):
        derate.pick_derate("sg13g2_inv_1", [("A rise light", math.nan, 1.6e-9, 1.0e-9)])
    with pytest.raises(derate.DerateError, match="not positive"):
        derate.pick_derate("sg13g2_inv_1", [("A rise light", 0.9e-9, 1.6e-9, -1.0e-9)])


def test_an_arc_derate_against_a_hand_calculation_of_its_tails():
    # log delay = log(2 ns) + 0.05 x, x the shift in units of 10 mV on one transistor, drawn N(0, 30 mV): the
    # 99.865 % point is 2 ns exp(0.05 * 3 * 3) = 3.1366 ns and the 0.135 % point 2 ns exp(-0.45) = 1.2753 ns
    cell = netlist.Cell("one", ("A", "Y"), (netlist.Transistor("XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", ""),))
    terms = fit_terms = derate.fit.StageTerms(1, "dut", ("XN0",), (), False)
    generator = np.random.default_rng(7)
    shifts = generator.normal(0, 30, 400)
    delays = 2e-9 * np.exp(0.05 * shifts / 10)
    fitted = derate.train_arc(fit_terms, {"XN0": shifts}, delays, "hand case")
    draws = generator.normal(0, 30, 400_000)
    values = fitted.predict({"XN0": draws})
    low, high = np.quantile(values, derate.TAIL_POINTS)
    assert high == pytest.approx(2e-9 * math.exp(0.45), rel=0.01)
    assert low == pytest.approx(2e-9 * math.exp(-0.45), rel=0.01)
    found = derate.pick_derate(cell.name, [("A rise light", low, high, 2e-9)])
    assert found.late == pytest.approx(math.exp(0.45), rel=0.01)
    assert found.early == pytest.approx(math.exp(-0.45), rel=0.01)
    assert terms.count == 3


def test_a_tail_point_against_its_direct_run_just_past_the_bound():
    # 5 % of the direct run, or 2 ps when that is larger
    assert derate.tail_share(1.05e-9, 1.0e-9) == pytest.approx(1.0)
    assert derate.tail_share(1.0511e-9, 1.0e-9) > 1
    assert derate.tail_share(10.0e-12 + 2.1e-12, 10.0e-12) > 1
    assert derate.tail_share(10.0e-12 + 1.9e-12, 10.0e-12) < 1
    with pytest.raises(derate.DerateError):
        derate.tail_share(math.nan, 1e-9)


# The SDC file

def sdc_file(tmp_path, derates, library="ixtrap_tt_0p456V_25C"):
    model = variability.Model({"nmos": variability.Law(3.9, 0.0197, 3.31, 3.24, 0.2),
                               "pmos": variability.Law(2.2, 0.0197, 3.31, 3.24, 0.2)}, (), 11)
    path = tmp_path / "derates.sdc"
    path.write_text(derate.sdc_text(derates, library, "sample.lib", SUPPLY, "V_th,sup", aged(), model, "a test"))
    return path


def every_cell(early=0.9, late=1.3):
    return [derate.Derate(name, round(early - 0.01 * number, 3), round(late + 0.02 * number, 3), "", "")
            for number, name in enumerate(liberty.CELLS)]


def test_the_sdc_header_names_supply_mission_age_parameters_and_liberty(tmp_path):
    text = sdc_file(tmp_path, every_cell()).read_text().splitlines()
    assert text[0].startswith(derate.SDC_TITLE)
    header = "\n".join(line for line in text if line.startswith("#"))
    for needed in ("supply 0.456 V", "mission nominal", "age 10 years", "sample.lib", "checks are fresh",
                   "assumed, not measured on this kit, nmos: A_Vth 3.9 mV um", "never with an aged Liberty"):
        assert needed in header


def test_the_sdc_file_reads_back_and_a_garbled_file_is_refused(tmp_path):
    path = sdc_file(tmp_path, every_cell())
    found = derate.read_sdc(path)
    assert found["sg13g2_nand2_1"] == (0.9, 1.3) and set(found) == set(liberty.CELLS)
    text = path.read_text()
    for bad, message in ((text.replace("-late -cell_delay 1.300000", "-late -cell_delay 1.3x"), "not a number"),
                         (text.replace("set_timing_derate -early", "set_timing_derate -erly", 1), "not a cell-delay"),
                         ("\n".join(line for line in text.splitlines() if "nand2_1" not in line or "-late" not in line),
                          "lacks its late derate"),
                         (text.split("\n", 1)[1], "title line"), ("", "title line")):
        path.write_text(bad)
        with pytest.raises(derate.DerateError, match=message):
            derate.read_sdc(path)
    with pytest.raises(derate.DerateError, match="missing SDC file"):
        derate.read_sdc(tmp_path / "none.sdc")


@pytest.fixture(scope="module")
def sample_liberty(tmp_path_factory):
    path = tmp_path_factory.mktemp("derate") / "sample.lib"
    liberty.write(sample_library(SUPPLY), path)
    return path


def stage_delays(path_file):
    from ixtrap.opensta import read_path_report

    points = read_path_report(path_file)
    return [second.time_ns - first.time_ns for first, second in zip(points, points[1:]) if second.pin.endswith(("/Q", "/Y"))]


def test_opensta_reads_the_pair_and_a_one_cell_path_matches_a_hand_calculation(sample_liberty, tmp_path, sta):
    derates = every_cell()
    path = sdc_file(tmp_path, derates, library=sample_library(SUPPLY).name)
    plain = timed.arrivals(sample_liberty, 1.0, tmp_path / "plain", names=("nand2",))
    late = timed.arrivals(sample_liberty, 1.0, tmp_path / "late", names=("nand2",), derates=path)
    early = timed.arrivals(sample_liberty, 1.0, tmp_path / "early", names=("nand2",), derates=path, delay="min")
    by_cell = {item.cell: item for item in derates}
    for edge in ("rise", "fall"):
        launch, gate = stage_delays(tmp_path / "plain" / f"nand2_{edge}.path")
        assert launch + gate == pytest.approx(plain[("nand2", edge)], abs=2e-5)
        # A cell-delay derate scales each stage's delay and leaves the slews alone
        assert late[("nand2", edge)] == pytest.approx(by_cell[FLOP].late * launch
                                                      + by_cell["sg13g2_nand2_1"].late * gate, abs=5e-5)
        assert early[("nand2", edge)] == pytest.approx(by_cell[FLOP].early * launch
                                                       + by_cell["sg13g2_nand2_1"].early * gate, abs=5e-5)
        assert early[("nand2", edge)] < plain[("nand2", edge)] < late[("nand2", edge)]


def test_opensta_refuses_a_garbled_derate_file(sample_liberty, tmp_path, sta):
    path = sdc_file(tmp_path, every_cell(), library=sample_library(SUPPLY).name)
    path.write_text(path.read_text().replace("[get_lib_cells ", "[get_lib_cells nolib_", 1))
    with pytest.raises(Exception, match="OpenSTA on timed_paths.tcl .* and .*derates.sdc"):
        timed.arrivals(sample_liberty, 1.0, tmp_path / "bad", names=("nand2",), derates=path)
    with pytest.raises(Exception, match="missing SDC file"):
        timed.arrivals(sample_liberty, 1.0, tmp_path / "none", names=("nand2",), derates=tmp_path / "none.sdc")


# Arrivals against the path quantiles

def tails(scale=1.0):
    return {("nand2", edge, point): value * scale * 1e-9 for edge in ("rise", "fall")
            for point, value in ((0.00135, 10.0), (0.99865, 20.0))} | \
        {("chain", edge, point): value * scale * 1e-9 for edge in ("rise", "fall")
         for point, value in ((0.00135, 50.0), (0.99865, 100.0))}


def test_arrivals_take_ten_percent_on_one_cell_paths_and_twenty_on_the_chain():
    found = {("nand2", "rise"): (9.0, 22.01), ("nand2", "fall"): (10.0, 20.0),
             ("chain", "rise"): (40.0, 119.0), ("chain", "fall"): (50.0, 100.0)}
    rows = derate.arrival_errors(found, tails(), SUPPLY, "nominal_10y").set_index(["path", "edge", "side"])
    assert rows.loc[("nand2", "rise", "late"), "bound_pct"] == 10 and rows.loc[("chain", "rise", "late"), "bound_pct"] == 20
    assert rows.loc[("nand2", "rise", "late"), "share"] > 1
    assert rows.loc[("nand2", "rise", "early"), "share"] == pytest.approx(1.0)
    assert rows.loc[("chain", "rise", "early"), "share"] == pytest.approx(1.0)
    assert rows.loc[("chain", "rise", "late"), "share"] < 1
    missing = tails()
    del missing[("chain", "fall", 0.00135)]
    with pytest.raises(derate.DerateError, match="chain fall .* no 0.135 % point"):
        derate.arrival_errors(found, missing, SUPPLY, "nominal_10y")


def quantile_table(rows):
    return pd.DataFrame(rows, columns=["supply_V", "condition", "path", "edge", "point", "fit_s", "check", "error"])


def test_path_tails_leave_out_a_failed_or_missed_direct_run():
    rows = [(SUPPLY, "nominal_10y", "nand2", "rise", 0.00135, 1e-8, "direct", 0.3),
            (SUPPLY, "nominal_10y", "nand2", "rise", 0.99865, 2e-8, "direct", 1.01),
            (SUPPLY, "nominal_10y", "nand2", "fall", 0.00135, 1e-8, "direct", math.nan),
            (SUPPLY, "nominal_10y", "nand2", "fall", 0.99865, 2e-8, "direct", 0.2),
            (SUPPLY, "nominal_10y", "nand2", "fall", 0.5, 1.5e-8, "median", 0.2),
            (SUPPLY, "fresh", "nand2", "rise", 0.99865, 2e-8, "direct", 0.2)]
    found = derate.path_tails(quantile_table(rows), SUPPLY, "nominal_10y")
    assert found == {("nand2", "rise", 0.00135): 1e-8, ("nand2", "fall", 0.99865): 2e-8}
    with pytest.raises(derate.DerateError, match="no column"):
        derate.path_tails(quantile_table(rows).drop(columns="error"), SUPPLY, "nominal_10y")


def test_a_garbled_or_missing_quantile_table_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="missing quantile table"):
        derate.read_quantile_table(tmp_path / "none.csv")
    path = tmp_path / "quantiles.csv"
    header = "# quantiles\nsupply_V,condition,path,edge,point,fit_s,check,error\n"
    good = "0.456,fresh,nand2,rise,0.99865,2e-08,direct,0.3\n"
    path.write_text(header + good)
    assert derate.read_quantile_table(path)["fit_s"].iloc[0] == pytest.approx(2e-8)
    for bad, message in ((good + "0.456,fresh,nand2,extra\n", "quantiles.csv:4: 4 fields for 8 columns"),
                         (good.replace("2e-08", "2e-0x"), "fit_s '2e-0x' is not a number"),
                         (good + "0.456,fresh,nand2,rise,0.99865,2e-08,direct,0.3,9\n", "9 fields")):
        path.write_text(header + bad)
        with pytest.raises(derate.DerateError, match=message):
            derate.read_quantile_table(path)
    path.write_text(header.replace(",error", ""))
    with pytest.raises(derate.DerateError, match="no column error"):
        derate.read_quantile_table(path)


# Withheld files

class Run:
    def __init__(self, tmp_path):
        self.supply = SUPPLY
        self.plans = {name: None for name in liberty.CELLS}
        self.library = "nolib"
        self.liberty_file = tmp_path / "none.lib"


def cell_table(judged=True, failed=0, reason=""):
    rows = []
    for item in every_cell():
        ok = judged or item.cell != "sg13g2_mux2_1"
        rows.append((SUPPLY, "nominal_10y", item.cell, 100, 100, 10.0, failed if item.cell == "sg13g2_mux2_1" else 0,
                     0.3, 0.2, item.early if ok else math.nan, item.late if ok else math.nan, "", "", ok,
                     "" if ok else reason))
    return pd.DataFrame(rows, columns=derate.CELL_COLUMNS)


@pytest.mark.parametrize("table, message", [
    (cell_table(False, 3, "3 failed rows in 2 samples"), "sg13g2_mux2_1: 3 failed rows"),
    (cell_table(False, 0, "A0 to X rise at the light load: held-out error +6.10 %"), "sg13g2_mux2_1: A0 to X"),
    (cell_table().iloc[:-1], "sg13g2_dfrbp_1: no per-arc Monte Carlo"),
])
def test_a_failed_run_or_an_unjudged_cell_withholds_the_file(tmp_path, table, message):
    said = []
    found = derate.judge_condition(Run(tmp_path), table, aged(), tails(), ("nand2", "chain"), 1e-9, None, tmp_path,
                                   "a test", "V_th,sup", said.append)
    assert found.withheld and message in found.withheld and not found.sdc.exists()
    assert message in said[0]


def test_withheld_path_quantiles_withhold_the_file(tmp_path):
    partial = tails()
    del partial[("chain", "rise", 0.99865)]
    found = derate.judge_condition(Run(tmp_path), cell_table(), aged(), partial, ("nand2", "chain"), 1e-9, None,
                                   tmp_path, "a test", "V_th,sup", lambda _: None)
    assert "path quantiles withheld for chain rise" in found.withheld and not found.sdc.exists()


# Corners

def test_the_cells_own_transition_is_a_fixed_point_of_its_table():
    # Transition out = 0.5 ns + 0.4 times the transition in at this load: the fixed point is 0.8333 ns
    group = perarc.Group("A", "Y", "negative_unate", "combinational", "", {
        "rise_transition": (np.array([0.1, 1.0, 3.0]) * 1e-9, np.array([1e-15, 1e-13]),
                            np.array([[0.54, 0.585], [0.9, 1.35], [1.7, 3.05]]) * 1e-9),
        "fall_transition": (np.array([0.1, 1.0, 3.0]) * 1e-9, np.array([1e-15, 1e-13]),
                            np.array([[0.54, 0.585], [0.9, 1.35], [1.7, 3.05]]) * 1e-9)})
    assert derate.own_transition(group, 1e-15, "case") == pytest.approx(0.5e-9 / 0.6, rel=1e-5)
    # Off the grid in load, in the last interval of transition: 0.5 + 0.4 t at 1e-15 F and 0.5 + 0.85 t at 1e-13 F
    # (heavy column 0.585, 1.35, 3.05), half way 0.5 + 0.625 t, fixed point 1.3333 ns
    assert derate.own_transition(group, 0.505e-13, "case") == pytest.approx(1.3333e-9, rel=1e-3)
    # A fixed point past the table's slowest transition is refused, and a table that grows faster than its input
    # has none
    late = replace(group, tables={name: (first, second, values + 2e-9) for name, (first, second, values) in
                                  group.tables.items()})
    with pytest.raises(derate.DerateError, match="outside the table"):
        derate.own_transition(late, 1e-15, "case")
    steep = replace(group, tables={name: (first, second, values * 3) for name, (first, second, values) in
                                   group.tables.items()})
    with pytest.raises(derate.DerateError, match="does not settle"):
        derate.own_transition(steep, 1e-13, "case")


def test_a_training_sample_runs_the_corners_whose_fits_still_need_it(kit):
    from ixtrap.cli import library_cells

    cell = library_cells(kit)[FLOP]
    arcs = derate.cell_arcs(cell)
    clock = [arc for arc in arcs if arc.kind == "clock"]
    reset = [arc for arc in arcs if arc.kind == "reset"]
    corners = [derate.Corner(tuple(clock), "light", 1e-15, 1e-9), derate.Corner(tuple(reset[:2]), "light", 1e-15, 1e-9)]
    clock_count, reset_count = derate.training_count(cell, clock), derate.training_count(cell, reset)
    assert clock_count < reset_count
    assert len(derate.sample_corners(cell, corners, derate.TRAINING_POPULATION, clock_count - 1)) == 2
    assert derate.sample_corners(cell, corners, derate.TRAINING_POPULATION, clock_count) == [corners[1]]
    assert derate.sample_corners(cell, corners, derate.TRAINING_POPULATION, reset_count) == []
    assert len(derate.sample_corners(cell, corners, derate.HELD_OUT_POPULATION, reset_count)) == 2


# The committed fixture of the CI profile (tests/cases/derates_ci, scripts/make_derate_fixture.py)

CI_CASE = Path(__file__).resolve().parent / "cases" / "derates_ci"


def fixture_sdc(tmp_path, kit):
    """The committed CI fixture's derates, every cell's with tail points whether its fit held or not, written as
    an SDC file; the run's settings and the derates."""
    from ixtrap import config as configuration, kit as kits

    run = pd.read_csv(CI_CASE / "run.csv").iloc[0]
    supply, condition = float(run["supply_V"]), run["condition"]
    model = variability.Model.from_config(configuration.load(CI_CASE.parent.parent.parent / "configs" / "ci.toml"))
    aged_condition = next(item for item in model.conditions(supply, kits.nominal_voltage(kit.typical_liberty))
                          if item.name == condition)
    found = derate.cell_derates(derate.read_arcs(CI_CASE / "arcs.csv"), supply, condition, provisional=True)
    sdc = tmp_path / "derates.sdc"
    sdc.write_text(derate.sdc_text(list(found.values()), derate.liberty_name(CI_CASE / "fresh.lib"), run["liberty"],
                                   supply, "V_th,sup", aged_condition, model, "tests/test_derate.py"))
    return run, found, sdc


def test_ci_fixture_sdc_round_trip(tmp_path, kit, sta):
    run, found, sdc = fixture_sdc(tmp_path, kit)
    assert set(found) == set(liberty.CELLS), f"cells without derates: {set(liberty.CELLS) - set(found)}"
    message = "the derates read back from the written SDC file differ from the arc table's"
    try:
        read = derate.read_sdc(sdc)
    except derate.DerateError as error:
        pytest.fail(f"{message}: {error}")
    for cell, item in found.items():
        print(f"{cell}: early {item.early:.4f} ({item.early_arc}), late {item.late:.4f} ({item.late_arc}); "
              f"read back {read[cell][0]:.4f} and {read[cell][1]:.4f}")
        assert read[cell] == (pytest.approx(item.early, abs=5e-7), pytest.approx(item.late, abs=5e-7)), message
    # OpenSTA reads the pair with no warning but its own one for each derate above 2.0
    found_late = timed.arrivals(CI_CASE / "fresh.lib", float(run["clock_transition_s"]) * 1e9, tmp_path / "late",
                                names=("nand2",), derates=sdc)
    plain = timed.arrivals(CI_CASE / "fresh.lib", float(run["clock_transition_s"]) * 1e9, tmp_path / "plain",
                           names=("nand2",))
    log = (tmp_path / "late" / "sta.log").read_text()
    large = sum(1 for item in found.values() for value in (item.early, item.late) if value > 2.0)
    assert log.count("derating factor greater than 2.0") == large
    assert all(found_late[key] > plain[key] for key in plain)
    print(f"derate_early_late_swapped on {CI_CASE.name}: every derate of {len(found)} cells read back")


@pytest.mark.xfail(strict=True, reason="listed on signoff/pending as ixtrap:sdc_derates: per-cell derates miss "
                                       "the path bounds at 10 years under nominal")
def test_ci_fixture_derated_arrivals(tmp_path, kit, sta):
    run, found, sdc = fixture_sdc(tmp_path, kit)
    supply, condition = float(run["supply_V"]), run["condition"]
    tails = derate.path_tails(derate.read_quantile_table(CI_CASE / "tails.csv"), supply, condition)
    names = tuple(dict.fromkeys(key[0] for key in tails))
    arrivals = derate.derated_arrivals(CI_CASE / "fresh.lib", sdc, float(run["clock_transition_s"]) * 1e9,
                                       tmp_path / "opensta", names)
    rows = derate.arrival_errors(arrivals, tails, supply, condition)
    for row in rows.itertuples():
        print(f"{row.path} {row.edge} {row.side}: {row.arrival_ns:.4f} ns against {row.tail_ns:.4f} ns "
              f"({row.error_pct:+.2f} %, bound {row.bound_pct:g} %)")
    assert (rows["share"] <= 1).all(), "the derated arrivals of the committed CI fixture miss their bounds"


def test_a_truncated_arc_table_fails(tmp_path):
    text = (CI_CASE / "arcs.csv").read_text()
    path = tmp_path / "arcs.csv"
    path.write_text(text[:len(text) // 2].rsplit(",", 3)[0] + "\n")
    with pytest.raises(derate.DerateError, match="fields for"):
        derate.read_arcs(path)
    path.write_text(text.replace("zero_s", "zero"))
    with pytest.raises(derate.DerateError, match="no column zero_s"):
        derate.read_arcs(path)


def test_batched_draws_follow_the_samplers_law_and_give_each_sample_back():
    model = variability.Model({"nmos": variability.Law(3.9, 0.0197, 3.31, 3.24, 0.2),
                               "pmos": variability.Law(2.2, 0.0197, 3.31, 3.24, 0.2)}, (), 11)
    cells = variability.Devices.from_rows([("dut/XN0", "nmos", 0.5, 0.13, 1), ("dut/XP0", "pmos", 0.84, 0.13, 1)])
    mean = np.array([[0.0, 0.0], [20.0, 35.0]])
    time_zero, dependent = derate.draw_batch(model, cells, 0, mean, size=20_000)
    assert time_zero.shape == (20_000, 2) and dependent.shape == (20_000, 2, 2)
    sigma, eta = model.sigma_mV(cells), model.eta_mV(cells)
    assert time_zero.std(axis=0) == pytest.approx(sigma, rel=0.02)
    assert (dependent[:, 0] == 0).all()
    assert dependent[:, 1].mean(axis=0) == pytest.approx(mean[1], rel=0.02)
    # Variance of a compound Poisson sum of exponential amplitudes: 2 eta <dVth>
    assert dependent[:, 1].var(axis=0) == pytest.approx(2 * eta * mean[1], rel=0.05)
    first, second = derate.drawn_sample(model, cells, 20_003, mean, size=20_000)
    batch = derate.draw_batch(model, cells, 1, mean, size=20_000)
    assert (first == batch[0][3]).all() and (second == batch[1][3]).all()


def test_stack_differences_enter_for_stack_pairs_among_the_strongest():
    terms = derate.fit.StageTerms(1, "dut", ("XN0", "XN1", "XP0", "XP1"), (("XN0", "XN1"),), False,
                                  strong=("XN0", "XN1", "XP0", "XP1"), cubic=("XN1", "XP0", "XP1"))
    shifts = {"XN0": np.array([10.0, 30.0]), "XN1": np.array([40.0, 20.0]), "XP0": np.zeros(2), "XP1": np.zeros(2)}
    # XN0 is not among the cubic transistors, so the stack pair has no difference terms
    assert derate.arc_features(terms, shifts).shape[1] == derate.fit.features(terms, shifts).shape[1]
    both = replace(terms, cubic=("XN0", "XN1", "XP0"))
    matrix = derate.arc_features(both, shifts)
    assert matrix.shape[1] == derate.fit.features(both, shifts).shape[1] + 2
    assert matrix[:, -2] == pytest.approx([-27.0, 1.0]) and matrix[:, -1] == pytest.approx([81.0, 1.0])


def test_training_rows_are_counted_over_the_conditions(kit):
    from ixtrap.cli import library_cells

    cell = library_cells(kit)["sg13g2_nand2_1"]
    arcs = derate.cell_arcs(cell)
    most = max(derate.most_terms(cell, arc) for arc in arcs)
    assert derate.training_count(cell, arcs) == derate.ROWS_PER_COEFFICIENT * most
    # Five conditions share the rows; a count that does not divide rounds up
    assert derate.training_count(cell, arcs, 5) == math.ceil(derate.ROWS_PER_COEFFICIENT * most / 5)
    assert derate.training_count(cell, arcs, 3) * 3 >= derate.ROWS_PER_COEFFICIENT * most
    assert (derate.training_count(cell, arcs, 3) - 1) * 3 < derate.ROWS_PER_COEFFICIENT * most


def test_an_arc_derate_of_the_ci_fixture_by_hand_with_its_tail_point_run_again(tmp_path, kit, ngspice):
    from ixtrap import config as configuration, kit as kits
    from ixtrap.cli import library_cells

    run = pd.read_csv(CI_CASE / "run.csv").iloc[0]
    supply, condition_name = float(run["supply_V"]), run["condition"]
    arcs = derate.read_arcs(CI_CASE / "arcs.csv")
    mine = arcs[arcs["cell"] == "sg13g2_inv_1"]
    row = mine.loc[mine["late_ratio"].idxmax()]

    # The late derate by hand: the largest high tail over its zero-shift delay among the cell's figures
    late = max(item.high_s / item.zero_s for item in mine.itertuples())
    assert late == pytest.approx(row["high_s"] / row["zero_s"], rel=1e-12)
    found = derate.cell_derates(arcs, supply, condition_name)["sg13g2_inv_1"]
    assert found.late == pytest.approx(late, rel=1e-6)
    assert found.early == pytest.approx(min(item.low_s / item.zero_s for item in mine.itertuples()), rel=1e-6)

    # The tail point's drawn sample run again, at the corner of the fixture
    config = configuration.load(CI_CASE.parent.parent.parent / "configs" / "ci.toml")
    model = variability.Model.from_config(config)
    condition = next(item for item in model.conditions(supply, kits.nominal_voltage(kit.typical_liberty))
                     if item.name == condition_name)
    cell = library_cells(kit)["sg13g2_inv_1"]
    found_devices = derate.cell_devices(cell)
    vth_cc = {"nmos": float(run["vth_cc_nmos_V"]), "pmos": float(run["vth_cc_pmos_V"])}
    mean = model.mean_shifts(found_devices, [condition], vth_cc)
    time_zero, dependent = derate.drawn_sample(model, found_devices, int(row["draw_high"]), mean)
    arc = next(item for item in derate.cell_arcs(cell) if item.key == row["arc"])
    corner = derate.Corner((arc,), row["place"], row["load_F"], row["transition_s"], row["window_s"], row["step_s"])
    cells_file = tmp_path / "cells.sp"
    cells_file.write_text(netlist.shifted_library({cell.name: cell}, kit.cell_netlist))
    rows = derate.sample_rows(cell, [corner], derate.shifts_of(found_devices, time_zero, dependent[0]), supply,
                              devices.model_lines(kit, "tt"), cells_file, kit, tmp_path / "tail", "test")
    direct = next(item["delay_s"] for item in rows if item["edge"] == row["edge"])
    print(f"sg13g2_inv_1 {row['arc']} {row['edge']} at the {row['place']} load: zero shift {row['zero_s'] * 1e9:.4f} ns, "
          f"99.865 % point {row['high_s'] * 1e9:.4f} ns, late ratio {late:.4f}; draw {int(row['draw_high'])} run again "
          f"{direct * 1e9:.4f} ns against the bench's {row['direct_high_s'] * 1e9:.4f} ns")
    assert direct == pytest.approx(row["direct_high_s"], rel=1e-4)
    assert derate.tail_share(row["high_s"], direct) <= 1


def test_a_file_ships_only_when_its_arrivals_hold_and_is_kept_under_provisional_when_not(sample_liberty, tmp_path,
                                                                                           sta):
    run = Run(tmp_path)
    run.liberty_file, run.library = sample_liberty, sample_library(SUPPLY).name
    model = variability.Model({"nmos": variability.Law(3.9, 0.0197, 3.31, 3.24, 0.2),
                               "pmos": variability.Law(2.2, 0.0197, 3.31, 3.24, 0.2)}, (), 11)
    table = cell_table()
    probe = derate.judge_condition(run, table, aged(), tails(), ("nand2",), 1e-9, model, tmp_path / "probe", "a test",
                                   "V_th,sup", lambda _: None)
    arrivals = probe.arrivals.set_index(["edge", "side"])["arrival_ns"]
    # Tail points at the derated arrivals themselves hold; 11 % away they miss the one-cell bound
    for scale, ships in ((1.0, True), (1 / 1.11, False)):
        exact = {("nand2", edge, point): arrivals[(edge, side)] * scale * 1e-9 for edge in ("rise", "fall")
                 for side, point in (("early", 0.00135), ("late", 0.99865))}
        found = derate.judge_condition(run, table, aged(), exact, ("nand2",), 1e-9, model, tmp_path / str(ships),
                                       "a test", "V_th,sup", lambda _: None)
        shipped = tmp_path / str(ships) / found.sdc.name
        assert shipped.exists() == ships and bool(found.withheld) != ships
        if not ships:
            assert "derated arrivals miss their bounds" in found.withheld
            assert found.sdc.parent.name == "provisional" and "provisional, not a view" in found.sdc.read_text()
    # A cell whose fit missed still gives derates, which are judged under provisional/ only
    missed = table.copy()
    missed.loc[missed["cell"] == "sg13g2_mux2_1", ["judged", "reason"]] = [False, "A0 to X rise: held-out 1.2"]
    found = derate.judge_condition(run, missed, aged(), exact, ("nand2",), 1e-9, model, tmp_path / "missed",
                                   "a test", "V_th,sup", lambda _: None)
    assert found.sdc.parent.name == "provisional" and not found.arrivals.empty
    assert "sg13g2_mux2_1: A0 to X rise" in found.withheld
