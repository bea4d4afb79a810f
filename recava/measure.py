"""Measurements that Recava's benches print, as defined in the architecture's table of benches.

Each function checks its input and raises MeasureError rather than return a number it cannot stand behind:
a missing column, a garbled line, a signal that has not settled, a reading outside the record.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The measurement cannot be made; the message says why."""


def _finite(name, a):
    a = np.asarray(a, dtype=float)
    if a.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return a


def _time_axis(t, y):
    t = _finite("time", t)
    y = _finite("signal", y)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {y.shape})")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must hold two or more non-decreasing points")
    return t, y


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with `set wr_vecnames` and `set wr_singlescale`.

    Returns {column name: values}; the first column is the scale."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: no such file")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{p}: fewer than two data lines")
    names = lines[0]
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(names):
            raise MeasureError(f"{p}:{k}: {len(ln)} fields where the header names {len(names)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise MeasureError(f"{p}:{k}: a field is not a number: {' '.join(ln)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{p}: a value is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def at(t, y, when: float) -> float:
    """y at time `when`, linearly interpolated; `when` must lie inside the record."""
    t, y = _time_axis(t, y)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record ({t[0]:g} .. {t[-1]:g} s)")
    return float(np.interp(when, t, y))


def box_tc_ppm(temps, volts, t_ref: float = 27.0) -> float:
    """Box temperature coefficient, ppm/C: (max - min) / (V(t_ref) * (T_max - T_min)) * 1e6."""
    temps = _finite("temperatures", temps)
    volts = _finite("voltages", volts)
    if temps.shape != volts.shape or temps.size < 2:
        raise MeasureError("need two or more (temperature, voltage) pairs of equal length")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("temperatures must rise strictly")
    if not temps[0] <= t_ref <= temps[-1]:
        raise MeasureError(f"reference temperature {t_ref} C lies outside the sweep")
    v_ref = float(np.interp(t_ref, temps, volts))
    if v_ref <= 0:
        raise MeasureError(f"the output at {t_ref} C is not positive ({v_ref:g} V)")
    return float((volts.max() - volts.min()) / (v_ref * (temps[-1] - temps[0])) * 1e6)


def line_reg_pct_per_v(v_low: float, v_high: float, v_nom: float, dv: float = 0.36) -> float:
    """Line regulation, %/V: abs(V(high supply) - V(low supply)) / (dv * V(nominal supply)) * 100."""
    v_low, v_high, v_nom, dv = (float(x) for x in (v_low, v_high, v_nom, dv))
    if not all(math.isfinite(x) for x in (v_low, v_high, v_nom, dv)):
        raise MeasureError("a reading is not finite")
    if v_nom <= 0 or dv <= 0:
        raise MeasureError("the nominal output and the supply step must be positive")
    return abs(v_high - v_low) / (dv * v_nom) * 100.0


def mean_over_last(t, y, share: float = 0.2) -> float:
    """Time-weighted mean of y over the last `share` of the record (trapezoids)."""
    t, y = _time_axis(t, y)
    if not 0 < share <= 1:
        raise MeasureError("share must lie in (0, 1]")
    t0 = t[-1] - share * (t[-1] - t[0])
    if t[-1] <= t0:
        raise MeasureError("the averaging window is empty")
    return integral(t, y, t0, t[-1]) / (t[-1] - t0)


def integral(t, y, t0: float, t1: float) -> float:
    """Integral of y from t0 to t1 (trapezoids, both ends interpolated); the window must lie inside the record."""
    t, y = _time_axis(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} .. {t1:g} s does not lie inside the record ({t[0]:g} .. {t[-1]:g} s)")
    sel = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def final_value(t, y, tol: float, share: float = 0.1) -> float:
    """Mean of the last `share` of the record, which must be flat: its spread within tol * |final|."""
    t, y = _time_axis(t, y)
    win = y[t >= t[-1] - share * (t[-1] - t[0])]
    final = float(np.mean(win))
    if final == 0 or np.max(win) - np.min(win) > tol * abs(final):
        raise MeasureError(f"the last {share:.0%} of the record is not flat within {tol:.1%} "
                           f"(spread {np.max(win) - np.min(win):.4g} about {final:.4g})")
    return final


def settle_time(t, y, tol: float = 0.01, t_from: float = 0.0, share: float = 0.1) -> float:
    """Time after t_from from which y stays within tol * |final| of its final value (the flat last share)."""
    t, y = _time_axis(t, y)
    final = final_value(t, y, tol, share)
    outside = np.nonzero(np.abs(y - final) > tol * abs(final))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= t.size:
        raise MeasureError("the signal leaves its band at the end of the record")
    # interpolate the crossing back into the band between samples k and k+1
    y0, y1 = y[k] - final, y[k + 1] - final
    edge = math.copysign(tol * abs(final), y0)
    frac = (y0 - edge) / (y0 - y1) if y0 != y1 else 1.0
    return max(0.0, float(t[k] + frac * (t[k + 1] - t[k])) - t_from)


def worst_deviation(t, y, times, ref: float) -> float:
    """Largest abs(y(times) - ref), in the signal's unit."""
    if len(times) == 0:
        raise MeasureError("no reading times")
    return max(abs(at(t, y, w) - ref) for w in times)


def worst_deviation_over(t, y, t0: float, t1: float, ref: float) -> float:
    """Largest abs(y - ref) over the window [t0, t1], both ends interpolated; the window must lie inside the record."""
    t, y = _time_axis(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} .. {t1:g} s does not lie inside the record ({t[0]:g} .. {t[-1]:g} s)")
    sel = (t > t0) & (t < t1)
    yy = np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)]))
    return float(np.max(np.abs(yy - ref)))


def back_within(t, y, t0: float, t1: float, ref: float, tol: float) -> float:
    """Time from t0 until y is back within tol of ref for good, judged over [t0, t1] (the crossing interpolated
    between the last sample outside and the next); 0 if it never leaves. Refuses a window outside the record and a
    y still outside at t1 (not back: no figure)."""
    t, y = _time_axis(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} .. {t1:g} s does not lie inside the record ({t[0]:g} .. {t[-1]:g} s)")
    if not tol > 0:
        raise MeasureError(f"band {tol:g} is not positive")
    sel = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[sel], [t1]))
    dev = np.abs(np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)])) - ref)
    out = np.flatnonzero(dev > tol)
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= ts.size:
        raise MeasureError(f"still {dev[-1]:.4g} from the level at the window's end, outside {tol:g}")
    frac = (dev[k] - tol) / (dev[k] - dev[k + 1])
    return float(ts[k] + frac * (ts[k + 1] - ts[k]) - t0)


def wake_time(t, y, t_rise: float, t_check: float, tol: float) -> float:
    """Time from t_rise until y stays within tol of y(t_check), judged over [t_rise, t_check]."""
    t, y = _time_axis(t, y)
    level = at(t, y, t_check)
    at(t, y, t_rise)
    sel = (t >= t_rise) & (t <= t_check)
    ts, ys = t[sel], y[sel]
    out = np.nonzero(np.abs(ys - level) > tol)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= ts.size:
        return float(t_check - t_rise)
    return float(ts[k + 1] - t_rise)


def loop_margin(freq, mag_db, phase_deg) -> tuple[float, float]:
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain L given as magnitude (dB) and
    continuous phase (degrees, about 0 at low frequency for a negative-feedback loop written as L = -v_ret/v_inj).

    The unity crossing is the first fall of |L| through 0 dB, interpolated in log frequency. The phase there is
    read against the low-frequency branch (whole turns of the first point removed), and the margin is given in
    (-180, 180]: a loop whose phase has risen to +146 degrees at the crossing has -34 degrees of margin, not 326
    (design notes, item 32)."""
    f = _finite("frequency", freq)
    m = _finite("magnitude", mag_db)
    p = _finite("phase", phase_deg)
    if not (f.shape == m.shape == p.shape) or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("need rising frequencies with one magnitude and one phase each")
    if m[0] <= 0:
        raise MeasureError(f"the loop gain is below 1 at the lowest frequency ({m[0]:.3g} dB)")
    down = np.nonzero((m[:-1] > 0) & (m[1:] <= 0))[0]
    if down.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB in the sweep")
    k = int(down[0])
    lf = np.log10(f[k:k + 2])
    x = m[k] / (m[k] - m[k + 1])
    fu = float(10 ** (lf[0] + x * (lf[1] - lf[0])))
    ph = float(p[k] + x * (p[k + 1] - p[k])) - 360.0 * round(float(p[0]) / 360.0)
    pm = (180.0 + ph + 180.0) % 360.0 - 180.0
    if pm == -180.0:
        pm = 180.0
    return pm, fu


def trim_unit_weights(slopes, n0: int, bits: int = 5) -> dict[str, float]:
    """The weight of each trim bit in leakage units, read from the slopes against temperature of every code.

    The output's slope follows the log of the unit count (the threshold-difference law; architecture, "Blocks and
    ports"): slope(code) = a + b ln(n0 + sum_k w_k bit_k(code)), with n0 the fixed units. a, b and the bit
    weights w_k (in units of a fixed unit) are fitted together over every code by least squares; an array with one
    unit per LSB reads 1, 2, 4, 8, 16. The law is not exact (M3 takes a share of the current that moves with
    temperature), so the weights' common scale carries the law's error: bitK_lsb = w_k / lsb, with lsb the mean
    weight per code (sum of w_k / 31, lsb_units), compares the bits with one another (ideal 1, 2, 4, 8, 16).
    Returns step_b (b, in the slopes' unit), lsb_units, bitK_units and bitK_lsb."""
    from scipy.optimize import least_squares

    s = _finite("slopes", slopes)
    n_codes = 1 << bits
    if s.ndim != 1 or s.size != n_codes:
        raise MeasureError(f"expected {n_codes} slopes (codes 0..{n_codes - 1}), got {s.size}")
    if n0 < 1:
        raise MeasureError(f"the fixed unit count must be positive, not {n0}")
    bit = np.array([[c >> k & 1 for k in range(bits)] for c in range(n_codes)], float)
    ideal = 2.0 ** np.arange(bits)
    b0, a0 = np.polyfit(np.log(n0 + bit @ ideal), s, 1)
    if not np.isfinite(b0) or b0 == 0 or np.ptp(s) == 0:
        raise MeasureError("the slopes do not move with the code")
    scale = float(np.ptp(s))

    def resid(p):
        n = n0 + bit @ p[2:]
        if np.any(n <= 0):
            return np.full(n_codes, 1e3)
        return (p[0] + p[1] * np.log(n) - s) / scale

    fit = least_squares(resid, np.concatenate([[a0, b0], ideal]), x_scale=np.concatenate([[scale, abs(b0)], ideal]))
    if not fit.success or np.sqrt(np.mean(fit.fun ** 2)) > 0.02:
        raise MeasureError(f"the slopes do not follow the unit-count law (rms residual "
                           f"{np.sqrt(np.mean(fit.fun ** 2)):.3g} of their spread)")
    w = fit.x[2:]
    lsb = float(np.sum(w) / (n_codes - 1))
    out = {"step_b": float(fit.x[1]), "lsb_units": lsb}
    for k in range(bits):
        out[f"bit{k}_units"] = float(w[k])
        out[f"bit{k}_lsb"] = float(w[k] / lsb)
    return out
