"""Command bench `model` (architecture, "Benches and their figures"; design review R6).

At the corner that signoff sets (process, supply), in DC operating points over temperature:

1. core run:    recava_core (as signoff gives it: extracted) with recava_wells, alone, at FIT_CODES x FIT_TEMPS x
                SUPPLIES  -> V0, a1, a2, m0, m1, lambda (recava/model_fit.py)
2. buffer run:  recava_bias, recava_ota and recava_buf wired as in spice/recava.spice, inp and the OTA's inp driven
                by a source at the core run's vc (code 10000, the corner's supply) at each of FIT_TEMPS, in each
                mode  -> vos and dvos per mode; at 27 C also the output resistance (a DC load step) and the
                closed-loop -3 dB frequency with the 2 pF load (-> tau) per mode
3. comparison:  the whole IP (spice/recava.spice, every block as signoff gives it) and the compiled model
                (build/recava.osdi, card from steps 1 and 2) at CMP_CODES x CMP_TEMPS in both modes, at the
                corner's supply; none of these codes or temperatures was fitted

Prints err_mv (worst abs difference of step 3), the worst by mode, where it fell, and the fitted card. Writes
model_fit.json (the parameters) and model_compare.csv in $SIGNOFF_DIR for the records (`make model-records`).
Exits non-zero when a simulation or a fit fails.

    python3 -m recava.bench_model
"""

from __future__ import annotations

import csv
import json
import os
import sys
from pathlib import Path

from . import model_fit as mf
from . import spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "recava.osdi"
FIT_CODES = (0, 6, 16, 24, 31)
FIT_TEMPS = (0.0, 20.0, 40.0, 60.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
CMP_CODES = (3, 10, 19, 27)
CMP_TEMPS = (5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0)
T_AC = 27.0
# DC load currents for the output resistance: small against the output stage's current in each mode
# (slow: 18 load units of I_pb/4, about 7 nA; fast: about 0.7 uA)
I_STEP = {0: 0.5e-9, 1: 20e-9}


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
        # output resistance and closed-loop bandwidth at 27 C, at the core's level there
        # the load step as a two-point DC sweep, so that the difference is taken in ngspice at full precision
        ctl += [f"set temp={T_AC:g}", f"alter vc dc={vc_at[T_AC]:.9g}",
                f"dc iload 0 {I_STEP[fast]:g} {I_STEP[fast]:g}",
                f"let dv_{fast} = v(vref)[0] - v(vref)[1]", f"echo \"dv_{fast} = $&dv_{fast}\"",
                "ac dec 40 0.1 100meg", "let gdb = db(v(vref))",
                f"meas ac f3_{fast} when gdb=-3 fall=1", f"echo \"f3db_{fast} = $&f3_{fast}\""]
        want += [f"dv_{fast}", f"f3db_{fast}"]
    deck = f"""* recava model bench: the buffer with its bias and the fast loop, inp driven at the core's level
* (written by recava/bench_model.py; design review R6)
{header}
{spice.OPTIONS}
.include {_env('SIGNOFF_NETLIST')}
Vdd vdd 0 {vdd:g}
Vmode mode 0 0
Vc vc 0 dc 0.26 ac 1
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
Iload vref 0 dc 0
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""
    f = spice.run(deck, folder, "model_buffer", want)
    rows = [mf.BufferReading(fast, t, f[f"b_{fast}_{_tag(t)}_in"], f[f"b_{fast}_{_tag(t)}_out"])
            for fast in (0, 1) for t in FIT_TEMPS]
    extra = {}
    for fast, name in ((0, "s"), (1, "f")):
        extra[f"rout_{name}"] = mf.output_resistance(f[f"dv_{fast}"], 0.0, I_STEP[fast])
        extra[f"tau_{name}"] = mf.settling_tau(f[f"f3db_{fast}"])
    return rows, extra


def _grid():
    return [(fast, t, c) for fast in (0, 1) for t in CMP_TEMPS for c in CMP_CODES]


def _compare_deck(header: str, vdd: float, body: str, title: str, pre: str = "") -> tuple[str, list[str]]:
    ctl, want = [], []
    for fast, t, c in _grid():
        n = f"v_{fast}_{_tag(t)}_{c}"
        ctl += [f"alter vmode dc={vdd * fast:g}", f"set temp={t:g}"] + spice.set_code(c, vdd) + \
               ["op", f"echo \"{n} = $&v(vref)\""]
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


def compare(header: str, folder: Path, vdd: float, card: str) -> tuple[list[float], list[float]]:
    body = f".include {_env('SIGNOFF_NETLIST')}\n.include {ROOT}/spice/recava.spice\n" \
           f"Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava"
    deck, want = _compare_deck(header, vdd, body, "the whole IP")
    ip = spice.run(deck, folder, "model_ip", want)
    if not OSDI.is_file():
        raise spice.SpiceError(f"{OSDI} is missing: `make` compiles model/recava.va with OpenVAF")
    body = f"{card}\nNdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava_fit"
    deck, want2 = _compare_deck(header, vdd, body, "the compiled Verilog-A model", pre=f"pre_osdi {OSDI}\n")
    va = spice.run(deck, folder, "model_va", want2)
    return [va[w] for w in want2], [ip[w] for w in want]


def main(argv: list[str]) -> int:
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
        rows, extra = buffer_run(header, folder, vdd, vc_at)
        p.update(mf.fit_offset(rows))
        p.update(extra)
        card = mf.model_card(p)
        va, ip = compare(header, folder, vdd, card)
        err = mf.worst_error(va, ip)
    except (spice.SpiceError, mf.FitError) as e:
        print(f"bench_model: failed: {e}", file=sys.stderr)
        return 1
    grid = _grid()
    with open(folder / "model_compare.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["fast", "temp_c", "code", "model_v", "transistors_v", "diff_mv"])
        for (fast, t, c), a, b in zip(grid, va, ip):
            wr.writerow([fast, t, c, f"{a:.7f}", f"{b:.7f}", f"{(a - b) * 1e3:.4f}"])
    (folder / "model_fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                       "vdd": vdd, "params": p, "card": card}, indent=1))
    k = max(range(len(grid)), key=lambda i: abs(va[i] - ip[i]))
    for fast, name in ((0, "slow"), (1, "fast")):
        e = max(abs(a - b) for (f_, _t, _c), a, b in zip(grid, va, ip) if f_ == fast)
        print(f"err_{name}_mv = {e * 1e3:.4g}")
    print(f"err_mv = {err * 1e3:.4g}")
    print(f"core_residual_mv = {p['core_residual_mv']:.4g}")
    print(f"# worst at mode {grid[k][0]}, {grid[k][1]:g} C, code {grid[k][2]}: model {va[k] * 1e3:.4f} mV, "
          f"transistors {ip[k] * 1e3:.4f} mV")
    print(f"# {card}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
