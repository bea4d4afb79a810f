"""Production trim procedure for Recava.

The trim code sets the size ratio of the leakage device, and so the slope of the output against temperature
(architecture, "Blocks and ports"). Production reads the output at 0 C and 70 C for every code, in slow mode,
and burns the code whose two readings lie closest together. The procedure never falls back to a default code:
any reading it cannot trust raises TrimError with the reason.

    slope(code) = (V(code, 70 C) - V(code, 0 C)) / 70 C
    code        = argmin |slope(code)|

Each reading comes with its time: the seconds from the write of its code to the reading. After a write the
output moves to the new code's level with the core's time constant, milliseconds at 0 C, so a reading taken
sooner than WRITE_WAIT_S after its write is refused (design review G1). WRITE_WAIT_S = 45 ms covers the one-LSB
writes of bench codestep (benches/codestep.sp, recava.post codestep): at most 14.5 ms to stay within 0.02 % of
the new code's level at ss, 0 C, where the core is slowest (1.4 ms at tt and 0.7 ms at ff, 27 C; `make codestep`;
docs/design-notes.md, item 48). It so covers a pass that starts from a settled code 00000 and writes the codes
in ascending order. It does not cover every write: the write 11111 -> 00000 at ss, 0 C, from a settled 11111,
fails to settle within 0.02 % in 45 ms. A pass writes 32 codes and reads each at 0 C, so its cold half takes
at least 32 x WRITE_WAIT_S = 1.44 s (PASS_COLD_S); at 70 C the core's current, and so its speed, is far larger
(it is leakage), and the same wait is kept.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np
from scipy.optimize import brentq

N_CODES = 32                      # five trim bits
T_COLD = 0.0                      # C, the specification's range
T_HOT = 70.0
# The output is the V_GS of a weakly inverted 5 V NMOS (about 0.28 V): a reading outside this window is a
# broken part, a missing probe or a reading in the wrong unit, never a reference to trim.
V_MIN = 0.05
V_MAX = 0.9
# the least time from a code's write to its reading, s; the writes it covers, and the one it does not: see above
WRITE_WAIT_S = 45e-3
PASS_COLD_S = N_CODES * WRITE_WAIT_S      # the cold half of a trim pass, writes and waits only


class TrimError(ValueError):
    """The readings cannot give a trim code; the message says why."""


@dataclass(frozen=True)
class TrimResult:
    code: int                      # the code to burn
    slope_uv_per_c: float          # signed slope of the output at that code, uV/C
    ideal_code: float              # where the interpolated slope crosses zero (nan if it never does)
    bracketed: bool                # the slope changes sign inside the trim range


def _reading(code: int, pair) -> tuple[float, float]:
    try:
        if isinstance(pair, (str, bytes)) or len(pair) != 2:
            raise TypeError
        cold, hot = (float(x) for x in pair)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: reading {pair!r} is not a pair of numbers (0 C, 70 C)") from None
    for name, v in (("0 C", cold), ("70 C", hot)):
        if not math.isfinite(v):
            raise TrimError(f"code {code}: the {name} reading is not finite ({v})")
        if not V_MIN <= v <= V_MAX:
            raise TrimError(f"code {code}: the {name} reading {v:.6g} V is outside {V_MIN}..{V_MAX} V")
    return cold, hot


def slopes(readings: Mapping[int, Sequence[float]], n_codes: int = N_CODES) -> np.ndarray:
    """Checked slopes in V/C for codes 0..n_codes-1, from {code: (v_0C, v_70C)}."""
    if readings is None or len(readings) == 0:
        raise TrimError("no readings")
    codes = set()
    for c in readings:
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)):
            raise TrimError(f"code {c!r} is not an integer")
        if not 0 <= int(c) < n_codes:
            raise TrimError(f"code {c} is outside 0..{n_codes - 1}")
        codes.add(int(c))
    missing = sorted(set(range(n_codes)) - codes)
    if missing:
        raise TrimError(f"missing readings for codes {missing}")
    out = np.empty(n_codes)
    for c in range(n_codes):
        cold, hot = _reading(c, readings[c])
        out[c] = (hot - cold) / (T_HOT - T_COLD)
    return out


def _timed(code: int, name: str, reading) -> float:
    try:
        if isinstance(reading, (str, bytes)) or len(reading) != 2:
            raise TypeError
        v, t = (float(x) for x in reading)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: the {name} reading {reading!r} is not a pair (volts, seconds after "
                        "the write)") from None
    if math.isnan(t) or t < 0:
        raise TrimError(f"code {code}: the {name} reading's time after the write is {t}")
    if t < WRITE_WAIT_S:
        raise TrimError(f"code {code}: the {name} reading was taken {t * 1e3:.4g} ms after the write; the "
                        f"procedure waits {WRITE_WAIT_S * 1e3:.4g} ms after each write (WRITE_WAIT_S)")
    return v


def settled(readings: Mapping[int, Sequence]) -> dict[int, tuple[float, float]]:
    """{code: (v_0C, v_70C)} from timed readings {code: ((v_0C, t_0C), (v_70C, t_70C))}, each t the seconds from
    the write of that code to the reading; a reading taken before WRITE_WAIT_S raises TrimError."""
    if readings is None or len(readings) == 0:
        raise TrimError("no readings")
    out = {}
    for c, pair in readings.items():
        try:
            if isinstance(pair, (str, bytes)) or len(pair) != 2:
                raise TypeError
            cold, hot = pair
        except TypeError:
            raise TrimError(f"code {c!r}: reading {pair!r} is not a pair of timed readings (0 C, 70 C)") from None
        out[c] = (_timed(c, "0 C", cold), _timed(c, "70 C", hot))
    return out


def dc_readings(readings: Mapping[int, Sequence[float]]) -> dict[int, tuple]:
    """Timed readings from operating points {code: (v_0C, v_70C)} of a simulation: an operating point is the
    level that a reading reaches after an unbounded wait (its time is infinite)."""
    out = {}
    for c, pair in readings.items():
        try:
            cold, hot = pair
            out[c] = ((cold, math.inf), (hot, math.inf))
        except (TypeError, ValueError):
            out[c] = pair           # left as it is, for settled to refuse with the reason
    return out


def pick_code(readings: Mapping[int, Sequence], n_codes: int = N_CODES) -> TrimResult:
    """The code to burn, from timed readings {code: ((v_0C, t_0C), (v_70C, t_70C))}: volts, and seconds from the
    write of that code to the reading (see settled; a simulation's operating points go through dc_readings).

    Of two codes with equally small slopes, the lower code is taken (it draws less current)."""
    s = slopes(settled(readings), n_codes)
    code = int(np.argmin(np.abs(s)))       # argmin keeps the first, i.e. the lower code, on a tie
    ideal = math.nan
    sign_change = np.nonzero(np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    if len(sign_change):
        k = int(sign_change[0])
        ideal = brentq(lambda x: np.interp(x, np.arange(n_codes), s), k, k + 1)
    return TrimResult(code=code, slope_uv_per_c=float(s[code] * 1e6), ideal_code=float(ideal),
                      bracketed=bool(len(sign_change)))


def code_bits(code: int, n_bits: int = 5) -> list[int]:
    """trim0 (LSB) first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** n_bits:
        raise TrimError(f"code {code!r} is not a {n_bits}-bit code")
    return [(int(code) >> b) & 1 for b in range(n_bits)]
