# Device tables

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

# Playback bound: 5 % of the ngspice current or 1 nA W/L, whichever is larger
PLAYBACK_SHARE = 0.05
PLAYBACK_FLOOR_A = 1e-9


class TableError(Exception):
    pass


def vds_axis(fine_step, fine_to, step, top):
    """Fine steps up to fine_to, coarse steps above, ending exactly at top (volts)."""
    fine = np.arange(0, round(fine_to / fine_step) + 1) * fine_step
    coarse = fine_to + np.arange(1, round((top - fine_to) / step) + 1) * step
    axis = np.round(np.concatenate([fine, coarse]), 9)
    if abs(axis[-1] - top) > 1e-9:
        raise TableError(f"the Vds axis ends at {axis[-1]:g} V, not at {top:g} V")
    return axis


def vgs_axis(step, top):
    axis = np.round(np.arange(0, round(top / step) + 1) * step, 9)
    if abs(axis[-1] - top) > 1e-9:
        raise TableError(f"the Vgs axis ends at {axis[-1]:g} V, not at {top:g} V")
    return axis


@dataclass
class DeviceTable:
    name: str
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray   # abs(Id) in A, shape (len(vgs), len(vds))

    def __post_init__(self):
        self.vgs = np.asarray(self.vgs, dtype=float)
        self.vds = np.asarray(self.vds, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        for label, axis in (("Vgs", self.vgs), ("Vds", self.vds)):
            if axis.ndim != 1 or len(axis) < 2:
                raise TableError(f"{self.name}: the {label} axis needs two points or more")
            if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.name}: the {label} axis is not strictly rising")
        if self.current.shape != (len(self.vgs), len(self.vds)):
            raise TableError(f"{self.name}: the current has shape {self.current.shape}, "
                             f"not {(len(self.vgs), len(self.vds))}")
        if not np.all(np.isfinite(self.current)) or np.any(self.current < 0):
            raise TableError(f"{self.name}: the table holds a negative or non-finite current")

    def lookup(self, vgs, vds):
        """abs(Id): log(abs(Id)) along Vgs, linear along Vds; points outside the table are errors."""
        i = _interval(self.name, "Vgs", self.vgs, vgs)
        j = _interval(self.name, "Vds", self.vds, vds)
        share_g = (vgs - self.vgs[i]) / (self.vgs[i + 1] - self.vgs[i])
        columns = []
        for column in (j, j + 1):
            low, high = self.current[i, column], self.current[i + 1, column]
            if low > 0 and high > 0:
                columns.append(np.exp(np.log(low) + share_g * (np.log(high) - np.log(low))))
            else:
                # Only the Vds = 0 column holds zero current.
                columns.append(low + share_g * (high - low))
        share_d = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        return float(columns[0] + share_d * (columns[1] - columns[0]))

    def write(self, path):
        frame = pd.DataFrame(self.current, index=pd.Index(self.vgs, name="vgs_V"),
                             columns=[f"{value:.6g}" for value in self.vds])
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(f"# abs(Id) in A of {self.name}; rows abs(Vgs) in V, columns abs(Vds) in V\n")
            frame.to_csv(handle)

    @classmethod
    def read(cls, path, name=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"missing table file {path}")
        try:
            frame = pd.read_csv(path, comment="#", index_col=0)
            vds = np.array([float(column) for column in frame.columns])
            current = frame.to_numpy(dtype=float)
            vgs = frame.index.to_numpy(dtype=float)
        except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise TableError(f"{path}: unreadable table: {error}") from None
        return cls(name or path.stem, vgs, vds, current)


def _interval(name, label, axis, value):
    tolerance = 1e-9
    if not np.isfinite(value) or value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise TableError(f"{name}: {label} = {value:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    index = int(np.searchsorted(axis, value, side="right")) - 1
    return min(max(index, 0), len(axis) - 2)


def accepted(ratio):
    """A table is accepted when its worst playback error is within its bound."""
    return ratio <= 1


def playback_error(table, vgs, vds, reference, width_um, length_um):
    """Error of each point as a share of its bound; above 1 misses."""
    bound_floor = PLAYBACK_FLOOR_A * width_um / length_um
    played = np.array([table.lookup(g, d) for g, d in zip(vgs, vds)])
    reference = np.abs(np.asarray(reference, dtype=float))
    bound = np.maximum(PLAYBACK_SHARE * reference, bound_floor)
    return played, np.abs(played - reference) / bound
