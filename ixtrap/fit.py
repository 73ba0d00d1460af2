# Delay-versus-shift fit

import itertools
import math
from dataclasses import dataclass, replace

import lmfit
import numpy as np

# Every coefficient needs this many training samples
SAMPLES_PER_COEFFICIENT = 5

# Held-out error bound: 5 % of the Monte Carlo delay or 2 ps, whichever is larger
HELD_OUT_SHARE, HELD_OUT_S = 0.05, 2e-12

# Shifts enter the fit in units of 10 mV, and slews in ns, so that the coefficients are of one scale
SHIFT_UNIT_MV = 10.0
SLEW_UNIT_S = 1e-9

# Beyond the specified form, each stage's strongest transistors (ranked on the training rows by the spread that
# their linear term gives the stage's log delay in the specified form) gain pairs among themselves, the first of
# them cubes, and the previous slew gains its square and its products with their shifts. Without these terms the
# specified form misses the held-out bound at V_th,sup (see the user guide's fit section and design_review.rst).
STRONG_TRANSISTORS = 8
CUBIC_TRANSISTORS = 4


class FitError(Exception):
    pass


@dataclass(frozen=True)
class StageTerms:
    """The terms of one stage: its transistors, the pairs of one series stack on its switching input, whether the
    previous stage's slew enters, and the strongest transistors with their extra terms (none in the specified
    form)."""
    stage: int
    instance: str
    transistors: tuple
    crosses: tuple
    slew: bool
    strong: tuple = ()
    cubic: tuple = ()

    @property
    def pairs(self):
        """Pairs among the strongest transistors that are not already stack pairs."""
        known = set(self.crosses) | {(second, first) for first, second in self.crosses}
        return tuple(pair for pair in itertools.combinations(sorted(self.strong), 2) if pair not in known)

    @property
    def count(self):
        slew = (2 + len(self.strong) if self.strong else 1) if self.slew else 0
        return 1 + 2 * len(self.transistors) + len(self.crosses) + len(self.pairs) + len(self.cubic) + slew


def stacks(cell):
    """Transistors of one polarity joined source to drain through nets inside the cell."""
    inner = {net for device in cell.transistors for net in (device.drain, device.source)} - set(cell.ports)
    groups = {device.name: {device.name} for device in cell.transistors}
    for net in sorted(inner):
        on_net = [device for device in cell.transistors if net in (device.drain, device.source)]
        for first, second in itertools.combinations(on_net, 2):
            if first.polarity == second.polarity:
                merged = groups[first.name] | groups[second.name]
                for name in merged:
                    groups[name] = merged
    return {name: frozenset(group) for name, group in groups.items()}


def stage_terms(stage, cell):
    """Terms of a stage from its cell: every transistor, and the pairs within each stack that the switching
    input's transistors belong to."""
    port = stage.input_pin.rsplit("/", 1)[1]
    names = tuple(sorted(device.name for device in cell.transistors))
    joined = stacks(cell)
    switching = [device.name for device in cell.transistors if device.gate == port]
    if not switching:
        raise FitError(f"{cell.name}: no transistor has its gate on the switching input {port}")
    members = sorted({name for start in switching for name in joined[start] if len(joined[start]) > 1})
    crosses = []
    for first, second in itertools.combinations(members, 2):
        if joined[first] == joined[second]:
            crosses.append((first, second))
    return StageTerms(stage.index, stage.instance, names, tuple(crosses), stage.index > 1)


def features(terms, shifts_mV, slew_s=None):
    """The design matrix of a stage: intercept, shifts, their squares, the stack pairs, the pairs among the
    strongest transistors and the cubes of the first of them, and the log of the previous stage's slew with, where
    the stage has strongest transistors, its square and its products with their shifts. shifts_mV maps a
    transistor to its shifts over the rows."""
    columns = [np.ones_like(np.asarray(shifts_mV[terms.transistors[0]], dtype=float))]
    scaled = {name: np.asarray(shifts_mV[name], dtype=float) / SHIFT_UNIT_MV for name in terms.transistors}
    columns += [scaled[name] for name in terms.transistors]
    columns += [scaled[name] ** 2 for name in terms.transistors]
    columns += [scaled[first] * scaled[second] for first, second in terms.crosses]
    columns += [scaled[first] * scaled[second] for first, second in terms.pairs]
    columns += [scaled[name] ** 3 for name in terms.cubic]
    if terms.slew:
        if slew_s is None:
            raise FitError(f"stage {terms.stage} ({terms.instance}) needs the previous stage's slew")
        slew = np.asarray(slew_s, dtype=float)
        if not (np.isfinite(slew).all() and (slew > 0).all()):
            raise FitError(f"stage {terms.stage} ({terms.instance}): a previous slew is not a positive number")
        log_slew = np.log(slew / SLEW_UNIT_S)
        columns.append(log_slew)
        if terms.strong:
            columns.append(log_slew ** 2)
            columns += [log_slew * scaled[name] for name in terms.strong]
    return np.column_stack(columns)


def least_squares(matrix, target, label):
    """Coefficients of a linear model by lmfit, refused when a coefficient has fewer than five samples."""
    rows, count = matrix.shape
    if rows < SAMPLES_PER_COEFFICIENT * count:
        raise FitError(f"{label}: {rows} training samples for {count} coefficients; the fit needs "
                       f"{SAMPLES_PER_COEFFICIENT} per coefficient, {SAMPLES_PER_COEFFICIENT * count}")
    if not np.isfinite(target).all():
        raise FitError(f"{label}: a training value is not finite")
    # Start lmfit at the linear least-squares solution, so that Levenberg-Marquardt only confirms it
    start, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    parameters = lmfit.Parameters()
    for index in range(count):
        parameters.add(f"c{index}", value=float(start[index]))
    names = [f"c{index}" for index in range(count)]

    def residual(values):
        return matrix @ np.fromiter((values[name].value for name in names), float, count) - target

    found = lmfit.minimize(residual, parameters, method="leastsq")
    if not found.success:
        raise FitError(f"{label}: the least-squares fit did not converge: {found.message}")
    return np.array([found.params[name].value for name in names])


@dataclass
class StageModel:
    terms: StageTerms
    delay: np.ndarray
    slew: np.ndarray


@dataclass
class PathModel:
    """log delay and log slew of every stage of one path edge; the path delay is the sum of its stages."""
    path: str
    edge: str
    stages: list

    def predict(self, shifts_mV):
        """Path delay and stage delays for the rows of shifts_mV, which maps (instance, transistor) to shifts;
        each stage takes the slew that the model gives the stage before it."""
        slew = None
        delays = []
        for model in self.stages:
            terms = model.terms
            matrix = features(terms, {name: shifts_mV[(terms.instance, name)] for name in terms.transistors}, slew)
            delays.append(np.exp(matrix @ model.delay))
            slew = np.exp(matrix @ model.slew)
        return np.sum(delays, axis=0), delays


def strongest(terms, matrix, coefficients, count=STRONG_TRANSISTORS):
    """The stage's transistors ranked by the spread that their linear term gives its log delay over the training
    rows (the coefficient's size times the shift's standard deviation), the first count of them; a tie goes to
    the name that sorts first."""
    linear = matrix[:, 1:1 + len(terms.transistors)]
    weight = np.abs(coefficients[1:1 + len(terms.transistors)]) * linear.std(axis=0)
    order = sorted(range(len(terms.transistors)), key=lambda place: (-weight[place], terms.transistors[place]))
    return tuple(terms.transistors[place] for place in order[:count])


def extended(terms, shifts, previous, delays, label, strong=STRONG_TRANSISTORS, cubic=CUBIC_TRANSISTORS):
    """The stage's terms with its strongest transistors, ranked on the specified form's fit of the training rows."""
    if terms.strong or terms.cubic:
        return terms
    matrix = features(terms, shifts, previous)
    ranked = strongest(terms, matrix, least_squares(matrix, np.log(delays), f"{label} ranking"), strong)
    return replace(terms, strong=ranked, cubic=ranked[:cubic])


def train(path, terms, shifts_mV, stage_delays, stage_slews, label, extend=True, strong=STRONG_TRANSISTORS,
          cubic=CUBIC_TRANSISTORS):
    """A path model from training rows: shifts_mV maps (instance, transistor) to shifts over the rows, and
    stage_delays and stage_slews hold the measured figures of each stage over the same rows. With extend, each
    stage gains the terms of its strongest transistors (strong of them, the first cubic with cubes); without, it
    keeps the terms that it is given."""
    stages = []
    for index, stage_terms_ in enumerate(terms):
        previous = stage_slews[index - 1] if stage_terms_.slew else None
        shifts = {name: shifts_mV[(stage_terms_.instance, name)] for name in stage_terms_.transistors}
        name = f"{label} stage {stage_terms_.stage} ({stage_terms_.instance})"
        delays, slews = np.asarray(stage_delays[index], float), np.asarray(stage_slews[index], float)
        if (delays <= 0).any() or (slews <= 0).any():
            raise FitError(f"{name}: a training delay or slew is not positive")
        if extend and strong:
            stage_terms_ = extended(stage_terms_, shifts, previous, delays, name, strong, cubic)
        matrix = features(stage_terms_, shifts, previous)
        stages.append(StageModel(stage_terms_, least_squares(matrix, np.log(delays), f"{name} delay"),
                                 least_squares(matrix, np.log(slews), f"{name} slew")))
    return PathModel(path.name, path.edge, stages)


def held_out_share(predicted, measured):
    """Errors of predicted path delays against the Monte Carlo, as a share of 5 % or 2 ps, whichever is larger."""
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    if predicted.shape != measured.shape or measured.size == 0:
        raise FitError("held-out delays and predictions do not match")
    if not (np.isfinite(measured).all() and np.isfinite(predicted).all()):
        raise FitError("a held-out delay or prediction is not finite")
    return np.abs(predicted - measured) / np.maximum(HELD_OUT_SHARE * np.abs(measured), HELD_OUT_S)


def rms_error_pct(predicted, measured):
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    return 100 * math.sqrt(float(np.mean((predicted / measured - 1) ** 2)))
