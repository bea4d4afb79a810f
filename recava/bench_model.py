"""Command bench `model` (architecture, "Benches and their figures"; design review R6).

At the corner that signoff sets (process, supply), in DC operating points over temperature:

1. core run:    recava_core (as signoff gives it: extracted) with recava_wells, alone, at FIT_CODES x FIT_TEMPS x
                SUPPLIES  -> V0, a1, a2, m0, m1, lambda (recava/model_fit.py)
2. buffer run:  recava_bias, recava_ota and recava_buf wired as in spice/recava.spice, inp and the OTA's inp driven
                by a source at the core run's vc (code 10000, the corner's supply) at each of FIT_TEMPS, in each
                mode  -> vos and dvos per mode; at LOAD_TEMPS also the closed loop's -3 dB and -90 degree
                frequencies with the 2 pF load, whose capacitance the run measures (-> with the load run's rout,
                tau and gout of the two-pole closed loop, each with its temperature law from 0 and 70 C, 27 C held
                out) per mode (design review G4)
3. load run:    the same blocks with vref forced (DC sweeps of a source on vref: ROUT_DV each side of its unloaded
                level, then from LIMIT_DV below to LIMIT_DV above) at LOAD_TEMPS in each mode -> the output
                resistance (the slope at the unloaded level) and the saturation currents each way (at LIMIT_DV),
                each with its temperature law from 0 and 70 C (27 C held out), and the load range (the current at
                which vref moves RANGE_DV) beside them (design review D4, E5)
4. supply run:  the whole IP at code 10000, its supply swept down from the corner's to 0.4 V in DC, in each mode
                -> the drop-out (the supply at which vref sits 1 % from its value at the corner's supply) and the
                10 % point, hence the supply-valid step (design review D3)
   iq run:      the whole IP at code 11111 (the most current), no load, in DC at LOAD_TEMPS in each mode: its supply
                current -> iq per mode with its temperature law from 0 and 70 C (27 C held out)
5. comparison:  the whole IP (spice/recava.spice, every block as signoff gives it) and the compiled model
                (build/recava.osdi, card from steps 1 to 4) at CMP_CODES x CMP_TEMPS in both modes, at the
                corner's supply; none of these codes was fitted, and of the temperatures only 0 and 70 C are the
                core run's (design review D7); the model's supply current at the iq run's points
6. kick:        benches/kick.sp's deck as it stands, once with the whole IP and once with the model in its place
                (fast mode, code 10000, the 2 pF load, six 200 fF kicks): recava.post.kick_recovery of each, the dip
                and the time back within 0.5 mV (design review G4; held out: nothing is fitted to it)
7. outside:     the model against the whole IP at -40 and 125 C (CMP_CODES, both modes): a record, not a row; the
                fit holds from 0 to 70 C (design review G5)

Prints err_mv (worst abs difference of step 5), the worst by mode, where it fell, the kick comparison (kick_dip_mv,
kick_dip_model_mv, kick_back_us, kick_back_model_us, kick_back_ratio), the drop-out, the current limits, the supply
current, the record outside 0 to 70 C, and the fitted card. Writes model_fit.json (the parameters and the load and supply figures) and
model_compare.csv in $SIGNOFF_DIR for the records (`make model-records`). Exits non-zero when a simulation or a fit
fails.

    python3 -m recava.bench_model
    python3 -m recava.bench_model --write-card RUN/model_fit.json model/recava_tt.card
                                    the typical card from a finished tt run (`make model-card`; design review D5)
    python3 -m recava.bench_model --set-defaults model/recava_tt.card model/recava.va
                                    model/recava.va's defaults set to the card (`make model-card`)
"""

from __future__ import annotations

import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from . import model_fit as mf
from . import spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "recava.osdi"
FIT_CODES = (0, 6, 16, 24, 31)
FIT_TEMPS = (0.0, 20.0, 40.0, 60.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
CMP_CODES = (3, 10, 19, 27)
CMP_TEMPS = (0.0, 5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0, 70.0)
LOAD_TEMPS = (0.0, 27.0, 70.0)
LIMIT_POINTS = 10                # the LIMIT_DV sweep's steps each side of the unloaded level
SUPPLY_STEP = 0.01               # V, the supply sweep's step (linear interpolation between its points)
SUPPLY_LOW = 0.4                 # V, where it ends: below the 10 % point at every corner (0.63 to 0.71 V)
SUPPLY_CODE = 16                 # code 10000, N = N_ref
T_AC = 27.0                      # not a core temperature: the core's fitted level is used there
# the output resistance is the slope at the unloaded level: vref forced ROUT_DV each side of it (a central
# difference; the output's knee is 0.3 to 0.6 mV away, so the difference reads the slope within 0.2 %)
ROUT_DV = 20e-6                  # V


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"bench_model: ${name} is not set; run me through signoff")
    return v


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


def core_run(header: str, folder: Path) -> list[mf.CoreReading]:
    ctl = []
    want = []
    for s in SUPPLIES:
        ctl.append(f"alter vdd dc={s:g}")
        for t in FIT_TEMPS:
            ctl.append(f"set temp={t:g}")
            for c in FIT_CODES:
                name = f"c_{_tag(s)}_{_tag(t)}_{c}"
                ctl += spice.set_code(c, s) + ["op", f"echo \"{name} = $&v(vc)\""]
                want.append((name, s, t, c))
    deck = f"""* recava model bench: the core alone (written by recava/bench_model.py)
{header}
{spice.OPTIONS}
.include {_env('SIGNOFF_NETLIST')}
Vdd vdd 0 1.8
{chr(10).join(f'Vt{b} trim{b} 0 0' for b in range(5))}
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""
    f = spice.run(deck, folder, "model_core", [w[0] for w in want])
    return [mf.CoreReading(t, c, s, f[n]) for n, s, t, c in want]



def _buffer_deck(what: str, header: str, vdd: float, vc_ac: str, extra: str, ctl: list[str]) -> str:
    """The buffer with its bias and the fast loop, wired as spice/recava.spice wires them, its inp (and the OTA's) on a
    source vc at the core's level, 2 pF on vref, mode on a source: the block runs' one circuit. extra: more
    elements; ctl: the control lines."""
    return f"""* recava model bench: the buffer with its bias and the fast loop, {what}
* (written by recava/bench_model.py)
{header}
{spice.OPTIONS}
.include {_env('SIGNOFF_NETLIST')}
Vdd vdd 0 {vdd:g}
Vmode mode 0 0
Vc vc 0 dc 0.26 {vc_ac}
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
{extra}.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""

def buffer_run(header: str, folder: Path, vdd: float, vc_at: dict[float, float]) -> tuple[list, dict]:
    ctl = []
    want = []
    for fast in (0, 1):
        ctl.append(f"alter vmode dc={vdd * fast:g}")
        for t in FIT_TEMPS:
            n = f"b_{fast}_{_tag(t)}"
            ctl += [f"set temp={t:g}", f"alter vc dc={vc_at[t]:.9g}", "op",
                    f"echo \"{n}_in = $&v(vc)\"", f"echo \"{n}_out = $&v(vref)\""]
            want += [f"{n}_in", f"{n}_out"]
        # the closed loop with the 2 pF load at LOAD_TEMPS, at the core's level there: its -3 dB and -90 degree
        # frequencies (the two-pole fit of tau and gout, with the load run's rout); each measure has its own name,
        # so that one that fails leaves no old value behind (the echo of a missing vector is an error)
        for t in LOAD_TEMPS:
            n = f"{fast}_{_tag(t)}"
            ctl += [f"set temp={t:g}", f"alter vc dc={vc_at[t]:.9g}",
                    "ac dec 40 0.1 100meg", "let gdb = db(v(vref))", "let ph = cph(v(vref))",
                    f"meas ac f3_{n} when gdb=-3 fall=1", f"meas ac f90_{n} when ph=-1.5707963 fall=1",
                    f"echo \"f3db_{n} = $&f3_{n}\"", f"echo \"f90_{n} = $&f90_{n}\""]
            want += [f"f3db_{n}", f"f90_{n}"]
    # the load's capacitance (the kit MIM of the buffer deck, alone on a source): C = -Im(i)/(2 pi f) at 1 kHz
    ctl += ["alter vmode dc=0", "ac lin 1 1k 1k", "let cl = -imag(i(vcm))/(2*pi*frequency)",
            "echo \"c_load = $&cl\""]
    want.append("c_load")
    deck = _buffer_deck("inp driven at the core's level (design review R6)", header, vdd, "ac 1",
                        "Vcm cm 0 dc 0 ac 1\nXcm cm 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1\n", ctl)
    f = spice.run(deck, folder, "model_buffer", want)
    rows = [mf.BufferReading(fast, t, f[f"b_{fast}_{_tag(t)}_in"], f[f"b_{fast}_{_tag(t)}_out"])
            for fast in (0, 1) for t in FIT_TEMPS]
    ac = {(fast, t): (f[f"f3db_{fast}_{_tag(t)}"], f[f"f90_{fast}_{_tag(t)}"]) for fast in (0, 1) for t in LOAD_TEMPS}
    return rows, ac, f["c_load"]


def load_run(header: str, folder: Path, vdd: float, vc_at: dict[float, float]) -> list[mf.LoadReading]:
    """The buffer with its bias and the fast loop, inp at the core's level, vref forced by Vf through Rf (open,
    1e15 ohm, for the unloaded level; 1 mohm for the sweeps). i(vf) > 0: current drawn out of vref. Three short
    sweeps about the unloaded level v0: ROUT_DV, RANGE_DV and LIMIT_DV each side (signoff's ngspice runs in HSPICE
    mode, where every point of a DC sweep starts with gmin stepping: a point costs 0.1 s, so few points)."""
    ctl, want = [], []
    for fast in (0, 1):
        ctl.append(f"alter vmode dc={vdd * fast:g}")
        for t in LOAD_TEMPS:
            tag = f"l_{fast}_{_tag(t)}"
            ctl += [f"set temp={t:g}", f"alter vc dc={vc_at[t]:.9g}", "alter rf = 1e15", "op",
                    # the sweeps' ends kept as strings: each dc sweep makes a new plot, where v0 is unknown
                    "let v0 = v(vref)", "set v0s = \"$&v0\""]
            for k, dv in (("r", ROUT_DV), ("g", mf.RANGE_DV)):
                ctl += [f"let lo = v0 - {dv:g}", f"set lo{k} = \"$&lo\"", f"let hi = v0 + {dv:g}",
                        f"set hi{k} = \"$&hi\""]
            ctl += [f"let lo = v0 - {mf.LIMIT_DV:g}", "set lol = \"$&lo\"", f"let hi = v0 + {mf.LIMIT_DV:g}",
                    "set hil = \"$&hi\"", "alter rf = 1e-3"]
            for k, step in (("r", ROUT_DV), ("g", mf.RANGE_DV), ("l", mf.LIMIT_DV / LIMIT_POINTS)):
                # points: [0] forced below (the output sources), [last] forced above (it sinks)
                # an echoed value has six digits (1 uV here): the spans are taken in ngspice at full precision
                ctl += [f"dc vf $lo{k} $hi{k} {step:g}", "let last = length(v(vref)) - 1", "let mid = last / 2",
                        "let span = v(vref)[last] - v(vref)[0]", "let cen = v(vref)[mid] - $v0s",
                        "let i_lo = i(vf)[0]", "let i_hi = i(vf)[last]"]
                for q in ("span", "cen", "i_lo", "i_hi"):
                    ctl.append(f"echo \"{tag}_{k}{q} = $&{q}\"")
                    want.append(f"{tag}_{k}{q}")
    deck = _buffer_deck("vref forced each way (load run; design review D4, E5)", header, vdd, "",
                        "Vf vf 0 0.26\nRf vf vref 1e15\n", ctl)
    f = spice.run(deck, folder, "model_load", want)
    out = []
    for fast in (0, 1):
        for t in LOAD_TEMPS:
            tag = f"l_{fast}_{_tag(t)}"
            for k, dv in (("r", ROUT_DV), ("g", mf.RANGE_DV), ("l", mf.LIMIT_DV)):
                span, cen = f[f"{tag}_{k}span"], f[f"{tag}_{k}cen"]
                # the sweep's centre is the unloaded level as echoed (1 uV steps)
                if abs(span - 2 * dv) > 0.01 * dv or abs(cen) > 1e-6 + 0.01 * dv:
                    raise mf.FitError(f"load run: the forced sweep spans {span * 1e3:.4f} mV about a centre "
                                      f"{cen * 1e6:+.2f} uV from the unloaded level, not {2 * dv * 1e3:g} mV about "
                                      f"it (mode {fast}, {t:g} C)")
            # light load: forced above (the output sinks, i(vf) < 0); heavy: forced below
            rout = mf.output_resistance(f[f"{tag}_rspan"], 0.0, f[f"{tag}_ri_lo"] - f[f"{tag}_ri_hi"])
            out.append(mf.LoadReading(fast, t, rout, f[f"{tag}_li_lo"], -f[f"{tag}_li_hi"], f[f"{tag}_gi_lo"],
                                      -f[f"{tag}_gi_hi"]))
    return out


def supply_run(header: str, folder: Path, vdd: float) -> dict[int, tuple]:
    """The whole IP at code SUPPLY_CODE, its supply swept from the corner's down to SUPPLY_LOW, in each mode; mode
    and the high trim bits follow the supply through 1 kohm. (Each point costs about 0.14 s in signoff's HSPICE
    mode, which starts every point of a DC sweep with gmin stepping: 10 mV steps.)"""
    out = {}
    for fast in (0, 1):
        bits = [(SUPPLY_CODE >> b) & 1 for b in range(5)]
        pins = [f"Rt{b} {'vdd' if bit else '0'} trim{b} 1k" for b, bit in enumerate(bits)]
        name = f"model_supply_{fast}"
        deck = f"""* recava model bench: the whole IP, its supply swept down (supply run; design review D3)
* (written by recava/bench_model.py)
{header}
{spice.OPTIONS}
.include {_env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/recava.spice
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Vdd vdd 0 {vdd:g}
Rmode {'vdd' if fast else '0'} mode 1k
{chr(10).join(pins)}
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vdd {vdd:g} {SUPPLY_LOW:g} -{SUPPLY_STEP:g}
wrdata {name}.txt v(vref)
let npts = length(v(vref))
echo "npts = $&npts"
.endc
.end
"""
        f = spice.run(deck, folder, name, ["npts"])
        try:
            d = measure.read_wrdata(folder / f"{name}.txt")
        except measure.MeasureError as e:
            raise mf.FitError(f"supply run: {e}") from None
        cols = list(d)
        if len(cols) != 2 or len(d[cols[0]]) != int(f["npts"]):
            raise mf.FitError(f"supply run: {folder / name}.txt holds {cols} and not the {int(f['npts'])} points")
        out[fast] = (d[cols[0]], d[cols[1]])
    return out


IQ_CODE = 31                     # code 11111: the most current, the datasheet's supply table
OUT_TEMPS = (-40.0, 125.0)       # outside the fit: a record, not a row (design review G5)
KICK_DECK = ROOT / "benches" / "kick.sp"


def _ip_body() -> str:
    return f".include {_env('SIGNOFF_NETLIST')}\n.include {ROOT}/spice/recava.spice\n" \
           f"Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava"


def _va_body(card: str) -> str:
    if not OSDI.is_file():
        raise spice.SpiceError(f"{OSDI} is missing: `make` compiles model/recava.va with OpenVAF")
    return f"{card}\nNdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava_fit"


def _op_deck(header: str, vdd: float, body: str, title: str, points, what: str, pre: str = "") -> tuple[str, list]:
    """Operating points of the whole IP or the model (body) at points [(fast, temp, code)], echoing v(vref) (what
    "v") or the supply current -i(vdd) (what "i")."""
    ctl, want = [], []
    for fast, t, c in points:
        n = f"{what}_{fast}_{_tag(t)}_{c}"
        q = "v(vref)" if what == "v" else "-i(vdd)"
        ctl += [f"alter vmode dc={vdd * fast:g}", f"set temp={t:g}"] + spice.set_code(c, vdd) + \
               ["op", f"let q = {q}", f"echo \"{n} = $&q\""]
        want.append(n)
    deck = f"""* recava model bench: {title} (written by recava/bench_model.py)
{header}
{spice.OPTIONS}
{body}
Vdd vdd 0 {vdd:g}
Vmode mp 0 0
Rmode mp mode 1k
{chr(10).join(f'Vt{b} tp{b} 0 0{chr(10)}Rt{b} tp{b} trim{b} 1k' for b in range(5))}
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.control
{pre}set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""
    return deck, want


def iq_run(header: str, folder: Path, vdd: float) -> dict[tuple[int, float], float]:
    """The whole IP's supply current at code IQ_CODE, no load, at LOAD_TEMPS in each mode (DC operating points)."""
    pts = [(fast, t, IQ_CODE) for fast in (0, 1) for t in LOAD_TEMPS]
    deck, want = _op_deck(header, vdd, _ip_body(), "the whole IP's supply current", pts, "i")
    f = spice.run(deck, folder, "model_iq_ip", want)
    return {(fast, t): f[w] for (fast, t, _c), w in zip(pts, want)}


def iq_model(header: str, folder: Path, vdd: float, card: str) -> dict[tuple[int, float], float]:
    pts = [(fast, t, IQ_CODE) for fast in (0, 1) for t in LOAD_TEMPS]
    deck, want = _op_deck(header, vdd, _va_body(card), "the model's supply current", pts, "i",
                          pre=f"pre_osdi {OSDI}\n")
    f = spice.run(deck, folder, "model_iq_va", want)
    return {(fast, t): f[w] for (fast, t, _c), w in zip(pts, want)}


def outside(header: str, folder: Path, vdd: float, card: str) -> list[tuple]:
    """The model against the whole IP at OUT_TEMPS, CMP_CODES, both modes: [(fast, temp, code, model, ip)]."""
    pts = [(fast, t, c) for fast in (0, 1) for t in OUT_TEMPS for c in CMP_CODES]
    deck, want = _op_deck(header, vdd, _ip_body(), "the whole IP outside the fit's temperatures", pts, "v")
    ip = spice.run(deck, folder, "model_out_ip", want)
    deck, want = _op_deck(header, vdd, _va_body(card), "the model outside the fit's temperatures", pts, "v",
                          pre=f"pre_osdi {OSDI}\n")
    va = spice.run(deck, folder, "model_out_va", want)
    return [(fast, t, c, va[w], ip[w]) for (fast, t, c), w in zip(pts, want)]


def kick_deck(header: str, body: str, name: str, pre: str = "") -> str:
    """benches/kick.sp's text with the IP (body: the transistors' include and instance, or the card and the model's
    instance) in place of its include and Xdut line; its waveform written to NAME.txt. Lines that probe the IP's
    inner nodes (xdut.*) are dropped: the model has none."""
    text = KICK_DECK.read_text()
    lines = []
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".include spice/recava.spice"):
            lines.append(body.split("\nXdut")[0] if "\nXdut" in body else body.split("\nNdut")[0])
        elif low.startswith("xdut "):
            lines.append(body.splitlines()[-1])
        elif "xdut." in low:
            if low.startswith(".save"):
                lines.append(".save v(vref)")
            continue
        elif low.startswith("wrdata kick.txt"):
            lines.append(ln.replace("kick.txt", f"{name}.txt"))
        elif low == ".control":
            lines += [ln] + ([pre] if pre else [])
        else:
            lines.append(ln)
    deck = f"* recava model bench: benches/kick.sp as {name} (written by recava/bench_model.py)\n{header}\n" + \
           "\n".join(lines) + "\n"
    for must in (f"wrdata {name}.txt", "Xdut " if "Xdut" in body else "Ndut "):
        if must not in deck:
            raise spice.SpiceError(f"benches/kick.sp: no line for {must!r}: the kick deck changed its form")
    return deck


def kick_run(header: str, folder: Path, card: str) -> dict[str, dict[str, float]]:
    """The kick bench's deck with the transistors and with the model: post.kick_recovery of each."""
    from . import post
    out = {}
    for name, body, pre in (("kick_ip", _ip_body(), ""), ("kick_va", _va_body(card), f"pre_osdi {OSDI}")):
        spice.run(kick_deck(header, body, name, pre), folder, name, ["vref_fast_op"])
        try:
            d = post._rename(measure.read_wrdata(folder / f"{name}.txt"), ["time", "vref"])
            out[name] = post.kick_recovery(d)
        except (measure.MeasureError, post.PostError) as e:
            raise mf.FitError(f"{name}: {e}") from None
    return out


def _grid():
    return [(fast, t, c) for fast in (0, 1) for t in CMP_TEMPS for c in CMP_CODES]


def _compare_deck(header: str, vdd: float, body: str, title: str, pre: str = "") -> tuple[str, list[str]]:
    """The comparison grid's operating points of v(vref), as _op_deck writes them (names v_FAST_TEMP_CODE)."""
    return _op_deck(header, vdd, body, title, _grid(), "v", pre)


def compare(header: str, folder: Path, vdd: float, card: str) -> tuple[list[float], list[float]]:
    deck, want = _compare_deck(header, vdd, _ip_body(), "the whole IP")
    ip = spice.run(deck, folder, "model_ip", want)
    body = _va_body(card)
    deck, want2 = _compare_deck(header, vdd, body, "the compiled Verilog-A model", pre=f"pre_osdi {OSDI}\n")
    va = spice.run(deck, folder, "model_va", want2)
    return [va[w] for w in want2], [ip[w] for w in want]


def _model_sweep(p: dict[str, float], vdd: float, fast: int) -> tuple:
    """The model's unloaded vref (recava.model_fit's equations) over the supply run's supplies, at the corner's
    temperature and the run's code."""
    v = np.round(np.arange(vdd, SUPPLY_LOW - 1e-9, -SUPPLY_STEP / 10), 9)
    return v, mf.vref(p, float(_env("SIGNOFF_TEMP")), SUPPLY_CODE, v, fast)


CARD_HEAD = "* Generated by `make model-card` (python3 -m recava.bench_model --write-card); do not edit by hand."


def write_card(fit_json: Path, out: Path) -> int:
    """The typical card from a finished tt run of this bench (design review D5): model/recava.va's defaults."""
    try:
        d = json.loads(Path(fit_json).read_text())
    except (OSError, ValueError) as e:
        print(f"bench_model: cannot read {fit_json}: {e}", file=sys.stderr)
        return 1
    if d.get("corner") != "tt" or "params" not in d:
        print(f"bench_model: {fit_json} is not a tt fit (corner {d.get('corner')!r})", file=sys.stderr)
        return 1
    try:
        card = mf.model_card(d["params"], name="recava_tt")
    except mf.FitError as e:
        print(f"bench_model: {fit_json}: {e}", file=sys.stderr)
        return 1
    lines = [CARD_HEAD,
             f"* The card that bench `model` fitted at tt ({d['vdd']:g} V) from block runs, core extracted; "
             f"err_mv {d.get('err_mv', float('nan')):.4g} against the whole IP.",
             "* model/recava.va's parameter defaults are these values (tests/test_model_card.py)."]
    sup = d.get("supply", {})
    if sup:
        lines.append(f"* The IP's drop-out there (vref 1 % below its value at {d['vdd']:g} V, code 10000): "
                     f"{sup['dropout_s']:.4f} V slow, {sup['dropout_f']:.4f} V fast.")
    kick = d.get("kick", {}).get("kick_ip")
    if not kick:
        print(f"bench_model: {fit_json} holds no kick of the transistors", file=sys.stderr)
        return 1
    # the transistors' kick, for tests/test_model_compiled.py (design review G4: the model's within a factor of 2)
    lines.append(f"* The transistors' kick there (benches/kick.sp, fast mode, code 10000, worst of six): dip "
                 f"{kick['dip_mv']:.4g} mV, back within 0.5 mV after {kick['back_us']:.4g} us.")
    lines.append(card.replace(" recava t0=", " recava\n+ t0=").replace(" vos_s=", "\n+ vos_s=")
                 .replace(" vdo_s=", "\n+ vdo_s=").replace(" isrc_s=", "\n+ isrc_s=").replace(" gout_s=", "\n+ gout_s=")
                 .replace(" iq_s=", "\n+ iq_s="))
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 0


def set_defaults(card_path: Path, va_path: Path) -> int:
    """model/recava.va's defaults set to the card's values (each `parameter real NAME = NUMBER` that the card names;
    the rest of each line kept). Refuses a card that names a parameter the .va lacks."""
    import re
    text = Path(va_path).read_text()
    vals: dict[str, float] = {}
    for ln in Path(card_path).read_text().splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        for w in ln.lstrip("+").split():
            if "=" in w:
                k, v = w.split("=", 1)
                vals[k] = float(v)
    num = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for k, v in vals.items():
        pat = re.compile(rf"^(\s*parameter\s+real\s+{k}\s*=\s*)({num})", re.M)
        if not pat.search(text):
            print(f"bench_model: {va_path} has no parameter {k}", file=sys.stderr)
            return 1
        text = pat.sub(lambda m: m.group(1) + f"{v:.10g}", text, count=1)
    Path(va_path).write_text(text)
    print(f"set {len(vals)} defaults of {va_path} from {card_path}")
    return 0


def main(argv: list[str]) -> int:
    if len(argv) == 3 and argv[0] == "--write-card":
        return write_card(Path(argv[1]), Path(argv[2]))
    if len(argv) == 3 and argv[0] == "--set-defaults":
        return set_defaults(Path(argv[1]), Path(argv[2]))
    if argv:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    header = f".include {_env('SIGNOFF_HEADER')}"
    try:
        if not any(abs(vdd - s) < 1e-9 for s in SUPPLIES):
            raise mf.FitError(f"the corner's supply {vdd} V is not one of the core run's {SUPPLIES}")
        core = core_run(header, folder)
        p = mf.fit_core(core)
        code_ref = mf.N_REF - mf.N0
        vc_at = {r.temp_c: r.vc for r in core if r.code == code_ref and abs(r.vdd - vdd) < 1e-9}
        # 27 C is not a core temperature: the buffer's AC and load readings take the core's fitted level there
        vc_at[T_AC] = float(mf.core_vc(p, T_AC, code_ref, vdd))
        rows, ac, c_load = buffer_run(header, folder, vdd, vc_at)
        p.update(mf.fit_offset(rows))
        loads = load_run(header, folder, vdd, vc_at)
        lim, checks = mf.fit_load(loads)
        p.update(lim)
        # tau and gout at each temperature from the two-pole fit with that temperature's rout (design review G4)
        rout_at = {(r.fast, r.temp_c): r.rout for r in loads}
        dyn = {k: mf.dynamics(f3, f90, rout_at[k], c_load) for k, (f3, f90) in ac.items()}
        taus = {k: v[0] for k, v in dyn.items()}
        tau_p, tau_checks = mf.fit_tau(taus)
        gout_p, gout_checks = mf.fit_gout({k: v[1] for k, v in dyn.items()})
        p.update(tau_p)
        p.update(gout_p)
        checks.update(tau_checks)
        checks.update(gout_checks)
        sweeps = supply_run(header, folder, vdd)
        gate, ip_supply = mf.fit_supply(sweeps, vdd, p["lambda"])
        p.update(gate)
        iq_ip = iq_run(header, folder, vdd)
        iq_p, iq_checks = mf.fit_iq(iq_ip)
        p.update(iq_p)
        checks.update(iq_checks)
        card = mf.model_card(p)
        va, ip = compare(header, folder, vdd, card)
        err = mf.worst_error(va, ip)
        iq_va = iq_model(header, folder, vdd, card)
        kicks = kick_run(header, folder, card)
        out_pts = outside(header, folder, vdd, card)
    except (spice.SpiceError, mf.FitError) as e:
        print(f"bench_model: failed: {e}", file=sys.stderr)
        return 1
    grid = _grid()
    with open(folder / "model_compare.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["fast", "temp_c", "code", "model_v", "transistors_v", "diff_mv"])
        for (fast, t, c), a, b in zip(grid, va, ip):
            wr.writerow([fast, t, c, f"{a:.7f}", f"{b:.7f}", f"{(a - b) * 1e3:.4f}"])
    load_rows = []
    for r in loads:
        m_src, m_snk = mf.limits(p, r.temp_c, r.fast)
        r_src, r_snk = mf.load_range(p, r.temp_c, r.fast)
        load_rows.append({"fast": r.fast, "temp_c": r.temp_c, "tau": taus[(r.fast, r.temp_c)],
                          "f3db": ac[(r.fast, r.temp_c)][0], "f90": ac[(r.fast, r.temp_c)][1],
                          "gout": dyn[(r.fast, r.temp_c)][1], "model_gout": float(mf.gout_at(p, r.temp_c, r.fast)),
                          "model_tau": float(mf.tau_at(p, r.temp_c, r.fast)), "rout": r.rout,
                          "model_rout": float(mf.rout_at(p, r.temp_c, r.fast)), "isrc": r.isrc, "isnk": r.isnk,
                          "isrc_range": r.isrc_range, "isnk_range": r.isnk_range, "model_isrc": float(m_src),
                          "model_isnk": float(m_snk), "model_isrc_range": r_src, "model_isnk_range": r_snk})
    (folder / "model_fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                       "vdd": vdd, "err_mv": err * 1e3, "params": p, "card": card,
                                                       "load": load_rows, "limit_checks": checks, "supply": ip_supply,
                                                       "c_load": c_load, "kick": kicks,
                                                       "iq": [{"fast": f_, "temp_c": t, "ip": iq_ip[(f_, t)],
                                                               "model": iq_va[(f_, t)]} for f_, t in sorted(iq_ip)],
                                                       "outside": [dict(zip(("fast", "temp_c", "code", "model", "ip"),
                                                                            q)) for q in out_pts],
                                                       "limit_dv": mf.LIMIT_DV, "range_dv": mf.RANGE_DV},
                                                      indent=1))
    k = max(range(len(grid)), key=lambda i: abs(va[i] - ip[i]))
    for fast, name in ((0, "slow"), (1, "fast")):
        e = max(abs(a - b) for (f_, _t, _c), a, b in zip(grid, va, ip) if f_ == fast)
        print(f"err_{name}_mv = {e * 1e3:.4g}")
    print(f"err_mv = {err * 1e3:.4g}")
    ki, kv = kicks["kick_ip"], kicks["kick_va"]
    print(f"kick_dip_mv = {ki['dip_mv']:.4g}")
    print(f"kick_dip_model_mv = {kv['dip_mv']:.4g}")
    print(f"kick_back_us = {ki['back_us']:.4g}")
    print(f"kick_back_model_us = {kv['back_us']:.4g}")
    print(f"kick_back_ratio = {kv['back_us'] / ki['back_us']:.4g}")
    print(f"core_residual_mv = {p['core_residual_mv']:.4g}")
    for fast, name in ((0, "slow"), (1, "fast")):
        m = "sf"[fast]
        print(f"dropout_{name}_v = {ip_supply[f'dropout_{m}']:.4g}")
    print(f"# worst at mode {grid[k][0]}, {grid[k][1]:g} C, code {grid[k][2]}: model {va[k] * 1e3:.4f} mV, "
          f"transistors {ip[k] * 1e3:.4f} mV")
    for fast, name in ((0, "slow"), (1, "fast")):
        m = "sf"[fast]
        v1, v10 = ip_supply[f"dropout_{m}"], ip_supply[f"point10_{m}"]
        m1 = mf.supply_point(*_model_sweep(p, vdd, fast), vdd, mf.DROPOUT_FRAC)
        m10 = mf.supply_point(*_model_sweep(p, vdd, fast), vdd, mf.WIDTH_FRAC)
        print(f"# supply, {name}, code {SUPPLY_CODE}: the IP leaves 1 % (drop-out) at {v1:.4f} V and 10 % at "
              f"{v10:.4f} V; the model at {m1:.4f} and {m10:.4f} V (step: vdo {p[f'vdo_{m}']:.4f} V, "
              f"vdw {p[f'vdw_{m}']:.4f} V)")
    print(f"# buffer and load (saturation at {mf.LIMIT_DV * 1e3:g} mV forced; range at {mf.RANGE_DV * 1e3:g} mV), "
          f"transistors / model, currents in nA:")
    for r in load_rows:
        print(f"#   mode {r['fast']}, {r['temp_c']:g} C: tau {r['tau'] * 1e6:.4g} / {r['model_tau'] * 1e6:.4g} us, "
              f"rout {r['rout']:.5g} / {r['model_rout']:.5g} ohm, source {r['isrc'] * 1e9:.4g} / "
              f"{r['model_isrc'] * 1e9:.4g}, sink {r['isnk'] * 1e9:.4g} / {r['model_isnk'] * 1e9:.4g}; range source "
              f"{r['isrc_range'] * 1e9:.4g} / {r['model_isrc_range'] * 1e9:.4g}, sink {r['isnk_range'] * 1e9:.4g} / "
              f"{r['model_isnk_range'] * 1e9:.4g}")
    for fast, name in ((0, "slow"), (1, "fast")):
        m = "sf"[fast]
        print(f"#   fit, {name}: tau {p[f'tau_{m}'] * 1e6:.4g} us at 27 C, ea {p[f'eatau_{m}']:.4f} eV; "
              f"rout {p[f'rout_{m}']:.5g} ohm, ea {p[f'earout_{m}']:.4f} eV; isrc {p[f'isrc_{m}'] * 1e9:.4g} nA, "
              f"ea {p[f'easrc_{m}']:.4f} eV; isnk {p[f'isnk_{m}'] * 1e9:.4g} nA, ea {p[f'easnk_{m}']:.4f} eV")
    print("#   held out (27 C), law / reading - 1: " + ", ".join(f"{k} {v * 100:+.1f} %" for k, v in checks.items()))
    print(f"# kick (benches/kick.sp, fast mode, code 10000; worst of six kicks), transistors / model: dip "
          f"{ki['dip_mv']:.4g} / {kv['dip_mv']:.4g} mV, back within 0.5 mV after {ki['back_us']:.4g} / "
          f"{kv['back_us']:.4g} us (model / transistors {kv['back_us'] / ki['back_us']:.3g}); load {c_load * 1e12:.4g} pF")
    print("# supply current at code 11111, no load, transistors / model: " + ", ".join(
        f"{'fast' if f_ else 'slow'} {t:g} C {iq_ip[(f_, t)] * 1e9:.4g} / {iq_va[(f_, t)] * 1e9:.4g} nA"
        for f_, t in sorted(iq_ip)))
    for f_, name in ((0, "slow"), (1, "fast")):
        m = "sf"[f_]
        print(f"#   fit, {name}: gout {p[f'gout_{m}'] * 1e6:.4g} uS at 27 C, ea {p[f'eagout_{m}']:.4f} eV; "
              f"iq {p[f'iq_{m}'] * 1e9:.4g} nA, ea {p[f'eaiq_{m}']:.4f} eV")
    for tt_ in OUT_TEMPS:
        pts = [q for q in out_pts if q[1] == tt_]
        w = max(pts, key=lambda q: abs(q[3] - q[4]))
        print(f"# outside the fit (a record, not a row), {tt_:g} C: worst model - transistors "
              f"{(w[3] - w[4]) * 1e3:+.3f} mV (mode {w[0]}, code {w[2]}); " + ", ".join(
                  f"m{q[0]} c{q[2]} {(q[3] - q[4]) * 1e3:+.2f}" for q in pts))
    print(f"# {card}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
