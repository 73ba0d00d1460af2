# Threshold extraction

import numpy as np


class ExtractionError(Exception):
    pass


def curve(device, voltage, current):
    """A checked curve: finite values and a strictly rising voltage axis."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ExtractionError(f"{device}: voltage and current differ in shape")
    if len(voltage) < 3:
        raise ExtractionError(f"{device}: the curve has {len(voltage)} points, at least 3 are needed")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise ExtractionError(f"{device}: the curve holds a non-finite value")
    if np.any(np.diff(voltage) <= 0):
        raise ExtractionError(f"{device}: the voltage axis is not strictly rising")
    return voltage, np.abs(current)


def vth_cc(device, vgs, current, width_um, length_um, i_crit=100e-9):
    """abs(Vgs) where abs(Id) first reaches i_crit W/L, interpolated in log(abs(Id))."""
    vgs, current = curve(device, vgs, current)
    target = i_crit * width_um / length_um
    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise ExtractionError(f"{device}: abs(Id) never reaches {target:.4g} A (I_crit W/L); "
                              f"largest {current.max():.4g} A")
    k = above[0]
    if k == 0:
        raise ExtractionError(f"{device}: abs(Id) is above {target:.4g} A (I_crit W/L) at the first point")
    low, high = current[k - 1], current[k]
    if low <= 0:
        raise ExtractionError(f"{device}: abs(Id) is zero just below the criterion")
    share = (np.log(target) - np.log(low)) / (np.log(high) - np.log(low))
    return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))


def gm_peak(device, vgs, current):
    """Voltage, transconductance and current at the gm maximum, refined by a parabola through three points."""
    vgs, current = curve(device, vgs, current)
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    if k == 0 or k == len(vgs) - 1:
        raise ExtractionError(f"{device}: the gm maximum lies at the end of the sweep ({vgs[k]:.4g} V)")
    x = vgs[k - 1:k + 2]
    y = gm[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a < 0:
        offset = float(np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))
        peak = x[1] + offset
        gm_max = a * offset ** 2 + b * offset + c
    else:
        peak, gm_max = x[1], y[1]
    return float(peak), float(gm_max), float(np.interp(peak, vgs, current))


def vth_gm(device, vgs, current, vds):
    """Linear extrapolation at the gm maximum, less half of abs(Vds)."""
    peak, gm_max, id_peak = gm_peak(device, vgs, current)
    if gm_max <= 0:
        raise ExtractionError(f"{device}: the gm maximum is not positive")
    return peak - id_peak / gm_max - abs(vds) / 2


def subthreshold_swing(device, vgs, current):
    """Least abs(Vgs) span of one decade of abs(Id), in V per decade."""
    vgs, current = curve(device, vgs, current)
    if np.any(current <= 0):
        raise ExtractionError(f"{device}: abs(Id) is zero on the curve")
    decades = np.log10(current)
    best = np.inf
    for i in range(len(vgs) - 1):
        later = np.nonzero(decades[i + 1:] >= decades[i] + 1)[0]
        if len(later) == 0:
            continue
        j = i + 1 + later[0]
        share = (decades[i] + 1 - decades[j - 1]) / (decades[j] - decades[j - 1])
        span = vgs[j - 1] + share * (vgs[j] - vgs[j - 1]) - vgs[i]
        best = min(best, span)
    if not np.isfinite(best):
        raise ExtractionError(f"{device}: abs(Id) spans less than one decade")
    return float(best)
