"""The model's fit (recava/model_fit.py) and the compiled model (model/recava.va).

Synthetic block results with known parameters must give those parameters back, tight enough that a factor of 2 or
a swapped sign in any term fails; missing or garbled results must raise. The compiled model must compute what the
fit's own equation computes.
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from recava import model_fit as mf

ROOT = Path(__file__).resolve().parent.parent

# near the extracted core at tt (bench model), with signs and sizes that make every term count
TRUE = {"v0": 0.2664, "a1": 2.1e-5, "a2": -1.6e-7, "m0": 1.34, "m1": 2.6e-3, "lambda": 9.5e-3}
OFFSET = {"vos_s": 0.42e-3, "dvos_s": 1.1e-6, "vos_f": -0.35e-3, "dvos_f": 2.0e-6}
ZERO_OS = {k: 0.0 for k in OFFSET}
# near the tt card (model/recava_tt.card), every mode's value distinct
BUFFER = {"rout_s": 5.3e4, "rout_f": 540.0, "tau_s": 3e-5, "tau_f": 3e-7}
SUPPLY = {"vdo_s": 0.85, "vdw_s": 0.16, "vdo_f": 0.82, "vdw_f": 0.14}
LOAD = {"earout_s": -0.44, "earout_f": 0.006, "isrc_s": 6.9e-9, "easrc_s": 0.49, "isnk_s": 5.2e-5, "easnk_s": -0.025,
        "isrc_f": 9.6e-7, "easrc_f": 0.0094, "isnk_f": 8.0e-5, "easnk_f": -0.06}
TAU = {"eatau_s": -0.47, "eatau_f": -0.01}
DYN = {"gout_s": 2.5e-7, "eagout_s": -0.45, "gout_f": 2.1e-5, "eagout_f": 0.01}
IQ = {"iq_s": 9.4e-9, "eaiq_s": 0.49, "iq_f": 1.32e-6, "eaiq_f": 0.011}
FULL = {**TRUE, **OFFSET, **BUFFER, **SUPPLY, **LOAD, **TAU, **DYN, **IQ}


def core_data(p=TRUE, temps=(0, 20, 40, 60, 70), codes=(0, 6, 16, 24, 31), supplies=(1.62, 1.8, 1.98)):
    out = []
    for s in supplies:
        for t in temps:
            for c in codes:
                v = float(mf.target({**p, **ZERO_OS}, t, c, s, 0))
                out.append(mf.CoreReading(float(t), c, s, v))
    return out


def test_core_fit_recovers_known_parameters():
    got = mf.fit_core(core_data())
    for k, v in TRUE.items():
        assert got[k] == pytest.approx(v, rel=1e-6, abs=1e-12), k
    assert got["core_residual_mv"] < 1e-6


# a negative V0 gives a negative output, which the readings' plausibility check refuses (garbled readings below)
@pytest.mark.parametrize("key,change", [(k, c) for k in sorted(TRUE) for c in (2.0, -1.0) if (k, c) != ("v0", -1.0)])
def test_core_fit_sees_a_factor_of_two_or_a_swapped_sign(key, change):
    p = dict(TRUE)
    p[key] *= change
    got = mf.fit_core(core_data(p))
    assert got[key] == pytest.approx(p[key], rel=1e-6)
    assert got[key] != pytest.approx(TRUE[key], rel=0.2)


def test_core_fit_with_a_little_noise_stays_close():
    rng = np.random.default_rng(7)
    data = [mf.CoreReading(r.temp_c, r.code, r.vdd, r.vc + rng.normal(0, 20e-6)) for r in core_data()]
    got = mf.fit_core(data)
    assert got["v0"] == pytest.approx(TRUE["v0"], abs=20e-6)
    assert got["m0"] == pytest.approx(TRUE["m0"], rel=0.02)
    assert got["lambda"] == pytest.approx(TRUE["lambda"], rel=0.1)


def test_core_fit_refuses_too_few_or_degenerate_readings():
    with pytest.raises(mf.FitError, match="readings"):
        mf.fit_core(core_data()[:5])
    with pytest.raises(mf.FitError, match="supplies"):
        mf.fit_core(core_data(supplies=(1.8,)))
    with pytest.raises(mf.FitError, match="temperatures"):
        mf.fit_core(core_data(temps=(0, 70)))
    with pytest.raises(mf.FitError):
        mf.fit_core([])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.26", None, 2.5, -0.1])
def test_core_fit_refuses_a_garbled_reading(bad):
    data = core_data()
    r = data[7]
    data[7] = mf.CoreReading(r.temp_c, r.code, r.vdd, bad)
    with pytest.raises(mf.FitError):
        mf.fit_core(data)


def test_core_fit_refuses_a_bad_code_or_a_foreign_row():
    data = core_data()
    data[3] = mf.CoreReading(0.0, 32, 1.8, 0.26)
    with pytest.raises(mf.FitError, match="code"):
        mf.fit_core(data)
    with pytest.raises(mf.FitError):
        mf.fit_core(core_data()[:-1] + [(0.0, 3, 1.8, 0.26)])


def test_core_fit_refuses_readings_its_law_cannot_describe():
    data = core_data()
    data[10] = mf.CoreReading(data[10].temp_c, data[10].code, data[10].vdd, data[10].vc + 0.02)
    with pytest.raises(mf.FitError, match="residual"):
        mf.fit_core(data)


def buffer_data(p=OFFSET, temps=(0, 20, 40, 60, 70)):
    out = []
    for fast in (0, 1):
        for t in temps:
            vin = 0.26 + 1e-4 * t
            vos = p["vos_f"] + p["dvos_f"] * (t - 27) if fast else p["vos_s"] + p["dvos_s"] * (t - 27)
            out.append(mf.BufferReading(fast, float(t), vin, vin + vos))
    return out


def test_offset_fit_recovers_known_parameters_and_signs():
    got = mf.fit_offset(buffer_data())
    for k, v in OFFSET.items():
        assert got[k] == pytest.approx(v, rel=1e-6), k
    flipped = {k: -v for k, v in OFFSET.items()}
    got = mf.fit_offset(buffer_data(flipped))
    for k, v in flipped.items():
        assert got[k] == pytest.approx(v, rel=1e-6), k


def test_offset_fit_refuses_missing_or_garbled_results():
    with pytest.raises(mf.FitError, match="fast"):
        mf.fit_offset([r for r in buffer_data() if r.fast == 0])
    with pytest.raises(mf.FitError, match="2 temperatures"):
        mf.fit_offset([r for r in buffer_data() if r.temp_c == 0])
    data = buffer_data()
    data[2] = mf.BufferReading(0, 40.0, 0.26, float("nan"))
    with pytest.raises(mf.FitError):
        mf.fit_offset(data)
    data = buffer_data()
    data[2] = mf.BufferReading(0, 40.0, 0.26, 1.7)      # the buffer railed: no offset to fit
    with pytest.raises(mf.FitError, match="does not follow"):
        mf.fit_offset(data)
    data = buffer_data()
    data[1] = mf.BufferReading(2, 20.0, 0.26, 0.26)
    with pytest.raises(mf.FitError, match="mode"):
        mf.fit_offset(data)


def test_output_resistance_and_tau():
    assert mf.output_resistance(0.2601, 0.2600, 1e-9) == pytest.approx(1e5)
    with pytest.raises(mf.FitError, match="rose"):
        mf.output_resistance(0.2600, 0.2601, 1e-9)
    with pytest.raises(mf.FitError):
        mf.output_resistance(0.26, float("nan"), 1e-9)
    assert mf.settling_tau(1e6) == pytest.approx(1 / (2 * math.pi * 1e6))
    with pytest.raises(mf.FitError):
        mf.settling_tau(0)


def test_model_card_names_every_parameter_and_refuses_a_missing_one():
    p = dict(FULL)
    card = mf.model_card(p)
    for k in mf.MODEL_PARAMS:
        assert f" {k}=" in card
    del p["tau_f"]
    with pytest.raises(mf.FitError, match="tau_f"):
        mf.model_card(p)


def test_worst_error():
    assert mf.worst_error([0.26, 0.27], [0.2601, 0.2695]) == pytest.approx(0.5e-3)
    with pytest.raises(mf.FitError):
        mf.worst_error([0.26], [0.26, 0.27])
    with pytest.raises(mf.FitError):
        mf.worst_error([], [])
    with pytest.raises(mf.FitError):
        mf.worst_error([float("nan")], [0.26])


def _vref_loaded(p, t, code, vdd, fast, rload):
    """The model's DC output into a resistor to vss, from recava.model_fit's equations (brentq on the current)."""
    from scipy.optimize import brentq
    vt = float(mf.vref(p, t, code, vdd, fast))
    if rload is None:
        return vt
    return brentq(lambda v: v / rload - float(mf.dc_current(p, vt - v, t, fast)), 0.0, vt, xtol=1e-12)


def test_compiled_model_computes_the_fits_equation(tmp_path):
    """model/recava.va, compiled with OpenVAF and run in ngspice, against recava.model_fit's equations: the DC law,
    the supply-valid step (down to vdd = 0) and the current limit with a resistive load past it."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "recava.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/recava.va"), "-o", str(osdi)], check=True, capture_output=True)
    p = dict(FULL)
    # (temperature, code, vdd, fast, load resistor or None)
    points = [(0.0, 0, 1.62, 0, None), (27.0, 16, 1.8, 0, None), (70.0, 31, 1.98, 1, None),
              (45.0, 9, 1.8, 1, None), (10.0, 22, 1.7, 0, None),
              (27.0, 16, 0.0, 0, None), (27.0, 16, 0.5, 0, None), (27.0, 16, 0.75, 1, None),
              (27.0, 16, 0.85, 0, None), (27.0, 16, 1.0, 1, None),
              (27.0, 16, 1.8, 0, 1e9), (27.0, 16, 1.8, 0, 5e7), (0.0, 16, 1.8, 0, 1e8), (70.0, 16, 1.8, 0, 2e6),
              (27.0, 16, 1.8, 1, 1e6), (27.0, 16, 1.8, 1, 2e5), (70.0, 5, 1.98, 1, 1e5)]
    ctl = []
    for k, (t, code, vdd, fast, rl) in enumerate(points):
        ctl.append(f"set temp={t:g}")
        ctl.append(f"alter vdd dc={vdd:g}")
        ctl.append(f"alter vm dc={vdd * fast:g}")
        ctl.append(f"alter rl = {rl if rl else 1e18:g}")
        ctl += [f"alter vt{b} dc={vdd if (code >> b) & 1 else 0:g}" for b in range(5)]
        ctl += ["op", f'echo "p{k} = $&v(vref)"']
    # ngspice's default reltol (1e-3) lets an operating point stop up to 0.1 % off (0.27 mV here, seen on the
    # limiter's knee): tight tolerances, since this compares equations
    deck = "\n".join(["* compiled model against the fit's equation", mf.model_card(p),
                      ".option reltol=1e-7 vntol=1e-10",
                      "Vdd vdd 0 1.8", "Vm mode 0 0", "Rl vref 0 1e18"] + [f"Vt{b} t{b} 0 0" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_fit", ".control", f"pre_osdi {osdi}"] + ctl +
                     [".endc", ".end", ""])
    (tmp_path / "va.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "va.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    from recava import spice
    figs = spice.parse_figures(out.stdout)
    for k, (t, code, vdd, fast, rl) in enumerate(points):
        assert f"p{k}" in figs, out.stdout[-2000:] + out.stderr[-2000:]
        want = _vref_loaded(p, t, code, vdd, fast, rl)
        assert figs[f"p{k}"] == pytest.approx(want, abs=2e-6), (t, code, vdd, fast, rl)


# --- the supply-valid step (design review D3)

def test_supply_point_finds_the_crossings():
    v = np.array([1.8, 1.2, 1.0, 0.9, 0.8, 0.7, 0.6])
    y = np.array([0.26, 0.2599, 0.2598, 0.2590, 0.2560, 0.2400, 0.2000])
    ynom = 0.26
    got = mf.supply_point(v, y, 1.8, 0.01)
    # |y - ynom| crosses 2.6 mV between 0.8 (4.0 mV) and 0.9 (1.0 mV)
    assert got == pytest.approx(0.9 - 0.1 * (2.6 - 1.0) / (4.0 - 1.0), abs=1e-9)
    assert mf.supply_point(v, y, 1.8, 0.10) == pytest.approx(0.7 - 0.1 * (26 - 20) / (60 - 20), abs=1e-9)
    # order does not matter
    assert mf.supply_point(v[::-1], y[::-1], 1.8, 0.01) == pytest.approx(got)
    assert ynom == y[0]


def test_supply_point_refuses_what_it_cannot_read():
    v = np.array([1.8, 1.2, 1.0, 0.9])
    with pytest.raises(mf.FitError, match="does not reach"):
        mf.supply_point(v, np.full(4, 0.26), 1.8, 0.01)
    with pytest.raises(mf.FitError, match="corner's supply"):
        mf.supply_point(v, np.full(4, 0.26), 1.62, 0.01)
    with pytest.raises(mf.FitError, match="finite"):
        mf.supply_point(v, np.array([0.26, 0.26, float("nan"), 0.1]), 1.8, 0.01)
    with pytest.raises(mf.FitError, match="implausible"):
        mf.supply_point(v, np.array([1.7, 0.26, 0.26, 0.1]), 1.8, 0.01)


@pytest.mark.parametrize("lam", [0.0, 4.6e-4, 2e-3])     # the IP: 0.46 mV/V (tt)
def test_supply_fit_puts_the_models_1_and_10_percent_points_where_the_ips_are(lam):
    sweeps = {}
    pts = ((0.85, 0.66), (0.80, 0.64))
    ynom = float(mf.target(FULL, 27, 16, 1.8, 0))
    for fast, (v1, v10) in enumerate(pts):
        v = np.round(np.arange(1.8, 0.399, -0.005), 6)
        # continuous and piecewise linear: 0 down to v1 + 0.1 V, 1 % at v1, 10 % at v10, then on down
        drop = np.where(v >= v1, 0.01 * np.clip((v1 + 0.1 - v) / 0.1, 0, 1),
                        np.where(v >= v10, 0.01 + 0.09 * (v1 - v) / (v1 - v10), 0.10 + 0.5 * (v10 - v)))
        # the IP's own supply term as the model's
        sweeps[fast] = (v, (ynom + lam * (v - 1.8)) * (1 - drop))
    gate, ip = mf.fit_supply(sweeps, 1.8, lam)
    p = {**FULL, **gate, "lambda": lam}
    for fast, (v1, v10) in enumerate(pts):
        m = "sf"[fast]
        v1 = mf.supply_point(*sweeps[fast], 1.8, 0.01)
        v10 = mf.supply_point(*sweeps[fast], 1.8, 0.10)
        assert ip[f"dropout_{m}"] == pytest.approx(v1, abs=1e-9)
        assert ip[f"point10_{m}"] == pytest.approx(v10, abs=1e-9)
        v = np.round(np.arange(1.8, 0.399, -0.0005), 6)
        y = mf.vref(p, 27, 16, v, fast)
        assert mf.supply_point(v, y, 1.8, 0.01) == pytest.approx(v1, abs=2e-3)
        assert mf.supply_point(v, y, 1.8, 0.10) == pytest.approx(v10, abs=2e-3)
        if lam == 0:
            assert gate[f"vdo_{m}"] == pytest.approx(pts[fast][0], abs=1e-4)
    with pytest.raises(mf.FitError, match="fast"):
        mf.fit_supply({0: sweeps[0]}, 1.8)


def test_model_output_is_zero_without_supply_and_stays_below_it():
    for fast in (0, 1):
        assert abs(float(mf.vref(FULL, 27, 16, 0.0, fast))) < 1e-6
        for vdd in np.arange(0.0, 2.0, 0.01):
            assert float(mf.vref(FULL, 27, 31, vdd, fast)) <= vdd + 1e-9
        # at the corner's supply the step costs nothing
        full = float(mf.vref(FULL, 27, 16, 1.8, fast))
        assert full == pytest.approx(float(mf.target(FULL, 27, 16, 1.8, fast)), abs=1e-6)


# --- the current limit and the output resistance (design review D4, E5)

def load_data(p=LOAD, rout=BUFFER, temps=(0.0, 27.0, 70.0)):
    out = []
    for fast, m in ((0, "s"), (1, "f")):
        for t in temps:
            r = float(mf.arrhenius(rout[f"rout_{m}"], p[f"earout_{m}"], t))
            isrc = float(mf.arrhenius(p[f"isrc_{m}"], p[f"easrc_{m}"], t))
            isnk = float(mf.arrhenius(p[f"isnk_{m}"], p[f"easnk_{m}"], t))
            out.append(mf.LoadReading(fast, t, r, isrc, isnk, 0.7 * isrc, 3 * isrc))
    return out


def test_load_fit_recovers_known_laws_from_0_and_70_c():
    got, checks = mf.fit_load(load_data())
    for k, v in {**LOAD, "rout_s": BUFFER["rout_s"], "rout_f": BUFFER["rout_f"]}.items():
        assert got[k] == pytest.approx(v, rel=1e-9, abs=1e-12), k
    assert all(abs(c) < 1e-9 for c in checks.values()) and len(checks) == 6


@pytest.mark.parametrize("key", sorted(LOAD))
def test_load_fit_sees_a_changed_law(key):
    p = dict(LOAD)
    p[key] = p[key] * 2 if not key.startswith("ea") else p[key] + 0.05
    got, _ = mf.fit_load(load_data(p, temps=(0.0, 70.0)))
    assert got[key] == pytest.approx(p[key], rel=1e-9, abs=1e-12)
    assert got[key] != pytest.approx(LOAD[key], rel=0.05, abs=1e-3 if key.startswith("ea") else 0)


def test_load_fit_refuses_missing_garbled_or_undescribed_readings():
    with pytest.raises(mf.FitError, match="70"):
        mf.fit_load([r for r in load_data() if r.temp_c != 70.0])
    data = load_data()
    data[0] = mf.LoadReading(0, 0.0, data[0].rout, -1e-9, data[0].isnk, 1e-10, 1e-9)
    with pytest.raises(mf.FitError, match="not positive"):
        mf.fit_load(data)
    data = load_data()
    data[1] = mf.LoadReading(0, 27.0, data[1].rout, float("nan"), data[1].isnk, 1e-10, 1e-9)
    with pytest.raises(mf.FitError):
        mf.fit_load(data)
    data = load_data()
    r = data[1]
    data[1] = mf.LoadReading(0, 27.0, r.rout, 2 * r.isrc, r.isnk, r.isrc_range, r.isnk_range)   # 27 C off the law
    with pytest.raises(mf.FitError, match="27 C"):
        mf.fit_load(data)
    data = load_data()
    r = data[0]
    data[0] = mf.LoadReading(0, 0.0, r.rout, r.isrc, r.isnk, 2 * r.isrc, r.isnk_range)
    with pytest.raises(mf.FitError, match="above"):
        mf.fit_load(data)


def tau_data(tau=BUFFER, ea=TAU, temps=(0.0, 27.0, 70.0)):
    return {(fast, t): float(mf.arrhenius(tau[f"tau_{m}"], ea[f"eatau_{m}"], t)) for fast, m in ((0, "s"), (1, "f"))
            for t in temps}


def test_tau_fit_recovers_known_laws_and_sees_a_change():
    got, checks = mf.fit_tau(tau_data())
    for k in ("tau_s", "tau_f"):
        assert got[k] == pytest.approx(BUFFER[k], rel=1e-9)
    for k in TAU:
        assert got[k] == pytest.approx(TAU[k], abs=1e-9)
    assert len(checks) == 2 and all(abs(c) < 1e-9 for c in checks.values())
    got, _ = mf.fit_tau(tau_data(tau={"tau_s": BUFFER["tau_f"], "tau_f": BUFFER["tau_s"]}))
    assert got["tau_s"] == pytest.approx(BUFFER["tau_f"], rel=1e-9)
    got, _ = mf.fit_tau(tau_data(ea={"eatau_s": 0.0, "eatau_f": -0.47}))
    assert got["eatau_s"] == pytest.approx(0.0, abs=1e-9) and got["eatau_f"] == pytest.approx(-0.47, abs=1e-9)
    assert float(mf.tau_at(FULL, 27.0, 0)) == pytest.approx(BUFFER["tau_s"])


def test_tau_fit_refuses_missing_garbled_or_undescribed_readings():
    d = tau_data()
    del d[(1, 70.0)]
    with pytest.raises(mf.FitError, match="fast"):
        mf.fit_tau(d)
    d = tau_data()
    d[(0, 0.0)] = -1e-6
    with pytest.raises(mf.FitError, match="positive"):
        mf.fit_tau(d)
    d = tau_data()
    d[(0, 27.0)] *= 2
    with pytest.raises(mf.FitError, match="27 C"):
        mf.fit_tau(d)
    d = tau_data()
    d[(2, 27.0)] = 1e-6
    with pytest.raises(mf.FitError, match="mode"):
        mf.fit_tau(d)


@pytest.mark.parametrize("fast", [0, 1])
@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_limiter_is_rout_for_small_loads_and_saturates_at_the_limits(fast, temp):
    p = dict(FULL)
    rout = float(mf.rout_at(p, temp, fast))
    isrc, isnk = (float(x) for x in mf.limits(p, temp, fast))
    assert float(mf.out_current(p, 0.0, temp, fast)) == pytest.approx(0, abs=1e-18)
    du = 1e-7
    slope = (float(mf.out_current(p, du, temp, fast)) - float(mf.out_current(p, -du, temp, fast))) / (2 * du)
    assert slope == pytest.approx(1 / rout, rel=1e-4)
    assert float(mf.out_current(p, 1.0, temp, fast)) == pytest.approx(isrc, rel=1e-6)
    assert float(mf.out_current(p, -1.0, temp, fast)) == pytest.approx(-isnk, rel=1e-6)
    src, snk = mf.load_range(p, temp, fast)
    assert 0 < src < isrc and 0 < snk < isnk and src < mf.RANGE_DV / rout < snk


# --- the output's dynamics and the supply current (design review G4, G5)


def _two_pole_freqs(b1, b2):
    """(f3db, f90) of 1/(1 + b1 s + b2 s^2), found numerically (not by two_pole's algebra)."""
    from scipy.optimize import brentq
    h = lambda f: 1 / (1 + b1 * 2j * math.pi * f - b2 * (2 * math.pi * f) ** 2)
    f3 = brentq(lambda f: abs(h(f)) - 10 ** (-3 / 20), 1e-3 / b1, 100 / b1 * 0 + 10 / b1)
    f90 = 1 / (2 * math.pi * math.sqrt(b2))
    return f3, f90


@pytest.mark.parametrize("b1, b2", [(0.3745e-6, 0.3745e-6 * 2e-12 / 20e-6), (36.9e-6, 36.9e-6 * 2e-12 / 0.245e-6),
                                    (1e-6, 0.5e-12)])
def test_two_pole_fit_gives_back_b1_and_b2(b1, b2):
    f3, f90 = _two_pole_freqs(b1, b2)
    got1, got2 = mf.two_pole(f3, f90)
    assert got1 == pytest.approx(b1, rel=1e-6) and got2 == pytest.approx(b2, rel=1e-6)


def test_dynamics_gives_tau_and_gout_of_the_models_closed_loop():
    """recava.va's closed loop with C on vref is 1/(1 + s (tau + rout C) + s^2 tau C / gout)."""
    tau, gout, rout, c = 0.37e-6, 20e-6, 540.0, 2e-12
    f3, f90 = _two_pole_freqs(tau + rout * c, tau * c / gout)
    got_tau, got_gout = mf.dynamics(f3, f90, rout, c)
    assert got_tau == pytest.approx(tau, rel=1e-6) and got_gout == pytest.approx(gout, rel=1e-6)
    # the two frequencies swapped, a factor of 2 in C, garbage: each seen
    with pytest.raises(mf.FitError):
        mf.dynamics(f90, f3, rout, c)
    assert mf.dynamics(f3, f90, rout, 2 * c)[1] == pytest.approx(2 * gout, rel=0.01)
    for bad in ((0.0, f90, rout, c), (f3, float("nan"), rout, c), (f3, f90, -1.0, c), (f3, f90, rout, 0.0)):
        with pytest.raises(mf.FitError):
            mf.dynamics(*bad)
    # an output stage so weak that gout * rout nears 1 is refused
    with pytest.raises(mf.FitError):
        mf.dynamics(f3, f90, 0.6 / gout, c)


def test_gout_and_iq_fits_recover_known_laws_and_refuse_bad_readings():
    for fit, q, e in ((mf.fit_gout, "gout", "eagout"), (mf.fit_iq, "iq", "eaiq")):
        src = {**DYN, **IQ}
        d = {(fast, t): float(mf.arrhenius(src[f"{q}_{m}"], src[f"{e}_{m}"], t))
             for fast, m in ((0, "s"), (1, "f")) for t in (0.0, 27.0, 70.0)}
        got, checks = fit(d)
        for m in "sf":
            assert got[f"{q}_{m}"] == pytest.approx(src[f"{q}_{m}"], rel=1e-9)
            assert got[f"{e}_{m}"] == pytest.approx(src[f"{e}_{m}"], abs=1e-9)
            assert checks[f"{q}_{m}_27C"] == pytest.approx(0, abs=1e-9)
        swapped = {(1 - f, t): v for (f, t), v in d.items()}
        assert fit(swapped)[0][f"{q}_s"] == pytest.approx(src[f"{q}_f"], rel=1e-9)
        for change in ({(0, 70.0): -1.0}, {(1, 0.0): float("nan")}, {(0, 27.0): 2 * d[(0, 27.0)]}):
            with pytest.raises(mf.FitError):
                fit({**d, **change})
        with pytest.raises(mf.FitError):
            fit({k: v for k, v in d.items() if k != (1, 70.0)})


def test_kick_response_recovers_with_the_closed_loops_poles_not_the_limits_slew():
    p = dict(FULL)
    t, v = mf.kick_response(p, 27.0, 1, 2.2e-12, 22.8e-3, 5e-6)
    assert v[0] == pytest.approx(-22.8e-3) and abs(v[-1]) < 1e-5
    # the charge 2.2 pF * 22.8 mV at the source limit (0.96 uA) would take 52 ns; the loop takes about 3 tau
    from recava import measure
    back = measure.back_within(t, v, 0.0, 5e-6, 0.0, 0.5e-3)
    assert 2 * p["tau_f"] < back < 5 * p["tau_f"]
    # it overshoots (two poles), by less than a quarter of the dip
    assert 0 < v.max() < 0.25 * 22.8e-3
    # gout four times stronger: the output pole moves out and the recovery shortens
    t2, v2 = mf.kick_response(dict(p, gout_f=4 * p["gout_f"]), 27.0, 1, 2.2e-12, 22.8e-3, 5e-6)
    assert measure.back_within(t2, v2, 0.0, 5e-6, 0.0, 0.5e-3) < 0.7 * back
    with pytest.raises(mf.FitError):
        mf.kick_response(dict(p, gout_f=1 / p["rout_f"]), 27.0, 1, 2.2e-12, 22.8e-3, 5e-6)


def test_kick_deck_puts_the_model_in_place_of_the_ip_and_refuses_a_changed_deck(tmp_path, monkeypatch):
    from recava import bench_model as bm
    va = bm.kick_deck("* header", ".model recava_fit recava v0=0.26\nNdut vdd 0 vref mode trim0 trim1 trim2 trim3 "
                      "trim4 recava_fit", "kick_va", "pre_osdi x.osdi")
    assert "Ndut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava_fit" in va and ".model recava_fit" in va
    assert "xdut" not in va.lower() and "spice/recava.spice" not in va
    assert "wrdata kick_va.txt v(vref)" in va and "pre_osdi x.osdi" in va.split(".control")[1].splitlines()[1]
    assert "Xcs ns 0 sky130_fd_pr__cap_mim_m3_1" in va            # the kick itself is the bench's
    ip = bm.kick_deck("* header", ".include a.spice\n.include b.spice\nXdut vdd 0 vref mode trim0 trim1 trim2 "
                      "trim3 trim4 recava", "kick_ip")
    assert ".include a.spice\n.include b.spice" in ip and "Xdut vdd 0 vref" in ip and "v(xdut.vr)" not in ip
    changed = tmp_path / "kick.sp"
    changed.write_text(bm.KICK_DECK.read_text().replace("wrdata kick.txt", "wrdata other.txt"))
    monkeypatch.setattr(bm, "KICK_DECK", changed)
    with pytest.raises(Exception, match="kick deck changed"):
        bm.kick_deck("* header", ".include a.spice\nXdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava",
                     "kick_ip")


def test_set_defaults_writes_the_cards_values_into_the_va(tmp_path):
    from recava import bench_model as bm
    va = tmp_path / "m.va"
    va.write_text("    parameter real rout_s   = 1.0 from (0:inf); // fit\n    parameter real tau_f = 2e-7; // fit\n")
    card = tmp_path / "c.card"
    card.write_text("* a card\n.model recava_tt recava\n+ rout_s=52767.19904 tau_f=3.745e-07\n")
    assert bm.set_defaults(card, va) == 0
    text = va.read_text()
    assert "rout_s   = 52767.19904 from (0:inf); // fit" in text and "tau_f = 3.745e-07; // fit" in text
    card.write_text(".model recava_tt recava\n+ gout_f=2e-5\n")
    assert bm.set_defaults(card, va) == 1
