"""The fit of Recava's Verilog-A model (model/recava.va) from block runs.

The model reads

    vref = vc + v_os(mode, T)
    vc   = V0 + a1*(T - T0) + a2*(T - T0)^2 + (m0 + m1*(T - T0)) * U_T * ln(N / N_ref) + lambda*(vdd - 1.8)
    N    = N0 + w*code,   U_T = k*T/q (T in kelvin)
    v_os = vos + dvos*(T - T0), one pair for each mode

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


def fit_offset(readings: Iterable[BufferReading]) -> dict[str, float]:
    """vos and dvos for each mode from the buffer (with its bias) driven at the core's level."""
    by_mode: dict[int, list[tuple[float, float]]] = {0: [], 1: []}
    for r in readings:
        if not isinstance(r, BufferReading):
            raise FitError(f"buffer reading {r!r} is not a BufferReading")
        if r.fast not in (0, 1):
            raise FitError(f"buffer reading: mode {r.fast!r} is not 0 or 1")
        t = _finite("buffer temperature", r.temp_c)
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


def vref(p: dict[str, float], temp_c, code, vdd, fast) -> np.ndarray:
    """The model's DC output, as model/recava.va computes it (for tests and records)."""
    dt = np.asarray(temp_c, dtype=float) - T0_C
    fast = np.asarray(fast, dtype=float)
    vos = (1 - fast) * (p["vos_s"] + p["dvos_s"] * dt) + fast * (p["vos_f"] + p["dvos_f"] * dt)
    return core_vc(p, temp_c, code, vdd) + vos


MODEL_PARAMS = CORE_PARAMS + ("vos_s", "dvos_s", "vos_f", "dvos_f", "rout_s", "rout_f", "tau_s", "tau_f")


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
