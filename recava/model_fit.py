"""The fit of Recava's Verilog-A model (model/recava.va) from block runs.

The model reads

    vref = vc + v_os(mode, T)
    vc   = V0 + a1*(T - T0) + a2*(T - T0)^2 + (m0 + m1*(T - T0)) * U_T * ln(N / N_ref) + lambda*(vdd - 1.8)
    N    = N0 + w*code,   U_T = k*T/q (T in kelvin)
    v_os = vos + dvos*(T - T0), one pair for each mode

and, outside the DC law (design review D3, D4, E5):

    supply-valid step   s = (1 + tanh((vdd - vdo)/vdw + atanh(0.98))) / 2, one (vdo, vdw) for each mode, placed so
                        that the model's vref leaves 1 % and 10 % of its value at the corner's supply where the IP's
                        does (the 1 % point is the drop-out); s = 0.99 at vdo, which lies within a few mV of the
                        drop-out (the law's own supply term takes the rest); vref's target is s * min(vt, vdd)
    current limit       the current out of vref, u = target - vref:
                        i(u) = -isnk + (isrc + isnk) / (1 + (isrc/isnk) * exp(-u/ve)),  ve = rout*isrc*isnk/(isrc+isnk)
                        a logistic between the sink limit -isnk and the source limit isrc whose slope at u = 0 is
                        1/rout; isrc and isnk are the saturation currents (the current with vref forced LIMIT_DV from
                        its unloaded level) and move with temperature as exp(ea/k * (1/T0 - 1/T)), ea fitted from
                        the 0 C and 70 C readings alone; so do rout (the output stage's gm follows its current)
                        and tau (the loop's bandwidth follows its bias)
    output dynamics     an error integrator drives the output stage (design review G4): with C on vref the closed
                        loop is 1/(1 + s*(tau + rout*C) + s^2*tau*C/gout); tau and gout come from the two-pole fit of
                        the buffer's closed-loop AC response with its 2 pF load (the -3 dB and -90 degree
                        frequencies), each with its law over temperature as above
    supply current      iq per mode at code 11111 with its law over temperature, fitted at 0 and 70 C

vc is linear in (V0, a1, a2, m0, m1, lambda) once U_T*ln(N/N_ref) is known for each reading, so the core's fit is a
linear least-squares problem; so is each mode's offset line. The code law's slope factor m is let move with
temperature (m1) because M3, the long diode beside M2, takes a share of the current that moves with temperature:
on the extracted core at tt, vc(code 31) - vc(code 0) is 1.29, 1.36 and 1.47 times U_T*ln(51/20) at 0, 35 and 70 C
(docs/design-notes.md, item 31).

Every reading is checked before it is used: a missing, non-finite or implausible value, too few points to fit, or a
fit that leaves a residual above a stated bound raises FitError with the reason. Nothing falls back to a default.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable, Sequence

import numpy as np
from scipy import linalg

K_OVER_Q = 8.617333262e-5        # V/K
T0_C = 27.0                      # C, the reference temperature of every term
CELSIUS0 = 273.15
# the core's own numbers (cells/recava_core_gen.py): 22 fixed units, one unit per LSB, N_ref at code 10000
N0 = 22
W = 1
N_REF = 38
VDD_REF = 1.8

# plausibility: the core's vc is the V_GS of a weakly inverted NMOS pair, about 0.26 V; the buffer's offset is
# a few millivolts at most
VC_RANGE = (0.05, 0.9)
VOS_MAX = 0.05                   # V
# a fit that leaves more than this (worst abs residual) has not described the block: the model row's limit is
# 3 mV, so the block fits must stay well inside it
CORE_RESIDUAL_MAX = 1.0e-3       # V
VOS_RESIDUAL_MAX = 0.5e-3        # V


class FitError(ValueError):
    """Block results that cannot give the model's parameters; the message says why."""


@dataclass(frozen=True)
class CoreReading:
    temp_c: float
    code: int
    vdd: float
    vc: float


@dataclass(frozen=True)
class BufferReading:
    fast: int                    # 0 slow, 1 fast
    temp_c: float
    vin: float                   # the buffer's inp (the core's level)
    vout: float                  # its output, vref


def n_units(code) -> np.ndarray:
    return N0 + W * np.asarray(code, dtype=float)


def u_t(temp_c) -> np.ndarray:
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + CELSIUS0)


def _finite(name: str, v) -> float:
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise FitError(f"{name}: {v!r} is not a number") from None
    if not math.isfinite(x):
        raise FitError(f"{name}: {x} is not finite")
    return x


def check_core(readings: Iterable[CoreReading]) -> list[CoreReading]:
    out = []
    for r in readings:
        if not isinstance(r, CoreReading):
            raise FitError(f"core reading {r!r} is not a CoreReading")
        t = _finite("core temperature", r.temp_c)
        vdd = _finite("core supply", r.vdd)
        vc = _finite(f"core vc at code {r.code}, {t} C", r.vc)
        if not (isinstance(r.code, (int, np.integer)) and 0 <= r.code <= 31):
            raise FitError(f"core reading: code {r.code!r} is not 0..31")
        if not -40 <= t <= 150:
            raise FitError(f"core reading: temperature {t} C is out of range")
        if not 1.0 <= vdd <= 2.2:
            raise FitError(f"core reading: supply {vdd} V is out of range")
        if not VC_RANGE[0] <= vc <= VC_RANGE[1]:
            raise FitError(f"core reading: vc = {vc:.6g} V at code {r.code}, {t} C is outside {VC_RANGE} V")
        out.append(CoreReading(t, int(r.code), vdd, vc))
    return out


def core_columns(temp_c, code, vdd) -> np.ndarray:
    """The design matrix of the core's law: columns for V0, a1, a2, m0, m1, lambda."""
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - T0_C
    law = u_t(temp_c) * np.log(n_units(code) / N_REF)
    return np.column_stack([np.ones_like(dt), dt, dt * dt, law, dt * law, np.asarray(vdd, dtype=float) - VDD_REF])


CORE_PARAMS = ("v0", "a1", "a2", "m0", "m1", "lambda")


def fit_core(readings: Iterable[CoreReading]) -> dict[str, float]:
    """V0, a1, a2, m0, m1 and lambda from DC readings of the core alone."""
    rs = check_core(readings)
    if len(rs) < 2 * len(CORE_PARAMS):
        raise FitError(f"core fit: {len(rs)} readings, at least {2 * len(CORE_PARAMS)} are needed")
    temps = {r.temp_c for r in rs}
    codes = {r.code for r in rs}
    supplies = {round(r.vdd, 6) for r in rs}
    if len(temps) < 3 or len(codes) < 2 or len(supplies) < 2:
        raise FitError(f"core fit: needs 3 temperatures, 2 codes and 2 supplies; has {len(temps)}, {len(codes)} "
                       f"and {len(supplies)}")
    a = core_columns([r.temp_c for r in rs], [r.code for r in rs], [r.vdd for r in rs])
    y = np.array([r.vc for r in rs])
    coef, _res, rank, _sv = linalg.lstsq(a, y)
    if rank < len(CORE_PARAMS):
        raise FitError(f"core fit: the readings determine only {rank} of {len(CORE_PARAMS)} parameters")
    worst = float(np.max(np.abs(a @ coef - y)))
    if worst > CORE_RESIDUAL_MAX:
        raise FitError(f"core fit: worst residual {worst * 1e3:.3f} mV is above {CORE_RESIDUAL_MAX * 1e3:g} mV")
    p = dict(zip(CORE_PARAMS, (float(c) for c in coef)))
    p["core_residual_mv"] = worst * 1e3
    return p


def _mode_reading(r, kind, what: str) -> float:
    """The temperature of a block-run reading of one mode, after checking its type and its mode (0 or 1)."""
    if not isinstance(r, kind):
        raise FitError(f"{what} reading {r!r} is not a {kind.__name__}")
    if r.fast not in (0, 1):
        raise FitError(f"{what} reading: mode {r.fast!r} is not 0 or 1")
    return _finite(f"{what} temperature", r.temp_c)


def fit_offset(readings: Iterable[BufferReading]) -> dict[str, float]:
    """vos and dvos for each mode from the buffer (with its bias) driven at the core's level."""
    by_mode: dict[int, list[tuple[float, float]]] = {0: [], 1: []}
    for r in readings:
        t = _mode_reading(r, BufferReading, "buffer")
        vin = _finite(f"buffer inp, mode {r.fast}, {t} C", r.vin)
        vout = _finite(f"buffer output, mode {r.fast}, {t} C", r.vout)
        vos = vout - vin
        if abs(vos) > VOS_MAX:
            raise FitError(f"buffer reading: offset {vos * 1e3:.3f} mV at mode {r.fast}, {t} C is above "
                           f"{VOS_MAX * 1e3:g} mV: the buffer does not follow")
        by_mode[r.fast].append((t, vos))
    out: dict[str, float] = {}
    for fast, name in ((0, "s"), (1, "f")):
        pts = by_mode[fast]
        if len({t for t, _ in pts}) < 2:
            raise FitError(f"offset fit, {'fast' if fast else 'slow'} mode: needs 2 temperatures, has "
                           f"{len({t for t, _ in pts})}")
        t = np.array([p[0] for p in pts]) - T0_C
        y = np.array([p[1] for p in pts])
        a = np.column_stack([np.ones_like(t), t])
        coef, *_ = linalg.lstsq(a, y)
        worst = float(np.max(np.abs(a @ coef - y)))
        if worst > VOS_RESIDUAL_MAX:
            raise FitError(f"offset fit, mode {fast}: worst residual {worst * 1e3:.3f} mV is above "
                           f"{VOS_RESIDUAL_MAX * 1e3:g} mV")
        out[f"vos_{name}"] = float(coef[0])
        out[f"dvos_{name}"] = float(coef[1])
    return out


def output_resistance(v_light: float, v_heavy: float, di: float) -> float:
    """Closed-loop output resistance from the output at two DC load currents di apart (ohm)."""
    v1 = _finite("output at the light load", v_light)
    v2 = _finite("output at the heavy load", v_heavy)
    di = _finite("load step", di)
    if di <= 0:
        raise FitError(f"load step {di} is not positive")
    r = (v1 - v2) / di
    if not r > 0:
        raise FitError(f"output resistance {r:.4g} ohm is not positive: the output rose under load")
    return r


def settling_tau(f3db_hz: float) -> float:
    """First-order time constant of the closed-loop buffer from its -3 dB frequency."""
    f = _finite("closed-loop -3 dB frequency", f3db_hz)
    if f <= 0:
        raise FitError(f"closed-loop -3 dB frequency {f} Hz is not positive")
    return 1.0 / (2 * math.pi * f)


def core_vc(p: dict[str, float], temp_c, code, vdd) -> np.ndarray:
    """The core's part of the model, vc, from the core's parameters alone."""
    coef = np.array([p[k] for k in CORE_PARAMS])
    t, c, v = (x.ravel() for x in np.broadcast_arrays(temp_c, code, vdd))
    return (core_columns(t, c, v) @ coef).reshape(np.broadcast(temp_c, code, vdd).shape)


def target(p: dict[str, float], temp_c, code, vdd, fast) -> np.ndarray:
    """The DC law vt = vc + v_os (no supply gate, no load), as model/recava.va computes it."""
    dt = np.asarray(temp_c, dtype=float) - T0_C
    fast = np.asarray(fast, dtype=float)
    vos = (1 - fast) * (p["vos_s"] + p["dvos_s"] * dt) + fast * (p["vos_f"] + p["dvos_f"] * dt)
    return core_vc(p, temp_c, code, vdd) + vos


# the supply-valid step (design review D3): s = 0.99 at vdd = vdo, 0.90 at vdd = vdo - vdw * STEP_1_10
DROPOUT_FRAC = 0.01
WIDTH_FRAC = 0.10
STEP_1 = math.atanh(1 - 2 * DROPOUT_FRAC)
STEP_1_10 = STEP_1 - math.atanh(1 - 2 * WIDTH_FRAC)
# the smooth min(vt, vdd) that holds the target below the supply: 0.5*(a + b - sqrt((a - b)^2 + SMIN_EPS^2)),
# within SMIN_EPS^2 / (4 |a - b|) of the true min (0.2 uV at 1.8 V)
SMIN_EPS = 1e-3


def smooth_min(a, b, eps: float = SMIN_EPS):
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + eps * eps))


def supply_valid(p: dict[str, float], vdd, fast) -> np.ndarray:
    fast = np.asarray(fast, dtype=float)
    vdo = (1 - fast) * p["vdo_s"] + fast * p["vdo_f"]
    vdw = (1 - fast) * p["vdw_s"] + fast * p["vdw_f"]
    return 0.5 * (1 + np.tanh((np.asarray(vdd, dtype=float) - vdo) / vdw + STEP_1))


def vref(p: dict[str, float], temp_c, code, vdd, fast) -> np.ndarray:
    """The model's unloaded DC output, as model/recava.va computes it (for tests and records)."""
    return supply_valid(p, vdd, fast) * smooth_min(target(p, temp_c, code, vdd, fast), vdd)


def supply_point(vdd, out, vnom: float, frac: float) -> float:
    """The supply at which `out` first leaves frac of its value at vnom, going down from vnom (linear
    interpolation between sweep points). The sweep must hold vnom and reach below the point."""
    v = np.asarray(vdd, dtype=float)
    y = np.asarray(out, dtype=float)
    if v.shape != y.shape or v.ndim != 1 or v.size < 3:
        raise FitError(f"supply sweep: {v.size} supplies against {y.size} outputs")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise FitError("supply sweep: a value is not finite")
    order = np.argsort(-v)
    v, y = v[order], y[order]
    if np.any(np.diff(v) >= 0):
        raise FitError("supply sweep: a supply is repeated")
    k0 = np.flatnonzero(np.isclose(v, vnom, rtol=0, atol=1e-9))
    if k0.size != 1:
        raise FitError(f"supply sweep: holds no point at the corner's supply {vnom} V")
    ynom = y[k0[0]]
    if not VC_RANGE[0] <= ynom <= VC_RANGE[1]:
        raise FitError(f"supply sweep: vref = {ynom:.6g} V at the corner's supply is implausible")
    dev = np.abs(y - ynom) - frac * abs(ynom)
    for k in range(k0[0] + 1, v.size):
        if dev[k] > 0:
            # dev rises through zero between k-1 and k
            return float(v[k - 1] + (v[k] - v[k - 1]) * (0 - dev[k - 1]) / (dev[k] - dev[k - 1]))
    raise FitError(f"supply sweep: vref stays within {frac * 100:g} % down to {v[-1]:g} V: the sweep does not "
                   f"reach the drop-out")


def fit_supply(sweeps: dict[int, tuple], vnom: float, lam: float = 0.0) -> tuple[dict[str, float], dict[str, float]]:
    """The supply-valid step for each mode from whole-IP DC sweeps of the supply, {fast: (vdd values, vref
    values)}, so that the model's vref (the step times the DC law, whose supply term is lam) leaves 1 % and 10 % of
    its value at vnom where the IP's does. Returns ({vdo, vdw for each mode}, {the IP's drop-out and 10 % point})."""
    out: dict[str, float] = {}
    ip: dict[str, float] = {}
    lam = _finite("supply term", lam)
    for fast, name in ((0, "s"), (1, "f")):
        if fast not in sweeps:
            raise FitError(f"supply fit: no sweep in {'fast' if fast else 'slow'} mode")
        vdd, y = (np.asarray(a, dtype=float) for a in sweeps[fast])
        v1 = supply_point(vdd, y, vnom, DROPOUT_FRAC)
        v10 = supply_point(vdd, y, vnom, WIDTH_FRAC)
        if not v10 < v1 < vnom:
            raise FitError(f"supply fit, mode {fast}: the 10 % point {v10:.4g} V is not below the 1 % point "
                           f"{v1:.4g} V below the corner's supply {vnom:g} V")
        order = np.argsort(vdd)
        ynom = float(np.interp(vnom, vdd[order], y[order]))
        # the step's value where the IP crosses: the IP's output over the law's (which has moved by lam * dV)
        a = []
        for v in (v1, v10):
            sv = float(np.interp(v, vdd[order], y[order])) / (ynom - lam * (vnom - v))
            if not 0 < sv < 1:
                raise FitError(f"supply fit, mode {fast}: vref at {v:.4g} V is {sv:.4g} of the law's value; a step "
                               f"from 0 to 1 cannot describe it")
            a.append(math.atanh(2 * sv - 1) - STEP_1)
        vdw = (v1 - v10) / (a[0] - a[1])
        if not vdw > 0:
            raise FitError(f"supply fit, mode {fast}: no rising step passes the 1 % and 10 % points")
        out[f"vdo_{name}"] = v1 - a[0] * vdw
        out[f"vdw_{name}"] = vdw
        ip[f"dropout_{name}"] = v1
        ip[f"point10_{name}"] = v10
    return out, ip


# the current limit (design review D4, E5) and the output resistance: the saturation currents are read with vref
# forced LIMIT_DV from its unloaded level; the load range (the largest DC load at which vref moves at most RANGE_DV)
# is reported beside
LIMIT_DV = 0.05                  # V
RANGE_DV = 0.5e-3                # V
LIMIT_TEMPS = (0.0, 70.0)        # C, the fit; any other temperature read is held out
LIMIT_CHECK_MAX = 0.3            # a held-out reading more than 30 % off the law: the law has not described it


@dataclass(frozen=True)
class LoadReading:
    """The buffer (with its bias and the fast loop, inp at the core's level) with vref forced: currents out of vref,
    positive, at each side. src: vref forced below its unloaded level (the output sources); snk: above."""
    fast: int
    temp_c: float
    rout: float                  # the slope at the unloaded level (ohm)
    isrc: float                  # at LIMIT_DV below
    isnk: float                  # at LIMIT_DV above
    isrc_range: float            # at RANGE_DV below
    isnk_range: float            # at RANGE_DV above


def arrhenius(i_t0, ea, temp_c) -> np.ndarray:
    """i_t0 * exp(ea/k * (1/T0 - 1/T)), T in kelvin, ea in eV."""
    tk = np.asarray(temp_c, dtype=float) + CELSIUS0
    return i_t0 * np.exp(ea / K_OVER_Q * (1 / (T0_C + CELSIUS0) - 1 / tk))


def check_load(readings: Iterable[LoadReading]) -> list[LoadReading]:
    out = []
    for r in readings:
        t = _mode_reading(r, LoadReading, "load")
        rout = _finite(f"output resistance, mode {r.fast}, {t} C", r.rout)
        if not rout > 0:
            raise FitError(f"load reading: output resistance {rout:.4g} ohm at mode {r.fast}, {t} C is not positive")
        vals = [_finite(f"load current {k}, mode {r.fast}, {t} C", getattr(r, k))
                for k in ("isrc", "isnk", "isrc_range", "isnk_range")]
        for k, v in zip(("isrc", "isnk", "isrc_range", "isnk_range"), vals):
            if not v > 0:
                raise FitError(f"load reading: {k} = {v:.4g} A at mode {r.fast}, {t} C is not positive: the output "
                               f"does not push back against the forced level")
        if vals[2] > vals[0] * 1.001 or vals[3] > vals[1] * 1.001:
            raise FitError(f"load reading, mode {r.fast}, {t} C: the current at {RANGE_DV * 1e3:g} mV is above the "
                           f"current at {LIMIT_DV * 1e3:g} mV")
        out.append(LoadReading(r.fast, t, rout, *vals))
    return out


def fit_load(readings: Iterable[LoadReading]) -> tuple[dict[str, float], dict[str, float]]:
    """The output resistance and the saturation currents at T0, each with its activation energy, for each mode,
    from the readings at LIMIT_TEMPS; returns (parameters, {held-out check: law / reading - 1})."""
    rs = check_load(readings)
    p: dict[str, float] = {}
    checks: dict[str, float] = {}
    (ta, tb) = LIMIT_TEMPS
    for fast, name in ((0, "s"), (1, "f")):
        by_t = {r.temp_c: r for r in rs if r.fast == fast}
        if ta not in by_t or tb not in by_t:
            raise FitError(f"limit fit, {'fast' if fast else 'slow'} mode: needs readings at {ta:g} and {tb:g} C, "
                           f"has {sorted(by_t)}")
        for q, e in (("rout", "earout"), ("isrc", "easrc"), ("isnk", "easnk")):
            ia, ib = getattr(by_t[ta], q), getattr(by_t[tb], q)
            inv = 1 / (ta + CELSIUS0) - 1 / (tb + CELSIUS0)
            ea = K_OVER_Q * math.log(ib / ia) / inv
            i0 = ia / float(arrhenius(1.0, ea, ta))
            p[f"{q}_{name}"] = i0
            p[f"{e}_{name}"] = ea
            for t, r in by_t.items():
                if t in LIMIT_TEMPS:
                    continue
                got = getattr(r, q)
                rel = float(arrhenius(i0, ea, t)) / got - 1
                checks[f"{q}_{name}_{t:g}C"] = rel
                if abs(rel) > LIMIT_CHECK_MAX:
                    raise FitError(f"load fit, mode {fast}, {q}: the law from {ta:g} and {tb:g} C reads "
                                   f"{rel * 100:+.0f} % off the reading at {t:g} C")
    return p, checks


def fit_tau(taus: dict[tuple[int, float], float]) -> tuple[dict[str, float], dict[str, float]]:
    """tau at T0 and its activation energy for each mode, from {(fast, temp_c): tau} at LIMIT_TEMPS (any other
    temperature held out); returns (parameters, {held-out check: law / reading - 1})."""
    return _fit_law(taus, "tau", "eatau", "tau")


def _fit_law(vals: dict[tuple[int, float], float], q: str, e: str, what: str) -> tuple[dict, dict]:
    """q at T0 and its activation energy e for each mode, from {(fast, temp_c): value} at LIMIT_TEMPS (any other
    temperature held out); returns (parameters, {held-out check: law / reading - 1})."""
    p: dict[str, float] = {}
    checks: dict[str, float] = {}
    ta, tb = LIMIT_TEMPS
    for fast, name in ((0, "s"), (1, "f")):
        by_t = {}
        for (f, t), v in vals.items():
            if f not in (0, 1):
                raise FitError(f"{what} fit: mode {f!r} is not 0 or 1")
            if f == fast:
                v = _finite(f"{what}, mode {f}, {t} C", v)
                if not v > 0:
                    raise FitError(f"{what} fit: {q} = {v:.4g} at mode {f}, {t} C is not positive")
                by_t[float(t)] = v
        if ta not in by_t or tb not in by_t:
            raise FitError(f"{what} fit, {'fast' if fast else 'slow'} mode: needs {ta:g} and {tb:g} C, has "
                           f"{sorted(by_t)}")
        ea = K_OVER_Q * math.log(by_t[tb] / by_t[ta]) / (1 / (ta + CELSIUS0) - 1 / (tb + CELSIUS0))
        p[f"{q}_{name}"] = by_t[ta] / float(arrhenius(1.0, ea, ta))
        p[f"{e}_{name}"] = ea
        for t, v in by_t.items():
            if t in LIMIT_TEMPS:
                continue
            rel = float(arrhenius(p[f"{q}_{name}"], ea, t)) / v - 1
            checks[f"{q}_{name}_{t:g}C"] = rel
            if abs(rel) > LIMIT_CHECK_MAX:
                raise FitError(f"{what} fit, mode {fast}: the law from {ta:g} and {tb:g} C reads {rel * 100:+.0f} % "
                               f"off the reading at {t:g} C")
    return p, checks


def two_pole(f3db_hz: float, f90_hz: float) -> tuple[float, float]:
    """(b1, b2) of the closed loop 1/(1 + b1*s + b2*s^2) whose gain is -3 dB (exactly, as the bench measures it) at
    f3db and whose phase passes -90 degrees at f90 (the natural frequency wn): with u = f3db/f90,
    (1 - u^2)^2 + (2*zeta*u)^2 = 10^0.3 gives zeta; b2 = 1/wn^2, b1 = 2*zeta/wn."""
    f3 = _finite("closed-loop -3 dB frequency", f3db_hz)
    f90 = _finite("closed-loop -90 degree frequency", f90_hz)
    if not (f3 > 0 and f90 > 0):
        raise FitError(f"closed-loop frequencies {f3:g} and {f90:g} Hz are not both positive")
    u2 = (f3 / f90) ** 2
    z2 = (10 ** 0.3 - (1 - u2) ** 2) / (4 * u2)
    if not z2 > 0:
        raise FitError(f"closed loop: f3db / f90 = {f3 / f90:.4g} fits no two-pole response")
    zeta = math.sqrt(z2)
    if zeta < 0.3:
        raise FitError(f"closed loop: damping {zeta:.3g} from f3db / f90 = {f3 / f90:.4g}: the buffer rings")
    wn = 2 * math.pi * f90
    return 2 * zeta / wn, 1 / (wn * wn)


GOUT_RATIO_MAX = 0.5             # gout * rout must stay below 1 (the integrator's leak); a fit above this is refused


def dynamics(f3db_hz: float, f90_hz: float, rout: float, c_load: float) -> tuple[float, float]:
    """(tau, gout) of the model from the closed loop's -3 dB and -90 degree frequencies with c_load on vref and the
    output resistance rout at the same temperature: b1 = tau + rout*C, b2 = tau*C/gout (recava.va's closed loop)."""
    rout = _finite("output resistance", rout)
    c = _finite("load capacitance", c_load)
    if not (rout > 0 and c > 0):
        raise FitError(f"dynamics: rout {rout:.4g} ohm and C {c:.4g} F must be positive")
    b1, b2 = two_pole(f3db_hz, f90_hz)
    tau = b1 - rout * c
    if not tau > 0.5 * b1:
        raise FitError(f"dynamics: rout*C = {rout * c:.4g} s is not small against b1 = {b1:.4g} s")
    gout = c * tau / b2
    if not gout * rout < GOUT_RATIO_MAX:
        raise FitError(f"dynamics: gout * rout = {gout * rout:.3g}, not below {GOUT_RATIO_MAX:g}")
    return tau, gout


def fit_gout(gouts: dict[tuple[int, float], float]) -> tuple[dict[str, float], dict[str, float]]:
    """gout at T0 and its activation energy for each mode, from {(fast, temp_c): gout} (as fit_tau)."""
    return _fit_law(gouts, "gout", "eagout", "gout")


def fit_iq(iqs: dict[tuple[int, float], float]) -> tuple[dict[str, float], dict[str, float]]:
    """The quiescent supply current at T0 and its activation energy for each mode, from {(fast, temp_c): idd} of the
    whole IP at code 11111 (as fit_tau)."""
    return _fit_law(iqs, "iq", "eaiq", "supply current")


def gout_at(p: dict[str, float], temp_c, fast) -> np.ndarray:
    fast = np.asarray(fast, dtype=float)
    return (1 - fast) * arrhenius(p["gout_s"], p["eagout_s"], temp_c) + fast * arrhenius(p["gout_f"], p["eagout_f"],
                                                                                        temp_c)


def iq_at(p: dict[str, float], temp_c, fast) -> np.ndarray:
    fast = np.asarray(fast, dtype=float)
    return (1 - fast) * arrhenius(p["iq_s"], p["eaiq_s"], temp_c) + fast * arrhenius(p["iq_f"], p["eaiq_f"], temp_c)


def tau_at(p: dict[str, float], temp_c, fast) -> np.ndarray:
    """The settling time constant at temp_c and mode, as model/recava.va computes it."""
    fast = np.asarray(fast, dtype=float)
    return (1 - fast) * arrhenius(p["tau_s"], p["eatau_s"], temp_c) + fast * arrhenius(p["tau_f"], p["eatau_f"],
                                                                                      temp_c)


def limits(p: dict[str, float], temp_c, fast) -> tuple[np.ndarray, np.ndarray]:
    """(isrc, isnk) of the model at temp_c and mode, as model/recava.va computes them."""
    fast = np.asarray(fast, dtype=float)
    isrc = (1 - fast) * arrhenius(p["isrc_s"], p["easrc_s"], temp_c) + fast * arrhenius(p["isrc_f"], p["easrc_f"],
                                                                                        temp_c)
    isnk = (1 - fast) * arrhenius(p["isnk_s"], p["easnk_s"], temp_c) + fast * arrhenius(p["isnk_f"], p["easnk_f"],
                                                                                        temp_c)
    return isrc, isnk


def rout_at(p: dict[str, float], temp_c, fast) -> np.ndarray:
    """The output resistance at temp_c and mode, as model/recava.va computes it."""
    fast = np.asarray(fast, dtype=float)
    return 1 / ((1 - fast) / arrhenius(p["rout_s"], p["earout_s"], temp_c)
                + fast / arrhenius(p["rout_f"], p["earout_f"], temp_c))


def out_current(p: dict[str, float], u, temp_c, fast) -> np.ndarray:
    """The current out of vref when it sits u below its target (u < 0: above), as model/recava.va computes it."""
    fast = np.asarray(fast, dtype=float)
    isrc, isnk = limits(p, temp_c, fast)
    rout = rout_at(p, temp_c, fast)
    ve = rout * isrc * isnk / (isrc + isnk)
    x = np.asarray(u, dtype=float) / ve + np.log(isnk / isrc)
    return -isnk + (isrc + isnk) * 0.5 * (1 + np.tanh(0.5 * x))


GRES = 1e-11                     # S, model/recava.va's residual output conductance (its default, not fitted)


def dc_current(p: dict[str, float], u, temp_c, fast) -> np.ndarray:
    """The model's DC current out of vref when it sits u below its target: the limit and the residual conductance."""
    return out_current(p, u, temp_c, fast) + GRES * np.asarray(u, dtype=float)


def kick_response(p: dict[str, float], temp_c, fast: int, c_load: float, dv: float, t_end: float,
                  n: int = 4001) -> tuple[np.ndarray, np.ndarray]:
    """vref's deviation from its unloaded level after a charge step that leaves it dv below at t = 0, with c_load
    on vref and no DC load, from model/recava.va's equations (the integrator y and the output stage; the residual
    conductance left out): (t, vref - level) on n points to t_end."""
    from scipy.integrate import solve_ivp
    tau = float(tau_at(p, temp_c, fast))
    gout = float(gout_at(p, temp_c, fast))
    mg = gout * float(rout_at(p, temp_c, fast))
    if not 0 < mg < 1:
        raise FitError(f"kick response: gout * rout = {mg:.3g} is not between 0 and 1")
    isrc, isnk = (float(x) for x in limits(p, temp_c, fast))
    ie = isrc * isnk / (isrc + isnk)

    def f(_t, st):
        e, yy = st                      # vref and y, each less the target
        z = gout * (yy - e)
        i = -isnk + (isrc + isnk) * 0.5 * (1 + math.tanh(0.5 * (z / ie + math.log(isnk / isrc))))
        return [i / c_load, (-e - mg / (1 - mg) * yy) * (1 - mg) / tau]

    t = np.linspace(0.0, t_end, n)
    sol = solve_ivp(f, (0.0, t_end), [-dv, 0.0], t_eval=t, method="LSODA", rtol=1e-9, atol=1e-12,
                    max_step=tau / 100)
    if not sol.success:
        raise FitError(f"kick response: {sol.message}")
    return sol.t, sol.y[0]


def load_range(p: dict[str, float], temp_c, fast, dv: float = RANGE_DV) -> tuple[float, float]:
    """The model's DC load each way (source, sink) at which vref moves dv (A, both positive)."""
    return (float(out_current(p, dv, temp_c, fast)), float(-out_current(p, -dv, temp_c, fast)))


SUPPLY_PARAMS = ("vdo_s", "vdw_s", "vdo_f", "vdw_f")
LIMIT_PARAMS = ("eatau_s", "eatau_f", "earout_s", "earout_f", "isrc_s", "easrc_s", "isnk_s", "easnk_s", "isrc_f",
                "easrc_f", "isnk_f", "easnk_f")
DYN_PARAMS = ("gout_s", "eagout_s", "gout_f", "eagout_f")
IQ_PARAMS = ("iq_s", "eaiq_s", "iq_f", "eaiq_f")
MODEL_PARAMS = CORE_PARAMS + ("vos_s", "dvos_s", "vos_f", "dvos_f", "rout_s", "rout_f", "tau_s", "tau_f") + \
    SUPPLY_PARAMS + LIMIT_PARAMS + DYN_PARAMS + IQ_PARAMS


def model_card(p: dict[str, float], name: str = "recava_fit") -> str:
    """The .model line of the compiled model with every fitted parameter (Verilog-A names)."""
    missing = [k for k in MODEL_PARAMS if k not in p]
    if missing:
        raise FitError(f"model card: parameters {missing} were not fitted")
    vals = " ".join(f"{k}={_finite(k, p[k]):.10g}" for k in MODEL_PARAMS)
    return f".model {name} recava t0={T0_C:g} n0={N0} w={W} nref={N_REF} {vals}"


def worst_error(model: Sequence[float], transistors: Sequence[float]) -> float:
    """Worst abs difference between the model and the transistors, same points in the same order (V)."""
    a = np.asarray(model, dtype=float)
    b = np.asarray(transistors, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise FitError(f"comparison: {a.size} model points against {b.size} transistor points")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise FitError("comparison: a non-finite output")
    return float(np.max(np.abs(a - b)))
