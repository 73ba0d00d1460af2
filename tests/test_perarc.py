# Per-arc decks

import pandas as pd
import pytest

from ixtrap import devices, liberty, netlist, perarc
from ixtrap.opensta import FLOP

from test_liberty import sample_library

SUPPLY = 0.456


@pytest.fixture(scope="module")
def sample_liberty(tmp_path_factory):
    path = tmp_path_factory.mktemp("perarc") / "sample.lib"
    liberty.write(sample_library(SUPPLY), path)
    return path


def test_liberty_tables_are_read_in_seconds_and_farads(sample_liberty):
    groups = perarc.read_liberty(sample_liberty)
    assert set(groups) == set(liberty.CELLS)
    nand2 = [group for group in groups["sg13g2_nand2_1"] if group.pin == "A"][0]
    first, second, values = nand2.tables["cell_rise"]
    assert first[1] == pytest.approx(0.5e-9) and second[-1] == pytest.approx(0.05e-12)
    assert values.shape == (3, 3)
    flop_groups = {(group.pin, group.output, group.timing_type) for group in groups[FLOP]}
    assert ("RESET_B", "Q", "clear") in flop_groups and ("RESET_B", "Q_N", "preset") in flop_groups


def test_a_garbled_or_missing_liberty_file_fails(tmp_path, sample_liberty):
    with pytest.raises(perarc.PerArcError, match="missing Liberty file"):
        perarc.read_liberty(tmp_path / "none.lib")
    path = tmp_path / "cut.lib"
    path.write_text(sample_liberty.read_text()[:5000])
    with pytest.raises(perarc.PerArcError, match="cut.lib: not a Liberty file"):
        perarc.read_liberty(path)


def test_reset_picks_read_the_liberty_steps_groups(tmp_path):
    path = tmp_path / "groups.csv"
    path.write_text("supply_V,cell,group,picked\n"
                    f"0.456,{FLOP},CLK to Q,\n"
                    f"0.456,{FLOP},RESET_B to Q,CLK=0; D=1 | CLK=1; D=1\n"
                    f"0.456,{FLOP},RESET_B to Q_N,CLK=1; D=0\n"
                    f"1.2,{FLOP},RESET_B to Q,CLK=0; D=0\n")
    found = perarc.reset_picks(path, 0.456)
    assert found == {"Q": {(("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 1))}, "Q_N": {(("CLK", 1), ("D", 0))}}
    assert perarc.reset_picks(tmp_path / "none.csv", 0.456) is None
    path.write_text(f"supply_V,cell,group,picked\n0.456,{FLOP},RESET_B to Q,CLK=2; D=1\n")
    with pytest.raises(perarc.PerArcError, match="not CLK=0|1"):
        perarc.reset_picks(path, 0.456)


def test_the_slowest_reset_state_is_kept_for_each_output_and_load():
    arcs = [perarc.Arc(FLOP, "reset", "RESET_B", output, (("CLK", clock), ("D", 1)))
            for clock in (0, 1) for output in ("Q", "Q_N")]
    corners = [perarc.Corner((arcs[0], arcs[1]), "light", 1e-15, 1e-9), perarc.Corner((arcs[2], arcs[3]), "light", 1e-15, 1e-9)]
    zero = pd.DataFrame([(arc.key, arc.edges[0], "light", value) for arc, value in zip(arcs, (5.0, 7.0, 6.0, 4.0))],
                        columns=["arc", "edge", "place", "delay_s"])
    kept, counted = perarc.pick_resets(corners, zero)
    # Q is slowest with the clock high, Q_N with the clock low: both corners stay, each counting one output
    assert [corner.key for corner in kept] == [corner.key for corner in corners]
    assert counted == {corners[0].key: {arcs[1].key}, corners[1].key: {arcs[2].key}}
    zero.loc[1, "delay_s"] = 3.0
    kept, counted = perarc.pick_resets(corners, zero)
    assert [corner.key for corner in kept] == [corners[1].key]
    assert counted == {corners[1].key: {arcs[2].key, arcs[3].key}}


def test_a_corner_that_misses_its_window_or_step_is_named():
    arc = perarc.Arc("sg13g2_inv_1", "combinational", "A", "Y", (), "negative_unate")
    corner = perarc.Corner((arc,), "light", 1e-15, 1e-9, window=10e-9, step=0.1e-9)
    good = {(arc.key, "fall"): (1e-9, 0.9e-9), (arc.key, "rise"): (1.2e-9, 1.1e-9)}
    assert perarc.unsettled(corner, good) is None
    late = good | {(arc.key, "rise"): (5.01e-9, 1.1e-9)}
    assert "exceeds half the window" in perarc.unsettled(corner, late)
    assert perarc.adjusted(corner, late, perarc.unsettled(corner, late)).window == 20e-9
    fast = good | {(arc.key, "fall"): (1e-9, 0.6 * perarc.STEPS_PER_FIGURE * 0.1e-9 * 0.99)}
    assert perarc.unsettled(corner, fast) == "step"
    assert perarc.adjusted(corner, fast, "step").step < corner.step
    assert "no rise edge" in perarc.unsettled(corner, good | {(arc.key, "rise"): (None, None)})


# Decks in ngspice

@pytest.fixture(scope="module")
def inverter(kit, tmp_path_factory):
    from ixtrap.cli import library_cells

    cells = library_cells(kit)
    folder = tmp_path_factory.mktemp("derate_decks")
    cells_file = folder / "cells.sp"
    cells_file.write_text(netlist.shifted_library(cells, kit.cell_netlist))
    return cells["sg13g2_inv_1"], cells_file, folder


def test_each_corner_takes_its_own_window_and_step(kit, inverter, ngspice):
    cell, cells_file, folder = inverter
    arc = perarc.Arc(cell.name, "combinational", "A", "Y", (), "negative_unate")
    fast = perarc.Corner((arc,), "light", 1e-15, 1.0e-9, window=20e-9, step=0.1e-9)
    slow = perarc.Corner((arc,), "heavy", 0.3e-12, 60e-9, window=1.0e-6, step=5e-9)
    shifts = {"XN0": 0.012, "XP0": -0.008} if {device.name for device in cell.transistors} == {"XN0", "XP0"} else \
        {device.name: 0.01 for device in cell.transistors}
    models = devices.model_lines(kit, "tt")
    together = perarc.sample_rows(cell, [fast, slow], shifts, SUPPLY, models, cells_file, kit, folder / "both", "test")
    alone = []
    for corner in (fast, slow):
        alone += perarc.sample_rows(cell, [corner], shifts, SUPPLY, models, cells_file, kit,
                                    folder / corner.place, "test")
    assert [row["status"] for row in together] == ["ok"] * 4
    for first, second in zip(together, alone):
        assert (first["place"], first["edge"]) == (second["place"], second["edge"])
        assert first["delay_s"] == pytest.approx(second["delay_s"], rel=1e-9)
    # The slow corner's delay is many of the fast corner's steps, so one shared step would not have held both
    heavy = [row["delay_s"] for row in together if row["place"] == "heavy"]
    assert min(heavy) > 100 * fast.step


def test_a_sample_whose_deck_fails_fails_every_row(kit, inverter, ngspice):
    cell, cells_file, folder = inverter
    arc = perarc.Arc(cell.name, "combinational", "A", "Y", (), "negative_unate")
    corner = perarc.Corner((arc,), "light", 1e-15, 1.0e-9, window=20e-9, step=0.1e-9)
    shifts = {device.name: 0.0 for device in cell.transistors}
    rows = perarc.sample_rows(cell, [corner], shifts, SUPPLY, "* no models", cells_file, kit, folder / "broken",
                              "test")
    assert [row["status"] for row in rows] == ["failed", "failed"]
    assert "ngspice failed" in rows[0]["reason"]
    with pytest.raises(perarc.PerArcError, match="not for its transistors"):
        perarc.deck(cell, [corner], {"XN0": 0.0}, SUPPLY, "", cells_file, "test")


def test_each_flip_flop_corner_starts_from_its_own_state():
    clock = [perarc.Arc(FLOP, "clock", "CLK", output) for output in ("Q", "Q_N")]
    reset = [perarc.Arc(FLOP, "reset", "RESET_B", output, (("CLK", 1), ("D", 0))) for output in ("Q", "Q_N")]
    for capture, q_edge, q_n_edge in ((1, "rise", "fall"), (0, "fall", "rise")):
        corner = perarc.Corner(tuple(clock), "light", 1e-15, 1e-9, 100e-9, 1e-10, capture)
        state = perarc.start_state(corner)
        assert state == {"CLK": 0, "D": capture, "RESET_B": 1, "Q": 1 - capture}
        assert corner.figures == [(clock[0], q_edge), (clock[1], q_n_edge)]
        assert perarc.start_levels(corner, clock[0]) == 1 - capture and perarc.start_levels(corner, clock[1]) == capture
        values = perarc.nodeset_values(corner, SUPPLY)
        assert values["n_q"] == pytest.approx((1 - capture) * SUPPLY) and values["n_net4"] == pytest.approx(capture * SUPPLY)
        sources = perarc.corner_sources(None, corner, SUPPLY)
        assert sources["vd"][0][1] == pytest.approx(capture * SUPPLY) and len(sources["vd"]) == 2
        assert [level for _, level in sources["vclk"]] == [0, 0, pytest.approx(SUPPLY)]
    corner = perarc.Corner(tuple(reset), "heavy", 3e-13, 1e-9, 1e-6, 1e-8)
    assert perarc.start_state(corner) == {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}
    assert corner.figures == [(reset[0], "fall"), (reset[1], "rise")]
    # With the clock high the master holds what the slave shows, not D
    assert perarc.nodeset_values(corner, SUPPLY)["n_net4"] == pytest.approx(SUPPLY)


# Many samples in one deck

SAMPLES = [{"XN0": 0.012, "XP0": -0.008}, {"XN0": -0.02, "XP0": 0.015}, {"XN0": 0.035, "XP0": 0.03}]


def light_corner(cell):
    arc = perarc.Arc(cell.name, "combinational", "A", "Y", (), "negative_unate")
    return perarc.Corner((arc,), "light", 1e-15, 1.0e-9, window=20e-9, step=0.1e-9)


def alone_rows(cell, corner, models, cells_file, kit, folder):
    found = []
    for place, shifts in enumerate(SAMPLES):
        rows = perarc.sample_rows(cell, [corner], shifts, SUPPLY, models, cells_file, kit, folder / f"alone_{place}",
                                  "test")
        found += [dict(row, sample=place) for row in rows]
    return found


def assert_same_rows(together, alone):
    assert [(row["sample"], row["edge"]) for row in together] == [(row["sample"], row["edge"]) for row in alone]
    for first, second in zip(together, alone):
        assert first["status"] == second["status"] == "ok"
        assert first["delay_s"] == pytest.approx(second["delay_s"], rel=1e-6)
        assert first["transition_s"] == pytest.approx(second["transition_s"], rel=1e-6)


@pytest.fixture(scope="module")
def inverter_alone(kit, inverter, ngspice):
    cell, cells_file, folder = inverter
    return alone_rows(cell, light_corner(cell), devices.model_lines(kit, "tt"), cells_file, kit, folder / "samples")


def test_samples_in_one_deck_give_each_sample_its_own_figures(kit, inverter, inverter_alone, ngspice):
    cell, cells_file, folder = inverter
    assert sorted(device.name for device in cell.transistors) == ["XN0", "XP0"]
    models = devices.model_lines(kit, "tt")
    together = perarc.samples_rows(cell, [light_corner(cell)], SAMPLES, SUPPLY, models, cells_file, kit,
                                   folder / "together", "test")
    for row in together:
        print(f"sample {row['sample']} {row['edge']}: delay {row['delay_s']:.6g} s, transition "
              f"{row['transition_s']:.6g} s")
    assert_same_rows(together, inverter_alone)
    deck = (folder / "together" / "deck.cir").read_text()
    assert deck.count("alterparam s_xn0=") == 3 and "of 3 samples" in deck
    assert not list((folder / "together").glob("sample_*"))

    # The samples differ enough that a mix-up would show
    delays = {row["sample"]: row["delay_s"] for row in together if row["edge"] == "rise"}
    assert min(abs(delays[first] - delays[second]) / delays[first] for first, second in ((0, 1), (1, 2), (0, 2))) > 0.01


def test_a_rejected_deck_of_many_samples_runs_one_deck_per_sample(kit, inverter, inverter_alone, ngspice,
                                                                    monkeypatch):
    cell, cells_file, folder = inverter
    models = devices.model_lines(kit, "tt")
    original = perarc.deck

    # Break only the deck of many samples, with an instance of a subcircuit that the library does not hold
    def deck(cell, corners, shifts, *arguments, **options):
        text = original(cell, corners, shifts, *arguments, **options)
        return text.replace(".save", "xbroken vdd 0 nocell\n.save", 1) if isinstance(shifts, list) else text

    monkeypatch.setattr(perarc, "deck", deck)
    where = folder / "rejected"
    rows = perarc.samples_rows(cell, [light_corner(cell)], SAMPLES, SUPPLY, models, cells_file, kit, where, "test")
    log = (where / "deck.log").read_text() + (where / "deck.exe.log").read_text()
    print(f"rejected deck: {[line for line in log.splitlines() if 'nocell' in line][:1]}")
    assert "nocell" in log
    assert sorted(path.name for path in where.glob("sample_*")) == ["sample_0", "sample_1", "sample_2"]
    assert_same_rows(rows, inverter_alone)
