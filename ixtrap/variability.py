# Variability sampler

import math
from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import spice
from .config import POLARITIES, YEAR_S, age_key
from .devices import PREFIX, REFERENCE_SIZE, SIZES

class VariabilityError(Exception):
    pass


@dataclass(frozen=True)
class Law:
    """Variability parameters of one polarity, in the units of their names."""
    A_vth_mV_um: float
    B_eta_mV_um2: float
    g0_mV: float
    m: float
    n: float

    def sigma_mV(self, area_um2):
        return self.A_vth_mV_um / np.sqrt(area_um2)

    def eta_mV(self, area_um2):
        return self.B_eta_mV_um2 / np.asarray(area_um2, dtype=float)

    def mean_shift_mV(self, vgov_V, t_eff_s):
        # Clip the overdrive first: a negative base to a fractional power is NaN.
        vgov = np.maximum(np.asarray(vgov_V, dtype=float), 0.0)
        return self.g0_mV * vgov ** self.m * np.asarray(t_eff_s, dtype=float) ** self.n


@dataclass(frozen=True)
class Mission:
    name: str
    stress_supply: str
    stress_V: float
    duty: float
    ages_s: tuple

    def stress_voltage(self, supply_V, vnom_V):
        if self.stress_supply == "operating":
            return supply_V
        if self.stress_supply == "nominal":
            return vnom_V
        return self.stress_V


def age_label(age_s):
    years = age_s / YEAR_S
    if abs(years - round(years)) < 1e-9 and round(years) >= 1:
        count = int(round(years))
        return f"{count} year" + ("s" if count > 1 else "")
    return f"{age_s:g} s"


@dataclass(frozen=True)
class Condition:
    """Fresh, or one age of one mission at one simulated supply."""
    supply_V: float
    mission: str = ""
    stress_supply: str = ""
    stress_V: float = 0.0
    duty: float = 0.0
    age_s: float = 0.0

    @property
    def fresh(self):
        return self.age_s == 0.0

    @property
    def name(self):
        return "fresh" if self.fresh else f"{self.mission}_{age_key(self.age_s)}"

    @property
    def label(self):
        if self.fresh:
            return f"fresh at {self.supply_V:g} V"
        return (f"{age_label(self.age_s)} under {self.mission} (stress {self.stress_V:g} V, duty {self.duty:g}) "
                f"at {self.supply_V:g} V")


@dataclass(frozen=True)
class Devices:
    """Devices of one sample in the sorted order of their instance paths, which is the order of every draw."""
    paths: tuple
    polarity: np.ndarray
    area_um2: np.ndarray

    @classmethod
    def from_rows(cls, rows, source="device list"):
        """rows of (instance path, polarity, W in um, L in um, multiplier)."""
        table = pd.DataFrame(list(rows), columns=["path", "polarity", "w_um", "l_um", "multiplier"])
        if table.empty:
            raise VariabilityError(f"{source}: no device to draw")
        repeated = table["path"][table["path"].duplicated()]
        if not repeated.empty:
            raise VariabilityError(f"{source}: instance path {repeated.iloc[0]} is listed twice")
        for row in table.itertuples():
            if row.polarity not in POLARITIES:
                raise VariabilityError(f"{source}: device {row.path} has unknown polarity {row.polarity!r} "
                                       f"(known: {', '.join(POLARITIES)})")
            for key in ("w_um", "l_um", "multiplier"):
                value = getattr(row, key)
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                        or value <= 0:
                    raise VariabilityError(f"{source}: device {row.path} has {key} = {value!r}; "
                                           "a gate area must be positive")
        table = table.sort_values("path", kind="stable")
        return cls(tuple(table["path"]), table["polarity"].to_numpy(),
                   (table["w_um"] * table["l_um"] * table["multiplier"]).to_numpy(dtype=float))

    def __len__(self):
        return len(self.paths)


@dataclass(frozen=True)
class Model:
    laws: dict
    missions: tuple
    seed: int

    @classmethod
    def from_config(cls, config):
        variability, missions, sampler = config.variability_model()
        laws = {polarity: Law(**values) for polarity, values in variability.items()}
        listed = tuple(Mission(name, values["stress_supply"] or "fixed", values["stress_supply_V"] or 0.0,
                               values["duty"], tuple(values["ages_s"]))
                       for name, values in missions.items())
        return cls(laws, listed, sampler["seed"])

    def conditions(self, supply_V, vnom_V):
        """Fresh, then every age of every mission, at one simulated supply."""
        found = [Condition(supply_V)]
        for mission in self.missions:
            stress = mission.stress_voltage(supply_V, vnom_V)
            for age in mission.ages_s:
                found.append(Condition(supply_V, mission.name, mission.stress_supply, stress, mission.duty, age))
        return found

    def _per_device(self, devices, method):
        values = np.empty(len(devices))
        for polarity in POLARITIES:
            mine = devices.polarity == polarity
            values[mine] = getattr(self.laws[polarity], method)(devices.area_um2[mine])
        return values

    def sigma_mV(self, devices):
        return self._per_device(devices, "sigma_mV")

    def eta_mV(self, devices):
        return self._per_device(devices, "eta_mV")

    def overdrive_V(self, polarity, condition, vth_cc_V):
        """Vgov = max(V_stress - abs(Vth,cc), 0); zero when fresh."""
        if condition.fresh:
            return 0.0
        return max(condition.stress_V - abs(vth_cc_V[polarity]), 0.0)

    def mean_shift_mV(self, polarity, condition, vth_cc_V):
        """<dVth> of one polarity under a condition."""
        vgov = self.overdrive_V(polarity, condition, vth_cc_V)
        return float(self.laws[polarity].mean_shift_mV(vgov, condition.duty * condition.age_s))

    def mean_shifts(self, devices, conditions, vth_cc_V):
        """<dVth> in mV of every device under every condition, shape (conditions, devices)."""
        mean = np.zeros((len(conditions), len(devices)))
        for row, condition in enumerate(conditions):
            for polarity in POLARITIES:
                mean[row, devices.polarity == polarity] = self.mean_shift_mV(polarity, condition, vth_cc_V)
        return mean

    def draw(self, devices, population, sample, mean_mV):
        """Time-zero shifts (devices) and time-dependent shifts (conditions, devices) in mV of one sample."""
        return draw_vectors(generator(self.seed, population, sample), self.sigma_mV(devices), self.eta_mV(devices),
                            mean_mV)


def generator(seed, population, sample):
    """The one generator of a sample: every device of the sample is drawn from it, in sorted order."""
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence([int(seed), int(population), int(sample)])))


def draw_vectors(generator, sigma_mV, eta_mV, mean_mV):
    """Time-zero and defect-centric shifts of one sample, as magnitudes that raise abs(Vth).

    Traps are a Poisson process in the trap mean <dVth>/eta. Each device's conditions are taken in rising
    trap mean, and each step draws the traps that arrive between two of them (Poisson) and the sum of their
    exponential amplitudes (Gamma), so the traps of a smaller trap mean are a subset of those of a larger one.
    Every step is one vector over the devices. The shifts depend on the set of conditions drawn together,
    not on their order, so a sample is drawn once for every condition that it is simulated under.
    """
    sigma_mV = np.asarray(sigma_mV, dtype=float)
    eta_mV = np.asarray(eta_mV, dtype=float)
    mean_mV = np.asarray(mean_mV, dtype=float)
    if mean_mV.ndim == 1:
        mean_mV = mean_mV[None, :]
    count = len(sigma_mV)
    if eta_mV.shape != (count,) or mean_mV.ndim != 2 or mean_mV.shape[1] != count:
        raise VariabilityError(f"{count} devices, but eta has shape {eta_mV.shape} and the mean shifts "
                               f"{mean_mV.shape}")
    for values, label in ((sigma_mV, "sigma"), (eta_mV, "eta"), (mean_mV, "mean shift")):
        # A NaN makes the least and the greatest NaN, so these two reductions catch it too
        if values.size and not (values.min() >= 0 and np.isfinite(values.max())):
            raise VariabilityError(f"every {label} must be finite and not negative")
    if not eta_mV.min() > 0:
        raise VariabilityError("every eta must be positive")

    # Time-zero shifts
    time_zero = sigma_mV * generator.standard_normal(count)

    # Traps between successive trap means, and the sum of their amplitudes
    traps = mean_mV / eta_mV
    if len(traps) == 1:
        return time_zero, generator.standard_gamma(generator.poisson(traps)) * eta_mV
    order = np.argsort(traps, axis=0, kind="stable")
    levels = np.take_along_axis(traps, order, axis=0)
    arrivals = generator.poisson(np.diff(levels, axis=0, prepend=0.0))
    amplitudes = generator.standard_gamma(arrivals)
    dependent = np.empty_like(traps)
    np.put_along_axis(dependent, order, np.cumsum(amplitudes, axis=0) * eta_mV, axis=0)
    return time_zero, dependent


def _draw_job(arguments):
    seed, population, sample, sigma_mV, eta_mV, mean_mV = arguments
    return draw_vectors(generator(seed, population, sample), sigma_mV, eta_mV, mean_mV)


def draw_samples(model, devices, population, samples, mean_mV, workers=1):
    """Shifts of many samples of one population: time zero (samples, devices), time dependent
    (samples, conditions, devices). The same seed gives the same shifts whatever the number of workers."""
    sigma, eta = model.sigma_mV(devices), model.eta_mV(devices)
    jobs = [(model.seed, population, sample, sigma, eta, mean_mV) for sample in samples]
    if workers <= 1 or len(jobs) <= 1:
        results = [_draw_job(job) for job in jobs]
    else:
        with spice.pool(min(workers, len(jobs))) as pool:
            results = list(pool.map(_draw_job, jobs))
    return np.array([result[0] for result in results]), np.array([result[1] for result in results])


def law_table(model, devices_by_size, supplies, vnom_V, vth_cc_V):
    """The sampler's law at every supply, condition, polarity and size: one row each."""
    rows = []
    for supply in supplies:
        for condition in model.conditions(supply, vnom_V):
            for polarity, size, width, length in devices_by_size:
                law = model.laws[polarity]
                area = width * length
                mean = model.mean_shift_mV(polarity, condition, vth_cc_V)
                eta = float(law.eta_mV(area))
                rows.append({
                    "supply_V": supply, "condition": condition.name,
                    "mission": condition.mission or "none", "stress_supply": condition.stress_supply or "none",
                    "stress_V": condition.stress_V if not condition.fresh else float("nan"),
                    "duty": condition.duty if not condition.fresh else float("nan"),
                    "age_s": condition.age_s, "polarity": polarity, "size": size, "w_um": width, "l_um": length,
                    "vth_cc_V": vth_cc_V[polarity],
                    "vgov_V": model.overdrive_V(polarity, condition, vth_cc_V),
                    "mean_shift_mV": mean, "eta_mV": eta, "trap_mean": mean / eta,
                    "sigma_time_zero_mV": float(law.sigma_mV(area)),
                    "sigma_time_dependent_mV": math.sqrt(2 * eta * mean),
                })
    return pd.DataFrame(rows)


# Population numbers, one per use, so that no two uses share a stream
BENCH_POPULATION = 1
ARRAY_POPULATION = 2
PAIRS_POPULATION = 3
BOOTSTRAP_POPULATION = 4
KIT_PAIRS_POPULATION = 5


def array_shifts(model, conditions_by_supply, vth_cc_V, samples, workers=1):
    """Shifts of the sixteen devices of the device array under every condition, one row per device,
    sample, supply and condition."""
    rows = [(f"x{PREFIX[polarity]}{size}", polarity, width, length, 1)
            for polarity in POLARITIES for size, (width, length) in SIZES.items()]
    devices = Devices.from_rows(rows, "device array")
    sizes = {f"x{PREFIX[polarity]}{size}": size for polarity in POLARITIES for size in SIZES}
    # Draw each sample once for the conditions of every supply, so its traps nest across all of them
    conditions = [condition for listed in conditions_by_supply.values() for condition in listed]
    mean = model.mean_shifts(devices, conditions, vth_cc_V)
    time_zero, dependent = draw_samples(model, devices, ARRAY_POPULATION, range(samples), mean, workers)
    frames = []
    for row, condition in enumerate(conditions):
        frames.append(pd.DataFrame({
            "sample": np.repeat(np.arange(samples), len(devices)),
            "path": np.tile(devices.paths, samples),
            "polarity": np.tile(devices.polarity, samples),
            "size": np.tile([sizes[path] for path in devices.paths], samples),
            "supply_V": condition.supply_V, "condition": condition.name,
            "mission": condition.mission or "none",
            "stress_V": condition.stress_V if not condition.fresh else float("nan"),
            "age_s": condition.age_s,
            "time_zero_mV": time_zero.ravel(),
            "time_dependent_mV": dependent[:, row, :].ravel(),
            "shift_mV": (time_zero + dependent[:, row, :]).ravel(),
        }))
    return pd.concat(frames, ignore_index=True)


# Sampler bench

BENCH_SAMPLE_DEVICES = 100_000


def number_key(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def bench_figures(model, trap_means, device_count, workers=1, smallest=(0.15, 0.13)):
    """Figures of the sampler rows: the literal eta and sigma of the smallest device, and the variance of the
    time-dependent shift against 2 eta <dVth> over device_count devices of each polarity at each trap mean."""
    width, length = smallest
    area = width * length
    figures = {}
    for polarity in POLARITIES:
        figures[f"eta_smallest_{polarity}_mV"] = float(model.laws[polarity].eta_mV(area))
        figures[f"sigma_smallest_{polarity}_mV"] = float(model.laws[polarity].sigma_mV(area))

    # Half of each sample is nMOS and half pMOS, all of the smallest size
    half = min(BENCH_SAMPLE_DEVICES, device_count * 2) // 2
    samples = -(-device_count // half)
    rows = [(f"{polarity}{index:07d}", polarity, width, length, 1) for polarity in POLARITIES for index in range(half)]
    devices = Devices.from_rows(rows, "sampler bench")
    eta = model.eta_mV(devices)
    means = np.array([trap_mean * eta for trap_mean in trap_means])
    time_zero, dependent = draw_samples(model, devices, BENCH_POPULATION, range(samples), means, workers)

    for polarity in POLARITIES:
        mine = devices.polarity == polarity
        eta_mV = figures[f"eta_smallest_{polarity}_mV"]
        sigma = figures[f"sigma_smallest_{polarity}_mV"]
        zero = time_zero[:, mine].ravel()[:device_count]
        if sigma > 0:
            figures[f"time_zero_variance_error_{polarity}_pct"] = 100 * abs(np.var(zero, ddof=1) / sigma ** 2 - 1)
        for row, trap_mean in enumerate(trap_means):
            shifts = dependent[:, row, mine].ravel()[:device_count]
            expected_mean = trap_mean * eta_mV
            key = number_key(trap_mean)
            figures[f"variance_error_{polarity}_{key}_pct"] = \
                100 * abs(np.var(shifts, ddof=1) / (2 * eta_mV * expected_mean) - 1)
            figures[f"mean_error_{polarity}_{key}_pct"] = 100 * abs(shifts.mean() / expected_mean - 1)
    figures["bench_devices"] = device_count
    return figures
