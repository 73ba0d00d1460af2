# Device array

from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np
import pandas as pd

from . import extract, spice, tables
from .kit import delvto_subcircuits

# Five widths at the minimum length, three more lengths at the widest width
SIZES = {
    1: (0.15, 0.13),
    2: (0.42, 0.13),
    3: (0.74, 0.13),
    4: (1.12, 0.13),
    5: (2.00, 0.13),
    6: (2.00, 0.26),
    7: (2.00, 1.00),
    8: (2.00, 2.00),
}
POLARITIES = ("nmos", "pmos")
PREFIX = {"nmos": "n", "pmos": "p"}


def name(polarity, size):
    return f"{polarity}{size}"


def devices():
    return [(polarity, size) for polarity in POLARITIES for size in SIZES]


@dataclass
class Sweeps:
    """Voltage axes of one corner, from the configuration and V_nom."""
    vnom: float
    idvg_vds: float
    idvg_step: float
    idvd_step: float
    idvd_vgs: list
    dropped_vgs: list
    table_vgs: np.ndarray
    table_vds: np.ndarray
    shift: float

    @classmethod
    def from_config(cls, settings, vnom):
        steps = [float(value) for value in settings["idvd_vgs_V"]]
        kept = [value for value in steps if value <= vnom + 1e-9]
        dropped = [value for value in steps if value > vnom + 1e-9]
        if not kept:
            raise ValueError(f"every Id-Vds gate step lies above V_nom = {vnom:g} V")
        return cls(
            vnom=vnom,
            idvg_vds=settings["idvg_vds_mV"] / 1000,
            idvg_step=settings["idvg_step_mV"] / 1000,
            idvd_step=settings["idvd_step_mV"] / 1000,
            idvd_vgs=kept,
            dropped_vgs=dropped,
            table_vgs=tables.vgs_axis(settings["table_vgs_step_mV"] / 1000, vnom),
            table_vds=tables.vds_axis(settings["table_vds_fine_step_mV"] / 1000,
                                      settings["table_vds_fine_to_mV"] / 1000,
                                      settings["table_vds_step_mV"] / 1000, vnom),
            shift=settings["planted_shift_mV"] / 1000,
        )


def _parameters(shifts):
    lines = [".param " + " ".join(f"w{size}={width}u l{size}={length}u" for size, (width, length) in SIZES.items())]
    for polarity in POLARITIES:
        lines.append(".param " + " ".join(f"dvt_{PREFIX[polarity]}{size}={shifts.get((polarity, size), 0.0):.9g}"
                                          for size in SIZES))
    return "\n".join(lines)


def _currents():
    return " ".join(f"i(vs{PREFIX[polarity]}{size})" for polarity, size in devices())


def _segments(axis):
    """Runs of equal steps of an axis, as (start, stop, step), each point in one run."""
    runs = [[axis[0]]]
    for value in axis[1:]:
        run = runs[-1]
        if len(run) >= 2 and round(value - run[-1], 9) != round(run[1] - run[0], 9):
            runs.append([value])
        else:
            run.append(value)
    return [(run[0], run[-1], round(run[1] - run[0], 9) if len(run) > 1 else 1.0) for run in runs]


def _nested(vds_axis, vgs_axis, output):
    """Nested dc sweeps, Vds inside Vgs, over each run of equal Vds steps."""
    lines = []
    for vgs_start, vgs_stop, vgs_step in _segments(vgs_axis):
        for vds_start, vds_stop, vds_step in _segments(vds_axis):
            lines.append(f"dc vdn {vds_start:.9g} {vds_stop:.9g} {vds_step:.9g} "
                         f"vgn {vgs_start:.9g} {vgs_stop:.9g} {vgs_step:.9g}")
            lines.append(f"write {output} v(gn) v(dn) {_currents()}")
    return lines


def _midpoints(axis):
    return np.round((axis[:-1] + axis[1:]) / 2, 9)


def playback_axes(sweeps):
    """Points the tables never held: midway in both axes, which covers the first Vds interval and the last
    interval of each axis."""
    return _midpoints(sweeps.table_vgs), _midpoints(sweeps.table_vds)


def array_control(sweeps):
    currents = _currents()
    vgs_mid, vds_mid = playback_axes(sweeps)
    lines = [
        "* Id-Vgs",
        f"dc vgn 0 {sweeps.vnom:.9g} {sweeps.idvg_step:.9g}",
        f"write idvg.raw v(gn) v(dn) {currents}",
        "* Id-Vds, one plot per gate step",
        "set appendwrite",
    ]
    for vgs in sweeps.idvd_vgs:
        lines += [f"alter vgn dc = {vgs:.9g}", f"dc vdn 0 {sweeps.vnom:.9g} {sweeps.idvd_step:.9g}",
                  f"write idvd.raw v(gn) v(dn) {currents}"]
    lines += ["alter vgn dc = 0", "* tables"]
    lines += _nested(sweeps.table_vds, sweeps.table_vgs, "table.raw")
    lines += ["* playback points"]
    lines += _nested(vds_mid, vgs_mid, "playback.raw")
    lines += ["unset appendwrite"]
    lines += _planted(sweeps, "shift")
    return "\n".join(lines)


def _planted(sweeps, output):
    """Id-Vgs with every device shifted by +shift, then by -shift."""
    lines = []
    for label, sign in (("plus", 1), ("minus", -1)):
        lines += [f"* planted shift, {label}"]
        lines += [f"alterparam dvt_{PREFIX[polarity]}{size} = {sign * sweeps.shift:.9g}" for polarity, size in devices()]
        lines += ["reset", f"dc vgn 0 {sweeps.vnom:.9g} {sweeps.idvg_step:.9g}",
                  f"write {output}_{label}.raw v(gn) v(dn) {_currents()}"]
    return lines


def reference_control(sweeps):
    return "\n".join(_planted(sweeps, "delvto"))


def model_lines(kit, corner, header=None):
    """The models of a corner: signoff's header when given, else the kit's corner library."""
    if header:
        return f".include {Path(header).resolve()}"
    return kit.corner_lib(corner)


def array_deck(kit, corner, temp, sweeps, header=None, shifts=None, control=None):
    return spice.render("device_array.cir", models=model_lines(kit, corner, header), temp=f"{temp:g}",
                        params=_parameters(shifts or {}), vds=f"{sweeps.idvg_vds:.9g}",
                        control=array_control(sweeps) if control is None else control)


def reference_deck(kit, corner, temp, sweeps, header=None):
    return spice.render("delvto_reference.cir", models=model_lines(kit, corner, header), temp=f"{temp:g}",
                        delvto_lib="delvto_lv.lib", params=_parameters({}), vds=f"{sweeps.idvg_vds:.9g}",
                        control=reference_control(sweeps))


# Reading results

def _axis_check(path, label, values, expected):
    if len(values) != len(expected) or np.max(np.abs(values - expected)) > 1e-6:
        raise spice.SpiceError(f"{path}: the {label} points differ from the planned axis")


def _device_currents(path, plot):
    found = {}
    for polarity, size in devices():
        key = f"i(vs{PREFIX[polarity]}{size})"
        if key not in plot:
            raise spice.SpiceError(f"{path}: no current of {name(polarity, size)}")
        found[(polarity, size)] = np.abs(plot[key])
    return found


def read_sweep(path):
    """One-plot dc sweep: (gate voltages, {device: abs(Id)})."""
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise spice.SpiceError(f"{path}: expected one plot, found {len(plots)}")
    plot = plots[0]
    if "v(gn)" not in plot:
        raise spice.SpiceError(f"{path}: no gate voltage v(gn)")
    return plot["v(gn)"], _device_currents(path, plot)


def read_grid(path, vgs_axis, vds_axis):
    """Nested sweeps on a grid, in any number of plots: {device: abs(Id) of shape (vgs, vds)}."""
    plots = spice.read_raw(path)
    gate = np.concatenate([plot["v(gn)"] for plot in plots])
    drain = np.concatenate([plot["v(dn)"] for plot in plots])
    currents = {}
    for plot in plots:
        for key, value in _device_currents(path, plot).items():
            currents.setdefault(key, []).append(value)
    rows = np.rint(np.interp(gate, vgs_axis, np.arange(len(vgs_axis)))).astype(int)
    columns = np.rint(np.interp(drain, vds_axis, np.arange(len(vds_axis)))).astype(int)
    if np.max(np.abs(vgs_axis[rows] - gate)) > 1e-6 or np.max(np.abs(vds_axis[columns] - drain)) > 1e-6:
        raise spice.SpiceError(f"{path}: a point lies off the planned grid")
    filled = np.zeros((len(vgs_axis), len(vds_axis)), dtype=int)
    np.add.at(filled, (rows, columns), 1)
    if np.any(filled != 1):
        raise spice.SpiceError(f"{path}: the grid is not covered once at every point")
    grids = {}
    for key, parts in currents.items():
        grid = np.empty((len(vgs_axis), len(vds_axis)))
        grid[rows, columns] = np.concatenate(parts)
        grids[key] = grid
    return grids


def read_family(path, gate_steps, vds_axis):
    """Id-Vds curves, one plot per gate step: {device: abs(Id) of shape (steps, vds)}."""
    plots = spice.read_raw(path)
    if len(plots) != len(gate_steps):
        raise spice.SpiceError(f"{path}: {len(plots)} plots for {len(gate_steps)} gate steps")
    family = {}
    for plot, vgs in zip(plots, gate_steps):
        _axis_check(path, "Vds", plot["v(dn)"], vds_axis)
        if np.max(np.abs(plot["v(gn)"] - vgs)) > 1e-6:
            raise spice.SpiceError(f"{path}: a plot does not hold Vgs = {vgs:g} V")
        for key, value in _device_currents(path, plot).items():
            family.setdefault(key, []).append(value)
    return {key: np.array(value) for key, value in family.items()}


# Measurement of one corner

@dataclass
class CornerResult:
    corner: str
    sweeps: Sweeps
    vth: pd.DataFrame
    shifts: pd.DataFrame
    delvto: pd.DataFrame
    playback: pd.DataFrame
    accepted: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)


def _axis(start, stop, step):
    return np.round(np.arange(0, round((stop - start) / step) + 1) * step + start, 9)


def horizontal_distance(vgs, reference, other, floor):
    """Worst gate-voltage distance of the other curve from the reference, over currents both reach above floor."""
    top = min(reference.max(), other.max())
    worst, compared = 0.0, 0
    rising = np.maximum.accumulate(reference)
    for voltage, current in zip(vgs, other):
        if current < floor or current > top:
            continue
        k = int(np.searchsorted(rising, current))
        if k == 0 or k >= len(vgs):
            continue
        if rising[k - 1] <= 0:
            raise ValueError(f"no crossing of {current:.4g} A on the reference curve, whose current is zero below it")
        share = (np.log(current) - np.log(rising[k - 1])) / (np.log(rising[k]) - np.log(rising[k - 1]))
        crossing = vgs[k - 1] + share * (vgs[k] - vgs[k - 1])
        worst = max(worst, abs(crossing - voltage))
        compared += 1
    if compared == 0:
        raise ValueError(f"the curves share no current above {floor:.4g} A")
    return worst


def measure_corner(kit, corner, temp, settings, vnom, folder, header=None):
    sweeps = Sweeps.from_config(settings, vnom)
    folder = Path(folder)
    i_crit = settings["i_crit_nA"] * 1e-9

    # Run the array and the delvto reference
    outputs = ("idvg.raw", "idvd.raw", "table.raw", "playback.raw", "shift_plus.raw", "shift_minus.raw")
    paths = dict(zip(outputs, spice.run(array_deck(kit, corner, temp, sweeps, header), folder / "array", kit,
                                        name="device_array", outputs=outputs)))
    spice.prepare(folder / "reference", kit)
    (folder / "reference" / "delvto_lv.lib").write_text(delvto_subcircuits(kit))
    reference = dict(zip(("plus", "minus"), spice.run(
        reference_deck(kit, corner, temp, sweeps, header), folder / "reference", kit, name="delvto_reference",
        outputs=("delvto_plus.raw", "delvto_minus.raw"))))

    # Read the sweeps
    vgs, idvg = read_sweep(paths["idvg.raw"])
    _axis_check(paths["idvg.raw"], "Vgs", vgs, _axis(0, vnom, sweeps.idvg_step))
    idvd_axis = _axis(0, vnom, sweeps.idvd_step)
    idvd = read_family(paths["idvd.raw"], sweeps.idvd_vgs, idvd_axis)
    grid = read_grid(paths["table.raw"], sweeps.table_vgs, sweeps.table_vds)
    vgs_mid, vds_mid = playback_axes(sweeps)
    direct = read_grid(paths["playback.raw"], vgs_mid, vds_mid)
    shifted = {}
    for label in ("plus", "minus"):
        shifted_vgs, shifted[label] = read_sweep(paths[f"shift_{label}.raw"])
        _axis_check(paths[f"shift_{label}.raw"], "Vgs", shifted_vgs, vgs)
    delvto = {}
    for label in ("plus", "minus"):
        reference_vgs, delvto[label] = read_sweep(reference[label])
        _axis_check(reference[label], "Vgs", reference_vgs, vgs)

    # Extract thresholds and planted shifts
    vth_rows, shift_rows, delvto_rows, playback_rows = [], [], [], []
    result = CornerResult(corner, sweeps, None, None, None, None)
    for polarity, size in devices():
        width, length = SIZES[size]
        label = f"{name(polarity, size)} at {corner}"
        current = idvg[(polarity, size)]
        cc = extract.vth_cc(label, vgs, current, width, length, i_crit)
        gm = extract.vth_gm(label, vgs, current, sweeps.idvg_vds)
        table = tables.DeviceTable(f"{name(polarity, size)}_{corner}", sweeps.table_vgs, sweeps.table_vds,
                                   grid[(polarity, size)])
        vth_rows.append({
            "polarity": polarity, "size": size, "w_um": width, "l_um": length,
            "vth_cc_V": cc, "vth_gm_V": gm,
            "ss_mV_dec": 1000 * extract.subthreshold_swing(label, vgs, current),
            "ion_A": table.lookup(vnom, vnom), "ioff_A": table.lookup(0.0, vnom),
        })
        result.curves[(polarity, size)] = {"idvg": current, "idvd": idvd[(polarity, size)]}
        for sign_label, sign in (("plus", 1), ("minus", -1)):
            curve = shifted[sign_label][(polarity, size)]
            planted = sign * sweeps.shift
            recovered_cc = extract.vth_cc(f"{label}, shift {sign_label}", vgs, curve, width, length, i_crit) - cc
            recovered_gm = extract.vth_gm(f"{label}, shift {sign_label}", vgs, curve, sweeps.idvg_vds) - gm
            shift_rows.append({"polarity": polarity, "size": size, "planted_V": planted,
                               "recovered_cc_V": recovered_cc, "recovered_gm_V": recovered_gm,
                               "error_cc_V": recovered_cc - planted, "error_gm_V": recovered_gm - planted})
            reference_curve = delvto[sign_label][(polarity, size)]
            try:
                distance = horizontal_distance(vgs, curve, reference_curve, i_crit * width / length / 100)
            except ValueError as error:
                raise extract.ExtractionError(f"{label}, delvto {sign_label}: {error}") from None
            delvto_rows.append({
                "polarity": polarity, "size": size, "shift_V": planted,
                "distance_V": distance,
                "vth_cc_delvto_V": extract.vth_cc(f"{label}, delvto {sign_label}", vgs, reference_curve,
                                                  width, length, i_crit),
                "vth_cc_series_V": cc + recovered_cc,
            })
        played, ratio = tables.playback_error(
            table, np.repeat(vgs_mid, len(vds_mid)), np.tile(vds_mid, len(vgs_mid)),
            direct[(polarity, size)].ravel(), width, length)
        worst = int(np.argmax(ratio))
        playback_rows.append({
            "table": table.name, "polarity": polarity, "size": size,
            "worst_ratio": float(ratio[worst]),
            "worst_vgs_V": float(np.repeat(vgs_mid, len(vds_mid))[worst]),
            "worst_vds_V": float(np.tile(vds_mid, len(vgs_mid))[worst]),
            "worst_error_pct": float(100 * abs(played[worst] - direct[(polarity, size)].ravel()[worst])
                                     / max(direct[(polarity, size)].ravel()[worst], 1e-30)),
            "points": len(ratio),
        })
        if tables.accepted(ratio[worst]):
            result.accepted[(polarity, size)] = table
    result.vth = pd.DataFrame(vth_rows)
    result.shifts = pd.DataFrame(shift_rows)
    result.delvto = pd.DataFrame(delvto_rows)
    result.playback = pd.DataFrame(playback_rows)
    return result


def _worst(frame, column, label):
    if frame.empty or frame[column].isna().any():
        raise ValueError(f"no complete {label} to judge")
    return float(frame[column].abs().max())


def figures(result):
    """Figures of the device rows of one corner, by name, in the units of their names."""
    found = {}
    for row in result.vth.itertuples():
        found[f"vth_cc_{row.polarity}{row.size}_mV"] = 1000 * row.vth_cc_V
        found[f"vth_gm_{row.polarity}{row.size}_mV"] = 1000 * row.vth_gm_V
    found["table_playback_worst_ratio"] = _worst(result.playback, "worst_ratio", "table playback")
    found["table_playback_worst_pct"] = _worst(result.playback, "worst_error_pct", "table playback")
    found["tables_left_out"] = int((~tables.accepted(result.playback["worst_ratio"])).sum())
    for polarity in POLARITIES:
        mine = result.shifts[result.shifts["polarity"] == polarity]
        for method in ("cc", "gm"):
            found[f"shift_error_{polarity}_{method}_mV"] = 1000 * _worst(mine, f"error_{method}_V",
                                                                          f"{polarity} shift recovery")
    gap = result.delvto.assign(gap_V=result.delvto["vth_cc_delvto_V"] - result.delvto["vth_cc_series_V"])
    found["series_delvto_vth_mV"] = 1000 * _worst(gap, "gap_V", "delvto comparison")
    for polarity in POLARITIES:
        found[f"series_delvto_curve_{polarity}_mV"] = 1000 * _worst(
            result.delvto[result.delvto["polarity"] == polarity], "distance_V", f"{polarity} delvto comparison")
    return found


def write_corner(result, folder):
    """Curves, thresholds, accepted tables and the playback summary of one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweeps = result.sweeps
    result.vth.to_csv(folder / "vth.csv", index=False, float_format="%.6g")
    result.shifts.to_csv(folder / "shift_recovery.csv", index=False, float_format="%.6g")
    result.delvto.to_csv(folder / "delvto.csv", index=False, float_format="%.6g")
    result.playback.to_csv(folder / "playback.csv", index=False, float_format="%.6g")
    rows = []
    vgs = _axis(0, sweeps.vnom, sweeps.idvg_step)
    for (polarity, size), curves in result.curves.items():
        for voltage, current in zip(vgs, curves["idvg"]):
            rows.append((polarity, size, voltage, sweeps.idvg_vds, current))
    pd.DataFrame(rows, columns=["polarity", "size", "vgs_V", "vds_V", "id_A"]).to_csv(
        folder / "idvg.csv", index=False, float_format="%.6g")
    rows = []
    vds = _axis(0, sweeps.vnom, sweeps.idvd_step)
    for (polarity, size), curves in result.curves.items():
        for gate, family in zip(sweeps.idvd_vgs, curves["idvd"]):
            for voltage, current in zip(vds, family):
                rows.append((polarity, size, gate, voltage, current))
    pd.DataFrame(rows, columns=["polarity", "size", "vgs_V", "vds_V", "id_A"]).to_csv(
        folder / "idvd.csv", index=False, float_format="%.6g")
    for table in result.accepted.values():
        table.write(folder / "tables" / f"{table.name}.csv")
    left_out = result.playback[~tables.accepted(result.playback["worst_ratio"])]
    left_out.to_csv(folder / "tables_left_out.csv", index=False, float_format="%.6g")
    return left_out


def measure_thresholds(kit, corner, temp, settings, vnom, folder, header=None):
    """Vth,cc of every array device at one corner from the Id-Vgs sweep alone, as a vth table."""
    sweeps = Sweeps.from_config(settings, vnom)
    control = f"dc vgn 0 {sweeps.vnom:.9g} {sweeps.idvg_step:.9g}\nwrite idvg.raw v(gn) v(dn) {_currents()}"
    path, = spice.run(array_deck(kit, corner, temp, sweeps, header, control=control), Path(folder), kit,
                      name="device_thresholds", outputs=("idvg.raw",))
    vgs, idvg = read_sweep(path)
    _axis_check(path, "Vgs", vgs, _axis(0, vnom, sweeps.idvg_step))
    rows = []
    for polarity, size in devices():
        width, length = SIZES[size]
        rows.append({"polarity": polarity, "size": size, "w_um": width, "l_um": length,
                     "vth_cc_V": extract.vth_cc(f"{name(polarity, size)} at {corner}", vgs, idvg[(polarity, size)],
                                                width, length, settings["i_crit_nA"] * 1e-9)})
    return pd.DataFrame(rows)


# Reading a corner back

VTH_COLUMNS = ("polarity", "size", "w_um", "l_um", "vth_cc_V", "vth_gm_V")


def read_vth(path):
    """vth.csv of one corner, checked for every device of the array and finite thresholds."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing threshold file {path}; run the device step first")
    try:
        vth = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise spice.SpiceError(f"{path}: unreadable threshold file: {error}") from None
    missing = [column for column in VTH_COLUMNS if column not in vth.columns]
    if missing:
        raise spice.SpiceError(f"{path}: no column {', '.join(missing)}")
    for polarity, size in devices():
        row = vth[(vth["polarity"] == polarity) & (vth["size"] == size)]
        if len(row) != 1:
            raise spice.SpiceError(f"{path}: {len(row)} rows for {name(polarity, size)}, expected one")
        value = pd.to_numeric(row["vth_cc_V"], errors="coerce").iloc[0]
        if not np.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"{path}: Vth,cc of {name(polarity, size)} is not a positive number")
    return vth


# Sizes whose Vth,cc sets V_th,sup and the ageing overdrive: the devices of nand2_1 and a21oi_1
REFERENCE_SIZE = {"nmos": 3, "pmos": 4}


def reference_thresholds(vth):
    """abs(Vth,cc) in V of nMOS size 3 and pMOS size 4 from a vth table."""
    found = {}
    for polarity, size in REFERENCE_SIZE.items():
        row = vth[(vth["polarity"] == polarity) & (vth["size"] == size)]
        if len(row) != 1 or not np.isfinite(row["vth_cc_V"]).all():
            raise ValueError(f"no single Vth,cc of {name(polarity, size)}")
        found[polarity] = abs(float(row["vth_cc_V"].iloc[0]))
    return found


def threshold_supply(vth):
    """V_th,sup: the larger Vth,cc of nMOS size 3 and pMOS size 4, rounded half up to 1 mV."""
    larger = max(reference_thresholds(vth).values())
    return float(Decimal(repr(larger)).quantize(Decimal("0.001"), rounding=ROUND_HALF_UP))
