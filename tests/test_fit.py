# Delay-versus-shift fit

import math

import numpy as np
import pytest

from ixtrap import fit, netlist, opensta
from ixtrap.opensta import Stage, TimingPath


@pytest.fixture(scope="module")
def cells(kit):
    return netlist.read_cells(kit.file(kit.cell_netlist), opensta.design_cells())


def stage(index, instance, cell, pin, edge="rise"):
    other = "fall" if edge == "rise" else "rise"
    return Stage(index, instance, cell, f"{instance}/{pin}", f"{instance}/Y", edge, other, 1.0, 1.0)


def test_terms_of_a_nand2_and_the_flip_flop(cells):
    nand = fit.stage_terms(stage(2, "u_nand2", "sg13g2_nand2_1", "A"), cells["sg13g2_nand2_1"])
    assert nand.transistors == ("XN0", "XN1", "XP0", "XP1")
    assert nand.crosses == (("XN0", "XN1"),)
    assert nand.slew and nand.count == 1 + 8 + 1 + 1
    flop = fit.stage_terms(stage(1, "launch", "sg13g2_dfrbp_1", "CLK"), cells["sg13g2_dfrbp_1"])
    # The clock drives single inverters, so the flip-flop has no pair: 34 linear, 34 squared and the intercept
    assert flop.crosses == () and not flop.slew and flop.count == 69


def test_terms_of_the_a21oi_stacks(cells):
    terms = fit.stage_terms(stage(2, "u_a21oi", "sg13g2_a21oi_1", "A1"), cells["sg13g2_a21oi_1"])
    assert set(terms.crosses) == {("XN1", "XN2"), ("XP0", "XP1"), ("XP0", "XP2"), ("XP1", "XP2")}
    with pytest.raises(fit.FitError, match="no transistor has its gate on the switching input Z"):
        fit.stage_terms(stage(2, "u_a21oi", "sg13g2_a21oi_1", "Z"), cells["sg13g2_a21oi_1"])


def synthetic(rows, seed=1):
    """Two stages with a known quadratic law in log delay and log slew, the second taking the first's slew."""
    generator = np.random.default_rng(seed)
    first = fit.StageTerms(1, "a", ("X1", "X2"), (("X1", "X2"),), False)
    second = fit.StageTerms(2, "b", ("Y1", "Y2", "Y3"), (), True)
    shifts = {(instance, name): generator.normal(0, 20, rows) for instance, names in (("a", first.transistors),
                                                                                      ("b", second.transistors))
              for name in names}
    laws = {1: (np.array([math.log(5e-9), 0.20, -0.05, 0.03, 0.01, 0.02]),
                np.array([math.log(2e-9), 0.10, 0.04, 0.01, 0.00, 0.01])),
            2: (np.array([math.log(8e-9), 0.15, 0.10, -0.08, 0.02, 0.01, 0.03, 0.30]),
                np.array([math.log(3e-9), 0.05, 0.06, 0.07, 0.01, 0.00, 0.02, 0.20]))}
    slews, delays, previous = [], [], None
    for terms in (first, second):
        matrix = fit.features(terms, {name: shifts[(terms.instance, name)] for name in terms.transistors}, previous)
        delays.append(np.exp(matrix @ laws[terms.stage][0]))
        previous = np.exp(matrix @ laws[terms.stage][1])
        slews.append(previous)
    return (first, second), shifts, delays, slews, laws


def test_fit_recovers_a_known_quadratic_law():
    terms, shifts, delays, slews, laws = synthetic(400)
    path = TimingPath("p", "rise", [], 0.0, "c/D")
    model = fit.train(path, terms, shifts, delays, slews, "synthetic", extend=False)
    for stage_model in model.stages:
        delay, slew = laws[stage_model.terms.stage]
        assert stage_model.delay == pytest.approx(delay, abs=1e-6)
        assert stage_model.slew == pytest.approx(slew, abs=1e-6)
    total, _ = model.predict(shifts)
    assert total == pytest.approx(delays[0] + delays[1], rel=1e-6)


def test_fit_with_fewer_than_five_samples_per_coefficient_is_refused():
    # In the specified form the second stage has 8 coefficients, so 40 samples are the least
    terms, shifts, delays, slews, _ = synthetic(39)
    path = TimingPath("p", "rise", [], 0.0, "c/D")
    with pytest.raises(fit.FitError, match="39 training samples for 8 coefficients; the fit needs 5 per coefficient"):
        fit.train(path, terms, shifts, delays, slews, "synthetic", extend=False)
    terms, shifts, delays, slews, _ = synthetic(40)
    fit.train(path, terms, shifts, delays, slews, "synthetic", extend=False)
    # Extended, it has 1 + 3 + 3 + 3 pairs + 3 cubes + the slew, its square and 3 products: 18, so 90 samples
    terms, shifts, delays, slews, _ = synthetic(89)
    with pytest.raises(fit.FitError, match="89 training samples for 18 coefficients; the fit needs 5 per coefficient"):
        fit.train(path, terms, shifts, delays, slews, "synthetic")
    terms, shifts, delays, slews, _ = synthetic(90)
    model = fit.train(path, terms, shifts, delays, slews, "synthetic")
    assert model.stages[1].terms.count == 18 and len(model.stages[1].delay) == 18


def test_extended_terms_recover_a_known_law():
    """A law with pairs among the strongest transistors, cubes and slew products, given its terms."""
    generator = np.random.default_rng(3)
    first = fit.StageTerms(1, "a", ("X1", "X2", "X3"), (), False, ("X2", "X1"), ("X2",))
    second = fit.StageTerms(2, "b", ("Y1", "Y2"), (("Y1", "Y2"),), True, ("Y2", "Y1"), ("Y2", "Y1"))
    # The stack pair of the second stage is not repeated among its strongest pairs
    assert first.pairs == (("X1", "X2"),) and second.pairs == ()
    assert first.count == 1 + 6 + 1 + 1 and second.count == 1 + 4 + 1 + 2 + 1 + 1 + 2
    shifts = {(instance, name): generator.normal(0, 20, 300) for instance, names in (("a", first.transistors),
                                                                                     ("b", second.transistors))
              for name in names}
    laws = {1: (generator.normal(0, 0.05, first.count), generator.normal(0, 0.05, first.count)),
            2: (generator.normal(0, 0.05, second.count), generator.normal(0, 0.05, second.count))}
    for law in laws.values():
        law[0][0], law[1][0] = math.log(5e-9), math.log(2e-9)
    delays, slews, previous = [], [], None
    for terms in (first, second):
        matrix = fit.features(terms, {name: shifts[(terms.instance, name)] for name in terms.transistors}, previous)
        # Columns: the slew's square follows its log, then one product per strongest transistor in their order
        if terms.slew:
            log_slew = np.log(previous / 1e-9)
            assert matrix[:, -3] == pytest.approx(log_slew ** 2)
            assert matrix[:, -2] == pytest.approx(log_slew * shifts[("b", "Y2")] / 10)
        delays.append(np.exp(matrix @ laws[terms.stage][0]))
        previous = np.exp(matrix @ laws[terms.stage][1])
        slews.append(previous)
    path = TimingPath("p", "rise", [], 0.0, "c/D")
    model = fit.train(path, (first, second), shifts, delays, slews, "synthetic")
    for stage_model in model.stages:
        assert stage_model.terms.strong in (("X2", "X1"), ("Y2", "Y1"))
        assert stage_model.delay == pytest.approx(laws[stage_model.terms.stage][0], abs=1e-6)
        assert stage_model.slew == pytest.approx(laws[stage_model.terms.stage][1], abs=1e-6)


def test_strongest_transistors_in_both_orders_and_on_a_tie():
    terms = fit.StageTerms(1, "a", ("XA", "XB", "XC"), (), False)
    generator = np.random.default_rng(5)
    shifts = {name: generator.normal(0, 10, 200) for name in terms.transistors}
    matrix = fit.features(terms, shifts)
    spread = matrix[:, 1:4].std(axis=0)
    # Coefficients that give XB, then XA, the largest spread, and the same in the other order
    for first, second, third in ((1, 0, 2), (0, 1, 2), (2, 1, 0)):
        weights = np.zeros(matrix.shape[1])
        weights[1 + first], weights[1 + second], weights[1 + third] = 3 / spread[first], -2 / spread[second], \
            1 / spread[third]
        ranked = fit.strongest(terms, matrix, weights, 2)
        assert ranked == (terms.transistors[first], terms.transistors[second])
    # Equal spreads go to the name that sorts first
    weights = np.zeros(matrix.shape[1])
    weights[1:4] = 1 / spread
    assert fit.strongest(terms, matrix, weights, 3) == ("XA", "XB", "XC")


def test_garbled_training_values_fail():
    terms, shifts, delays, slews, _ = synthetic(100)
    path = TimingPath("p", "rise", [], 0.0, "c/D")
    delays[1][3] = 0.0
    with pytest.raises(fit.FitError, match="a training delay or slew is not positive"):
        fit.train(path, terms, shifts, delays, slews, "synthetic")
    terms, shifts, delays, slews, _ = synthetic(100)
    slews[0][5] = math.nan
    with pytest.raises(fit.FitError, match=r"stage 1 \(a\) slew: a training value is not finite"):
        fit.train(path, terms, shifts, delays, slews, "synthetic")


def test_held_out_bound_just_past_and_just_inside():
    # 5 % of 100 ns, and 2 ps where 5 % is smaller (10 ps delays)
    for measured, step in ((100e-9, 5e-9), (10e-12, 2e-12)):
        for share, past in ((0.999, False), (1.001, True)):
            for sign in (1, -1):
                found = fit.held_out_share([measured + sign * share * step], [measured])
                assert (found[0] > 1) == past and found[0] == pytest.approx(share)
    with pytest.raises(fit.FitError, match="do not match"):
        fit.held_out_share([1.0, 2.0], [1.0])
    with pytest.raises(fit.FitError, match="not finite"):
        fit.held_out_share([math.nan], [1.0])


def test_rms_error():
    assert fit.rms_error_pct([1.01, 0.99], [1.0, 1.0]) == pytest.approx(1.0)
