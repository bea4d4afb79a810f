"""The compiled model against the typical card, mode by mode (design review D6).

model/recava.va is compiled with OpenVAF into a temporary folder and simulated in ngspice with the committed card
(model/recava_tt.card) at t0 = 27 C, and at 70 C against the card's laws over temperature:
  - a DC load in each mode, DI each side of zero (a central difference): rout_s, rout_f;
  - a mode-step transient, slow -> fast -> slow: the time to 63.2 % of each step is tau_f after the rise and tau_s
    after the fall. The card's offsets differ by 20 uV between the modes, too little to time, so this deck's card
    is the typical card with vos_f moved 5 mV up (rout and tau are the card's);
  - past the limits: a resistor that would draw ten times the source limit (isrc_s, isrc_f), one from vdd that would
    push ten times the sink limit in (isnk_s, isnk_f); and vdd = 0 (vref must read near 0 V);
  - the supply current unloaded (iq_s, iq_f) and with half the source limit drawn, which must come from vdd
    (fromvdd_s, fromvdd_f: the rise of i(vdd) over the load, 1);
  - a kick in fast mode (design review G4): 2.2 pF on vref, a charge that takes 22.8 mV off it; the time back within
    0.5 mV (kick_f) against the same equations integrated in Python (recava.model_fit.kick_response), and at 27 C
    against the transistors' own (kickip_f: within a factor of 2 of the kick bench's time that `make model-card`
    recorded in the card);
  - and, apart (design review G5), a DC current load of twice each limit in each mode: vref must have an operating
    point past the rail it is pulled to, within a diode drop of it.
Each figure must lie within TOL of the card's. Planted model bugs (tests/faults/model_*.patch, each applied to a copy
of model/recava.va, never to the product) must each be caught, by the figures they break and no others.

A missing openvaf or ngspice fails these tests: a check that cannot run is not a pass.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from recava import measure, spice
from recava import model_fit as mf

from test_model_card import card_values

ROOT = Path(__file__).resolve().parent.parent
CARD = ROOT / "model/recava_tt.card"
T0 = 27.0
TOL = {"rout": 0.02, "tau": 0.03, "isrc": 0.02, "isnk": 0.02, "iq": 0.02, "fromvdd": 0.02, "kick": 0.15}
KICK_FACTOR = 2.0                # the model's kick against the transistors' (the card's record): within this factor
KICK_C = 2.2e-12                 # F on vref in the kick transient (the kick bench's 2 pF load and 200 fF)
KICK_DV = 22.8e-3                # V, the kick bench's dip (design review G4)
STEP_VOS = 5e-3                  # V, vos_f moved up in the transient's card

# each planted bug and the figures that must see it
FAULTS = {
    "model_rout_modes_swapped.patch": {"rout_s", "rout_f", "kick_f", "kickip_f"},
    "model_tau_modes_swapped.patch": {"tau_s", "tau_f", "kick_f", "kickip_f"},
    "model_rout_slow_doubled.patch": {"rout_s"},
    "model_tau_fast_halved.patch": {"tau_f", "kick_f"},
    "model_gout_fast_doubled.patch": {"kick_f"},
    "model_output_stiff.patch": {"kick_f", "kickip_f"},
}
CLAMP_FAULT = "model_clamps_removed.patch"


def _tools():
    missing = [t for t in ("openvaf", "ngspice", "patch") if shutil.which(t) is None]
    assert not missing, f"{missing} not on PATH: the compiled model cannot be checked"


def compile_va(tmp: Path, patch: str | None = None) -> Path:
    """A copy of model/recava.va (with the patch applied, if any) compiled into tmp; OpenVAF must not warn."""
    _tools()
    (tmp / "model").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "model/recava.va", tmp / "model/recava.va")
    if patch:
        text = (ROOT / "tests/faults" / patch).read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:3]), f"{patch}: first lines must say so"
        subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(ROOT / "tests/faults" / patch)], cwd=tmp,
                       check=True)
    osdi = tmp / "recava.osdi"
    r = subprocess.run(["openvaf", str(tmp / "model/recava.va"), "-o", str(osdi)], capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0 and osdi.is_file(), r.stdout + r.stderr
    assert "warn" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr
    return osdi


def _card_line(vals: dict[str, float], name: str) -> str:
    return f".model {name} recava " + " ".join(f"{k}={v:.12g}" for k, v in vals.items())


def transistors_kick_us() -> float:
    """The transistors' kick recovery that `make model-card` recorded in the card's comments (bench model at tt)."""
    m = re.search(r"^\* The transistors' kick there .*back within 0\.5 mV after ([0-9.eE+-]+) us\.", CARD.read_text(),
                  re.M)
    assert m, f"{CARD} records no transistors' kick (make model-card writes it)"
    return float(m.group(1))


def kick_back(card: dict, temp: float) -> float:
    """The time the card's model takes back within 0.5 mV after a KICK_DV charge step on KICK_C in fast mode, from
    recava.model_fit's equations (an independent integration of the same model)."""
    t, v = mf.kick_response(card, temp, 1, KICK_C, KICK_DV, 5e-6)
    return measure.back_within(t, v, 0.0, 5e-6, 0.0, 0.5e-3)


def expected(temp: float) -> dict[str, float]:
    """rout, tau, the limits and the supply current of each mode, and the fast mode's kick recovery, that the card
    gives at temp (its laws over temperature)."""
    _, card = card_values(CARD.read_text())
    out = {}
    for fast, m in ((0, "s"), (1, "f")):
        out[f"rout_{m}"] = float(mf.rout_at(card, temp, fast))
        out[f"tau_{m}"] = float(mf.tau_at(card, temp, fast))
        out[f"isrc_{m}"], out[f"isnk_{m}"] = (float(x) for x in mf.limits(card, temp, fast))
        out[f"iq_{m}"] = float(mf.iq_at(card, temp, fast))
        out[f"fromvdd_{m}"] = 1.0
    out["kick_f"] = kick_back(card, temp)
    return out


def measure_model(osdi: Path, tmp: Path, temp: float = T0) -> dict[str, float]:
    """rout, tau and the limits of each mode, and vref at vdd = 0, from the compiled model with the card."""
    _, card = card_values(CARD.read_text())
    want_at = expected(temp)
    step = dict(card, vos_f=card["vos_f"] + STEP_VOS)
    di = {0: 0.01 * min(want_at["isrc_s"], want_at["isnk_s"]), 1: 0.01 * min(want_at["isrc_f"], want_at["isnk_f"])}
    vdd = 1.8
    ctl, want = [], []
    rsrc = {m: 0.26 / (10 * want_at[f"isrc_{m}"]) for m in "sf"}
    rsnk = {m: (vdd - 0.26) / (10 * want_at[f"isnk_{m}"]) for m in "sf"}
    for fast in (0, 1):
        m = "sf"[fast]
        # each op makes a new plot: every reading is echoed and the arithmetic done here
        # the load step as a three-point DC sweep, so that the difference is taken in ngspice at full precision
        # (an echoed value has six digits)
        ctl += [f"alter vm dc={vdd * fast:g}", f"dc il {-di[fast]:.12g} {di[fast]:.12g} {di[fast]:.12g}",
                "let dv = v(vref)[0] - v(vref)[2]", f'echo "dv_{m} = $&dv"', "alter il dc=0",
                # past the source limit: a resistor to vss that would draw ten times it at the unloaded level
                f"alter rsrc = {rsrc[m]:.12g}", "op", f'echo "vsrc_{m} = $&v(vref)"', "alter rsrc = 1e18",
                # past the sink limit: a resistor from vdd that would push ten times it in
                f"alter rsnk = {rsnk[m]:.12g}", "op", f'echo "vsnk_{m} = $&v(vref)"', "alter rsnk = 1e18",
                # the supply current unloaded, and with half the source limit drawn (it must come from vdd)
                "op", f'echo "idd0_{m} = $&i(vdd)"', f"alter il dc={0.5 * want_at[f'isrc_{m}']:.12g}", "op",
                f'echo "idd1_{m} = $&i(vdd)"', "alter il dc=0"]
        want += [f"{q}_{m}" for q in ("dv", "vsrc", "vsnk", "idd0", "idd1")]
    ctl += ["alter vm dc=0", "alter vdd dc=0", "op", 'echo "v_nosupply = $&v(vref)"']
    want.append("v_nosupply")
    # ngspice's default reltol (1e-3) lets an operating point stop up to 0.1 % of vref off, and the load step moves
    # vref by only 7 uV: reltol 1e-10 (at 1e-7 rout read 0.25 % low)
    deck = "\n".join(["* compiled model against the typical card: DC loads (tests/test_model_compiled.py)",
                      _card_line(card, "recava_tt"), ".option reltol=1e-10 vntol=1e-12 abstol=1e-18",
                      f"Vdd vdd 0 {vdd:g}", "Vm mode 0 0", "Il vref 0 dc 0", "Rsrc vref 0 1e18",
                      "Rsnk vdd vref 1e18"] + [f"Vt{b} t{b} 0 {vdd if b == 4 else 0:g}" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_tt", ".control", f"pre_osdi {osdi}",
                      "set num_threads=1", f"set temp={temp:g}"] + ctl + [".endc", ".end", ""])
    r = spice.run(deck, tmp / "dc", "dc", want, timeout_s=120)
    figs = {"v_nosupply": r["v_nosupply"]}
    for fast in (0, 1):
        m = "sf"[fast]
        figs[f"rout_{m}"] = r[f"dv_{m}"] / (2 * di[fast])
        figs[f"isrc_{m}"] = r[f"vsrc_{m}"] / rsrc[m]
        figs[f"isnk_{m}"] = (vdd - r[f"vsnk_{m}"]) / rsnk[m]
        figs[f"iq_{m}"] = -r[f"idd0_{m}"]
        figs[f"fromvdd_{m}"] = (r[f"idd0_{m}"] - r[f"idd1_{m}"]) / (0.5 * want_at[f"isrc_{m}"])

    # the mode step: slow until t1, fast until t2, slow until the end; steps of tau_f / 50 throughout
    t1 = 2 * want_at["tau_f"]
    t2 = t1 + 40 * want_at["tau_f"]
    tend = t2 + 8 * want_at["tau_s"]
    tmax = want_at["tau_f"] / 50
    deck = "\n".join(["* compiled model against the typical card: the mode step (tests/test_model_compiled.py)",
                      _card_line(step, "recava_step"), ".option reltol=1e-6 vntol=1e-10",
                      f"Vdd vdd 0 {vdd:g}",
                      f"Vm mode 0 pwl(0 0 {t1:.6g} 0 {t1 + 1e-9:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + 1e-9:.6g} 0)"] +
                     [f"Vt{b} t{b} 0 {vdd if b == 4 else 0:g}" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_step", ".control", f"pre_osdi {osdi}",
                      "set num_threads=1", f"set temp={temp:g}", "set wr_vecnames", "set wr_singlescale",
                      f"tran {tmax:.6g} {tend:.6g} 0 {tmax:.6g}", "wrdata step.txt v(vref)",
                      'echo "done = 1"', ".endc", ".end", ""])
    spice.run(deck, tmp / "tran", "tran", ["done"], timeout_s=300)
    d = measure.read_wrdata(tmp / "tran" / "step.txt")
    t, v = d["time"], d["v(vref)"]
    figs["tau_f"] = _tau(t, v, t1 + 1e-9, t2)
    figs["tau_s"] = _tau(t, v, t2 + 1e-9, float(t[-1]))

    # the kick (design review G4): fast mode, KICK_C on vref, a 1 ns current pulse that takes KICK_DV off it at
    # 1 us; steps of 2 ns. The time back within 0.5 mV of the level before it.
    q = KICK_C * KICK_DV
    deck = "\n".join(["* compiled model against the typical card: a kick (tests/test_model_compiled.py)",
                      _card_line(card, "recava_tt"), ".option reltol=1e-6 vntol=1e-10",
                      f"Vdd vdd 0 {vdd:g}", f"Vm mode 0 {vdd:g}", f"Cl vref 0 {KICK_C:.6g}",
                      f"Ik vref 0 pwl(0 0 1u 0 1.0001u {q / 1e-9:.6g} 1.0009u {q / 1e-9:.6g} 1.001u 0)"] +
                     [f"Vt{b} t{b} 0 {vdd if b == 4 else 0:g}" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_tt", ".control", f"pre_osdi {osdi}",
                      "set num_threads=1", f"set temp={temp:g}", "set wr_vecnames", "set wr_singlescale",
                      "tran 2n 7u 0 2n", "wrdata kick.txt v(vref)", 'echo "done = 1"', ".endc", ".end", ""])
    spice.run(deck, tmp / "kick", "kick", ["done"], timeout_s=120)
    d = measure.read_wrdata(tmp / "kick" / "kick.txt")
    t, v = d["time"], d["v(vref)"]
    level = measure.at(t, v, 1e-6)
    dip = level - float(v[(t > 1e-6) & (t < 1.1e-6)].min())
    figs["kick_dv"] = dip
    try:
        figs["kick_f"] = measure.back_within(t, v, 1e-6, 6e-6, level, 0.5e-3)
    except measure.MeasureError:
        figs["kick_f"] = float("inf")
    return figs


def measure_clamps(osdi: Path, tmp: Path) -> dict[str, float]:
    """vref with a DC current load of twice the source limit drawn, and of twice the sink limit pushed in, in each
    mode at 27 C (design review G5): each must have an operating point."""
    _, card = card_values(CARD.read_text())
    want_at = expected(T0)
    vdd = 1.8
    ctl, want = [], []
    for fast in (0, 1):
        m = "sf"[fast]
        ctl += [f"alter vm dc={vdd * fast:g}", f"alter il dc={2 * want_at[f'isrc_{m}']:.12g}", "op",
                f'echo "vsrc_{m} = $&v(vref)"', f"alter il dc={-2 * want_at[f'isnk_{m}']:.12g}", "op",
                f'echo "vsnk_{m} = $&v(vref)"', "alter il dc=0"]
        want += [f"vsrc_{m}", f"vsnk_{m}"]
    deck = "\n".join(["* compiled model against the typical card: DC loads past the limits (tests/test_model_compiled.py)",
                      _card_line(card, "recava_tt"), f"Vdd vdd 0 {vdd:g}", "Vm mode 0 0", "Il vref 0 dc 0"] +
                     [f"Vt{b} t{b} 0 {vdd if b == 4 else 0:g}" for b in range(5)] +
                     ["Ndut vdd 0 vref mode t0 t1 t2 t3 t4 recava_tt", ".control", f"pre_osdi {osdi}",
                      "set num_threads=1", f"set temp={T0:g}"] + ctl + [".endc", ".end", ""])
    r = spice.run(deck, tmp / "clamp", "clamp", want, timeout_s=120)
    return {k: r[k] - (vdd if k.startswith("vsnk") else 0.0) for k in want}


DIODE_DROP = 0.8                 # V: "within a diode drop of a rail"


def clamp_problems(v: dict[str, float]) -> dict[str, str]:
    """{case: what is wrong}: vref past the rail it is pulled to, by more than a diode drop, or not past it."""
    out = {}
    for k, x in v.items():
        # vsrc: vref below vss; vsnk: vref above vdd (x is vref less the rail)
        sign = -1 if k.startswith("vsrc") else 1
        if not (0 < sign * x < DIODE_DROP):
            out[k] = f"vref sits {x * 1e3:+.1f} mV from its rail"
    return out


def _tau(t, v, t_edge: float, t_end: float) -> float:
    """The time from t_edge until v has made 63.2 % of its move from v(t_edge) to its value at t_end (inf if it
    never does in the window: it has not settled, which fails the check)."""
    import numpy as np
    v0 = measure.at(t, v, t_edge)
    v1 = measure.at(t, v, t_end)
    if abs(v1 - v0) < 0.5 * STEP_VOS:
        return float("inf")
    target = v0 + (1 - np.exp(-1)) * (v1 - v0)
    sel = (t >= t_edge) & (t <= t_end)
    ts, vs = t[sel], (v[sel] - target) * np.sign(v1 - v0)
    k = np.flatnonzero(vs >= 0)
    if k.size == 0 or k[0] == 0:
        return float("inf")
    j = k[0]
    tc = ts[j - 1] + (ts[j] - ts[j - 1]) * (0 - vs[j - 1]) / (vs[j] - vs[j - 1])
    return float(tc - t_edge)


def problems(figs: dict[str, float], temp: float = T0) -> dict[str, str]:
    """{figure: what is wrong} for every figure off the card (at temp) by more than its tolerance."""
    card = expected(temp)
    out = {}
    for q in ("rout", "tau", "isrc", "isnk", "iq", "fromvdd", "kick"):
        for m in "sf":
            k = f"{q}_{m}"
            if k not in card:
                continue
            got, want = figs[k], card[k]
            if not (got == got and abs(got / want - 1) <= TOL[q]):
                out[k] = f"{got:.5g} against the card's {want:.5g} ({got / want:.3g} times)"
    if temp == T0:
        # design review G4: the model's kick against the transistors' (the card's record, tt, 27 C)
        r = figs["kick_f"] / (transistors_kick_us() * 1e-6)
        if not (r == r and 1 / KICK_FACTOR <= r <= KICK_FACTOR):
            out["kickip_f"] = f"back after {figs['kick_f'] * 1e6:.4g} us, {r:.3g} times the transistors'"
    if abs(figs["v_nosupply"]) > 1e-3:
        out["v_nosupply"] = f"vref = {figs['v_nosupply'] * 1e3:.3f} mV at vdd = 0"
    return out


@pytest.mark.parametrize("temp", [T0, 70.0])
def test_compiled_model_meets_the_card_in_each_mode(tmp_path, temp):
    figs = measure_model(compile_va(tmp_path), tmp_path, temp)
    bad = problems(figs, temp)
    assert not bad, f"the compiled model is off the typical card at {temp:g} C: {bad}; figures {figs}"
    # the two modes differ: rout and tau by about 100 times at 27 C, 10 times at 70 C
    assert figs["rout_s"] > 5 * figs["rout_f"] and figs["tau_s"] > 5 * figs["tau_f"]


def test_a_dc_load_past_either_limit_has_an_operating_point_near_a_rail(tmp_path):
    v = measure_clamps(compile_va(tmp_path), tmp_path)
    assert not clamp_problems(v), f"{clamp_problems(v)}; vref less its rail: {v}"


def test_the_clamp_check_fails_without_the_clamps(tmp_path):
    """The planted bug: the two clamp diodes removed; twice a limit then has no operating point near a rail."""
    osdi = compile_va(tmp_path, CLAMP_FAULT)
    try:
        v = measure_clamps(osdi, tmp_path)
    except spice.SpiceError:
        return                          # no operating point at all: caught
    assert clamp_problems(v), f"{CLAMP_FAULT} was not caught: vref less its rail {v}"


def test_the_kick_check_sees_a_factor_of_two():
    """Design review G4's test: the kick figure's tolerance cannot pass a recovery off by a factor of 2."""
    assert 2 * (1 - TOL["kick"]) > 1 + TOL["kick"]
    _, card = card_values(CARD.read_text())
    base = kick_back(card, T0)
    slow = kick_back(dict(card, tau_f=2 * card["tau_f"], gout_f=card["gout_f"] / 2), T0)
    # both poles twice as slow (the logistic limit and rout*C make it not quite 2)
    assert 1.8 < slow / base < 2.2 and slow / base - 1 > TOL["kick"]


@pytest.mark.parametrize("patch", sorted(FAULTS))
def test_a_planted_model_bug_is_caught(tmp_path, patch):
    figs = measure_model(compile_va(tmp_path, patch), tmp_path)
    bad = problems(figs)
    assert set(bad) == FAULTS[patch], f"{patch}: flagged {sorted(bad)}, expected {sorted(FAULTS[patch])}: {bad}"


def test_every_model_fault_patch_is_listed():
    on_disk = {p.name for p in (ROOT / "tests/faults").glob("model_*.patch")}
    assert on_disk == set(FAULTS) | {CLAMP_FAULT}
    for name in on_disk:
        text = (ROOT / "tests/faults" / name).read_text()
        assert re.search(r"deliberate test bug", "\n".join(text.splitlines()[:3])), name
        assert "+++ b/model/recava.va" in text, name
