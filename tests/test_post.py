"""Figures of the transient decks (recava.post) on synthetic records with known answers."""

import numpy as np
import pytest

from recava import measure, post


def rec(t_end, idd, vref, fast=False, vr=0.28, vc=0.28, n=40001):
    t = np.linspace(0, t_end, n)
    one = np.ones_like(t)
    return {"time": t, "vdd": 1.8 * np.minimum(t / 10e-6, 1.0), "mode": (1.8 if fast else 0.0) * one,
            "vref": vref(t) if callable(vref) else vref * one,
            "idd": idd(t) if callable(idd) else idd * one, "vr": vr * one, "vc": vc * one}


def test_supply_mean_and_unit():
    d = rec(10e-3, lambda t: 12e-9 + 0 * t, 0.28)
    assert post.supply(d)["idd_na"] == pytest.approx(12.0)


def test_supply_refuses_an_unsettled_current():
    d = rec(10e-3, lambda t: 12e-9 * (1 + np.exp(-t / 5e-3)), 0.28)
    with pytest.raises(post.PostError):
        post.supply(d)


@pytest.mark.parametrize("vr,ok", [(0.2800, True), (0.2855, True), (0.2745, True), (0.2860, False), (0.0, False)])
def test_r9_fast_loop_must_regulate(vr, ok):
    d = rec(10e-3, 1.2e-6, 0.28, fast=True, vr=vr, vc=0.28)
    if ok:
        assert post.supply(d)["idd_na"] == pytest.approx(1200.0)
    else:
        with pytest.raises(post.PostError):
            post.supply(d)
        d40 = rec(40e-3, 1.2e-6, 0.28, fast=True, vr=vr, vc=0.28)
        with pytest.raises(post.PostError):
            post.startup(d40)


@pytest.mark.parametrize("vr,pct", [(0.28, 0.0), (0.2856, 2.0), (0.0, 100.0)])
def test_r9_loop_error_figure(vr, pct):
    d = rec(10e-3, 1.2e-6, 0.28, fast=True, vr=vr, vc=0.28)
    assert post.loop_error_pct(d) == pytest.approx(pct, abs=1e-9)
    with pytest.raises(post.PostError):
        post.loop_error_pct(rec(10e-3, 1.2e-6, 0.28, fast=True, vr=vr, vc=0.0))


def test_slow_mode_is_not_held_to_r9():
    d = rec(10e-3, 12e-9, 0.28, fast=False, vr=0.0)
    assert post.supply(d)["idd_na"] == pytest.approx(12.0)


def test_startup_takes_the_later_of_vref_and_current():
    tau_v, tau_i = 2e-3, 3e-3
    d = rec(40e-3, lambda t: 12e-9 * (1 + 0.5 * np.exp(-t / tau_i)), lambda t: 0.28 * (1 + 0.5 * np.exp(-t / tau_v)))
    # within 1 %: tau * ln(50), counted after the 10 us ramp
    assert post.startup(d)["t_ms"] == pytest.approx((tau_i * np.log(50) - 10e-6) * 1e3, rel=2e-3)
    d2 = rec(40e-3, lambda t: 12e-9 * (1 + 0.5 * np.exp(-t / tau_v)), lambda t: 0.28 * (1 + 0.5 * np.exp(-t / tau_i)))
    assert post.startup(d2)["t_ms"] == pytest.approx((tau_i * np.log(50) - 10e-6) * 1e3, rel=2e-3)


def test_startup_needs_40_ms():
    with pytest.raises(post.PostError):
        post.startup(rec(20e-3, 12e-9, 0.28))


def dip_rec(tau=1e-3, t_dip=30e-3, back=30.12e-3, settled=True, n=140001, por=0.0):
    """A 70 ms record: 10 us ramp, settled vref of 0.28 V; the supply falls to 0 in 10 us at t_dip, is back at `back`;
    vref recovers from half its level with tau after the return."""
    t = np.linspace(0, 70e-3, n)
    vdd = np.interp(t, [0, 10e-6, t_dip, t_dip + 10e-6, back - 10e-6, back, 1], [0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    vref = np.where(t < t_dip, 0.28 if settled else 0.35, 0.28 * (1 - 0.5 * np.exp(-np.maximum(t - back, 0) / tau)))
    one = np.ones_like(t)
    return {"time": t, "vdd": vdd, "mode": 0 * one, "vref": vref, "idd": 12e-9 * one, "vr": 0.28 * one,
            "vc": 0.28 * one, "por": por * one}


def test_supply_events_ramp_and_dip():
    d = dip_rec()
    on, down, back = post.supply_events(d["time"], d["vdd"])
    assert on == pytest.approx(10e-6, abs=1e-6)
    assert down == pytest.approx(30.005e-3, abs=1e-6)
    assert back == pytest.approx(30.12e-3, abs=1e-6)
    r = rec(40e-3, 12e-9, 0.28)
    assert post.supply_events(r["time"], r["vdd"])[1:] == (None, None)


@pytest.mark.parametrize("bad", ["empty", "short", "never_on", "no_return"])
def test_supply_events_refuses_a_garbled_supply(bad):
    t = np.linspace(0, 40e-3, 1001)
    v = 1.8 * np.minimum(t / 10e-6, 1.0)
    if bad == "empty":
        t, v = t[:0], v[:0]
    elif bad == "short":
        v = v[:-1]
    elif bad == "never_on":
        v = 0 * t
    else:
        v = np.where(t > 20e-3, 0.0, v)
    with pytest.raises(post.PostError):
        post.supply_events(t, v)


@pytest.mark.parametrize("tau", [0.5e-3, 1e-3])
def test_dip_time_counts_from_the_return(tau):
    # vref from half its level back within 1 %: tau ln(50) after the return's end, not after the fall
    out = post.startup(dip_rec(tau=tau))
    assert out["dip_ms"] == pytest.approx(tau * np.log(50) * 1e3, rel=2e-3)
    assert "t_ms" not in out
    # a later return: the figure follows the return, not the dip's start
    out2 = post.startup(dip_rec(tau=tau, back=30.52e-3))
    assert out2["dip_ms"] == pytest.approx(tau * np.log(50) * 1e3, rel=2e-3)


def test_dip_needs_a_settled_part():
    with pytest.raises(post.PostError):
        post.startup(dip_rec(settled=False))


def test_startup_after_a_slow_ramp_counts_from_its_end():
    t = np.linspace(0, 40e-3, 40001)
    d = rec(40e-3, 12e-9, lambda t: 0.28 * (1 + 0.5 * np.exp(-t / 2e-3)))
    d["vdd"] = 1.8 * np.minimum(t / 1e-3, 1.0)
    assert post.startup(d)["t_ms"] == pytest.approx(2e-3 * np.log(50) * 1e3 - 1.0, rel=2e-3)


def test_por_level_is_read_at_the_end():
    assert post.startup(dip_rec(por=0.0123))["por_mv"] == pytest.approx(12.3)
    assert "por_mv" not in post.startup(rec(40e-3, 12e-9, 0.28))


def test_lift_lets_go_where_por_falls_to_vc():
    # vc rises from 0 to 0.28 V with 2 ms from the ramp's end; por peaks at 0.6 V at the ramp's end and falls
    # linearly to 0 by 1 ms: it meets vc where 0.6 (1 - x) = 0.28 (1 - exp(-x / 2)), x in ms, x = 0.8400
    d = rec(40e-3, 12e-9, 0.28, n=400001)
    t = d["time"]
    x = np.maximum(t - 10e-6, 0) * 1e3
    d["vc"] = 0.28 * (1 - np.exp(-x / 2))
    d["por"] = np.where(t < 10e-6, 0.6 * t / 10e-6, 0.6 * np.clip(1 - x, 0, None))
    xs = 0.83996
    assert post.startup(d)["lift_pct"] == pytest.approx(-100 * np.exp(-xs / 2), abs=0.05)


def test_lift_after_a_dip_is_read_after_the_dip():
    # por pulses to 0.7 V at the first ramp and again at the return; vc sits at its level, 12 % above it while por
    # is high after the return: the figure is read after the dip (+12 %), not after the first ramp
    d = dip_rec()
    t = d["time"]
    d["por"] = np.where(t < 50e-6, 0.7, np.where((t >= 30.12e-3) & (t < 30.17e-3), 0.7, 0.0))
    d["vc"] = np.where((t >= 30.12e-3) & (t < 30.171e-3), 0.28 * 1.12, 0.28)
    assert post.startup(d)["lift_pct"] == pytest.approx(12.0, abs=0.01)


def test_lift_that_never_lets_go_is_refused():
    d = dip_rec(por=0.7)
    with pytest.raises(post.PostError):
        post.startup(d)


def kicked(t, base=0.28, dip=0.027, tau=0.4e-6, t_rise=0.0):
    v = np.full_like(t, base)
    for k in range(post.KICKS):
        tk = t_rise + post.KICK_FIRST + k * post.KICK_PERIOD
        sel = t > tk + 2e-9          # the transmission gate closes over a 2 ns edge
        v[sel] -= dip * np.exp(-(t[sel] - tk) / tau)
    return v


def test_kick_error_against_the_operating_point():
    t = np.linspace(0, 260e-6, 260001)
    d = {"time": t, "vref": kicked(t)}
    # 27 mV * exp(-5/0.4) = 0.1 uV: the error is the offset from the reference
    assert post.kick(d, 0.28)["err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert post.kick(d, 0.2812)["err_mv"] == pytest.approx(1.2, abs=1e-3)
    # a slow tail that is still 2 mV high 5 us after the kicks counts against the settled level
    d2 = {"time": t, "vref": kicked(t, base=0.282)}
    assert post.kick(d2, 0.28)["err_mv"] == pytest.approx(2.0, abs=1e-3)


def test_kick_error_reads_5us_after_each_connect():
    t = np.linspace(0, 260e-6, 260001)
    v = kicked(t, tau=2e-6)            # slow buffer: 27 mV * exp(-2.5) = 2.216 mV left at the reading
    # the last reading also holds the tails of the five kicks before it, 10 us apart
    worst = 27 * sum(np.exp(-(5e-6 + 10e-6 * j) / 2e-6) for j in range(post.KICKS))
    assert post.kick({"time": t, "vref": v}, 0.28)["err_mv"] == pytest.approx(worst, rel=1e-3)


def test_mode_edges_and_system_figures():
    t = np.linspace(0, 33e-3, 330001)
    tr, tf = 30e-3, 30e-3 + 270e-6
    mode = np.where((t > tr) & (t < tf), 1.8, 0.0)
    v = kicked(t, tau=0.4e-6, t_rise=tr)
    wake = (t > tr) & (t < tr + 200e-6)
    v[wake] += 3e-3 * np.exp(-(t[wake] - tr) / 10e-6)        # mode edge: 3 mV decaying with 10 us
    r, f = post.mode_edges(t, mode)
    assert r == pytest.approx(tr, abs=2e-7) and f == pytest.approx(tf, abs=2e-7)
    out = post.system({"time": t, "vref": v, "mode": mode}, r, f)
    assert out["wake_us"] == pytest.approx(10 * np.log(6), rel=0.01)
    assert out["hold_pct"] < 0.01
    v2 = v.copy()
    v2[t > tf] += 2.8e-3                                      # 1 % high after the fall
    out2 = post.system({"time": t, "vref": v2, "mode": mode}, r, f)
    assert out2["hold_pct"] == pytest.approx(1.0, rel=1e-3)


def mode_record(fall_dip=0.0, rise_jump=0.0, t_end=32.3e-3):
    """Slow level 0.28 V, fast level 0.281 V from the rise to the fall; a dip after the fall and a jump after the
    rise, each decaying with 5 us."""
    t = np.linspace(0, t_end, int(t_end / 0.1e-6) + 1)
    tr, tf = 30e-3, 30e-3 + 270e-6
    mode = np.where((t > tr) & (t < tf), 1.8, 0.0)
    v = np.full_like(t, 0.28)
    v[(t > tr) & (t < tf)] = 0.281
    for a, t0 in ((rise_jump, tr), (-fall_dip, tf)):
        sel = t > t0
        v[sel] += a * np.exp(-(t[sel] - t0) / 5e-6)
    return {"time": t, "vref": v, "mode": mode}


@pytest.mark.parametrize("dip,jump", [(14e-3, 2.81e-3), (2.8e-3, 28.1e-3)])
def test_mode_transition_figures(dip, jump):
    d = mode_record(dip, jump)
    r, f = post.mode_edges(d["time"], d["mode"])
    out = post.system(d, r, f)
    # the fall is judged against the slow level (0.28 V), the rise against the settled fast level (0.281 V)
    assert out["fall_dev_pct"] == pytest.approx(dip / 0.28 * 100, rel=2e-3)
    assert out["rise_dev_pct"] == pytest.approx(jump / 0.281 * 100, rel=2e-3)


def test_rise_deviation_reads_only_20us():
    d = mode_record(0.0, 0.0)
    d["vref"][:] = 0.28                                       # one level in both modes
    late = (d["time"] > 30e-3 + 25e-6) & (d["time"] < 30e-3 + 30e-6)
    d["vref"][late] += 10e-3                                  # a swing after the window does not count
    r, f = post.mode_edges(d["time"], d["mode"])
    assert post.system(d, r, f)["rise_dev_pct"] < 1e-9


def test_mode_transition_missing_fall_is_refused():
    # a record whose mode pin stays high to the end has no fall: refused, never a zero
    d = mode_record(0.0, 0.0)
    d["mode"] = np.where(d["time"] > 30e-3, 1.8, 0.0)
    with pytest.raises(post.PostError):
        post.mode_edges(d["time"], d["mode"])


def test_mode_transition_swapped_edges_are_refused():
    # the pin falls first and rises later (a mode pin driven the wrong way round): no fall after the rise
    d = mode_record(0.0, 0.0)
    t = d["time"]
    d["mode"] = np.where((t > 30e-3) & (t < 30e-3 + 270e-6), 0.0, 1.8)
    with pytest.raises(post.PostError):
        post.mode_edges(t, d["mode"])


def test_fall_deviation_ignores_what_happens_before_the_fall():
    # a 10 mV swing in fast mode, before the fall, belongs to the kicks, not to the fall
    d = mode_record(0.0, 0.0)
    t = d["time"]
    d["vref"][:] = 0.28                                       # one level in both modes
    d["vref"][(t > 30e-3 + 100e-6) & (t < 30e-3 + 110e-6)] += 10e-3
    r, f = post.mode_edges(t, d["mode"])
    assert post.system(d, r, f)["fall_dev_pct"] < 1e-9


def test_fall_deviation_needs_2ms_after_the_fall():
    d = mode_record(1e-3, 0.0, t_end=31.5e-3)
    r, f = post.mode_edges(d["time"], d["mode"])
    with pytest.raises((post.PostError, measure.MeasureError)):
        post.system(d, r, f)


def test_mode_edges_refuse_a_still_pin():
    t = np.linspace(0, 1, 11)
    with pytest.raises(post.PostError):
        post.mode_edges(t, np.zeros(11))
    with pytest.raises(post.PostError):
        post.mode_edges(t, np.where(t > 0.5, 1.8, 0.0))


def edge_record(q_rise, q_fall, t_end=1.3e-3):
    """Mode high from 100 to 700 us; a current pulse after each edge that carries the given charge (C)."""
    t = np.linspace(0, t_end, 130001)
    mode = np.where((t > 100e-6) & (t < 700e-6), 1.8, 0.0)
    tau = 20e-6
    i = np.zeros_like(t)
    for q, t0 in ((q_rise, 100e-6), (q_fall, 700e-6)):
        sel = t > t0
        i[sel] += q / tau * np.exp(-(t[sel] - t0) / tau)
    return {"time": t, "mode": mode, "i": i}


@pytest.mark.parametrize("q_rise,q_fall", [(0.15e-15, -0.05e-15), (-0.85e-15, 0.74e-15)])
def test_edge_charge_per_edge_with_its_sign(q_rise, q_fall):
    out = post.edge(edge_record(q_rise, q_fall))
    assert out["q_rise_fc"] == pytest.approx(q_rise * 1e15, rel=2e-3)
    assert out["q_fall_fc"] == pytest.approx(q_fall * 1e15, rel=2e-3)


def test_edge_refuses_a_record_shorter_than_the_window():
    with pytest.raises(measure.MeasureError):
        post.edge(edge_record(0.1e-15, -0.1e-15, t_end=1.0e-3))


def burst_record(e0=0.05e-3, pump=0.2e-3, tau=1e-3, dip=10e-3, tau_fast=0.3e-6, ref=0.28, dt=10e-9, t_end=3.2e-3):
    """vref = ref + e0 - pump * (1 - exp(-(t - t_first) / tau)) from the first connect on, and a fast dip at every
    connect that has died out long before the reading 5 us later."""
    t = np.linspace(0, t_end, int(round(t_end / dt)) + 1)
    v = np.full_like(t, ref + e0)
    t0 = post.KICK_FIRST
    late = t > t0
    v[late] -= pump * (1 - np.exp(-(t[late] - t0) / tau))
    for k in range(post.BURST_KICKS):
        tk = t0 + k * post.KICK_PERIOD
        sel = (t > tk) & (t < tk + post.KICK_PERIOD)
        v[sel] -= dip * np.exp(-(t[sel] - tk) / tau_fast)
    return {"time": t, "vref": v}


def burst_expected(e0, pump, tau):
    """The same figures in closed form (mV): readings at 5 us + k * 10 us after the first connect."""
    tr = 5e-6 + 10e-6 * np.arange(300)
    e = e0 - pump * (1 - np.exp(-tr / tau))
    return {"err_first_mv": e[0] * 1e3, "err_last_mv": np.mean(e[-10:]) * 1e3,
            "err_worst_mv": e[np.argmax(np.abs(e))] * 1e3, "drift_mv": (np.mean(e[-10:]) - np.mean(e[:10])) * 1e3}


@pytest.mark.parametrize("e0,pump,tau", [(0.05e-3, 0.2e-3, 1e-3), (-0.03e-3, -0.12e-3, 4e-3)])
def test_burst_figures_with_their_signs(e0, pump, tau):
    out = post.burst(burst_record(e0, pump, tau), 0.28)
    want = burst_expected(e0, pump, tau)
    for k, v in want.items():
        assert out[k] == pytest.approx(v, abs=2e-4), k
    if pump > 0:
        # pumped down: first reading +0.049 mV, the last 10 about -0.140 mV (first 10 +0.040 mV); the worst is
        # the last reading, negative
        assert out["err_first_mv"] == pytest.approx(0.049, abs=1e-3)
        assert out["err_worst_mv"] == pytest.approx(-0.1401, abs=1e-3)
        assert out["drift_mv"] == pytest.approx(-0.1799, abs=1e-3)
    else:
        assert out["drift_mv"] > 0 and out["err_worst_mv"] > 0


def test_burst_reads_against_the_operating_point():
    d = burst_record(0.0, 0.0)
    out = post.burst(d, 0.2812)
    for k in ("err_first_mv", "err_last_mv", "err_worst_mv"):
        assert out[k] == pytest.approx(-1.2, abs=1e-4)
    assert out["drift_mv"] == pytest.approx(0.0, abs=1e-4)


def test_burst_refuses_a_reading_list_of_the_wrong_length():
    with pytest.raises(post.PostError):
        post.burst_figures(np.zeros(post.BURST_KICKS - 1))
    with pytest.raises(post.PostError):
        post.burst_figures(np.zeros(post.KICKS))
    with pytest.raises(post.PostError):
        post.burst_figures(np.r_[np.zeros(post.BURST_KICKS - 1), np.nan])


def test_burst_refuses_a_record_that_ends_before_the_last_reading():
    with pytest.raises(measure.MeasureError):
        post.burst(burst_record(t_end=3.0e-3), 0.28)


LOG = "vref_fast_op = 0.28\nvr_fast_op = 0.281\nvc_fast_op = 0.28\n"


def write_burst(folder, body):
    (folder / "run.log").write_text(LOG)
    (folder / "burst.txt").write_text(body)


def test_burst_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    d = burst_record(dt=100e-9)
    lines = ["time v(vref) v(xdut.vc) v(xdut.vr)"]
    lines += [f"{t:.9e} {v:.12e} 0.28 0.28" for t, v in zip(d["time"], d["vref"])]
    write_burst(tmp_path, "\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["burst"]) == 0
    figs = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(figs["err_first_mv"]) == pytest.approx(0.049, abs=1e-3)
    assert float(figs["drift_mv"]) == pytest.approx(-0.1799, abs=1e-3)


@pytest.mark.parametrize("body", [
    "time v(vref) v(xdut.vc) v(xdut.vr)\n0 0.28 0.28 0.28\n1e-3 0.28 0.28\n3.2e-3 0.28 0.28 0.28\n",
    "time v(vref) v(xdut.vc) v(xdut.vr)\n0 0.28 0.28 0.28\n1e-3 0.28 nan 0.28\n3.2e-3 0.28 0.28 0.28\n",
    "time v(vref) v(xdut.vc) v(xdut.vr)\n0 0.28 0.28 0.28\n1e-3 0.2x8 0.28 0.28\n3.2e-3 0.28 0.28 0.28\n",
    "time v(vref)\n0 0.28\n3.2e-3 0.28\n",
    ""])
def test_burst_main_refuses_a_garbled_file(tmp_path, monkeypatch, capsys, body):
    write_burst(tmp_path, body)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["burst"]) == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "_mv =" not in out


def _coarsen(d, lo, hi, step):
    """The record with its points in [lo, hi] thinned to one every `step` seconds."""
    t = d["time"]
    keep = (t < lo) | (t > hi) | (np.abs(((t - lo) / step) - np.round((t - lo) / step)) < 1e-6)
    return {k: np.asarray(v)[keep] for k, v in d.items()}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_system_refuses_an_edge_window_stepped_at_1us(edge):
    # design review D1: a record that steps at 1 us after a mode edge does not resolve it and gives no figure
    d = mode_record(1e-3, 1e-3)
    tr, tf = 30e-3, 30e-3 + 270e-6
    t0 = tr if edge == "rise" else tf
    coarse = _coarsen(d, t0 - 1e-6, t0 + 40e-6, 1e-6)
    r, f = post.mode_edges(coarse["time"], coarse["mode"])
    with pytest.raises(post.PostError, match="points"):
        post.system(coarse, r, f)


def test_system_resolution_threshold_is_10_points_a_us():
    d = mode_record(1e-3, 1e-3)
    tr = 30e-3
    # 0.1 us steps (10 a microsecond) pass; 0.125 us steps (8 a microsecond) are refused
    r, f = post.mode_edges(d["time"], d["mode"])
    post.system(d, r, f)
    coarse = _coarsen(d, tr - 1e-6, tr + 40e-6, 0.125e-6)
    r, f = post.mode_edges(coarse["time"], coarse["mode"])
    with pytest.raises(post.PostError, match="points"):
        post.system(coarse, r, f)


def test_check_resolved_refuses_a_record_that_stops_in_the_window():
    t = np.linspace(0, 30e-3 + 10e-6, 1001)
    with pytest.raises(post.PostError, match="ends"):
        post.check_resolved(t, 30e-3)


# codestep (design review G1): each write leaves vref at new level + a * exp(-(t - t_write) / tau)
TW1, TW2, TEND = 1e-3, 61e-3, 121e-3


def codestep_time():
    fine = [np.arange(tw - 1e-6, tw + 59e-6, 20e-9) for tw in (TW1, TW2)]
    coarse = np.arange(0, TEND + 1e-9, 10e-6)
    return np.unique(np.concatenate(fine + [coarse, [TW1, TW2]]))


def codestep_wave(t, first, written, a_up, tau_up, a_dn, tau_dn):
    v = np.full_like(t, first)
    up = (t >= TW1) & (t < TW2)
    v[up] = written + a_up * np.exp(-(t[up] - TW1) / tau_up)
    dn = t >= TW2
    v[dn] = first + a_dn * np.exp(-(t[dn] - TW2) / tau_dn)
    return v


def codestep_record(a=(40e-3, 5e-3, -30e-3, 4e-3), b=(-60e-3, 6e-3, 50e-3, 5e-3), levels=None):
    lv = levels or {"level_a_first": 0.259, "level_a_written": 0.260, "level_b_first": 0.240,
                    "level_b_written": 0.270}
    t = codestep_time()
    pin = np.where((t > TW1 + 1e-9) & (t <= TW2 + 1e-9), 1.8, 0.0)
    d = {"time": t, "ta4": pin, "tb4": pin,
         "vrefa": codestep_wave(t, lv["level_a_first"], lv["level_a_written"], *a),
         "vrefb": codestep_wave(t, lv["level_b_first"], lv["level_b_written"], *b)}
    return d, lv


def settle_ms(a, tau, level, tol, up=True):
    """The known answer: vref = level + a exp(-t / tau) after the write, read against its rest level, the mean
    over the window's last 5 ms (55 to 60 ms after the write, less the 0.5 us gap before the second write)."""
    t1, t2 = (54.9995e-3, 59.9995e-3) if up else (55e-3, 60e-3)
    delta = a * tau / (t2 - t1) * (np.exp(-t1 / tau) - np.exp(-t2 / tau))     # rest - level
    return tau * np.log(abs(a) / (tol * level + np.sign(a) * delta)) * 1e3


def test_codestep_known_answers():
    d, lv = codestep_record()
    out = post.codestep(d, lv)
    # peak: the excursion beyond the span of the two levels, in % of the new; settling: tau * ln(a / (tol * level))
    # against the rest level
    for case, a, tau, level, exc in (("lsb_up", 40e-3, 5e-3, 0.260, 40e-3), ("lsb_dn", -30e-3, 4e-3, 0.259, -30e-3),
                                     ("full_up", -60e-3, 6e-3, 0.270, -30e-3),   # 0.210 V, 30 mV under 0.240
                                     ("full_dn", 50e-3, 5e-3, 0.240, 20e-3)):    # 0.290 V, 20 mV over 0.270
        up = case.endswith("_up")
        assert out[f"{case}_peak_pct"] == pytest.approx(exc / level * 100, rel=1e-3)
        assert out[f"{case}_t01_ms"] == pytest.approx(settle_ms(a, tau, level, 1e-3, up), rel=1e-3)
        assert out[f"{case}_t002_ms"] == pytest.approx(settle_ms(a, tau, level, 2e-4, up), rel=1e-3)
    assert out["lsb_peak_pct"] == pytest.approx(40e-3 / 0.260 * 100, rel=1e-3)
    assert out["lsb_t002_ms"] == pytest.approx(settle_ms(40e-3, 5e-3, 0.260, 2e-4), rel=1e-3)
    assert out["worst_t002_ms"] == pytest.approx(settle_ms(-60e-3, 6e-3, 0.270, 2e-4), rel=1e-3)


def test_codestep_reads_settling_against_the_rest_level():
    # design notes, item 48: at ss the transient comes to rest up to 0.013 % off the operating point. A record
    # that rests 20 uV (0.4 of the 0.02 % band) under the written level: the settling is read against where it
    # rests, and settled_uv says how far that is from the operating point
    d, lv = codestep_record(a=(40e-3, 2e-3, -30e-3, 4e-3))
    up = (d["time"] >= TW1) & (d["time"] < TW2)
    d["vrefa"] = np.where(up, d["vrefa"] - 20e-6, d["vrefa"])
    out = post.codestep(d, lv)
    assert out["lsb_up_settled_uv"] == pytest.approx(-20, abs=0.01)
    assert out["lsb_up_t002_ms"] == pytest.approx(2e-3 * np.log(40e-3 / (2e-4 * 0.260)) * 1e3, rel=1e-3)
    # 60 uV under it (more than one band) is not this code's level
    d["vrefa"] = np.where(up, d["vrefa"] - 40e-6, d["vrefa"])
    with pytest.raises(post.PostError, match="comes to rest"):
        post.codestep(d, lv)


def test_codestep_lsb_worst_in_both_orders():
    # the larger excursion in magnitude keeps its sign; the longer settling wins, whichever write has it
    d, lv = codestep_record(a=(10e-3, 2e-3, -30e-3, 6e-3))
    out = post.codestep(d, lv)
    assert out["lsb_peak_pct"] == pytest.approx(-30e-3 / 0.259 * 100, rel=1e-3)
    assert out["lsb_t002_ms"] == pytest.approx(out["lsb_dn_t002_ms"]) and out["lsb_dn_t002_ms"] > out["lsb_up_t002_ms"]
    d, lv = codestep_record(a=(30e-3, 6e-3, -10e-3, 2e-3))
    out = post.codestep(d, lv)
    assert out["lsb_peak_pct"] == pytest.approx(30e-3 / 0.260 * 100, rel=1e-3)
    assert out["lsb_t002_ms"] == pytest.approx(out["lsb_up_t002_ms"]) and out["lsb_up_t002_ms"] > out["lsb_dn_t002_ms"]


def test_codestep_a_move_between_the_levels_is_no_excursion():
    # full range, 0.240 -> 0.270 V: from 20 mV short of the new level, up and down, never beyond either level
    d, lv = codestep_record(b=(-20e-3, 6e-3, 20e-3, 5e-3))
    out = post.codestep(d, lv)
    assert out["full_up_peak_pct"] == 0.0 and out["full_dn_peak_pct"] == 0.0
    assert out["full_up_t002_ms"] == pytest.approx(settle_ms(-20e-3, 6e-3, 0.270, 2e-4), rel=1e-3)


def test_codestep_a_write_within_the_band_settles_at_once():
    d, lv = codestep_record(a=(0.1e-3 * 0.260, 5e-3, -30e-3, 4e-3))
    out = post.codestep(d, lv)
    assert out["lsb_up_t01_ms"] == 0.0 and out["lsb_up_t002_ms"] == 0.0


@pytest.mark.parametrize("bad", ["unsettled", "drifting", "wrong_level", "before"])
def test_codestep_refuses_a_level_not_reached(bad):
    if bad == "drifting":           # within the band of the level, but still moving 8 uV a ms at the end
        d, lv = codestep_record()
        dn = d["time"] >= TW2
        d["vrefb"] = np.where(dn, d["vrefb"] + 8e-3 * (d["time"] - TEND + 5e-3).clip(0), d["vrefb"])
        with pytest.raises(post.PostError, match="still moves"):
            post.codestep(d, lv)
        return
    if bad == "unsettled":          # tau 20 ms: 40 mV is still 2 mV off after 60 ms, and moving
        d, lv = codestep_record(a=(40e-3, 20e-3, -30e-3, 4e-3))
    elif bad == "wrong_level":      # the written level 0.1 % (five bands) away from where vref settles
        d, lv = codestep_record()
        lv = dict(lv, level_a_written=0.260 * 1.001)
    else:                           # vref is not at the first code's level before the first write
        d, lv = codestep_record()
        lv = dict(lv, level_b_first=0.2405)
    with pytest.raises(post.PostError):
        post.codestep(d, lv)


def test_codestep_refuses_a_record_that_ends_outside_the_band():
    # the tail's mean rests on the level, but the window's last point jumps out of the 0.02 % band: no settling
    # time can be read (the record would have to go on past the window), so the figure is refused, not read short
    d, lv = codestep_record()
    last = d["time"] >= d["time"][-1] - 1e-12
    d["vrefb"] = np.where(last, d["vrefb"] + 0.5e-3, d["vrefb"])
    with pytest.raises(post.PostError, match="window's end"):
        post.codestep(d, lv)


def test_codestep_refuses_an_unresolved_write():
    d, lv = codestep_record()
    coarse = _coarsen(d, TW2 - 1e-6, TW2 + 60e-6, 0.2e-6)
    with pytest.raises(post.PostError, match="points"):
        post.codestep(coarse, lv)


LEVELS_LOG = ("level_a_first_mv = 259.0\nlevel_b_first_mv = 240.0\nlevel_a_written_mv = 260.0\n"
              "level_b_written_mv = 270.0\n")


def write_codestep(folder, log, d):
    (folder / "run.log").write_text(log)
    lines = ["time v(ta4) v(tb4) v(vrefa) v(vrefb)"]
    lines += [" ".join(f"{x:.12e}" for x in row) for row in zip(*(d[c] for c in post.CODESTEP_COLS))]
    (folder / "codestep.txt").write_text("\n".join(lines) + "\n")


def test_codestep_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    d, _ = codestep_record()
    write_codestep(tmp_path, LEVELS_LOG, d)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["codestep"]) == 0
    figs = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(figs["full_up_peak_pct"]) == pytest.approx(-30e-3 / 0.270 * 100, rel=1e-3)
    assert float(figs["lsb_t002_ms"]) == pytest.approx(settle_ms(40e-3, 5e-3, 0.260, 2e-4), rel=1e-3)


@pytest.mark.parametrize("log", [
    LEVELS_LOG.replace("level_b_written_mv = 270.0\n", ""),                       # a level missing
    LEVELS_LOG.replace("270.0", "-270.0"),                                        # a level not positive
    LEVELS_LOG + "Error: &vlo: no such variable.\n",                              # the written code not set
    "Warning: source stepping failed\n" + LEVELS_LOG,                            # an operating point failed
    ""])
def test_codestep_main_refuses_a_bad_log(tmp_path, monkeypatch, capsys, log):
    d, _ = codestep_record()
    write_codestep(tmp_path, log, d)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["codestep"]) == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "_pct =" not in out
# design review G6: one test per mutation that the known-answer tests let through ---------------------------------

@pytest.mark.parametrize("idd", [-9.45e-9, 0.0])
def test_supply_refuses_a_current_of_zero_or_less(idd):
    with pytest.raises(post.PostError):
        post.supply(rec(10e-3, idd, 0.28))


def test_supply_is_the_mean_of_a_rippling_current_not_its_last_sample():
    # 12 nA with 3 nA of 1 kHz ripple, the record ending on a crest: the mean over the last 20 % (2 ms, two whole
    # periods) is 12 nA, the last sample 15 nA
    d = rec(10e-3, lambda t: 12e-9 + 3e-9 * np.cos(2 * np.pi * 1e3 * t), 0.28)
    assert d["idd"][-1] == pytest.approx(15e-9)
    assert post.supply(d)["idd_na"] == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("worst", [0, post.KICKS - 1])
def test_kick_error_reads_every_reading_the_first_and_the_sixth(worst):
    # every reading 0.1 mV off but one, 1.3 mV off: the figure is that one, whichever it is
    t = np.linspace(0, 260e-6, 260001)
    v = np.full_like(t, 0.2801)
    tk = post.kick_times(0.0)[worst]
    v[np.abs(t - tk) < 1e-6] = 0.2813
    assert post.kick({"time": t, "vref": v}, 0.28)["err_mv"] == pytest.approx(1.3, abs=1e-6)


def test_hold_reads_the_checkpoint_200us_after_the_rise():
    # the record off the slow level only around the 200 us checkpoint (before the first connect): hold_pct reads it
    d = mode_record()
    t, v = d["time"], d["vref"].copy()
    r, f = post.mode_edges(t, d["mode"])
    t200 = r + post.KICK_FIRST - post.BEFORE_CONNECT
    v[np.abs(t - t200) < 0.5e-6] += 2.8e-3 - 1e-3        # 0.2828 V there: 1 % above the slow level 0.28 V
    out = post.system({"time": t, "vref": v, "mode": d["mode"]}, r, f)
    assert out["hold_pct"] == pytest.approx(1.0, rel=1e-3)
    assert post.system(d, r, f)["hold_pct"] == pytest.approx(1 / 0.28 * 0.1, rel=1e-3)


def test_kick_recovery_dip_and_time_back_within_half_a_millivolt():
    """Design review G4: a 27 mV dip decaying with tau is back within 0.5 mV after tau * ln(27 / 0.5)."""
    t = np.linspace(0, 260e-6, 260001)
    for tau in (0.4e-6, 0.8e-6):
        r = post.kick_recovery({"time": t, "vref": kicked(t, tau=tau)})
        # the record's first point past the gate's 2 ns edge is 3 ns after the connect
        assert r["dip_mv"] == pytest.approx(27 * np.exp(-3e-9 / tau), rel=1e-4)
        assert r["back_us"] == pytest.approx((tau * np.log(27 / 0.5)) * 1e6, rel=2e-3)
    # the band is both ways: a kick that leaves vref 2 mV high, decaying with 1 us, is back after ln(4) us
    v = np.full_like(t, 0.28)
    for k in range(post.KICKS):
        tk = post.KICK_FIRST + k * post.KICK_PERIOD
        sel = t > tk
        v[sel] += 2e-3 * np.exp(-(t[sel] - tk) / 1e-6)
    assert post.kick_recovery({"time": t, "vref": v})["back_us"] == pytest.approx(np.log(4), rel=1e-3)


def test_kick_recovery_takes_the_worst_kick_and_refuses_a_kick_not_back():
    t = np.linspace(0, 260e-6, 260001)
    v = kicked(t, tau=0.4e-6)
    tk = post.KICK_FIRST + 3 * post.KICK_PERIOD
    sel = t > tk + 2e-9
    v[sel] -= 10e-3 * np.exp(-(t[sel] - tk) / 0.4e-6)      # the fourth kick dips 37 mV
    r = post.kick_recovery({"time": t, "vref": v})
    assert r["dip_mv"] == pytest.approx(37 * np.exp(-3e-9 / 0.4e-6), rel=1e-4)
    assert r["back_us"] == pytest.approx(0.4 * np.log(37 / 0.5), rel=2e-3)
    with pytest.raises(post.PostError):
        post.kick_recovery({"time": t, "vref": kicked(t, tau=2e-6)})     # 2.2 mV left at 5 us
    with pytest.raises(post.PostError):
        post.kick_recovery({"time": t[t < 230e-6], "vref": kicked(t)[t < 230e-6]})
    coarse = t[::200]                                                   # 5 points a microsecond
    with pytest.raises(post.PostError):
        post.kick_recovery({"time": coarse, "vref": kicked(coarse)})

# psrr across the band (design review G3) -------------------------------------------------------------------------

def psrr_sweep(f_notch=1.3e3, floor=32.0, lo=10.0, hi=100e3, per_decade=20, dip_at=None, dip=None):
    f = 10 ** np.arange(np.log10(lo), np.log10(hi) + 1e-9, 1 / per_decade)
    rej = floor + 20 * np.exp(-np.log(f / f_notch) ** 2 / 0.05)      # a cancellation notch of +20 dB at f_notch
    if dip_at is not None:
        rej[np.argmin(np.abs(f - dip_at))] = dip
    return {"frequency": f, "rej_db": rej}


@pytest.mark.parametrize("dip_at,dip", [(10.0, 25.0), (100e3, 28.0), (10 ** 4.3, 31.0)])
def test_psrr_band_reads_the_worst_point_and_where_it_is(dip_at, dip):
    out = post.psrr_band(psrr_sweep(dip_at=dip_at, dip=dip))
    assert out["psrr_band_db"] == pytest.approx(dip)
    assert out["f_worst_khz"] == pytest.approx(dip_at / 1e3, rel=1e-6)


def test_psrr_band_is_not_the_notch():
    # the notch lifts the rejection near 1.3 kHz; the band's worst is the floor, not the 1 kHz reading
    out = post.psrr_band(psrr_sweep())
    assert out["psrr_band_db"] == pytest.approx(32.0, abs=1e-6)


@pytest.mark.parametrize("lo,hi,per_decade", [(100.0, 100e3, 20), (10.0, 10e3, 20), (10.0, 100e3, 2)])
def test_psrr_band_refuses_a_sweep_that_does_not_cover_the_band(lo, hi, per_decade):
    with pytest.raises(post.PostError):
        post.psrr_band(psrr_sweep(lo=lo, hi=hi, per_decade=per_decade))


def test_psrr_band_refuses_a_garbled_sweep():
    d = psrr_sweep()
    d["rej_db"][5] = np.nan
    with pytest.raises(post.PostError):
        post.psrr_band(d)
    d = psrr_sweep()
    d["frequency"] = d["frequency"][::-1].copy()
    with pytest.raises(post.PostError):
        post.psrr_band(d)


# supply step (design review G3) ------------------------------------------------------------------------------------

def step_record(a_up=6e-3, tau_up=2e-3, a_back=-4e-3, tau_back=1e-3, dv=0.18, vdd=1.62, base=0.26, shift=0.3e-3):
    """vref jumps by a at each supply edge and decays with tau to its new level (base + shift after the step up,
    base after the step back); 20 ns steps for 30 us after each edge, 1 us elsewhere."""
    coarse = np.linspace(0, post.STEP_END, int(round(post.STEP_END / 1e-6)) + 1)
    fine = np.concatenate([np.arange(e, e + 30e-6, 20e-9) for e in (post.STEP_AT, post.STEP_BACK)])
    t = np.unique(np.concatenate([coarse, fine]))
    vdd_t = np.where((t >= post.STEP_AT) & (t < post.STEP_BACK), vdd + dv, vdd)
    v = np.full_like(t, base)
    s1 = (t >= post.STEP_AT) & (t < post.STEP_BACK)
    v[s1] += shift + a_up * np.exp(-(t[s1] - post.STEP_AT) / tau_up)
    s2 = t >= post.STEP_BACK
    v[s2] += a_back * np.exp(-(t[s2] - post.STEP_BACK) / tau_back)
    return {"time": t, "vdd": vdd_t, "vref": v}


@pytest.mark.parametrize("a_up,tau_up,a_back,tau_back", [(6e-3, 2e-3, -4e-3, 1e-3), (-3e-3, 0.5e-3, 8e-3, 2e-3)])
def test_supply_step_excursion_and_settling(a_up, tau_up, a_back, tau_back):
    base, shift = 0.26, 0.3e-3
    out = post.supply_step(step_record(a_up, tau_up, a_back, tau_back, base=base, shift=shift))
    # the excursion is read against the level before the edge, so the first edge's includes the level's shift
    assert out["step_mv"] == pytest.approx((a_up + shift) * 1e3, rel=1e-3)
    assert out["back_mv"] == pytest.approx((a_back - shift) * 1e3, rel=1e-3)
    # within 0.1 % of the new level: tau * ln(|a| / (1e-3 * level))
    assert out["settle_ms"] == pytest.approx(tau_up * np.log(abs(a_up) / (1e-3 * (base + shift))) * 1e3, rel=2e-3)
    assert out["back_settle_ms"] == pytest.approx(tau_back * np.log(abs(a_back) / (1e-3 * base)) * 1e3, rel=2e-3)


def test_supply_step_down_from_the_top_of_the_range():
    out = post.supply_step(step_record(dv=-0.18, vdd=1.98))
    assert out["step_mv"] == pytest.approx(6.3, rel=1e-3)


def test_supply_step_refuses_a_segment_that_has_not_settled():
    with pytest.raises(measure.MeasureError):
        post.supply_step(step_record(a_up=20e-3, tau_up=50e-3))


@pytest.mark.parametrize("dv", [0.09, 0.36])
def test_supply_step_refuses_a_step_that_is_not_0_18_V(dv):
    with pytest.raises(post.PostError):
        post.supply_step(step_record(dv=dv))


def test_supply_step_refuses_an_unresolved_edge():
    d = step_record()
    keep = (d["time"] < post.STEP_BACK) | (d["time"] > post.STEP_BACK + 30e-6) | \
        (np.abs(np.round(d["time"] / 1e-6) * 1e-6 - d["time"]) < 1e-12)
    with pytest.raises(post.PostError):
        post.supply_step({k: v[keep] for k, v in d.items()})
