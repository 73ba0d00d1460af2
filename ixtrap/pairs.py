# Matched pairs

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import extract, progress, spice
from .config import POLARITIES
from .devices import SIZES, reference_thresholds
from .variability import (BOOTSTRAP_POPULATION, KIT_PAIRS_POPULATION, PAIRS_POPULATION, Devices, Model,
                          VariabilityError, draw_vectors, generator)

# The kit defines its mismatch model at the typical corner only (mos_tt_mismatch)
CORNER = "tt"
KIT_MODELS = ".lib cornerMOSlv.lib mos_tt_mismatch"
SIDES = ("L", "R")


class PairsError(Exception):
    pass


# Populations

POPULATION_COLUMNS = ("population", "polarity", "size", "w_um", "l_um", "pair", "side", "path", "x", "y",
                      "time_zero_mV", "systematic_mV", "mean_shift_mV", "dependent_mV")
POPULATIONS = ("planted", "kit")


def group_number(polarity, size):
    return 10 * POLARITIES.index(polarity) + size


def _paths(polarity, size, pairs):
    digits = len(str(pairs - 1))
    return [f"{polarity}{size}.p{pair:0{digits}d}.{side}" for pair in range(pairs) for side in SIDES]


def planted_population(model, polarity, size, pairs, G0_mV, G1, mean_shift_mV):
    """Pairs of one size on the square of side 2: time-zero and time-dependent shifts from the sampler, with
    a Vth0 gradient G0 x and a trap-density gradient 1 + G1 x that the two devices of a pair share."""
    width, length = SIZES[size]
    paths = _paths(polarity, size, pairs)
    devices = Devices.from_rows([(path, polarity, width, length, 1) for path in paths], f"{polarity}{size} pairs")
    if list(devices.paths) != paths:
        raise PairsError(f"{polarity}{size}: the pair paths do not sort pair by pair")

    # Positions first, then the sampler's draws, from the group's one generator
    draws = generator(model.seed, PAIRS_POPULATION, group_number(polarity, size))
    position = draws.uniform(-1.0, 1.0, size=(pairs, 2))
    x = np.repeat(position[:, 0], 2)
    y = np.repeat(position[:, 1], 2)
    mean = mean_shift_mV * (1.0 + G1 * x)
    try:
        time_zero, dependent = draw_vectors(draws, model.sigma_mV(devices), model.eta_mV(devices), mean)
    except VariabilityError as error:
        raise PairsError(f"{polarity}{size} pairs: {error}") from None
    return pd.DataFrame({
        "population": "planted", "polarity": polarity, "size": size, "w_um": width, "l_um": length,
        "pair": np.repeat(np.arange(pairs), 2), "side": np.tile(SIDES, pairs), "path": paths,
        "x": x, "y": y, "time_zero_mV": time_zero, "systematic_mV": G0_mV * x,
        "mean_shift_mV": mean, "dependent_mV": dependent[0],
    })


def kit_population(polarity, size, pairs):
    """Pairs of one size whose only spread is the kit's own mismatch model, drawn by ngspice."""
    width, length = SIZES[size]
    count = 2 * pairs
    return pd.DataFrame({
        "population": "kit", "polarity": polarity, "size": size, "w_um": width, "l_um": length,
        "pair": np.repeat(np.arange(pairs), 2), "side": np.tile(SIDES, pairs),
        "path": [f"kit.{path}" for path in _paths(polarity, size, pairs)],
        "x": np.zeros(count), "y": np.zeros(count), "time_zero_mV": np.zeros(count),
        "systematic_mV": np.zeros(count), "mean_shift_mV": np.zeros(count), "dependent_mV": np.zeros(count),
    })


def write_population(frame, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(path, index=False, float_format="%.9g")


def read_population(path):
    """A population file, checked row by row: every pair has one L and one R device of a known size."""
    path = Path(path)
    if not path.is_file():
        raise PairsError(f"missing population file {path}")
    try:
        frame = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise PairsError(f"{path}: unreadable population file: {error}") from None
    missing = [column for column in POPULATION_COLUMNS if column not in frame.columns]
    if missing:
        raise PairsError(f"{path}: no column {', '.join(missing)}")
    if frame.empty:
        raise PairsError(f"{path}: the population holds no device")
    numeric = ("size", "w_um", "l_um", "pair", "x", "y", "time_zero_mV", "systematic_mV", "mean_shift_mV",
               "dependent_mV")
    for column in numeric:
        values = pd.to_numeric(frame[column], errors="coerce")
        bad = ~np.isfinite(values.to_numpy(dtype=float))
        if bad.any():
            row = int(np.argmax(bad))
            raise PairsError(f"{path}: device {frame['path'].iloc[row]} (line {row + 2}) has {column} = "
                             f"{frame[column].iloc[row]!r}, not a finite number")
        frame[column] = values
    for row in frame.itertuples():
        where = f"{path}: device {row.path} (line {row.Index + 2})"
        if row.population not in POPULATIONS:
            raise PairsError(f"{where} has population {row.population!r} (known: {', '.join(POPULATIONS)})")
        if row.polarity not in POLARITIES:
            raise PairsError(f"{where} has polarity {row.polarity!r} (known: {', '.join(POLARITIES)})")
        if row.size not in SIZES or SIZES[int(row.size)] != (row.w_um, row.l_um):
            raise PairsError(f"{where}: size {row.size!r} with W {row.w_um!r} um and L {row.l_um!r} um "
                             "is not a size of the array")
        if row.side not in SIDES:
            raise PairsError(f"{where} has side {row.side!r}, not L or R")
        if row.dependent_mV < 0 or row.mean_shift_mV < 0:
            raise PairsError(f"{where} has a negative time-dependent shift")
    repeated = frame["path"][frame["path"].duplicated()]
    if not repeated.empty:
        raise PairsError(f"{path}: device {repeated.iloc[0]} is listed twice")
    frame["size"] = frame["size"].astype(int)
    frame["pair"] = frame["pair"].astype(int)
    counts = frame.groupby(["population", "polarity", "size", "pair"])["side"].agg(lambda sides: "".join(sorted(sides)))
    broken = counts[counts != "LR"]
    if not broken.empty:
        population, polarity, size, pair = broken.index[0]
        raise PairsError(f"{path}: pair {pair} of {population} {polarity}{size} has sides "
                         f"'{broken.iloc[0]}', not one L and one R")
    pairs = counts.groupby(level=[0, 1, 2]).size()
    if (pairs < 2).any():
        population, polarity, size = pairs.index[int(np.argmax(pairs.to_numpy() < 2))]
        raise PairsError(f"{path}: {population} {polarity}{size} has one pair; a variance needs two")
    return frame


# Window decks

@dataclass(frozen=True)
class Window:
    """A gate sweep of abs(Vgs) around a threshold, on the grid of its step."""
    start_V: float
    stop_V: float
    step_V: float

    @classmethod
    def around(cls, centre_V, width_mV, step_mV):
        steps = int(round(width_mV / step_mV))
        first = int(round((1000 * centre_V - width_mV / 2) / step_mV))
        return cls(first * step_mV / 1000, (first + steps) * step_mV / 1000, step_mV / 1000)

    @property
    def axis(self):
        count = int(round((self.stop_V - self.start_V) / self.step_V)) + 1
        return np.round(self.start_V + self.step_V * np.arange(count), 9)


@dataclass(frozen=True)
class WindowJob:
    name: str
    folder: Path
    kit: object
    deck: str
    paths: tuple
    w_um: float
    l_um: float
    window: Window
    i_crit_A: float


def _device_lines(polarity, width, length, shifts_V):
    lines = []
    for index, shift in enumerate(shifts_V):
        if polarity == "nmos":
            # Internal gate below the terminal by the shift
            lines += [f"vs{index} dn d{index} dc 0", f"vt{index} gn g{index} dc {shift:.9g}",
                      f"x{index} d{index} g{index} 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1"]
        else:
            # Internal gate above the terminal by the shift
            lines += [f"vs{index} dp d{index} dc 0", f"vt{index} g{index} gp dc {shift:.9g}",
                      f"x{index} d{index} g{index} 0 0 sg13_lv_pmos w={width}u l={length}u ng=1 m=1"]
    return "\n".join(lines)


def window_deck(polarity, width, length, shifts_V, window, vds_V, temp, models, seed=None):
    if polarity == "nmos":
        lines = "* nMOS on the lines as forced"
    else:
        lines = "* pMOS lines are the forced lines negated\negp gp 0 gn 0 -1\nedp dp 0 dn 0 -1"
    count = len(shifts_V)
    saves = "\n".join(".save " + " ".join(f"i(vs{index})" for index in range(start, min(start + 50, count)))
                      for start in range(0, count, 50))
    random = "* no random draw in this deck" if seed is None else f"* the kit's mismatch draws\n.option seed={seed}"
    return spice.render("pair_window.cir", models=models, temp=f"{temp:g}", random=random, vds=f"{vds_V:.9g}",
                        lines=lines, devices=_device_lines(polarity, width, length, shifts_V), saves=saves,
                        start=f"{window.start_V:.9g}", stop=f"{window.stop_V:.9g}", step=f"{window.step_V:.9g}")


def _window_job(job):
    """Run one window deck and extract Vth,cc of each device; a device that misses its window is an error."""
    path, = spice.run(job.deck, job.folder, job.kit, name=job.name, outputs=("window.raw",))
    plots = spice.read_raw(path)
    if len(plots) != 1 or "v(gn)" not in plots[0]:
        raise spice.SpiceError(f"{path}: expected one plot with the gate line v(gn)")
    plot = plots[0]
    vgs = plot["v(gn)"]
    axis = job.window.axis
    if len(vgs) != len(axis) or np.max(np.abs(vgs - axis)) > 1e-6:
        raise spice.SpiceError(f"{path}: the gate points differ from the window {job.window.start_V:g} to "
                               f"{job.window.stop_V:g} V")
    found = np.empty(len(job.paths))
    for index, device in enumerate(job.paths):
        key = f"i(vs{index})"
        if key not in plot:
            raise spice.SpiceError(f"{path}: no current of device {device} ({key})")
        try:
            found[index] = extract.vth_cc(device, vgs, plot[key], job.w_um, job.l_um, job.i_crit_A)
        except extract.ExtractionError as error:
            raise PairsError(f"{job.folder / job.name}.cir: the window {job.window.start_V:g} to "
                             f"{job.window.stop_V:g} V misses the threshold of device {device}: {error}") from None
    return job.name, found


def _chunks(pairs, deck_devices):
    decks = max(1, math.ceil(2 * pairs / deck_devices))
    return [chunk for chunk in np.array_split(np.arange(pairs), decks) if len(chunk)]


def measure(kit, population, vth_cc_V, mean_shift_mV, settings, devices_settings, temp, folder, workers=1,
            models=None, seed=0, say=print):
    """Vth,cc of every device fresh and, for the planted population, after its stress shift.

    vth_cc_V maps (polarity, size) to the device step's Vth,cc, which centres the fresh window; the stressed
    window is moved up by the polarity's mean shift. Returns the population with vth0_mV, vth_stressed_mV and
    dvth_mV."""
    folder = Path(folder)
    population = population.reset_index(drop=True)
    planted_models = models or kit.corner_lib(CORNER)
    vds = devices_settings["idvg_vds_mV"] / 1000
    i_crit = devices_settings["i_crit_nA"] * 1e-9
    jobs, places = [], {}
    for (name, polarity, size), group in population.groupby(["population", "polarity", "size"], sort=True):
        group = group.sort_values(["pair", "side"])
        width, length = SIZES[size]
        conditions = ("fresh", "stressed") if name == "planted" else ("fresh",)
        numbers = np.sort(group["pair"].unique())
        for part, chunk in enumerate(_chunks(len(numbers), settings["deck_devices"])):
            rows = group[group["pair"].isin(numbers[chunk])]
            for condition in conditions:
                centre = vth_cc_V[(polarity, size)]
                shift = rows["time_zero_mV"] + rows["systematic_mV"]
                if condition == "stressed":
                    centre += mean_shift_mV[polarity] / 1000
                    shift = shift + rows["dependent_mV"]
                window = Window.around(centre, settings["window_mV"], settings["window_step_mV"])
                deck_name = f"{name}_{polarity}{size}_{condition}_{part}"
                deck_seed = None
                if name == "kit":
                    deck_seed = int(np.random.SeedSequence(
                        [seed, KIT_PAIRS_POPULATION, group_number(polarity, size), part]).generate_state(1)[0] >> 1)
                deck = window_deck(polarity, width, length, (shift / 1000).to_numpy(), window, vds, temp,
                                   KIT_MODELS if name == "kit" else planted_models, deck_seed)
                jobs.append(WindowJob(deck_name, folder / deck_name, kit, deck, tuple(rows["path"]), width, length,
                                      window, i_crit))
                places[deck_name] = (rows.index, condition, window)

    # Sweep every deck
    found = dict(progress.results(_window_job, jobs, "pairs", say, workers))

    measured = population.copy()
    measured["vth0_mV"] = np.nan
    measured["vth_stressed_mV"] = np.nan
    measured["window_margin_mV"] = np.inf
    for name, values in found.items():
        index, condition, window = places[name]
        column = "vth0_mV" if condition == "fresh" else "vth_stressed_mV"
        measured.loc[index, column] = 1000 * values
        margin = 1000 * np.minimum(values - window.start_V, window.stop_V - values)
        measured.loc[index, "window_margin_mV"] = np.minimum(measured.loc[index, "window_margin_mV"], margin)
    measured["dvth_mV"] = measured["vth_stressed_mV"] - measured["vth0_mV"]
    return measured, len(jobs)


def least_margin(measured):
    """The device whose threshold came closest to an edge of its window, and that distance in mV."""
    if measured.empty or not np.isfinite(measured["window_margin_mV"]).all():
        raise PairsError("no complete window margin to judge")
    row = measured.loc[measured["window_margin_mV"].idxmin()]
    return row["path"], float(row["window_margin_mV"])


# Estimators

def pair_variance(left, right):
    """Random variance from matched pairs: the variance of the L - R differences, halved (along the last axis)."""
    return np.var(np.asarray(left) - np.asarray(right), axis=-1, ddof=1) / 2


def single_variance(left, right):
    """Variance of every single device, left and right together (along the last axis)."""
    return np.var(np.concatenate([np.asarray(left), np.asarray(right)], axis=-1), axis=-1, ddof=1)


def eta(variance_mV2, mean_shift_mV):
    """eta = random dVth variance / (2 <dVth>)."""
    mean = np.asarray(mean_shift_mV, dtype=float)
    if not np.all(mean > 0):
        raise PairsError("the mean shift is not positive, so eta is undefined")
    return np.asarray(variance_mV2) / (2 * mean)


def slope_through_origin(x, y, weights=None):
    """Least-squares slope of y = b x through the origin; y may carry more axes after the points' axis."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    weights = np.ones_like(x) if weights is None else np.asarray(weights, dtype=float)
    if x.ndim != 1 or len(x) == 0 or y.shape[0] != len(x) or weights.shape != x.shape:
        raise PairsError(f"a slope needs points: {x.shape} abscissae, {y.shape} values, {weights.shape} weights")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(weights))):
        raise PairsError("a slope point or weight is not finite")
    if not np.all(x > 0) or not np.all(weights > 0):
        raise PairsError("every abscissa and weight of a slope must be positive")
    shape = (-1,) + (1,) * (y.ndim - 1)
    x, weights = x.reshape(shape), weights.reshape(shape)
    return np.sum(weights * x * y, axis=0) / np.sum(weights * x * x, axis=0)


def area_weights(inverse_area, pairs):
    """Weights of the area slopes. A variance's standard error is proportional to its value and falls as one
    over the square root of its pair count, so each point is weighted by pairs / (1/A_G)^2."""
    return np.asarray(pairs, dtype=float) / np.asarray(inverse_area, dtype=float) ** 2


@dataclass
class Group:
    """The pairs of one size and polarity, as arrays over pairs in pair order."""
    polarity: str
    size: int
    area_um2: float
    vth0: tuple
    dvth: tuple = None

    @property
    def pairs(self):
        return len(self.vth0[0])


def groups(measured):
    """Pairs of each polarity and size of one population, in sorted order."""
    found = []
    for (polarity, size), frame in measured.groupby(["polarity", "size"], sort=True):
        sides = {}
        for column in ("vth0_mV", "dvth_mV"):
            if column not in frame or frame[column].isna().all():
                continue
            if frame[column].isna().any():
                raise PairsError(f"{polarity}{size}: {column} is missing for some devices")
            table = frame.pivot(index="pair", columns="side", values=column)
            sides[column] = (table["L"].to_numpy(dtype=float), table["R"].to_numpy(dtype=float))
        if "vth0_mV" not in sides:
            raise PairsError(f"{polarity}{size}: no fresh threshold")
        width, length = SIZES[int(size)]
        found.append(Group(polarity, int(size), width * length, sides["vth0_mV"], sides.get("dvth_mV")))
    if not found:
        raise PairsError("no pair to estimate from")
    return found


def _group_estimates(group, picks=None):
    """Single-device and matched-pair estimates of one group; picks (resamples, pairs) resamples the pairs."""
    def take(values):
        return values if picks is None else values[picks]

    left, right = take(group.vth0[0]), take(group.vth0[1])
    found = {"single_var_vth0_mV2": single_variance(left, right), "matched_var_vth0_mV2": pair_variance(left, right)}
    if group.dvth is not None:
        left, right = take(group.dvth[0]), take(group.dvth[1])
        mean = (np.mean(left, axis=-1) + np.mean(right, axis=-1)) / 2
        found["mean_dvth_mV"] = mean
        found["single_var_dvth_mV2"] = single_variance(left, right)
        found["matched_var_dvth_mV2"] = pair_variance(left, right)
        found["single_eta_mV"] = eta(found["single_var_dvth_mV2"], mean)
        found["matched_eta_mV"] = eta(found["matched_var_dvth_mV2"], mean)
    return found


def _pooled(polarity_groups, per_group):
    """A_Vth and B_eta of one polarity: slopes against 1/A_G through the origin over its sizes."""
    inverse = np.array([1 / group.area_um2 for group in polarity_groups])
    weights = area_weights(inverse, [group.pairs for group in polarity_groups])
    found = {}
    for method in ("single", "matched"):
        variances = np.array([estimates[f"{method}_var_vth0_mV2"] for estimates in per_group])
        found[f"{method}_A_vth_mV_um"] = np.sqrt(slope_through_origin(inverse, variances, weights))
        if all(group.dvth is not None for group in polarity_groups):
            etas = np.array([estimates[f"{method}_eta_mV"] for estimates in per_group])
            found[f"{method}_B_eta_mV_um2"] = slope_through_origin(inverse, etas, weights)
    return found


def estimate(measured):
    """Per-size and pooled estimates of one population: (sizes table, {polarity: pooled figures})."""
    found = groups(measured)
    per_group = [_group_estimates(group) for group in found]
    rows = []
    for group, estimates in zip(found, per_group):
        rows.append({"polarity": group.polarity, "size": group.size, "area_um2": group.area_um2,
                     "inverse_area_um2": 1 / group.area_um2, "pairs": group.pairs,
                     **{key: float(value) for key, value in estimates.items()}})
    pooled = {}
    for polarity in POLARITIES:
        mine = [index for index, group in enumerate(found) if group.polarity == polarity]
        if mine:
            pooled[polarity] = {key: float(value) for key, value in
                                _pooled([found[i] for i in mine], [per_group[i] for i in mine]).items()}
    return pd.DataFrame(rows), pooled


def bootstrap(measured, resamples, seed):
    """Bootstrap standard errors of every estimate: the pairs of each group are drawn again with replacement,
    resamples times, from one generator (fixed seed) in sorted group order."""
    found = groups(measured)
    draws = generator(seed, BOOTSTRAP_POPULATION, 0)
    per_group = [_group_estimates(group, draws.integers(0, group.pairs, size=(resamples, group.pairs)))
                 for group in found]
    sizes = []
    for group, estimates in zip(found, per_group):
        sizes.append({"polarity": group.polarity, "size": group.size,
                      **{f"{key}_se": float(np.std(value, ddof=1)) for key, value in estimates.items()}})
    pooled = {}
    for polarity in POLARITIES:
        mine = [index for index, group in enumerate(found) if group.polarity == polarity]
        if mine:
            replicates = _pooled([found[i] for i in mine], [per_group[i] for i in mine])
            pooled[polarity] = {f"{key}_se": float(np.std(value, ddof=1)) for key, value in replicates.items()}
    return pd.DataFrame(sizes), pooled


POOLED_UNITS = {"A_vth": "mV_um", "B_eta": "mV_um2"}


def figures(sizes, pooled, pooled_se):
    """Figures of the pairs bench by name, in the units of their names; pooled standard errors in % of their
    estimate."""
    found = {}
    for polarity, values in pooled.items():
        for method in ("single", "matched"):
            for quantity, unit in POOLED_UNITS.items():
                key = f"{method}_{quantity}_{unit}"
                if key not in values:
                    continue
                found[f"{method}_{quantity}_{polarity}_{unit}"] = values[key]
                found[f"{method}_{quantity}_se_{polarity}_pct"] = 100 * pooled_se[polarity][f"{key}_se"] / values[key]
    for row in sizes.itertuples():
        name = f"{row.polarity}{row.size}"
        for method in ("single", "matched"):
            found[f"{method}_sigma_vth0_{name}_mV"] = math.sqrt(getattr(row, f"{method}_var_vth0_mV2"))
            value = getattr(row, f"{method}_eta_mV", float("nan"))
            if np.isfinite(value):
                found[f"{method}_eta_{name}_mV"] = value
        value = getattr(row, "mean_dvth_mV", float("nan"))
        if np.isfinite(value):
            found[f"mean_dvth_{name}_mV"] = value
    return found


# The study

def stress_condition(model, settings, vnom_V):
    """The condition of the planted stress: the configured mission and age, with the array at V_nom."""
    for condition in model.conditions(vnom_V, vnom_V):
        if condition.mission == settings["mission"] and abs(condition.age_s - settings["age_s"]) <= 1e-9 * condition.age_s:
            return condition
    raise PairsError(f"no condition {settings['mission']} at {settings['age_s']:g} s")


def study(config, kit, vth, vnom_V, out, workers=1, models=None, say=print, temp=None):
    """Draw, sweep and estimate the planted population and, when configured, the kit's mismatch population.

    vth is the device step's threshold table at tt and at temp (the configuration's temperature unless given);
    its Vth,cc centres every fresh window, which is swept at the same temperature, and its nMOS size 3 and pMOS
    size 4 set the stress overdrive. Writes CSV files to out and returns the bench figures."""
    from .devices import reference_thresholds
    from .variability import Model

    settings = config.pairs_study()
    model = Model.from_config(config)
    out = Path(out)
    temp = config.kit["temp_C"] if temp is None else temp
    condition = stress_condition(model, settings, vnom_V)
    stress = reference_thresholds(vth)
    mean_shift = {polarity: model.mean_shift_mV(polarity, condition, stress) for polarity in POLARITIES}
    vth_cc = {(row.polarity, int(row.size)): abs(float(row.vth_cc_V)) for row in vth.itertuples()}
    say(f"pairs: {settings['pairs_per_size']} pairs per size, sizes {', '.join(map(str, settings['sizes']))}, "
        f"{', '.join(settings['polarities'])}; G0 {settings['G0_mV']:g} mV, G1 {settings['G1']:g}; stress "
        f"{condition.label}: mean shift " + ", ".join(f"{polarity} {mean_shift[polarity]:.3f} mV"
                                                      for polarity in settings["polarities"]))

    # Draw the populations and read them back from their files
    frames = [planted_population(model, polarity, size, settings["pairs_per_size"], settings["G0_mV"],
                                 settings["G1"], mean_shift[polarity])
              for polarity in settings["polarities"] for size in sorted(settings["sizes"])]
    if settings["kit_pairs_per_size"]:
        frames += [kit_population(polarity, size, settings["kit_pairs_per_size"])
                   for polarity in settings["polarities"] for size in sorted(settings["sizes"])]
    write_population(pd.concat(frames, ignore_index=True), out / "population.csv")
    population = read_population(out / "population.csv")

    # Sweep every window
    measured, decks = measure(kit, population, vth_cc, mean_shift, settings, config.devices,
                              temp, out / "runs", workers, models, model.seed, say)
    measured.to_csv(out / "measured.csv", index=False, float_format="%.9g")
    device, margin = least_margin(measured)
    say(f"pairs: {decks} window decks, {len(measured)} devices; least window margin {margin:.1f} mV ({device})")

    # Estimate with bootstrap errors
    found = {}
    for name in POPULATIONS:
        mine = measured[measured["population"] == name]
        if mine.empty:
            continue
        sizes, pooled = estimate(mine)
        sizes_se, pooled_se = bootstrap(mine, settings["bootstrap_resamples"], model.seed)
        sizes = sizes.merge(sizes_se, on=["polarity", "size"])
        sizes.to_csv(out / f"{name}_sizes.csv", index=False, float_format="%.9g")
        rows = [{"polarity": polarity, **values, **pooled_se[polarity]} for polarity, values in pooled.items()]
        pd.DataFrame(rows).to_csv(out / f"{name}_pooled.csv", index=False, float_format="%.9g")
        prefix = "" if name == "planted" else "kit_"
        found.update({prefix + key: value for key, value in figures(sizes, pooled, pooled_se).items()})
    for polarity in settings["polarities"]:
        found[f"planted_mean_shift_{polarity}_mV"] = mean_shift[polarity]
    found["window_margin_least_mV"] = margin
    found["window_decks"] = decks
    found["devices"] = len(measured)
    return found
