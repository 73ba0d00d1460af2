# Sampler step and bench from the command line

import pandas as pd
import pytest

from conftest import ROOT
from ixtrap import cli
from test_figures import vth_table
from test_variability import within_five_standard_errors

CASE = ROOT / "tests" / "cases" / "variability.toml"


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sampler")
    (folder / "devices" / "tt").mkdir(parents=True)
    vth_table(0.4565, 0.4502).to_csv(folder / "devices" / "tt" / "vth.csv", index=False)
    print("running the sampler step on a threshold file with nmos3 at 456.5 mV and pmos4 at 450.2 mV")
    code = cli.main(["sampler", "--config", str(CASE), "--devices", str(folder / "devices"),
                     "--out", str(folder / "out")])
    return code, folder / "out"


def test_law_names_missions_and_stress_supplies(step):
    code, out = step
    assert code == 0
    law = pd.read_csv(out / "law.csv")
    supplies = sorted(law["supply_V"].unique())
    print(f"supplies {supplies}")
    assert supplies == pytest.approx([0.457, 0.6855, 1.2])
    aged = law[law["condition"] != "fresh"]
    assert set(aged["mission"]) == {"operating", "nominal"}
    assert (aged[aged["mission"] == "nominal"]["stress_V"] == 1.2).all()
    operating = aged[aged["mission"] == "operating"]
    assert (operating["stress_V"] == operating["supply_V"]).all()
    row = law[(law["condition"] == "nominal_10y") & (law["polarity"] == "nmos") & (law["size"] == 1)
              & (law["supply_V"] == 0.457)].iloc[0]
    hand = 3.31 * (1.2 - 0.4565) ** 3.24 * (0.5 * 315576000) ** 0.2
    print(f"nominal 10 years, nmos1: {row.mean_shift_mV:.4f} mV against {hand:.4f} mV by hand")
    assert row.mean_shift_mV == pytest.approx(hand, rel=1e-5)
    assert row.eta_mV == pytest.approx(0.0197 / 0.0195, rel=1e-5)
    assert row.sigma_time_dependent_mV ** 2 == pytest.approx(2 * row.eta_mV * row.mean_shift_mV, rel=1e-4)


def test_array_shifts_nest_over_ages(step):
    _, out = step
    shifts = pd.read_csv(out / "array_shifts.csv")
    keys = ["supply_V", "sample", "path"]
    for mission in ("operating", "nominal"):
        early = shifts[shifts["condition"] == f"{mission}_1y"].set_index(keys)["time_dependent_mV"]
        late = shifts[shifts["condition"] == f"{mission}_10y"].set_index(keys)["time_dependent_mV"]
        assert len(early) == 3 * 100 * 16
        assert (late.loc[early.index] >= early).all()
    zero = shifts.groupby(["sample", "path"])["time_zero_mV"].nunique()
    assert (zero == 1).all(), "a sample keeps its time-zero shift at every supply and condition"
    print("nominal draws the same traps at every supply, because its stress supply is V_nom at each")
    nominal = shifts[shifts["condition"] == "nominal_10y"].pivot_table(
        index=["sample", "path"], columns="supply_V", values="time_dependent_mV")
    assert nominal.shape[1] == 3 and (nominal.nunique(axis=1) == 1).all()


def test_missing_threshold_file_fails(tmp_path, capsys):
    code = cli.main(["sampler", "--config", str(CASE), "--devices", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "missing threshold file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_device_only_configuration_fails(tmp_path, capsys):
    path = tmp_path / "devices.toml"
    path.write_text("[devices]\ni_crit_nA = 100\n")
    code = cli.main(["bench", "sampler", "--config", str(path), "--out", str(tmp_path)])
    assert code == 2
    assert "devices.toml: no [variability]" in capsys.readouterr().err


def test_bench_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "small.toml"
    path.write_text(CASE.read_text().replace("bench_devices = 1000000", "bench_devices = 2000"))
    assert cli.main(["bench", "sampler", "--config", str(path), "--out", str(tmp_path), "--workers", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert printed["eta_smallest_nmos_mV"] == "1.010256"
    assert {f"variance_error_{polarity}_{key}_pct" for polarity in ("nmos", "pmos") for key in ("0p5", "5", "50")} \
        <= set(printed)
    within_five_standard_errors({key: float(value) for key, value in printed.items()}, 2000, [0.5, 5.0, 50.0])
    assert (tmp_path / "sampler_bench.csv").is_file()
