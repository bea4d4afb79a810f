"""The ngspice call of Recava's command benches.

A deck is run in batch mode in its own folder. Figures come back as lines `name = number` that the deck
echoes; a run that exits non-zero, prints an error, or lacks a figure that was asked for raises SpiceError.
"""

from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

from . import trim

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice's own words for a run that went wrong; a deck's figures are not trusted after any of them. A passing
# "Warning: singular matrix" during gmin stepping is not among them: ngspice goes on to a converged point, and a
# run that does not converge ends in one of these.
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|no convergence|"
                   r"could not find a valid modelname|unknown (subckt|model|parameter)")

# every deck a command writes: gmin and abstol for the picoamp core (design review R1); noopiter goes straight to
# gmin stepping, which every reading of the trim decks needs anyway: a direct Newton step from a cold start once
# sent the fast-mode resistor's internal node to 1e209 V, and its behavioural body overflowed (design notes, item 29)
OPTIONS = ".option gmin=1e-15 abstol=1e-15 noopiter"


def set_code(code: int, vhigh: float, source: str = "vt") -> list[str]:
    """ngspice commands that put a trim code on the pins' sources SOURCE0..SOURCE4 (trim0, the LSB, first)."""
    return [f"alter {source}{b} dc={vhigh if bit else 0:g}" for b, bit in enumerate(trim.code_bits(code))]


class SpiceError(RuntimeError):
    """An ngspice run failed or printed less than it had to."""


def parse_figures(text: str) -> dict[str, float]:
    """{name: value} from lines `name = number`; a name printed twice keeps its last value."""
    out: dict[str, float] = {}
    for ln in text.splitlines():
        m = LINE.match(ln)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def check_log(text: str) -> None:
    for ln in text.splitlines():
        if FATAL.search(ln):
            raise SpiceError(f"ngspice reported: {ln.strip()}")


def run(deck: str, folder, name: str, want: list[str], timeout_s: float = 1800) -> dict[str, float]:
    """Write `deck` to folder/name.sp, run it, and return the figures named in `want` (all must be finite)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{sp}: ngspice did not finish in {timeout_s:.0f} s") from None
    log = proc.stdout + "\n" + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"{sp}: ngspice exited with {proc.returncode}; see {name}.log")
    check_log(log)
    figs = parse_figures(proc.stdout)
    missing = [w for w in want if w not in figs]
    if missing:
        raise SpiceError(f"{sp}: no value printed for {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    bad = [w for w in want if not math.isfinite(figs[w])]
    if bad:
        raise SpiceError(f"{sp}: non-finite value for {bad[:5]}")
    return {w: figs[w] for w in want}
