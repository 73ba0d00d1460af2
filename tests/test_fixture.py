# The committed fit fixture and its loader

import dataclasses
import math
import shutil

import numpy as np
import pandas as pd
import pytest

from conftest import ROOT
from ixtrap import config as configuration
from ixtrap import fixture, kit as kits, montecarlo

CASE = ROOT / "tests" / "cases" / "fit_ci"


@pytest.fixture(scope="module")
def config():
    return configuration.load(ROOT / "configs" / "ci.toml")


@pytest.fixture(scope="module")
def vnom(kit):
    return kits.nominal_voltage(kit.typical_liberty)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def load(config, kit, vnom, folder, tmp_path):
    return fixture.load(config, kit, vnom, folder, tmp_path / "scratch", kit.corner_lib("tt"))


def results_file(folder, which="fresh"):
    found = sorted(folder.glob(f"results_*_{which}.csv"))
    assert len(found) == 1, f"no single {which} results table under {folder}"
    return found[0]


def edit_field(path, number, column, value):
    """Set one field of a results table, its line counted from 1."""
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[number - 1].rstrip("\n").split(",")
    fields[fixture.RESULT_COLUMNS.index(column)] = value
    lines[number - 1] = ",".join(fields) + "\n"
    path.write_text("".join(lines))


# Files of the committed fixture

def test_every_file_names_its_generator_and_run():
    files = sorted(CASE.iterdir())
    print(", ".join(f"{path.name} {path.stat().st_size} B" for path in files))
    assert {path.name for path in files} >= {"run.csv", "thresholds.csv", "timing.csv"}
    assert len([path for path in files if path.name.startswith("results_")]) == 2
    for path in files:
        first = path.read_text().splitlines()[0]
        assert first.startswith(fixture.HEADER), f"{path}: {first}"
        assert "configs/ci.toml" in first and "seed 20261220" in first and "commit " in first
    assert sum(path.stat().st_size for path in files) < 1_000_000


# Refusals of the loader

def test_a_missing_table_is_named(config, kit, vnom, case, tmp_path):
    path = results_file(case, "nominal_10y")
    path.unlink()
    with pytest.raises(fixture.FixtureError, match=f"missing fit fixture table {path}"):
        load(config, kit, vnom, case, tmp_path)
    (case / "thresholds.csv").unlink()
    with pytest.raises(fixture.FixtureError, match="missing fit fixture table .*thresholds.csv"):
        load(config, kit, vnom, case, tmp_path)


def test_a_garbled_delay_is_named_by_file_line_and_column(config, kit, vnom, case, tmp_path):
    path = results_file(case)
    edit_field(path, 10, "delay_ps", "1.2.3")
    with pytest.raises(fixture.FixtureError, match=rf"{path}:10: delay_ps '1.2.3' is not a number"):
        load(config, kit, vnom, case, tmp_path)


def test_a_sample_that_is_not_a_whole_number_is_named(config, kit, vnom, case, tmp_path):
    path = results_file(case)
    edit_field(path, 3, "sample", "0.5")
    with pytest.raises(fixture.FixtureError, match=rf"{path}:3: sample '0.5' is not a whole number"):
        load(config, kit, vnom, case, tmp_path)


def test_a_table_cut_inside_a_row_is_named(config, kit, vnom, case, tmp_path):
    path = results_file(case)
    text = path.read_text()
    path.write_text(text[:-7])
    lines = len(text.splitlines())
    with pytest.raises(fixture.FixtureError, match=rf"{path}:{lines}: status '.*' is not ok or failed"):
        load(config, kit, vnom, case, tmp_path)


def test_a_table_cut_between_rows_is_named(config, kit, vnom, case, tmp_path):
    path = results_file(case, "nominal_10y")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-20]))
    with pytest.raises(fixture.FixtureError, match=rf"{path}: {len(lines) - 22} rows where the header names "
                                                   rf"{len(lines) - 2}; the table is truncated or garbled"):
        load(config, kit, vnom, case, tmp_path)


def test_a_table_without_its_first_line_is_named(config, kit, vnom, case, tmp_path):
    path = case / "timing.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(fixture.FixtureError, match=rf"{path}:1: not a fit fixture header"):
        load(config, kit, vnom, case, tmp_path)


def test_a_lost_column_is_named(config, kit, vnom, case, tmp_path):
    path = case / "timing.csv"
    lines = path.read_text().splitlines(keepends=True)
    lines[1] = lines[1].replace("edge_s", "edge")
    path.write_text("".join(lines))
    with pytest.raises(fixture.FixtureError, match=rf"{path}: columns .*max_step_s, edge, first_passes are not"):
        load(config, kit, vnom, case, tmp_path)


def test_a_missing_threshold_is_named(config, kit, vnom, case, tmp_path):
    path = case / "thresholds.csv"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("pmos,")]
    kept[0] = kept[0].replace("rows=2", "rows=1")
    path.write_text("".join(kept))
    with pytest.raises(fixture.FixtureError, match=rf"{path}: no single Vth,cc of pmos4"):
        load(config, kit, vnom, case, tmp_path)


def test_an_ok_row_without_a_delay_and_a_failed_row_with_one_are_named(config, kit, vnom, case, tmp_path):
    path = results_file(case)
    edit_field(path, 4, "delay_ps", "0")
    with pytest.raises(fixture.FixtureError, match=rf"{path}:4: an ok row without a positive delay"):
        load(config, kit, vnom, case, tmp_path)
    shutil.copyfile(results_file(CASE), path)
    edit_field(path, 5, "status", "failed")
    with pytest.raises(fixture.FixtureError, match=rf"{path}:5: .*a failed row with a delay"):
        load(config, kit, vnom, case, tmp_path)


def test_a_sample_lost_from_a_table_is_named(config, kit, vnom, case, tmp_path):
    path = results_file(case)
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines[2:] if not line.startswith("7,49,")]
    lines[0] = lines[0].replace(f"rows={len(lines) - 2}", f"rows={len(kept)}")
    path.write_text("".join(lines[:2] + kept))
    with pytest.raises(montecarlo.MonteCarloError, match="do not hold the 319 samples of the profile"):
        load(config, kit, vnom, case, tmp_path)


def test_a_fixture_of_other_settings_is_refused(config, kit, vnom, case, tmp_path):
    for changed in (dataclasses.replace(config, sampler={**config.sampler, "seed": config.sampler["seed"] + 1}),
                    dataclasses.replace(config, montecarlo={**config.montecarlo, "paths": ["chain"]})):
        with pytest.raises(fixture.FixtureError, match="now gives .*; run scripts/make_fit_fixture.py again"):
            load(changed, kit, vnom, case, tmp_path)


# Writing and reading back

def test_a_trimmed_table_reads_back_to_five_digits(tmp_path):
    rows = [{"sample": 0, "population": 6, "path": "nand2", "edge": "rise", "stage": stage, "instance": "x",
             "cell": "c", "arc": "A", "delay_s": delay, "slew_s": slew, "period_s": 1e-8, "status": "ok",
             "reason": "", "from_fresh": False}
            for stage, delay, slew in ((0, 1.234567891e-9, math.nan), (1, 9.87654321e-10, 3.33333333e-10),
                                       (2, 2.46913578e-10, 1.11111111e-10))]
    rows.append({**rows[1], "sample": 1, "delay_s": math.nan, "slew_s": math.nan, "status": "failed",
                 "reason": "no crossing"})
    table = pd.DataFrame(rows)[list(montecarlo.TABLE_COLUMNS)]
    path = tmp_path / "results.csv"
    fixture._write(path, "a hand-made table", fixture.trim(table), f"%.{fixture.DIGITS}g")
    print(path.read_text())
    assert path.read_text().splitlines()[3] == "6,0,nand2,rise,1,987.65,333.33,ok"
    found = fixture.read_results(path)
    assert list(found.columns) == ["sample", "population", "path", "edge", "stage", "delay_s", "slew_s", "status"]
    assert found["delay_s"].iloc[0] == pytest.approx(1.2346e-9, rel=1e-12)
    assert np.isnan(found["slew_s"].iloc[0]) and np.isnan(found["delay_s"].iloc[3])
    assert list(found["status"]) == ["ok", "ok", "ok", "failed"]
    kept = table["delay_s"].notna()
    assert (abs(found["delay_s"][kept] / table["delay_s"][kept] - 1) <= 5e-5).all()
