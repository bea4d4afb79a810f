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


def core_data(p=TRUE, temps=(0, 20, 40, 60, 70), codes=(0, 6, 16, 24, 31), supplies=(1.62, 1.8, 1.98)):
    out = []
    for s in supplies:
        for t in temps:
            for c in codes:
                v = float(mf.vref({**p, **ZERO_OS}, t, c, s, 0))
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
    p = {**TRUE, **OFFSET, "rout_s": 1e5, "rout_f": 700, "tau_s": 6e-5, "tau_f": 4e-7}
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


def test_compiled_model_computes_the_fits_equation(tmp_path):
    """model/recava.va, compiled with OpenVAF and run in ngspice, against recava.model_fit.vref."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "recava.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/recava.va"), "-o", str(osdi)], check=True, capture_output=True)
    p = {**TRUE, **OFFSET, "rout_s": 1e5, "rout_f": 700, "tau_s": 6e-5, "tau_f": 4e-7}
    points = [(0.0, 0, 1.62, 0), (27.0, 16, 1.8, 0), (70.0, 31, 1.98, 1), (45.0, 9, 1.8, 1), (10.0, 22, 1.7, 0)]
    ctl = []
    for k, (t, code, vdd, fast) in enumerate(points):
        ctl.append(f"set temp={t:g}")
        ctl.append(f"alter vdd dc={vdd:g}")
        ctl.append(f"alter vm dc={vdd * fast:g}")
        ctl += [f"alter vt{b} dc={vdd if (code >> b) & 1 else 0:g}" for b in range(5)]
        ctl += ["op", f'echo "p{k} = $&v(vref)"']
    deck = "\n".join(["* compiled model against the fit's equation", mf.model_card(p),
                      "Vdd vdd 0 1.8", "Vm mode 0 0"] + [f"Vt{b} t{b} 0 0" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_fit", ".control", f"pre_osdi {osdi}"] + ctl +
                     [".endc", ".end", ""])
    (tmp_path / "va.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "va.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    from recava import spice
    figs = spice.parse_figures(out.stdout)
    for k, (t, code, vdd, fast) in enumerate(points):
        assert f"p{k}" in figs, out.stdout[-2000:] + out.stderr[-2000:]
        want = float(mf.vref(p, t, code, vdd, fast))
        assert figs[f"p{k}"] == pytest.approx(want, abs=2e-6), (t, code, vdd, fast)
