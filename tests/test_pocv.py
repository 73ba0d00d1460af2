# POCV arrivals with a statistical Liberty file

import math
import re
from pathlib import Path

import pandas as pd
import pytest

from ixtrap import opensta, timed
from ixtrap.opensta import PathError
from ixtrap.timed import PocvArrival

CI_CASE = Path(__file__).resolve().parent / "cases" / "derates_ci"
SUPPLY = 0.456
CONDITION = "nominal_10y"

# Made-up moments for these tests, as fractions of each nominal table: (mean shift, std_dev, skewness). Rise and
# fall take different fractions so that a swapped table shows, and the transition tables carry moments too.
MOMENTS = {"cell_rise": (0.02, 0.05, 0.0), "cell_fall": (0.03, 0.07, 0.0),
           "rise_transition": (0.10, 0.20, 0.0), "fall_transition": (0.15, 0.25, 0.0)}

# Five printed digits on every stage and arrival
TOLERANCE_NS = 3e-4


def clock_transition_ns():
    run = pd.read_csv(CI_CASE / "run.csv").iloc[0]
    return float(run["clock_transition_s"]) * 1e9


def statistical_liberty(source, target, moments):
    """Copy a fresh Liberty file with the three moment groups of every delay table inserted as text after it, each
    on the nominal table's template and indices."""
    lines = Path(source).read_text().splitlines()
    written = []
    number = 0
    while number < len(lines):
        line = lines[number]
        written.append(line)
        number += 1
        found = re.match(r"^(\s*)(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{$", line)
        if not found:
            continue
        indent, group, template = found.groups()
        body = []
        while lines[number] != f"{indent}}}":
            body.append(lines[number])
            number += 1
        written.extend(body)
        written.append(lines[number])
        number += 1

        # Scale the nominal values into each moment
        text = "\n".join(body)
        indices = [item.strip() for item in body if re.match(r'^\s*index_\d \(".*"\);$', item)]
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', text.split("values")[1])]
        shift, sigma, skewness = moments[group]
        for moment, value in (("ocv_mean_shift", lambda nominal: shift * nominal),
                              ("ocv_std_dev", lambda nominal: sigma * nominal),
                              ("ocv_skewness", lambda nominal: skewness)):
            written.append(f"{indent}{moment}_{group} ({template}) {{")
            written.extend(f"{indent}  {index}" for index in indices)
            values = [", ".join(f"{value(item):.8g}" for item in row) for row in rows]
            written.append(f'{indent}  values ("' + f'", \\\n{indent}    "'.join(values) + '");')
            written.append(f"{indent}}}")
    Path(target).write_text("\n".join(written) + "\n")
    return Path(target)


def expected(scalar_ns, stages, moments, quantile=3.0):
    """Late and early arrival, mean and sigma from the scalar arrival and its stages: stage shifts add, stage
    sigmas add in quadrature, and each stage takes the cell table of its output edge."""
    shift = sum(moments[f"cell_{stage.output_edge}"][0] * stage.delay_ns for stage in stages)
    sigma = math.sqrt(sum((moments[f"cell_{stage.output_edge}"][1] * stage.delay_ns) ** 2 for stage in stages))
    mean = scalar_ns + shift
    return mean + quantile * sigma, mean - quantile * sigma, mean, sigma


# OpenSTA's arithmetic

def test_late_arrival_of_the_nand2_path_matches_a_hand_calculation(tmp_path, sta):
    statistical = statistical_liberty(CI_CASE / "fresh.lib", tmp_path / "statistical.lib", MOMENTS)
    scalar = timed.arrivals(CI_CASE / "fresh.lib", clock_transition_ns(), tmp_path / "scalar", names=("nand2",))
    found = timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",))
    swapped = {"cell_rise": MOMENTS["cell_fall"], "cell_fall": MOMENTS["cell_rise"]}
    doubled = {group: (shift, 2 * sigma, skewness) for group, (shift, sigma, skewness) in MOMENTS.items()}
    for edge in ("rise", "fall"):
        points = opensta.read_path_report(tmp_path / "scalar" / f"nand2_{edge}.path")
        stages = opensta.path_stages(points)
        assert [stage.instance for stage in stages] == ["launch_nand2", "u_nand2"]
        assert sum(stage.delay_ns for stage in stages) == pytest.approx(scalar[("nand2", edge)], abs=2e-5)
        late, early, mean, sigma = expected(scalar[("nand2", edge)], stages, MOMENTS)
        arrival = found[("nand2", edge)]
        print(f"nand2 {edge}: scalar {scalar[('nand2', edge)]:.5f} ns, hand {late:.5f} ns, "
              f"OpenSTA {arrival.late_ns:.5f} ns (mean {arrival.mean_ns:.5f}, sigma {arrival.sigma_ns:.5f})")

        # The clock is ideal and the transition moments move no arrival, so the stages alone give the arrival
        assert arrival.nominal_ns == pytest.approx(scalar[("nand2", edge)], abs=1e-5)
        assert arrival.late_ns == pytest.approx(late, abs=TOLERANCE_NS)
        assert arrival.early_ns == pytest.approx(early, abs=TOLERANCE_NS)
        assert arrival.mean_ns == pytest.approx(mean, abs=TOLERANCE_NS)
        assert arrival.sigma_ns == pytest.approx(sigma, abs=TOLERANCE_NS)
        assert arrival.skewness == 0

        # A swapped rise and fall table or a doubled sigma lies far outside the tolerance
        for wrong in (expected(scalar[("nand2", edge)], stages, swapped)[0],
                      expected(scalar[("nand2", edge)], stages, doubled)[0]):
            assert abs(arrival.late_ns - wrong) > 100 * TOLERANCE_NS


def test_skewness_widens_both_tails_alike(tmp_path, sta):
    skewed = dict(MOMENTS, cell_rise=(0.02, 0.05, 0.5), cell_fall=(0.03, 0.07, 0.5))
    statistical = statistical_liberty(CI_CASE / "fresh.lib", tmp_path / "skewed.lib", skewed)
    found = timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",))
    for edge in ("rise", "fall"):
        arrival = found[("nand2", edge)]
        late_sigmas = (arrival.late_ns - arrival.mean_ns) / arrival.sigma_ns
        early_sigmas = (arrival.mean_ns - arrival.early_ns) / arrival.sigma_ns
        print(f"nand2 {edge}: skewness {arrival.skewness:.5f}, late at +{late_sigmas:.4f} and early at "
              f"-{early_sigmas:.4f} standard deviations")

        # Both tails sit at 3 + 8 * skewness / 6 standard deviations, as in a one-term Cornish-Fisher expansion
        # whose sign is not turned for the early tail
        assert late_sigmas == pytest.approx(3 + 8 * arrival.skewness / 6, abs=1e-4)
        assert early_sigmas == pytest.approx(late_sigmas, abs=1e-4)


def test_a_misspelt_mode_fails_on_its_read_back_and_a_negative_quantile_at_once(tmp_path, sta):
    statistical = statistical_liberty(CI_CASE / "fresh.lib", tmp_path / "statistical.lib", MOMENTS)
    with pytest.raises(PathError, match="POCV mode reads back as 'scalar', not 'skew_nromal'"):
        timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",),
                            mode="skew_nromal")
    with pytest.raises(PathError, match="POCV quantile -3 is not a positive number"):
        timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",), quantile=-3)


def test_a_missing_tool_file_or_path_and_a_time_out_fail(tmp_path, sta, monkeypatch):
    statistical = statistical_liberty(CI_CASE / "fresh.lib", tmp_path / "statistical.lib", MOMENTS)
    with pytest.raises(PathError, match="missing Liberty file .*nokit.lib"):
        timed.pocv_arrivals(tmp_path / "nokit.lib", clock_transition_ns(), tmp_path / "pocv")
    with pytest.raises(PathError, match="object 'launch_nopath/CLK' not found"):
        timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nopath",))
    monkeypatch.setattr(timed, "TIMEOUT_S", 0.001)
    with pytest.raises(PathError, match="ran past 0.001 s"):
        timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",))
    monkeypatch.setattr(timed.shutil, "which", lambda command: None)
    with pytest.raises(PathError, match=r"OpenSTA \(sta\) is not on PATH"):
        timed.pocv_arrivals(statistical, clock_transition_ns(), tmp_path / "pocv", names=("nand2",))


# The late gate

def tails(late_ns=20.0, early_ns=15.0):
    return {(name, edge, point): value * 1e-9 for name in ("nand2",) for edge in ("rise", "fall")
            for point, value in ((0.00135, early_ns), (0.99865, late_ns))}


def made_up(late_ns, early_ns=14.0):
    return PocvArrival(early_ns, late_ns, 18.0, 18.5, 0.5, 0.0)


def test_worst_pocv_picks_the_larger_late_share_in_either_order():
    for rise, fall in ((21.9, 22.002), (22.002, 21.9)):
        rows = timed.pocv_errors({("nand2", "rise"): made_up(rise), ("nand2", "fall"): made_up(fall)}, tails(),
                                 SUPPLY, CONDITION)
        print(rows.to_string())
        worst = timed.worst_pocv(rows)
        assert worst["late_ns"] == 22.002
        assert worst["late_error_pct"] == pytest.approx(10.01)
        assert worst["share"] > 1
        assert rows["share"].min() == pytest.approx(0.95)
        assert rows["early_error_pct"].tolist() == pytest.approx([100 * (14.0 / 15.0 - 1)] * 2)
        assert [column for column in rows.columns if "share" in column] == ["share"]


def test_pocv_errors_fail_on_a_missing_or_non_positive_tail_point():
    found = {("nand2", "rise"): made_up(21.0)}
    points = tails()
    del points[("nand2", "rise", 0.99865)]
    with pytest.raises(PathError, match="nand2 rise at 0.456 V, nominal_10y: no 99.865 % point"):
        timed.pocv_errors(found, points, SUPPLY, CONDITION)
    with pytest.raises(PathError, match="nand2 rise at 0.456 V, nominal_10y: 0.135 % point 0.0 ns"):
        timed.pocv_errors(found, tails(early_ns=0.0), SUPPLY, CONDITION)
    with pytest.raises(PathError, match="no POCV path"):
        timed.worst_pocv(timed.pocv_errors({}, tails(), SUPPLY, CONDITION))


# Reading the reports

# A made-up report and arrival in the layout of OpenSTA 3.1.0
REPORT = """Startpoint: launch_nand2 (rising edge-triggered flip-flop clocked by clk)
Endpoint: capture_nand2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

Fanout        Cap       Slew      Delay  Variation       Time   Description
---------------------------------------------------------------------------------------------------
                     4.00000    0.00000               0.00000   clock clk (rise edge)
                                0.00000               0.00000   clock network delay (ideal)
                     4.00000    0.00000               0.00000 ^ launch_nand2/CLK (sg13g2_dfrbp_1)
                                          20.00000              mean
                                           0.60000              mean_shift
                                           1.40000              std_dev
                                           0.00000              skewness
     1    0.00500    2.00000   24.80000              24.80000 v launch_nand2/Q (sg13g2_dfrbp_1)
                     2.00000    0.00000              24.80000 v u_nand2/A (sg13g2_nand2_1)
                                           3.50000              mean
                                           0.07000              mean_shift
                                           0.17500              std_dev
                                           0.00000              skewness
     3    0.01200    2.60000    3.80000              28.60000 ^ u_nand2/Y (sg13g2_nand2_1)
                     2.60000    0.00000              28.60000 ^ capture_nand2/D (sg13g2_dfrbp_1)
                                                     28.60000   data arrival time

"""

ARRIVAL = ("(clk ^) r 23.50000[0.67000,1.41090,0.00000]:23.50000[0.67000,1.41090,0.00000] "
           "f 25.00000[0.60000,1.00000,0.00000]:25.00000[0.60000,1.00000,0.00000]\n")


def test_a_made_up_report_and_arrival_read_back(tmp_path):
    report = tmp_path / "nand2_rise_late.path"
    report.write_text(REPORT)
    arrival, stages = timed.read_pocv_report(report)
    assert arrival == 28.6
    assert [(stage.pin, stage.edge, stage.nominal_ns, stage.sigma_ns) for stage in stages] == [
        ("launch_nand2/Q", "fall", 20.0, 1.4), ("u_nand2/Y", "rise", 3.5, 0.175)]
    moments = tmp_path / "nand2.arrival"
    moments.write_text(ARRIVAL)
    assert timed.read_pocv_moments(moments)["fall"]["max"] == (25.0, 0.6, 1.0, 0.0)


@pytest.mark.parametrize("old, new, message", [
    ("3.80000              28.60000 ^ u_nand2/Y", "3.80000              28.6000O ^ u_nand2/Y",
     r"made_up.path:21: unreadable path line '.*u_nand2/Y"),
    ("           0.07000              mean_shift\n", "", r"made_up.path:18: std_dev out of order"),
    ("           0.17500              std_dev\n", "", r"made_up.path:19: skewness out of order"),
    ("  Variation", "", r"made_up.path: no single column header"),
    ("     1    0.00500    2.00000   24.80000              24.80000 v launch_nand2/Q (sg13g2_dfrbp_1)\n", "",
     r"made_up.path:15: the moments before u_nand2/A follow no input pin of its instance"),
    ("     1    0.00500    2.00000   24.80000              24.80000 v launch_nand2/Q (sg13g2_dfrbp_1)\n"
     "                     2.00000    0.00000              24.80000 v u_nand2/A (sg13g2_nand2_1)\n", "",
     r"made_up.path:15: mean out of order \(expected a pin line\)"),
    ("28.60000   data arrival time", "", r"made_up.path: no data arrival time"),
    ("28.60000   data arrival time", "nan   data arrival time", r"made_up.path:23: unreadable path line 'nan"),
    ("1.40000              std_dev", "-1.40000              std_dev",
     r"made_up.path:15: launch_nand2/Q has a negative std_dev"),
])
def test_a_garbled_report_fails_with_its_line(tmp_path, old, new, message):
    assert old in REPORT
    path = tmp_path / "made_up.path"
    path.write_text(REPORT.replace(old, new, 1))
    with pytest.raises(PathError, match=message):
        timed.read_pocv_report(path)


def test_a_garbled_or_missing_arrival_fails(tmp_path):
    path = tmp_path / "made_up.arrival"
    path.write_text(ARRIVAL.replace("[0.60000,1.00000,0.00000]:", "[0.60000,1.00000]:"))
    with pytest.raises(PathError, match=r"made_up.arrival:1: unreadable arrival line"):
        timed.read_pocv_moments(path)
    path.write_text(ARRIVAL.replace("25.00000[0.60000,1.00000", "25.00000[0.60000,inf", 1))
    with pytest.raises(PathError, match=r"made_up.arrival:1: unreadable arrival line .*inf"):
        timed.read_pocv_moments(path)
    path.write_text(ARRIVAL + ARRIVAL)
    with pytest.raises(PathError, match=r"made_up.arrival: 2 arrival lines, not one"):
        timed.read_pocv_moments(path)
    with pytest.raises(PathError, match=r"missing OpenSTA arrival report .*none.arrival"):
        timed.read_pocv_moments(tmp_path / "none.arrival")
