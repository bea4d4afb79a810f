"""The model's defaults are the typical card (design review D5).

model/recava_tt.card is the card that bench `model` fitted at tt (written by `make model-card`, which names itself in
the card's first line); every parameter of model/recava.va marked "fit", and the design's own numbers, must default to
the card's value. A card or a .va that cannot be read fails the test.
"""

import re
from pathlib import Path

import pytest

from recava import model_fit as mf

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "model/recava.va"
CARD = ROOT / "model/recava_tt.card"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def va_defaults(text: str) -> dict[str, float]:
    """{name: default} of every `parameter real name = number ...;` line."""
    out = {}
    for m in re.finditer(rf"^\s*parameter\s+real\s+(\w+)\s*=\s*({NUM})\b", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def va_fitted(text: str) -> set[str]:
    """The parameters whose comment says they are fitted."""
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=.*//\s*fit\b", text, re.M))


def card_values(text: str) -> tuple[str, dict[str, float]]:
    """(model name, {parameter: value}) of the one .model statement (continuation lines joined)."""
    joined = []
    for ln in text.splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        if ln.startswith("+"):
            if not joined:
                raise ValueError("a continuation line before any statement")
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    models = [j for j in joined if j.lower().startswith(".model")]
    if len(models) != 1 or len(joined) != 1:
        raise ValueError(f"the card holds {len(models)} .model statements and {len(joined)} statements in all")
    words = models[0].split()
    if len(words) < 3 or words[2] != "recava":
        raise ValueError(f"the card's .model is not of the module recava: {' '.join(words[:3])}")
    vals = {}
    for w in words[3:]:
        m = re.fullmatch(rf"(\w+)=({NUM})", w)
        if not m:
            raise ValueError(f"the card's word {w!r} is not name=number")
        if m.group(1) in vals:
            raise ValueError(f"the card names {m.group(1)} twice")
        vals[m.group(1)] = float(m.group(2))
    return words[1], vals


def test_card_names_its_generator_and_is_the_typical_fit():
    text = CARD.read_text()
    first = text.splitlines()[0]
    assert first.startswith("*") and "make model-card" in first and "recava.bench_model" in first, first
    assert "fitted at tt" in text
    name, vals = card_values(text)
    assert name == "recava_tt"
    missing = [k for k in mf.MODEL_PARAMS if k not in vals]
    assert not missing, f"the card lacks {missing}"


def test_va_defaults_are_the_card():
    va = VA.read_text()
    defaults = va_defaults(va)
    _, card = card_values(CARD.read_text())
    fitted = va_fitted(va)
    assert fitted == set(mf.MODEL_PARAMS), (f"fit parameters in the .va and the fit differ: "
                                            f"{sorted(fitted ^ set(mf.MODEL_PARAMS))}")
    unknown = sorted(k for k in card if k not in defaults)
    assert not unknown, f"the card names parameters that model/recava.va lacks: {unknown}"
    off = {k: (defaults[k], v) for k, v in card.items() if defaults[k] != pytest.approx(v, rel=1e-12, abs=0)}
    assert not off, f"model/recava.va's defaults differ from model/recava_tt.card (default, card): {off}"


def test_the_check_sees_a_changed_default():
    """The comparison itself: a default moved by a factor of 2, or a parameter dropped, must be seen."""
    va = VA.read_text()
    _, card = card_values(CARD.read_text())
    changed = re.sub(r"(parameter\s+real\s+rout_s\s*=\s*)(" + NUM + ")",
                     lambda m: m.group(1) + repr(2 * float(m.group(2))), va)
    assert changed != va
    d = va_defaults(changed)
    assert d["rout_s"] != pytest.approx(card["rout_s"], rel=1e-12)
    dropped = re.sub(r"^\s*parameter\s+real\s+tau_f\b.*$", "", va, flags=re.M)
    assert "tau_f" not in va_defaults(dropped) and "tau_f" not in va_fitted(dropped)
    with pytest.raises(ValueError):
        card_values("* no card\n")
    with pytest.raises(ValueError):
        card_values(".model recava_tt recava v0=0.26\n+ v0=0.27\n")
