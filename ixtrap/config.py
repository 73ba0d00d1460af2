# Configuration files

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

REQUIRED = object()

# Every quantity carries its unit in its key name.
SCHEMA = {
    "kit": {
        "name": (str, "ihp-sg13g2"),
        "temp_C": (float, 25.0),
        "corners": (list, ["tt", "ss", "ff", "sf", "fs"]),
    },
    "devices": {
        "i_crit_nA": (float, 100.0),
        "idvg_vds_mV": (float, 50.0),
        "idvg_step_mV": (float, 5.0),
        "idvd_step_mV": (float, 10.0),
        "idvd_vgs_V": (list, [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]),
        "table_vgs_step_mV": (float, 25.0),
        "table_vds_fine_step_mV": (float, 2.5),
        "table_vds_fine_to_mV": (float, 100.0),
        "table_vds_step_mV": (float, 25.0),
        "planted_shift_mV": (float, 50.0),
    },
    "run": {
        "workers": (int, 0),
        "scheduler": (str, ""),
    },
}

UNITS = ("_mV_um2", "_mV_um", "_nA", "_uA", "_mV", "_V", "_C", "_um", "_s", "_pct", "_ps")

# Variability model, one table per polarity and per mission
POLARITIES = ("nmos", "pmos")
LAW_KEYS = ("A_vth_mV_um", "B_eta_mV_um2", "g0_mV", "m", "n")
# B_eta, m and n must be positive: eta divides, and a zero exponent would age a device at zero overdrive.
LAW_POSITIVE = ("B_eta_mV_um2", "m", "n")
STRESS_SUPPLIES = ("operating", "nominal")
SAMPLER = {
    "seed": (int, REQUIRED),
    "bench_devices": (int, 1_000_000),
    "bench_trap_means": (list, [0.5, 5.0, 50.0]),
    "array_samples": (int, 100),
}

# Matched-pair study on the virtual array
PAIRS = {
    "pairs_per_size": (int, REQUIRED),
    "sizes": (list, [1, 2, 3, 4, 5, 6, 7, 8]),
    "polarities": (list, ["nmos", "pmos"]),
    "G0_mV": (float, REQUIRED),
    "G1": (float, REQUIRED),
    "mission": (str, REQUIRED),
    "age_s": (float, REQUIRED),
    "window_mV": (float, 300.0),
    "window_step_mV": (float, 5.0),
    "deck_devices": (int, 1000),
    "bootstrap_resamples": (int, 1000),
    "kit_pairs_per_size": (int, 0),
}

# Monte Carlo profile: the paths of a deck, the supplies as multiples of V_th,sup, and the conditions
MONTECARLO = {
    "paths": (list, REQUIRED),
    "supply_factors": (list, REQUIRED),
    "conditions": (list, REQUIRED),
    "second_simulation_samples": (int, 20),
}

# Liberty profile: the supplies as multiples of V_th,sup, and whether V_nom is characterised too
LIBERTY = {
    "supply_factors": (list, REQUIRED),
    "nominal": (bool, True),
}

# Derate profile: the supplies as multiples of V_th,sup, and the conditions of the SDC files
DERATES = {
    "supply_factors": (list, REQUIRED),
    "conditions": (list, REQUIRED),
}

# Statistical profile: the supplies as multiples of V_th,sup, and the conditions of the per-arc Monte Carlo
STATISTICAL = {
    "supply_factors": (list, REQUIRED),
    "conditions": (list, REQUIRED),
}

# Limits of the architecture
IDVG_VDS_MAX_MV = 100.0


class ConfigError(Exception):
    pass


@dataclass
class Config:
    path: Path
    kit: dict
    devices: dict
    run: dict
    variability: dict = None
    missions: dict = None
    sampler: dict = None
    pairs: dict = None
    montecarlo: dict = None
    liberty: dict = None
    derates: dict = None
    statistical: dict = None

    def liberty_profile(self):
        """The [liberty] table, or an error naming the file when it has none."""
        if self.liberty is None:
            raise ConfigError(f"{self.path}: no [liberty] table; the Liberty step needs it")
        return self.liberty

    def variability_model(self):
        """The three variability tables, or an error naming the file when it has none."""
        if self.variability is None:
            raise ConfigError(f"{self.path}: no [variability], [missions] and [sampler] tables; "
                              "the sampler needs them")
        return self.variability, self.missions, self.sampler

    def pairs_study(self):
        """The [pairs] table, or an error naming the file when it has none."""
        if self.pairs is None:
            raise ConfigError(f"{self.path}: no [pairs] table; the matched-pair study needs it")
        return self.pairs

    def derate_profile(self):
        """The [derates] table, or an error naming the file when it has none."""
        if self.derates is None:
            raise ConfigError(f"{self.path}: no [derates] table; the derate step needs it")
        return self.derates

    def statistical_profile(self):
        """The [statistical] table, or an error naming the file when it has none."""
        if self.statistical is None:
            raise ConfigError(f"{self.path}: no [statistical] table; the statistical step needs it")
        return self.statistical

    def montecarlo_profile(self):
        """The [montecarlo] table, or an error naming the file when it has none."""
        if self.montecarlo is None:
            raise ConfigError(f"{self.path}: no [montecarlo] table; the Monte Carlo step needs it")
        return self.montecarlo


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None
    return parse(data, path)


VARIABILITY_SECTIONS = ("variability", "missions", "sampler")


def parse(data, path="<configuration>"):
    path = Path(path)
    known = list(SCHEMA) + list(VARIABILITY_SECTIONS) + ["pairs", "montecarlo", "liberty", "derates", "statistical"]
    for section in data:
        if section not in known:
            raise ConfigError(f"{path}: unknown section [{section}] (known: {', '.join(known)})")
    sections = {}
    for section, keys in SCHEMA.items():
        given = data.get(section, {})
        if not isinstance(given, dict):
            raise ConfigError(f"{path}: [{section}] must be a table")
        sections[section] = _section(path, section, keys, given)
    config = Config(path=path, **sections)
    _check(config)
    _variability(config, data)
    _pairs(config, data)
    _montecarlo(config, data)
    _liberty(config, data)
    config.derates = _supplies_and_conditions(config, data, "derates", DERATES)
    config.statistical = _supplies_and_conditions(config, data, "statistical", STATISTICAL)
    return config


# Variability model

def _variability(config, data):
    """[variability.POLARITY], [missions.NAME] and [sampler]: all three or none."""
    path = config.path
    present = [section for section in VARIABILITY_SECTIONS if section in data]
    if not present:
        return
    for section in VARIABILITY_SECTIONS:
        if section not in data:
            raise ConfigError(f"{path}: [{section}] is missing; [{'], ['.join(present)}] need it")
        if not isinstance(data[section], dict):
            raise ConfigError(f"{path}: [{section}] must be a table")
    config.variability = _laws(path, data["variability"])
    config.missions = _missions(path, data["missions"])
    config.sampler = _section(path, "sampler", SAMPLER, data["sampler"])
    _check_sampler(path, config.sampler)


def _laws(path, given):
    for polarity in given:
        if polarity not in POLARITIES:
            raise ConfigError(f"{path}: [variability.{polarity}] names an unknown polarity "
                              f"(known: {', '.join(POLARITIES)})")
    laws = {}
    for polarity in POLARITIES:
        where = f"variability.{polarity}"
        if polarity not in given:
            raise ConfigError(f"{path}: [{where}] is missing")
        table = given[polarity]
        if not isinstance(table, dict):
            raise ConfigError(f"{path}: [{where}] must be a table")
        keys = {key: (float, REQUIRED) for key in LAW_KEYS}
        law = _section(path, where, keys, table)
        for key in LAW_KEYS:
            if law[key] < 0 or (key in LAW_POSITIVE and law[key] == 0):
                need = "positive" if key in LAW_POSITIVE else "zero or more"
                raise ConfigError(f"{path}: [{where}] {key} must be {need}, not {law[key]:g}")
        laws[polarity] = law
    return laws


def _missions(path, given):
    if not given:
        raise ConfigError(f"{path}: [missions] names no mission")
    missions = {}
    for name, table in given.items():
        where = f"missions.{name}"
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise ConfigError(f"{path}: [{where}]: a mission name must be a word of letters, digits and '_'")
        if not isinstance(table, dict):
            raise ConfigError(f"{path}: [{where}] must be a table")
        keys = {"stress_supply": (str, None), "stress_supply_V": (float, None),
                "duty": (float, REQUIRED), "ages_s": (list, REQUIRED)}
        if "stress_supply" in table and not isinstance(table["stress_supply"], str):
            raise ConfigError(f"{path}: [{where}] stress_supply names a supply ({' or '.join(STRESS_SUPPLIES)}); "
                              "a voltage is written as stress_supply_V")
        mission = _section(path, where, keys, table)
        if (mission["stress_supply"] is None) == (mission["stress_supply_V"] is None):
            raise ConfigError(f"{path}: [{where}] needs exactly one of stress_supply "
                              f"({' or '.join(STRESS_SUPPLIES)}) and stress_supply_V")
        if mission["stress_supply"] is not None and mission["stress_supply"] not in STRESS_SUPPLIES:
            raise ConfigError(f"{path}: [{where}] stress_supply {mission['stress_supply']!r} is unknown "
                              f"(known: {', '.join(STRESS_SUPPLIES)})")
        if mission["stress_supply_V"] is not None and mission["stress_supply_V"] <= 0:
            raise ConfigError(f"{path}: [{where}] stress_supply_V must be positive, not {mission['stress_supply_V']:g}")
        if not 0 < mission["duty"] <= 1:
            raise ConfigError(f"{path}: [{where}] duty must lie in (0, 1], not {mission['duty']:g}")
        ages = mission["ages_s"]
        for age in ages:
            if isinstance(age, bool) or not isinstance(age, (int, float)) or not math.isfinite(age) or age <= 0:
                raise ConfigError(f"{path}: [{where}] ages_s holds {age!r}; every age must be a positive number of seconds")
        if any(later <= earlier for earlier, later in zip(ages, ages[1:])):
            raise ConfigError(f"{path}: [{where}] ages_s must rise strictly")
        mission["ages_s"] = [float(age) for age in ages]
        missions[name] = mission
    return missions


def _check_sampler(path, sampler):
    if sampler["seed"] < 0:
        raise ConfigError(f"{path}: [sampler] seed must be zero or more, not {sampler['seed']}")
    if sampler["array_samples"] < 1:
        raise ConfigError(f"{path}: [sampler] array_samples must be 1 or more, not {sampler['array_samples']}")
    if sampler["bench_devices"] < 2:
        raise ConfigError(f"{path}: [sampler] bench_devices must be 2 or more, not {sampler['bench_devices']}")
    for value in sampler["bench_trap_means"]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ConfigError(f"{path}: [sampler] bench_trap_means holds {value!r}; every trap mean must be positive")
    sampler["bench_trap_means"] = [float(value) for value in sampler["bench_trap_means"]]


def _pairs(config, data):
    """[pairs]: the planted population, its windows and its estimators."""
    path = config.path
    if "pairs" not in data:
        return
    if not isinstance(data["pairs"], dict):
        raise ConfigError(f"{path}: [pairs] must be a table")
    if config.missions is None:
        raise ConfigError(f"{path}: [pairs] needs the [variability], [missions] and [sampler] tables")
    pairs = _section(path, "pairs", PAIRS, data["pairs"])
    where = f"{path}: [pairs]"
    for key, least in (("pairs_per_size", 2), ("deck_devices", 2), ("bootstrap_resamples", 2)):
        if pairs[key] < least:
            raise ConfigError(f"{where} {key} must be {least} or more, not {pairs[key]}")
    if pairs["kit_pairs_per_size"] < 0 or pairs["kit_pairs_per_size"] == 1:
        raise ConfigError(f"{where} kit_pairs_per_size must be 0 (no kit population) or 2 or more, "
                          f"not {pairs['kit_pairs_per_size']}")
    for size in pairs["sizes"]:
        if isinstance(size, bool) or not isinstance(size, int) or size not in range(1, 9):
            raise ConfigError(f"{where} sizes holds {size!r}; the array's sizes are 1 to 8")
    if len(set(pairs["sizes"])) != len(pairs["sizes"]):
        raise ConfigError(f"{where} sizes lists a size twice")
    for polarity in pairs["polarities"]:
        if polarity not in POLARITIES:
            raise ConfigError(f"{where} polarities holds unknown polarity {polarity!r} "
                              f"(known: {', '.join(POLARITIES)})")
    if len(set(pairs["polarities"])) != len(pairs["polarities"]):
        raise ConfigError(f"{where} polarities lists a polarity twice")
    if pairs["G0_mV"] < 0:
        raise ConfigError(f"{where} G0_mV must be zero or more, not {pairs['G0_mV']:g}")
    # 1 + G1 x scales a trap count, so it must stay positive over x in [-1, 1]
    if not 0 <= pairs["G1"] < 1:
        raise ConfigError(f"{where} G1 must lie in [0, 1), not {pairs['G1']:g}")
    mission = config.missions.get(pairs["mission"])
    if mission is None:
        raise ConfigError(f"{where} mission {pairs['mission']!r} is not in [missions] "
                          f"(known: {', '.join(config.missions)})")
    if not any(abs(age - pairs["age_s"]) <= 1e-9 * age for age in mission["ages_s"]):
        raise ConfigError(f"{where} age_s {pairs['age_s']:g} is not an age of mission {pairs['mission']!r} "
                          f"({', '.join(f'{age:g}' for age in mission['ages_s'])})")
    if pairs["window_step_mV"] <= 0:
        raise ConfigError(f"{where} window_step_mV must be positive, not {pairs['window_step_mV']:g}")
    if pairs["window_mV"] < 2 * pairs["window_step_mV"]:
        raise ConfigError(f"{where} window_mV must span at least two steps of {pairs['window_step_mV']:g} mV, "
                          f"not {pairs['window_mV']:g}")
    steps = pairs["window_mV"] / pairs["window_step_mV"]
    if abs(steps - round(steps)) > 1e-9:
        raise ConfigError(f"{where} window_mV {pairs['window_mV']:g} is not a whole number of "
                          f"{pairs['window_step_mV']:g} mV steps")
    config.pairs = pairs


def _montecarlo(config, data):
    """[montecarlo]: which paths share a deck, at which supplies and under which conditions."""
    path = config.path
    if "montecarlo" not in data:
        return
    if not isinstance(data["montecarlo"], dict):
        raise ConfigError(f"{path}: [montecarlo] must be a table")
    if config.missions is None:
        raise ConfigError(f"{path}: [montecarlo] needs the [variability], [missions] and [sampler] tables")
    profile = _section(path, "montecarlo", MONTECARLO, data["montecarlo"])
    where = f"{path}: [montecarlo]"
    for key in ("paths", "conditions"):
        for value in profile[key]:
            if not isinstance(value, str):
                raise ConfigError(f"{where} {key} holds {value!r}; it lists names")
        if len(set(profile[key])) != len(profile[key]):
            raise ConfigError(f"{where} {key} lists a name twice")
    for factor in profile["supply_factors"]:
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise ConfigError(f"{where} supply_factors holds {factor!r}; every factor of V_th,sup must be positive")
    profile["supply_factors"] = [float(factor) for factor in profile["supply_factors"]]
    known = ["fresh"] + [f"{name}_{age_key(age)}" for name, mission in config.missions.items()
                         for age in mission["ages_s"]]
    for name in profile["conditions"]:
        if name not in known:
            raise ConfigError(f"{where} conditions holds unknown condition {name!r} (known: {', '.join(known)})")
    if profile["second_simulation_samples"] < 1:
        raise ConfigError(f"{where} second_simulation_samples must be 1 or more, "
                          f"not {profile['second_simulation_samples']}")
    config.montecarlo = profile


def _supplies_and_conditions(config, data, section, keys):
    """A table of supplies, as multiples of V_th,sup, and conditions: [derates] or [statistical]."""
    path = config.path
    if section not in data:
        return None
    if not isinstance(data[section], dict):
        raise ConfigError(f"{path}: [{section}] must be a table")
    if config.missions is None:
        raise ConfigError(f"{path}: [{section}] needs the [variability], [missions] and [sampler] tables")
    profile = _section(path, section, keys, data[section])
    where = f"{path}: [{section}]"
    for factor in profile["supply_factors"]:
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise ConfigError(f"{where} supply_factors holds {factor!r}; every factor of V_th,sup must be positive")
    if not profile["supply_factors"] or len(set(profile["supply_factors"])) != len(profile["supply_factors"]):
        raise ConfigError(f"{where} supply_factors must list each factor once, and at least one")
    profile["supply_factors"] = [float(factor) for factor in profile["supply_factors"]]
    known = ["fresh"] + [f"{name}_{age_key(age)}" for name, mission in config.missions.items()
                         for age in mission["ages_s"]]
    if not profile["conditions"] or len(set(map(str, profile["conditions"]))) != len(profile["conditions"]):
        raise ConfigError(f"{where} conditions must list each condition once, and at least one")
    for name in profile["conditions"]:
        if name not in known:
            raise ConfigError(f"{where} conditions holds unknown condition {name!r} (known: {', '.join(known)})")
    return profile


def _liberty(config, data):
    """[liberty]: the supplies of the Liberty views."""
    path = config.path
    if "liberty" not in data:
        return
    if not isinstance(data["liberty"], dict):
        raise ConfigError(f"{path}: [liberty] must be a table")
    profile = _section(path, "liberty", LIBERTY, data["liberty"])
    factors = profile["supply_factors"]
    for factor in factors:
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise ConfigError(f"{path}: [liberty] supply_factors holds {factor!r}; every factor of V_th,sup must "
                              "be positive")
    if len(set(factors)) != len(factors):
        raise ConfigError(f"{path}: [liberty] supply_factors lists a factor twice")
    if not factors and not profile["nominal"]:
        raise ConfigError(f"{path}: [liberty] names no supply")
    profile["supply_factors"] = [float(factor) for factor in factors]
    config.liberty = profile


YEAR_S = 365.25 * 86400.0


def age_key(age_s):
    """An age in a condition's name: whole years as 10y, else seconds."""
    years = age_s / YEAR_S
    if abs(years - round(years)) < 1e-9 and round(years) >= 1:
        return f"{int(round(years))}y"
    return f"{age_s:g}s"


def _section(path, section, keys, given):
    values = {}
    for key, value in given.items():
        if key not in keys:
            raise ConfigError(f"{path}: [{section}] {_unknown(key, keys)}")
    for key, (kind, default) in keys.items():
        if key not in given:
            if default is REQUIRED:
                raise ConfigError(f"{path}: [{section}] is missing the key '{key}'")
            values[key] = default
            continue
        values[key] = _typed(path, section, key, given[key], kind)
    return values


def _unknown(key, keys):
    with_unit = [known for known in keys if known.startswith(key + "_") and known[len(key):] in UNITS]
    if with_unit:
        return f"key '{key}' has no unit; write it as '{with_unit[0]}'"
    return f"unknown key '{key}' (known: {', '.join(keys)})"


def _typed(path, section, key, value, kind):
    where = f"{path}: [{section}] {key}"
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{where} must be a finite number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ConfigError(f"{where} must be a whole number, not {value!r}")
        return value
    if kind is str:
        if not isinstance(value, str):
            raise ConfigError(f"{where} must be a string, not {value!r}")
        return value
    if kind is bool:
        if not isinstance(value, bool):
            raise ConfigError(f"{where} must be true or false, not {value!r}")
        return value
    if not isinstance(value, list) or not value:
        raise ConfigError(f"{where} must be a non-empty list, not {value!r}")
    return list(value)


def _check(config):
    path = config.path
    devices = config.devices
    vds = devices["idvg_vds_mV"]
    if not 0 < vds <= IDVG_VDS_MAX_MV:
        raise ConfigError(f"{path}: [devices] idvg_vds_mV = {vds:g} is outside (0, {IDVG_VDS_MAX_MV:g}] mV")
    for key in ("i_crit_nA", "idvg_step_mV", "idvd_step_mV", "table_vgs_step_mV",
                "table_vds_fine_step_mV", "table_vds_fine_to_mV", "table_vds_step_mV", "planted_shift_mV"):
        if devices[key] <= 0:
            raise ConfigError(f"{path}: [devices] {key} must be positive, not {devices[key]:g}")
    for value in devices["idvd_vgs_V"]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{path}: [devices] idvd_vgs_V holds {value!r}; every step must be a positive number")
    for corner in config.kit["corners"]:
        if corner not in ("tt", "ss", "ff", "sf", "fs"):
            raise ConfigError(f"{path}: [kit] corners holds unknown corner {corner!r}")
    if config.run["workers"] < 0:
        raise ConfigError(f"{path}: [run] workers must be 0 (one per core) or more")
