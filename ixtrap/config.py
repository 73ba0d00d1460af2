# Configuration files

import math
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
    },
}

UNITS = ("_mV_um2", "_mV_um", "_nA", "_uA", "_mV", "_V", "_C", "_um", "_s", "_pct", "_ps")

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


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None
    return parse(data, path)


def parse(data, path="<configuration>"):
    path = Path(path)
    for section in data:
        if section not in SCHEMA:
            raise ConfigError(f"{path}: unknown section [{section}] (known: {', '.join(SCHEMA)})")
    sections = {}
    for section, keys in SCHEMA.items():
        given = data.get(section, {})
        if not isinstance(given, dict):
            raise ConfigError(f"{path}: [{section}] must be a table")
        sections[section] = _section(path, section, keys, given)
    config = Config(path=path, **sections)
    _check(config)
    return config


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
