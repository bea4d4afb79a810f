"""Figures of Recava's transient and AC decks, computed from what each deck wrote in $SIGNOFF_DIR.

signoff runs `python3 -m recava.post BENCH` after each run of the deck (the bench's `post`). Each deck writes
its waveforms with ngspice's wrdata (one file, named after the bench) and echoes a few scalars into run.log.
A figure that cannot be trusted is not printed: the row then fails, as the architecture asks (design review R9).

    supply       idd_na        mean supply current over the last 20 % of a settled transient
                 loop_err_pct  fast mode: abs(v(vr) - v(vc)) at the end, in % of v(vc) (R9's test, printed always;
                               idd_na is printed only when it is within 2 %)
    startup      t_ms          time after the ramp after which vref and the supply current stay within 1 %
                 dip_ms        in place of t_ms when the supply dips (the brown-out case): vref's time to 1 % of
                               final after the return; the part must have settled before the dip
                 por_mv        the start-up lift's gate node at the end of the record
                 lift_pct      vc where the lift lets go, in % above vc's final value: the first point after por's
                               highest value (from the start of the record, or of the dip) at which por <= vc, so
                               that MPU's V_GS <= 0 (design review G2: on a ramp the lift must stop short of vc's
                               final value, a negative figure; on a dip's return it must not carry vc past its level)
    kick         err_mv        worst abs(vref 5 us after each connect - the fast-mode DC operating point)
    burst        err_first_mv, err_last_mv, err_worst_mv, drift_mv   300 kicks (design review D2), signed
    system       hold_pct, wake_us, fall_dev_pct, rise_dev_pct
    buffer_loop  pm_deg, gbw_khz
    fast_loop    pm_deg        (g_margin_mv is echoed by the deck itself)
    edge         q_rise_fc, q_fall_fc   charge into vc over each mode edge
    load         i_source_na, i_sink_na, rout_kohm   largest DC load each way within 0.5 mV; rout unloaded (D4, E5)
    codestep     CASE_peak_pct (the excursion beyond the span of the old and the new code's levels, in % of the new),
                 CASE_t01_ms, CASE_t002_ms (settling to 0.1 % and 0.02 %), CASE_settled_uv (where vref comes to
                 rest against the operating point) for each trim write (design review G1); lsb_peak_pct and
                 lsb_t002_ms, the worse of the two one-LSB writes; worst_t002_ms, the longest of the four
    psrr         psrr_band_db, f_worst_khz   the worst supply rejection from 10 Hz to 100 kHz and where it is (G3)
    supplystep   step_mv, settle_ms, back_mv, back_settle_ms   a 0.18 V supply step in 1 us and back (G3):
                 the worst excursion from the level before each edge, and the time to 0.1 % of the level after it
"""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

REGULATES = 0.02            # R9: abs(v(vr) - v(vc)) <= 2 % of v(vc)
SETTLE_TOL = 0.01           # startup: within 1 % of final
ON_SHARE = 0.999            # startup: the supply has reached its level (the ramp's or the return's end)
BEFORE_DIP = 0.1e-3         # startup's dip case: vref must be within 1 % of final this long before the dip
FLAT_TOL = 0.01             # the last share of a record must be this flat to count as settled
# sampling schedule shared with benches/kick.sp and benches/system.sp
KICK_FIRST = 200e-6         # first connect, after mode rises
KICK_PERIOD = 10e-6
KICKS = 6
READ_AFTER = 5e-6           # reading, after each connect
WAKE_TOL = 0.5e-3           # V
BEFORE_RISE = 1e-6         # the slow-mode level is read this long before mode rises
BEFORE_CONNECT = 20e-9      # "200 us after the rise" is read just before the first connect starts moving vref
AFTER_FALL = 2e-3
RISE_WINDOW = 20e-6         # rise_dev_pct: the window after the rise
EDGE_RESOLVED = 30e-6       # system: the window after each mode edge that must be resolved
MIN_POINTS_PER_US = 10      # ... with at least this many points a microsecond (20 ns steps give 50)


class PostError(RuntimeError):
    pass


def _folder() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise PostError("$SIGNOFF_DIR is not set; run me through signoff")
    return Path(d)


def _log_figures(folder: Path) -> dict[str, float]:
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"{log}: no such file")
    return spice.parse_figures(log.read_text())


def _need(figs: dict, name: str) -> float:
    if name not in figs or not np.isfinite(figs[name]):
        raise PostError(f"the deck printed no finite {name}")
    return figs[name]


def regulates(vr: float, vc: float) -> bool:
    return abs(vr - vc) <= REGULATES * abs(vc)


class NotRegulating(PostError):
    """Fast mode, but the bias loop does not hold vr at vc: the figure that assumes it is not printed (R9)."""


def loop_error_pct(d: dict) -> float:
    """abs(v(vr) - v(vc)) at the end of the record, in % of v(vc): design review R9's test as a figure."""
    vr, vc = float(d["vr"][-1]), float(d["vc"][-1])
    if not vc > 0:
        raise PostError(f"vc is {vc:.4g} V at the end of the record")
    return abs(vr - vc) / vc * 100


def fast_at_end(d: dict) -> bool:
    """The mode pin's level at the end of the record, against half the supply."""
    return bool(d["mode"][-1] > 0.5 * d["vdd"][-1])


def supply(d: dict) -> dict[str, float]:
    t, idd = d["time"], d["idd"]
    # settled: the mean of the last 10 % within 1 % of the 10 % before it
    n = t[-1] - t[0]
    late = measure.mean_over_last(t, idd, 0.1)
    sel = t <= t[-1] - 0.1 * n
    earlier = measure.mean_over_last(t[sel], idd[sel], 0.1 / 0.9)
    if abs(late - earlier) > FLAT_TOL * abs(late):
        raise PostError(f"the supply current has not settled ({earlier:.4g} A then {late:.4g} A)")
    if fast_at_end(d) and not regulates(d["vr"][-1], d["vc"][-1]):
        raise NotRegulating(f"fast mode but the loop does not regulate: vr {d['vr'][-1]:.4g} V, "
                            f"vc {d['vc'][-1]:.4g} V")
    idd_na = measure.mean_over_last(t, idd, 0.2) * 1e9
    # the supply delivers current into the IP: a mean of zero or less is a sign or probe fault, never a figure
    # (design review G6: -9.45 nA passed row iq_slow)
    if not idd_na > 0:
        raise PostError(f"the supply current is {idd_na:.4g} nA: the supply must deliver current into the IP")
    return {"idd_na": idd_na}


def supply_events(t, vdd) -> tuple[float, float | None, float | None]:
    """(on, down, back) from the supply's record: on, when it first reaches its final level (the ramp's end);
    down, when it next falls through half that level (a dip), and back, when it next reaches the level again (the
    return's end); down and back are None when the supply does not dip. Levels are reached at 99.9 %."""
    t = np.asarray(t, float)
    v = np.asarray(vdd, float)
    if t.size < 2 or t.size != v.size:
        raise PostError("the supply's record is empty or garbled")
    level = float(v[-1])
    if not level > 0:
        raise PostError(f"the supply ends at {level:.4g} V")

    def first(mask, after):
        k = np.nonzero(mask & (t > after))[0]
        return float(t[k[0]]) if k.size else None
    on = first(v >= ON_SHARE * level, -np.inf)
    if on is None:
        raise PostError("the supply never reaches its final level")
    down = first(v < 0.5 * level, on)
    if down is None:
        return on, None, None
    back = first(v >= ON_SHARE * level, down)
    if back is None:
        raise PostError("the supply dips and never returns")
    return on, down, back


def lift_pct(t, vc, por, t_from: float) -> float:
    """vc where the start-up lift lets go, in % above vc's final value: from t_from (the record's start, or the dip's),
    the first point after por's highest value at which por <= vc (MPU's V_GS <= 0: MPU, a source follower from
    vdd with its gate on por, then carries no current into vc)."""
    t = np.asarray(t, float)
    vc = np.asarray(vc, float)
    por = np.asarray(por, float)
    if not (t.size == vc.size == por.size) or t.size < 2:
        raise PostError("vc's or por's record is empty or garbled")
    vc_final = measure.final_value(t, vc, SETTLE_TOL)
    idx = np.nonzero(t >= t_from)[0]
    if idx.size == 0:
        raise PostError("the record ends before the lift's window")
    kp = idx[np.argmax(por[idx])]
    off = np.nonzero((np.arange(t.size) > kp) & (por <= vc))[0]
    if off.size == 0:
        raise PostError("the lift never lets go: por stays above vc to the end of the record")
    return (float(vc[off[0]]) / vc_final - 1) * 100


def startup(d: dict) -> dict[str, float]:
    """t_ms after a ramp (counted from the ramp's end); in a record whose supply dips (the brown-out case), dip_ms in
    its place: vref's time to 1 % of final after the return, the part having settled before the dip. por_mv: the
    lift's gate node at the end of the record; lift_pct: vc where the lift lets go (lift_pct below)."""
    t = d["time"]
    if t[-1] < 40e-3 * 0.999:
        raise PostError(f"the record is {t[-1] * 1e3:.3g} ms long; startup needs 40 ms or more")
    if fast_at_end(d) and not regulates(d["vr"][-1], d["vc"][-1]):
        raise NotRegulating(f"fast mode but the loop does not regulate: vr {d['vr'][-1]:.4g} V, "
                            f"vc {d['vc'][-1]:.4g} V")
    on, down, back = supply_events(t, d["vdd"])
    out = {}
    if down is None:
        tv = measure.settle_time(t, d["vref"], SETTLE_TOL, on)
        ti = measure.settle_time(t, d["idd"], SETTLE_TOL, on)
        out["t_ms"] = max(tv, ti) * 1e3
    else:
        final = measure.final_value(t, d["vref"], SETTLE_TOL)
        before = measure.at(t, d["vref"], down - BEFORE_DIP)
        if abs(before - final) > SETTLE_TOL * abs(final):
            raise PostError(f"vref is {before:.4g} V before the dip, not within 1 % of its final {final:.4g} V: "
                            "the part had not settled")
        out["dip_ms"] = measure.settle_time(t, d["vref"], SETTLE_TOL, back) * 1e3
    if "por" in d:
        out["lift_pct"] = lift_pct(t, d["vc"], d["por"], 0.0 if down is None else down)
    if "por" in d:
        out["por_mv"] = float(d["por"][-1]) * 1e3
    return out


def kick_times(t_rise: float) -> list[float]:
    """Reading times: 5 us after each connect."""
    return [t_rise + KICK_FIRST + k * KICK_PERIOD + READ_AFTER for k in range(KICKS)]


def kick(d: dict, vref_fast_op: float) -> dict[str, float]:
    return {"err_mv": measure.worst_deviation(d["time"], d["vref"], kick_times(0.0), vref_fast_op) * 1e3}


def kick_recovery(d: dict) -> dict[str, float]:
    """The kick's dip and the time back within WAKE_TOL (0.5 mV) of the level just before the connect, the worst
    of the kicks (design review G4): dip_mv (vref pulled down, positive) and back_us, from the connect to the
    reading READ_AFTER later. Bench `model` compares the model's with the transistors' (benches/kick.sp)."""
    t, v = d["time"], d["vref"]
    dips, backs = [], []
    for k in range(KICKS):
        t0 = KICK_FIRST + k * KICK_PERIOD
        check_resolved(t, t0, READ_AFTER)
        ref = measure.at(t, v, t0)
        sel = (t >= t0) & (t <= t0 + READ_AFTER)
        if not sel.any():
            raise PostError(f"no point of the record in the kick at {t0 * 1e6:g} us")
        dips.append(ref - float(np.min(v[sel])))
        try:
            backs.append(measure.back_within(t, v, t0, t0 + READ_AFTER, ref, WAKE_TOL))
        except measure.MeasureError as e:
            raise PostError(f"kick at {t0 * 1e6:g} us: {e}") from None
    return {"dip_mv": max(dips) * 1e3, "back_us": max(backs) * 1e6}


# burst (benches/burst.sp, design review D2): the kick schedule, 300 kicks long (3 ms at 100 kS/s)
BURST_KICKS = 300
BURST_AVG = 10              # err_last_mv and drift_mv average this many readings at each end


def burst_errors(d: dict, vref_fast_op: float) -> np.ndarray:
    """vref 5 us after each of the burst's connects minus the fast-mode DC operating point (V, signed)."""
    times = [KICK_FIRST + k * KICK_PERIOD + READ_AFTER for k in range(BURST_KICKS)]
    return np.array([measure.at(d["time"], d["vref"], w) for w in times]) - vref_fast_op


def burst_figures(err) -> dict[str, float]:
    """The burst's figures, mV, from its readings (V): the first; the mean of the last 10; the worst (the reading
    of largest magnitude, with its sign); the mean of the last 10 minus the mean of the first 10."""
    e = np.asarray(err, float)
    if e.ndim != 1 or e.size != BURST_KICKS:
        raise PostError(f"{e.size} readings where the burst has {BURST_KICKS} kicks")
    if not np.all(np.isfinite(e)):
        raise PostError("a reading is not finite")
    last, first = float(np.mean(e[-BURST_AVG:])), float(np.mean(e[:BURST_AVG]))
    return {"err_first_mv": e[0] * 1e3, "err_last_mv": last * 1e3,
            "err_worst_mv": float(e[np.argmax(np.abs(e))]) * 1e3, "drift_mv": (last - first) * 1e3}


def burst(d: dict, vref_fast_op: float) -> dict[str, float]:
    return burst_figures(burst_errors(d, vref_fast_op))


def mode_edges(t, mode, pin: str = "the mode pin") -> tuple[float, float]:
    """(rise, fall): the pin's first rise through half its swing and the first fall after it."""
    t = np.asarray(t, float)
    m = np.asarray(mode, float)
    half = 0.5 * (np.max(m) + np.min(m))
    if np.max(m) - np.min(m) <= 0:
        raise PostError(f"{pin} never moves")
    up = np.nonzero((m[:-1] < half) & (m[1:] >= half))[0]
    if up.size == 0:
        raise PostError(f"{pin} never rises")
    dn = np.nonzero((m[:-1] >= half) & (m[1:] < half))[0]
    dn = dn[dn > up[0]]
    if dn.size == 0:
        raise PostError(f"{pin} never falls after its rise")

    def cross(k):
        return float(t[k] + (half - m[k]) / (m[k + 1] - m[k]) * (t[k + 1] - t[k]))
    return cross(int(up[0])), cross(int(dn[0]))


def check_resolved(t, t_edge: float, span: float = EDGE_RESOLVED, per_us: float = MIN_POINTS_PER_US) -> None:
    """Refuse a record that does not resolve the window [t_edge, t_edge + span] (design review D1): fewer than
    per_us points a microsecond there, or a record that does not reach the window's end."""
    t = np.asarray(t, float)
    if t.size < 2 or t[-1] < t_edge + span:
        raise PostError(f"the record ends before {span * 1e6:.3g} us after the edge at {t_edge * 1e3:.6g} ms")
    n = int(np.count_nonzero((t >= t_edge) & (t <= t_edge + span)))
    need = per_us * span * 1e6
    if n < need:
        raise PostError(f"the {span * 1e6:.3g} us after the edge at {t_edge * 1e3:.6g} ms hold {n} points; "
                        f"{need:.0f} or more are needed ({per_us:g} a microsecond)")


def system(d: dict, t_rise: float, t_fall: float) -> dict[str, float]:
    t, v = d["time"], d["vref"]
    check_resolved(t, t_rise)
    check_resolved(t, t_fall)
    level = measure.at(t, v, t_rise - BEFORE_RISE)          # the slow-mode level, before the rise
    t_200 = t_rise + KICK_FIRST - BEFORE_CONNECT
    checks = [t_200] + kick_times(t_rise) + [t_fall + AFTER_FALL]
    hold = measure.worst_deviation(t, v, checks, level) / level * 100
    wake = measure.wake_time(t, v, t_rise, t_200, WAKE_TOL)
    # the mode changes themselves (architecture, "After the first cut"): from the fall to the end of the record,
    # which must reach 2 ms past the fall, against the slow level; and over the 20 us after the rise, against
    # the settled fast level (the level that wake_us holds to)
    if t[-1] < t_fall + AFTER_FALL:
        raise PostError(f"the record ends {(t[-1] - t_fall) * 1e3:.3g} ms after the fall; 2 ms or more are needed")
    fall = measure.worst_deviation_over(t, v, t_fall, t[-1], level) / level * 100
    fast = measure.at(t, v, t_200)
    rise = measure.worst_deviation_over(t, v, t_rise, t_rise + RISE_WINDOW, fast) / fast * 100
    return {"hold_pct": hold, "wake_us": wake * 1e6, "fall_dev_pct": fall, "rise_dev_pct": rise}


EDGE_WINDOW = 550e-6        # edge: charge integrated over this long after each mode edge


def edge(d: dict) -> dict[str, float]:
    """Charge (fC) into vc over EDGE_WINDOW after each mode edge; i is the current the loads put into vc."""
    t, i = d["time"], d["i"]
    t_rise, t_fall = mode_edges(t, d["mode"])
    return {name: measure.integral(t, i, t0, t0 + EDGE_WINDOW) * 1e15
            for name, t0 in (("q_rise_fc", t_rise), ("q_fall_fc", t_fall))}


# codestep (benches/codestep.sp, design review G1): vref while a trim code is written in slow mode. Two IPs in one
# run, each written at the rise and at the fall of its trim4 pin: dut a 01111 -> 10000 -> 01111 (one LSB, every
# group switched), dut b 00000 -> 11111 -> 00000. The level each write goes to is the DC operating point at the
# new code, which the deck prints (level_a_first_mv ...). At ss, 0 C the transient comes to rest up to 0.014 % of
# the level away from that operating point (design notes, item 48; its cause was not found), most of the 0.02 %
# band: the settling times are read against the level the record reaches (its mean over the window's last
# CODESTEP_TAIL), and a record whose level lies more than one 0.02 % band from the operating point (not this
# code's level), or that still moves over that tail, is refused.
CODESTEP_TOLS = {"t01_ms": 1e-3, "t002_ms": 2e-4}   # settling bands, as a share of the new code's level
CODESTEP_END = 0.25         # the record's level may move by this share of the finest band over the tail
CODESTEP_OP = 1.0           # ... and lie within this share of the finest band of the operating point
CODESTEP_TAIL = 5e-3        # s, the end of a window over which the record's level is taken
CODESTEP_GAP = 0.5e-6       # a window ends this long before the next write (or at the record's end)
CODESTEP_RESOLVED = 50e-6   # the span after each write that must be resolved (10 points a microsecond)
CODESTEP_DUTS = {"a": ("lsb_up", "lsb_dn"), "b": ("full_up", "full_dn")}
CODESTEP_COLS = ["time", "ta4", "tb4", "vrefa", "vrefb"]


def write_response(t, v, t_write: float, t_end: float, level: float, before: float) -> dict[str, float]:
    """One write from the operating point `before` to the operating point `level`: peak_pct, vref's largest
    excursion over [t_write, t_end] beyond the span of the two levels (above the higher, positive; below the lower,
    negative; 0 when vref stays between them), in % of the new level; t01_ms and t002_ms, the time after the write
    from which vref stays within 0.1 % and 0.02 % of the new level up to t_end, read against the level the record
    reaches (its mean over the last CODESTEP_TAIL of the window). Refused: a window shorter than twice the tail, a
    record that still moves over the tail (its two halves' means differ by more than CODESTEP_END of the finest
    band), or one that comes to rest more than CODESTEP_OP of that band from `level` (the window is too short, or
    the level is not this code's); settled_uv gives the rest level's distance from the operating point."""
    t, v = measure._time_axis(t, v)
    if not (level > 0 and before > 0):
        raise PostError(f"the levels {before:.4g} V and {level:.4g} V are not both positive")
    if not t[0] <= t_write < t_end <= t[-1]:
        raise PostError(f"window {t_write:g} .. {t_end:g} s does not lie inside the record")
    if t_end - t_write < 2 * CODESTEP_TAIL:
        raise PostError(f"window {t_write:g} .. {t_end:g} s is shorter than twice the {CODESTEP_TAIL:g} s tail")
    sel = (t > t_write) & (t < t_end)
    tt = np.concatenate(([t_write], t[sel], [t_end]))
    vv = np.concatenate(([np.interp(t_write, t, v)], v[sel], [np.interp(t_end, t, v)]))
    finest = min(CODESTEP_TOLS.values()) * level

    def mean(a, b):
        g = np.linspace(a, b, 201)
        return float(np.mean(np.interp(g, tt, vv)))

    mid = t_end - CODESTEP_TAIL / 2
    first_half, second_half = mean(t_end - CODESTEP_TAIL, mid), mean(mid, t_end)
    if abs(second_half - first_half) > CODESTEP_END * finest:
        raise PostError(f"vref still moves by {(second_half - first_half) * 1e6:.4g} uV over the last "
                        f"{CODESTEP_TAIL * 1e3:g} ms before {t_end * 1e3:.6g} ms, more than {CODESTEP_END:g} of the "
                        f"{finest * 1e6:.3g} uV band")
    rest = mean(t_end - CODESTEP_TAIL, t_end)
    if abs(rest - level) > CODESTEP_OP * finest:
        raise PostError(f"vref comes to rest {(rest - level) * 1e6:.4g} uV from the level {level * 1e3:.6g} mV "
                        f"before {t_end * 1e3:.6g} ms, more than {CODESTEP_OP:g} of the {finest * 1e6:.3g} uV band")
    err = vv - rest
    above = float(np.max(vv) - max(level, before))
    below = float(np.min(vv) - min(level, before))
    exc = above if above > 0 and above >= -below else (below if below < 0 else 0.0)
    out = {"peak_pct": exc / level * 100, "settled_uv": (rest - level) * 1e6}
    for name, tol in CODESTEP_TOLS.items():
        band = tol * level
        outside = np.nonzero(np.abs(err) > band)[0]
        if outside.size == 0:
            out[name] = 0.0
            continue
        j = int(outside[-1])
        if j + 1 >= err.size:
            raise PostError(f"vref is outside the {tol * 100:g} % band at the window's end ({t_end * 1e3:.6g} ms)")
        e0, e1 = err[j], err[j + 1]
        edge = math.copysign(band, e0)
        frac = (e0 - edge) / (e0 - e1) if e0 != e1 else 1.0
        out[name] = float(tt[j] + frac * (tt[j + 1] - tt[j]) - t_write) * 1e3
    return out


def codestep(d: dict, levels: dict[str, float]) -> dict[str, float]:
    """The codestep figures from the record and the DC levels in V, {level_a_first, level_a_written, ...}."""
    t = d["time"]
    out: dict[str, float] = {}
    for dut, (up, dn) in CODESTEP_DUTS.items():
        first, written = levels[f"level_{dut}_first"], levels[f"level_{dut}_written"]
        v = d[f"vref{dut}"]
        t1, t2 = mode_edges(t, d[f"t{dut}4"], pin=f"dut {dut}'s trim4")
        for tw in (t1, t2):
            check_resolved(t, tw, CODESTEP_RESOLVED)
        # before the first write vref must sit at the first code's level
        before = measure.at(t, v, t1 - CODESTEP_GAP) - first
        if abs(before) > CODESTEP_END * min(CODESTEP_TOLS.values()) * first:
            raise PostError(f"dut {dut}: vref is {before * 1e6:.4g} uV from its first code's level before the "
                            "first write")
        for case, tw, t_end, level, before in ((up, t1, t2 - CODESTEP_GAP, written, first),
                                               (dn, t2, float(t[-1]), first, written)):
            for name, x in write_response(t, v, tw, t_end, level, before).items():
                out[f"{case}_{name}"] = x
    # the one-LSB write's worst: the larger excursion in magnitude (with its sign), the longer settling
    peaks = [out["lsb_up_peak_pct"], out["lsb_dn_peak_pct"]]
    out["lsb_peak_pct"] = max(peaks, key=abs)
    out["lsb_t002_ms"] = max(out["lsb_up_t002_ms"], out["lsb_dn_t002_ms"])
    # the longest of the four, each read against its window's own rest level (not a bound on every write: see
    # recava.trim's header for what its WRITE_WAIT_S covers)
    out["worst_t002_ms"] = max(out[f"{c}_t002_ms"] for cases in CODESTEP_DUTS.values() for c in cases)
    return out


def codestep_levels(figs: dict) -> dict[str, float]:
    """The deck's DC levels (printed in mV) in V; each must be printed, finite and positive."""
    out = {}
    for dut in CODESTEP_DUTS:
        for when in ("first", "written"):
            name = f"level_{dut}_{when}"
            x = _need(figs, f"{name}_mv")
            if not x > 0:
                raise PostError(f"the deck printed {name}_mv = {x:g}")
            out[name] = x * 1e-3
    return out


def loop(d: dict) -> dict[str, float]:
    pm, fu = measure.loop_margin(d["frequency"], d["mag_db"], d["phase_deg"])
    return {"pm_deg": pm, "gbw_khz": fu / 1e3}


PSRR_BAND = (10.0, 100e3)   # Hz: the band whose worst rejection the psrr bench prints (design review G3)


def psrr_band(d: dict) -> dict[str, float]:
    """The worst (smallest) supply rejection over PSRR_BAND, dB, and its frequency, kHz, from an AC sweep that must
    cover the band with at least 10 points a decade."""
    f, rej = np.asarray(d["frequency"], float), np.asarray(d["rej_db"], float)
    if f.size < 2 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(rej)):
        raise PostError("the sweep is empty or not finite")
    if np.any(np.diff(f) <= 0):
        raise PostError("the sweep's frequencies do not rise")
    lo, hi = PSRR_BAND
    if f[0] > lo * 1.001 or f[-1] < hi * 0.999:
        raise PostError(f"the sweep covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {lo:g} to {hi:g} Hz")
    sel = (f >= lo * 0.999) & (f <= hi * 1.001)
    if np.count_nonzero(sel) < 10 * np.log10(hi / lo):
        raise PostError(f"{np.count_nonzero(sel)} points in the band; 10 a decade or more are needed")
    k = int(np.argmin(rej[sel]))
    return {"psrr_band_db": float(rej[sel][k]), "f_worst_khz": float(f[sel][k]) / 1e3}


# supplystep (benches/supplystep.sp, design review G3): the supply steps by 0.18 V in 1 us at STEP_AT, inside the
# range (up from 1.62 and 1.8 V, down from 1.98 V), and back at STEP_BACK; the record ends at STEP_END
STEP_AT = 30e-3
STEP_BACK = 50e-3
STEP_END = 70e-3
STEP_TOL = 1e-3             # settling to 0.1 % of the level that the segment ends at
STEP_BEFORE = 10e-6         # the level before an edge is read this long before it


def supply_step_edge(t, v, t_edge: float, t_next: float) -> tuple[float, float]:
    """(excursion, settling) for one supply edge: the worst deviation of v (V, signed, the larger magnitude) from
    its level STEP_BEFORE before the edge, between the edge and t_next; and the time (s) after the edge from which v
    stays within STEP_TOL of the level it ends the segment at (the segment's last tenth, which must be flat)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t[0] > t_edge - STEP_BEFORE or t[-1] < t_next - 1e-9:
        raise PostError(f"the record ({t[0]:.4g} .. {t[-1]:.4g} s) does not hold {t_edge - STEP_BEFORE:.4g} .. "
                        f"{t_next:.4g} s")
    before = measure.at(t, v, t_edge - STEP_BEFORE)
    seg = (t >= t_edge) & (t <= t_next - 1e-9)
    dev = v[seg] - before
    k = int(np.argmax(np.abs(dev)))
    settle = measure.settle_time(t[seg], v[seg], STEP_TOL, t_edge)
    return float(dev[k]), settle


def supply_step(d: dict) -> dict[str, float]:
    t, vdd, v = d["time"], np.asarray(d["vdd"], float), d["vref"]
    check_resolved(t, STEP_AT)
    check_resolved(t, STEP_BACK)
    # the supply must step by 0.18 V at STEP_AT and come back at STEP_BACK: a deck whose edges moved is refused
    v0, v1 = measure.at(t, vdd, STEP_AT - STEP_BEFORE), measure.at(t, vdd, STEP_BACK - STEP_BEFORE)
    if t[-1] < STEP_END - 1e-9:
        raise PostError(f"the record ends at {t[-1] * 1e3:.4g} ms, before {STEP_END * 1e3:g} ms")
    v2 = float(vdd[-1])
    if abs(abs(v1 - v0) - 0.18) > 1e-3 or abs(v2 - v0) > 1e-3:
        raise PostError(f"the supply reads {v0:.4g}, {v1:.4g}, {v2:.4g} V: not a 0.18 V step and back")
    up, t_up = supply_step_edge(t, v, STEP_AT, STEP_BACK)
    back, t_back = supply_step_edge(t, v, STEP_BACK, STEP_END)
    return {"step_mv": up * 1e3, "settle_ms": t_up * 1e3, "back_mv": back * 1e3,
            "back_settle_ms": t_back * 1e3}


def _rename(d: dict, names: list[str]) -> dict:
    cols = list(d)
    if len(cols) != len(names):
        raise PostError(f"expected columns {names}, found {cols}")
    return {n: d[c] for n, c in zip(names, cols)}


# load (benches/load.sp; design review D4 and E5): vref's DC load range each way, with rout at zero load
LOAD_BAND = 0.5e-3          # V: vref's largest move from its unloaded level (E5: 1 mV lies past the knee, the collapse)
LOAD_START = 10e-6          # V: each ramp's first point (1 pA) must sit at the unloaded level
LOAD_VC = 0.1e-3            # V: vc must stay this close to its unloaded level up to the limit (the core is not loaded)
LOAD_STEP = 0.01            # the record's step in current at the limit, at most 1 % (the deck's is 0.23 %)
LOAD_FOLLOWS = 0.02         # abs(vref - vc) <= 2 % of vc unloaded: the buffer follows the core, in both modes
LOAD_LAG = 0.01             # the ramp at twice the rate may read at most 1 % apart (vref's lag behind DC, per way)
LOAD_WAYS = {"source": 1, "sink": -1}   # the sign of the ammeter's current (out of vref) for each way
LOAD_COLS = ["time", "i", "vref", "vc", "vr"]


def _ramp(name: str, d: dict) -> dict:
    if d is None:
        raise PostError(f"no {name} record")
    try:
        cols = {c: np.asarray(d[c], float) for c in LOAD_COLS}
    except KeyError as e:
        raise PostError(f"the {name} record has no column {e}") from None
    t = cols["time"]
    if t.ndim != 1 or t.size < 2 or any(a.shape != t.shape for a in cols.values()):
        raise PostError(f"the {name} record needs two or more points in columns of one length")
    if not all(np.all(np.isfinite(a)) for a in cols.values()):
        raise PostError(f"the {name} record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise PostError(f"the {name} record's time does not rise strictly")
    return cols


def load_limit(d: dict, op: dict, way: str, fast: bool) -> float:
    """The largest DC load current (A, a magnitude) up to which vref stays within LOAD_BAND of its unloaded level,
    one way, from a slow ramp of the load: the first point past the band, interpolated with the one before. vref's
    move is read as that of vref - vc against the operating point's (op: vref_op, vc_op), the buffer's own part. The
    current must flow the way named (source: out of vref) and rise at every point up to the limit, and vref must
    move that way (down for source, up for sink); vc must stay put; in fast mode the bias loop must regulate there."""
    if way not in LOAD_WAYS:
        raise PostError(f"no way {way!r}; source or sink")
    s = LOAD_WAYS[way]
    r = _ramp(way, d)
    if np.any(s * r["i"] <= 0):
        raise PostError(f"{way}: the current is not all {'out of' if s > 0 else 'into'} vref")
    move = (r["vref"] - r["vc"]) - (op["vref_op"] - op["vc_op"])
    if abs(move[0]) > LOAD_START:
        raise PostError(f"{way}: the ramp starts {move[0] * 1e3:.4g} mV from the unloaded level")
    out = np.nonzero(np.abs(move) > LOAD_BAND)[0]
    if out.size == 0:
        raise PostError(f"{way}: vref never leaves the 0.5 mV band up to {abs(r['i'][-1]) * 1e9:.4g} nA")
    j = int(out[0])
    mag = np.abs(r["i"][:j + 1])
    if np.any(np.diff(mag) <= 0):
        raise PostError(f"{way}: the current does not rise at every step up to the limit")
    if mag[j] > (1 + LOAD_STEP) * mag[j - 1]:
        raise PostError(f"{way}: the record steps {(mag[j] / mag[j - 1] - 1) * 100:.3g} % in current at the limit")
    if np.max(np.abs(r["vc"][:j + 1] - op["vc_op"])) > LOAD_VC:
        raise PostError(f"{way}: vc leaves its unloaded level by more than {LOAD_VC * 1e3:g} mV before the limit")
    if s * move[j] >= 0:
        raise PostError(f"{way}: vref moves {'up' if move[j] > 0 else 'down'} as current flows "
                        f"{'out of' if s > 0 else 'into'} it; the load's direction is not the one named")
    if fast and not all(regulates(r["vr"][n], r["vc"][n]) for n in (j - 1, j)):
        raise NotRegulating(f"{way}: fast mode but the loop does not regulate where vref leaves the band")
    a, b = abs(move[j - 1]), abs(move[j])
    return float(mag[j - 1] + (LOAD_BAND - a) / (b - a) * (mag[j] - mag[j - 1]))


def load(figs: dict, ramps: dict) -> tuple[dict[str, float], list[str]]:
    """The load bench's figures, i_source_na, i_sink_na and rout_kohm, and the reasons for any not given. The
    unloaded operating point must be the regulating one (the buffer follows vc; in fast mode also R9), or nothing
    is given. ramps maps each way, and each way + "_2x" (the ramp at twice the rate), to its record; a way whose two
    ramps read more than LOAD_LAG apart has no figure (vref lags its DC level in proportion to the rate)."""
    op = {k: _need(figs, k) for k in ("vref_op", "vc_op", "vr_op", "mode_op", "vdd_op")}
    fast = op["mode_op"] > 0.5 * op["vdd_op"]
    if not op["vc_op"] > 0 or abs(op["vref_op"] - op["vc_op"]) > LOAD_FOLLOWS * op["vc_op"]:
        raise PostError(f"unloaded, vref {op['vref_op']:.6g} V does not follow vc {op['vc_op']:.6g} V")
    if fast and not regulates(op["vr_op"], op["vc_op"]):
        raise NotRegulating(f"fast mode but the loop does not regulate unloaded: vr {op['vr_op']:.4g} V, "
                            f"vc {op['vc_op']:.4g} V")
    rout, tf = _need(figs, "rout_ohm"), _need(figs, "tf_v_per_a")
    if not rout > 0 or abs(tf + rout) > 1e-3 * rout:
        raise PostError(f"rout {rout:.6g} ohm and the transfer function {tf:.6g} V/A disagree")
    out, misses = {}, []
    for way in LOAD_WAYS:
        try:
            i1 = load_limit(ramps.get(way), op, way, fast)
            i2 = load_limit(ramps.get(f"{way}_2x"), op, way, fast)
            if abs(i2 - i1) > LOAD_LAG * i1:
                raise PostError(f"{i1 * 1e9:.4g} nA at the ramp's rate, {i2 * 1e9:.4g} nA at twice it: the ramp is "
                                f"not slow enough to read a DC limit")
            out[f"i_{way}_na"] = i1 * 1e9
        except PostError as e:
            misses.append(f"i_{way}_na: {e}")
    out["rout_kohm"] = rout / 1e3
    return out, misses


def load_ramps(folder: Path) -> dict:
    """{way: record, way_2x: record} from the load deck's files; a missing or garbled file is refused."""
    return {w + x: _rename(measure.read_wrdata(folder / f"load_{w}{x}.txt"), LOAD_COLS)
            for w in LOAD_WAYS for x in ("", "_2x")}


# make load: the runs' printed lines, the pin table's limits, and the load at which kick and buffer_loop re-run
LOAD_CORNERS = ("tt", "ss", "ff")
LOAD_TEMPS = (0.0, 70.0)
LOAD_RUN = re.compile(r"^load (\w+)((?: [\w.]+=\S+)*): (.*)$")


def load_runs(text: str) -> list[dict]:
    """The runs in `signoff sim ... load` output: {corner, fast, temp, figures}, one a line `load CORNER fast=F
    temp=T: name=value, ...`; a run whose post failed has the reason in place of figures, and no figures."""
    runs = []
    for ln in text.splitlines():
        m = LOAD_RUN.match(ln.strip())
        if not m:
            continue
        at = dict(w.split("=", 1) for w in m.group(2).split())
        try:
            fast, temp = float(at["fast"]), float(at["temp"])
        except (KeyError, ValueError):
            raise PostError(f"no mode or temperature in: {ln.strip()}") from None
        if fast not in (0.0, 1.0):
            raise PostError(f"mode fast={at['fast']} is neither 0 nor 1: {ln.strip()}")
        figs = {}
        for part in m.group(3).split(", "):
            name, eq, value = part.partition("=")
            if eq and name in ("i_source_na", "i_sink_na", "rout_kohm"):
                try:
                    figs[name] = float(value)
                except ValueError:
                    raise PostError(f"{name} is not a number: {ln.strip()}") from None
        runs.append({"corner": m.group(1), "fast": bool(fast), "temp": temp, "figures": figs, "line": ln.strip()})
    return runs


def _load_run(runs: list[dict], corner: str, temp: float, fast: bool) -> dict:
    found = [r for r in runs if (r["corner"], r["temp"], r["fast"]) == (corner, temp, fast)]
    if len(found) != 1:
        raise PostError(f"{len(found)} runs at {corner} {temp:g} C {'fast' if fast else 'slow'} mode; one is needed")
    return found[0]


def load_figure(runs: list[dict], corner: str, temp: float, fast: bool, name: str) -> float:
    """One run's figure; a run that is missing, doubled or has no such finite, positive figure is refused."""
    r = _load_run(runs, corner, temp, fast)
    v = r["figures"].get(name)
    if v is None or not np.isfinite(v) or not v > 0:
        raise PostError(f"no {name} at {corner} {temp:g} C {'fast' if fast else 'slow'} mode: {r['line']}")
    return v


def load_worst(runs: list[dict]) -> dict[tuple[str, str], tuple[float, str, float]]:
    """The pin table's limits: for each mode (slow, fast) and way (source, sink), the smallest current over tt, ss
    and ff at 0 and 70 C, with the corner and temperature where it is; every one of the 12 runs must give it."""
    worst = {}
    for fast, mode in ((False, "slow"), (True, "fast")):
        for way in LOAD_WAYS:
            cands = [(load_figure(runs, c, t, fast, f"i_{way}_na"), c, t) for c in LOAD_CORNERS for t in LOAD_TEMPS]
            worst[(mode, way)] = min(cands, key=lambda x: x[0])
    return worst


def load_table(text: str) -> str:
    """build/load.txt's tables: every run's figures, then the pin table's limits (load_worst)."""
    runs = load_runs(text)
    worst = load_worst(runs)
    lines = ["| mode | corner | temp (C) | i_source_na | i_sink_na | rout_kohm |", "|---|---|---|---|---|---|"]
    for fast, mode in ((False, "slow"), (True, "fast")):
        for c in LOAD_CORNERS:
            for t in LOAD_TEMPS:
                f = _load_run(runs, c, t, fast)["figures"]
                lines.append(f"| {mode} | {c} | {t:g} | {f['i_source_na']:.4g} | {f['i_sink_na']:.4g} | "
                             f"{f['rout_kohm']:.4g} |")
    lines += ["", "| mode | way | limit (nA) | worst at |", "|---|---|---|---|"]
    for (mode, way), (v, c, t) in worst.items():
        lines.append(f"| {mode} | {way} | {v:.4g} | {c}, {t:g} C |")
    return "\n".join(lines)


def load_main(argv: list[str]) -> int:
    """load_table < build/load.txt: the tables; load_iload CORNER TEMP FAST WAY < build/load.txt: that run's limit
    as the kick and buffer_loop decks' iload (A, positive drawn from vref), for make load's re-runs."""
    try:
        text = sys.stdin.read()
        if argv[0] == "load_table" and len(argv) == 1:
            print(load_table(text))
            return 0
        if argv[0] == "load_iload" and len(argv) == 5:
            corner, temp, fast, way = argv[1], float(argv[2]), float(argv[3]), argv[4]
            if way not in LOAD_WAYS or fast not in (0.0, 1.0):
                raise PostError(f"way {way} (source or sink), fast {argv[3]} (0 or 1)")
            i = load_figure(load_runs(text), corner, temp, bool(fast), f"i_{way}_na") * 1e-9
            print(f"{LOAD_WAYS[way] * i:.6g}")
            return 0
    except (PostError, ValueError) as e:
        print(f"# {argv[0]}: no figure: {e}", file=sys.stderr)
        return 1
    print(load_main.__doc__, file=sys.stderr)
    return 2


def main(argv: list[str]) -> int:
    if argv and argv[0] in ("load_table", "load_iload"):
        return load_main(argv)
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = _folder()
        if bench in ("supply", "startup"):
            cols = ["time", "vdd", "mode", "vref", "idd", "vr", "vc"] + (["por"] if bench == "startup" else [])
            d = _rename(measure.read_wrdata(folder / f"{bench}.txt"), cols)
            if bench == "supply" and fast_at_end(d):
                # R9's test as its own figure (row fast_regulation), printed whether or not the loop regulates
                print(f"loop_err_pct = {loop_error_pct(d):.6g}")
            try:
                out = supply(d) if bench == "supply" else startup(d)
            except NotRegulating as e:
                # idd_na or t_ms is not printed, so its row has no value and fails (R9); loop_err_pct above is
                # the figure that a row judges
                print(f"# {bench}: no figure: {e}")
                return 0 if bench == "supply" else 1
        elif bench == "kick":
            figs = _log_figures(folder)
            ref = _need(figs, "vref_fast_op")
            if not regulates(_need(figs, "vr_fast_op"), _need(figs, "vc_fast_op")):
                raise PostError("the fast-mode operating point does not regulate (vr far from vc)")
            d = _rename(measure.read_wrdata(folder / "kick.txt"), ["time", "vref"])
            out = kick(d, ref)
        elif bench == "burst":
            figs = _log_figures(folder)
            ref = _need(figs, "vref_fast_op")
            if not regulates(_need(figs, "vr_fast_op"), _need(figs, "vc_fast_op")):
                raise PostError("the fast-mode operating point does not regulate (vr far from vc)")
            d = _rename(measure.read_wrdata(folder / "burst.txt"), ["time", "vref", "vc", "vr"])
            out = burst(d, ref)
        elif bench == "system":
            d = _rename(measure.read_wrdata(folder / "system.txt"), ["time", "mode", "vref"])
            t_rise, t_fall = mode_edges(d["time"], d["mode"])
            out = system(d, t_rise, t_fall)
        elif bench == "codestep":
            text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
            try:
                # a failed alter leaves the second operating point at the first code: no level is trusted
                spice.check_log(text)
            except spice.SpiceError as e:
                raise PostError(str(e)) from None
            if re.search(r"(?im)^\s*warning: source stepping failed", text):
                # ngspice's last way to an operating point failed, and it prints that point's values all the same
                raise PostError("an operating point did not converge (source stepping failed)")
            levels = codestep_levels(_log_figures(folder))
            d = _rename(measure.read_wrdata(folder / "codestep.txt"), CODESTEP_COLS)
            out = codestep(d, levels)
        elif bench == "edge":
            d = _rename(measure.read_wrdata(folder / "edge.txt"), ["time", "vdd", "mode", "i"])
            out = edge(d)
        elif bench == "load":
            out, misses = load(_log_figures(folder), load_ramps(folder))
            for k, v in out.items():
                print(f"{k} = {v:.6g}")
            # a way with no figure fails the run, its reason last (signoff shows a log's last line)
            for m in misses:
                print(f"# load: no figure {m}")
            return 1 if misses else 0
        elif bench == "psrr":
            out = psrr_band(_rename(measure.read_wrdata(folder / "psrr.txt"), ["frequency", "rej_db"]))
        elif bench == "supplystep":
            out = supply_step(_rename(measure.read_wrdata(folder / "supplystep.txt"), ["time", "vdd", "vref"]))
        elif bench in ("buffer_loop", "fast_loop"):
            d = _rename(measure.read_wrdata(folder / f"{bench}.txt"), ["frequency", "mag_db", "phase_deg"])
            out = loop(d)
        else:
            print(f"recava.post: unknown bench {bench}", file=sys.stderr)
            return 2
    except (PostError, measure.MeasureError) as e:
        print(f"# {bench}: no figure: {e}")
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
