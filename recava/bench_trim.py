"""Command benches `trim` and `trim_mc` (architecture, "Benches and their figures").

Both run the production trim procedure on DC operating points of the whole IP in slow mode, then measure the
trimmed part. They read the corner from signoff's environment, include $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
every deck they write, and exit non-zero when a simulation fails.

trim:    code, tc_ppm, out27_mv, out27_dev_pct (against the trimmed typical-corner schematic value, simulated in
         the same run), line_pct_per_v (1.62 to 1.98 V at the corner's temperature). The corner's readings
         simulate $SIGNOFF_NETLIST as signoff gives it (the extracted core, signoff/recava.toml); the typical
         reference simulates a copy of it whose recava_core is the schematic's, build/recava_core.spice
         Also the trim law at the corner (recava.measure.trim_unit_weights): step_uv_per_c, lsb_units and
         bit0_lsb..bit4_lsb, each bit's weight against the mean LSB (one unit per LSB reads 1 2 4 8 16), and stress.
         With `--at stress=1` (SIGNOFF_STRESS) the corner's readings simulate the extracted core with the drawn sa
         and sb of the schematic's leakage units on its lvt devices (design review D8; Magic writes none)
trim_mc: code, tc_ppm, dev_pct (against the trimmed nominal of the same corner: MC_MM_SWITCH=0 in the same run),
         ok (1 when tc <= 250 ppm/C and abs(dev) <= 5 %)

    python3 -m recava.bench_trim trim|trim_mc
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
TEMPS_BOX = list(range(0, 71, 5))
SUPPLIES = (1.62, 1.80, 1.98)
MC_TC_MAX = 250.0       # ppm/C, the specification's mismatch row
MC_DEV_MAX = 5.0        # %


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"bench_trim: ${name} is not set; run me through signoff")
    return v


SCHEMATIC_CORE = ROOT / "build" / "recava_core.spice"
N_FIXED = 22            # the core's fixed leakage units (cells/recava_core_gen.py): N = 22 + code
CORE_SUBCKT = re.compile(r"^\.subckt\s+recava_core\b.*?^\.ends\b[^\n]*$", re.S | re.M | re.I)


def schematic_netlist(netlist: str, schematic: str) -> str:
    """`netlist` (signoff's cells) with its one recava_core subcircuit replaced by the one in `schematic`."""
    got = CORE_SUBCKT.findall(netlist)
    sch = CORE_SUBCKT.findall(schematic)
    if len(got) != 1 or len(sch) != 1:
        raise spice.SpiceError(f"expected one recava_core subcircuit in the cells ({len(got)}) and in "
                               f"{SCHEMATIC_CORE} ({len(sch)})")
    note = "* recava_core: the schematic's (build/recava_core.spice), for the typical reference\n"
    netlist = re.sub(r"^\*[^\n]*extracted[^\n]*\n(?=\.subckt\s+recava_core\b)", "", netlist, flags=re.M | re.I)
    return CORE_SUBCKT.sub(lambda _m: note + sch[0], netlist)


def _schematic_cells(folder: Path) -> str:
    """Write the typical reference's cells (schematic core) into folder; return the path."""
    if not SCHEMATIC_CORE.is_file():
        raise spice.SpiceError(f"{SCHEMATIC_CORE} is missing (make netlists)")
    text = schematic_netlist(Path(_env("SIGNOFF_NETLIST")).read_text(), SCHEMATIC_CORE.read_text())
    out = folder / "typical_cells.spice"
    out.write_text(text)
    return str(out)


def _stress_flag() -> bool:
    """--at stress=1: the extracted core's leakage units carry the drawn sa and sb (design review D8)."""
    v = os.environ.get("SIGNOFF_STRESS", os.environ.get("SIGNOFF_stress", "0"))
    if v not in ("0", "1", "0.0", "1.0"):
        raise SystemExit(f"bench_trim: stress must be 0 or 1, not {v!r}")
    return float(v) == 1


LVT_LINE = re.compile(r"^X\S*\s.*\bsky130_fd_pr__nfet_01v8_lvt\b.*$", re.M | re.I)
SCH_UNIT = re.compile(r"^XM1_\S*\s.*\bsky130_fd_pr__nfet_01v8_lvt\b.*$", re.M | re.I)
SAB = re.compile(r"\bsa\s*=\s*([-+.\deE]+)\s+sb\s*=\s*([-+.\deE]+)", re.I)
SIZE = re.compile(r"\bw\s*=\s*([\d.]+)\b.*?\bl\s*=\s*([\d.]+)|\bl\s*=\s*([\d.]+)\b.*?\bw\s*=\s*([\d.]+)", re.I)


def _is_unit(line: str) -> bool:
    """An extracted leakage unit: an lvt device of L 0.5 with exactly one channel end on x (the cascode's node):
    the units' drains are on x, their sources on vc or s_k. Dummies have both ends on one net (dropped by LVS) or
    both on x (no current), and MK has neither on x."""
    p = line.split()
    if len(p) < 6 or (p[1] == "x") == (p[3] == "x"):
        return False
    m = SIZE.search(line)
    if not m:
        return False
    w, l = (m.group(1), m.group(2)) if m.group(1) else (m.group(4), m.group(3))
    return abs(float(l) - 0.5) < 1e-6 and float(w) in (2.0, 4.0)


def stressed_netlist(netlist: str, schematic: str) -> tuple[str, tuple[float, float]]:
    """`netlist` (signoff's cells, recava_core extracted) with the drawn (sa, sb) of the schematic's leakage units
    (XM1_*) on every leakage unit of the extracted recava_core (_is_unit). Magic's extraction writes no sa or sb
    (kit notes); every unit is drawn between the same neighbours (layout/core.tcl), so the schematic's units all
    carry one pair (or its mirror: the stress terms are symmetric in sa and sb), which must be non-zero. Refuses
    a core with no unit or a schematic whose units disagree."""
    got = CORE_SUBCKT.findall(netlist)
    sch = CORE_SUBCKT.findall(schematic)
    if len(got) != 1 or len(sch) != 1:
        raise spice.SpiceError(f"expected one recava_core subcircuit in the cells ({len(got)}) and in "
                               f"{SCHEMATIC_CORE} ({len(sch)})")
    pairs = set()
    for line in SCH_UNIT.findall(sch[0].replace("\n+", " ")):
        m = SAB.search(line)
        if not m:
            raise spice.SpiceError(f"a leakage unit of the schematic has no sa/sb: {line[:80]}")
        pairs.add(tuple(sorted((float(m.group(1)), float(m.group(2))))))
    if len(pairs) != 1:
        raise spice.SpiceError(f"the schematic's leakage units carry {len(pairs)} different (sa, sb): {sorted(pairs)}")
    sa, sb = pairs.pop()
    if sa <= 0 or sb <= 0:
        raise spice.SpiceError(f"the schematic's leakage units carry no drawn stress (sa = {sa}, sb = {sb})")
    core = got[0].replace("\n+", " ")
    units = [ln for ln in LVT_LINE.findall(core) if _is_unit(ln)]
    if not units:
        raise spice.SpiceError("the extracted recava_core holds no leakage unit (lvt, L 0.5, one end on x)")
    if any(SAB.search(ln) for ln in units):
        raise spice.SpiceError("the extracted recava_core already carries sa/sb")
    core = LVT_LINE.sub(lambda m: f"{m.group(0)} sa={sa:g} sb={sb:g} sd=0" if _is_unit(m.group(0)) else m.group(0),
                        core)
    note = (f"* recava_core extracted, its {len(units)} leakage units given the drawn sa={sa:g} sb={sb:g} "
            f"(recava/bench_trim.py)\n")
    return CORE_SUBCKT.sub(lambda _m: note + core, netlist), (sa, sb)


def _stressed_cells(folder: Path) -> str:
    if not SCHEMATIC_CORE.is_file():
        raise spice.SpiceError(f"{SCHEMATIC_CORE} is missing (make netlists)")
    text, _ = stressed_netlist(Path(_env("SIGNOFF_NETLIST")).read_text(), SCHEMATIC_CORE.read_text())
    out = folder / "stressed_cells.spice"
    out.write_text(text)
    return str(out)


def _deck(models: str, vdd: float, control: list[str], nominal: bool = False, netlist: str | None = None) -> str:
    """A deck of the whole IP in slow mode; trim pins and the supply are altered from `control`.
    netlist: the cells to include (default $SIGNOFF_NETLIST)."""
    pins = "\n".join(f"Vt{b} tp{b} 0 0\nRt{b} tp{b} trim{b} 1k" for b in range(5))
    return f"""* recava: slow-mode DC readings for the trim procedure (written by recava/bench_trim.py)
{models}
{spice.OPTIONS}
{'.param MC_MM_SWITCH=0' if nominal else ''}
.include {netlist or _env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/recava.spice
Vdd vdd 0 {vdd}
Vmode mp 0 0
Rmode mp mode 1k
{pins}
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def _readings(models: str, vdd: float, folder: Path, tag: str, nominal: bool = False,
              netlist: str | None = None) -> dict[int, tuple]:
    ctl = []
    for t in (trim.T_COLD, trim.T_HOT):
        ctl.append(f"set temp={t:g}")
        for c in range(trim.N_CODES):
            ctl += spice.set_code(c, vdd) + ["op", f"echo \"r_{c}_{int(t)} = $&v(vref)\""]
    want = [f"r_{c}_{int(t)}" for c in range(trim.N_CODES) for t in (trim.T_COLD, trim.T_HOT)]
    f = spice.run(_deck(models, vdd, ctl, nominal, netlist), folder, f"{tag}_readings", want)
    return {c: (f[f"r_{c}_0"], f[f"r_{c}_70"]) for c in range(trim.N_CODES)}


def _trimmed(models: str, vdd: float, temp: float, code: int, folder: Path, tag: str, line: bool,
             nominal: bool = False, netlist: str | None = None) -> dict[str, float]:
    """Box sweep 0..70 C, the 27 C output, and (line) the output at three supplies at `temp`."""
    ctl = spice.set_code(code, vdd)
    for k, t in enumerate(TEMPS_BOX):
        ctl += [f"set temp={t}", "op", f"echo \"box_{k} = $&v(vref)\""]
    ctl += ["set temp=27", "op", "echo \"out27 = $&v(vref)\""]
    want = [f"box_{k}" for k in range(len(TEMPS_BOX))] + ["out27"]
    if line:
        ctl.append(f"set temp={temp:g}")
        for k, s in enumerate(SUPPLIES):
            ctl += [f"alter vdd dc={s}"] + spice.set_code(code, s) + ["op", f"echo \"line_{k} = $&v(vref)\""]
        want += [f"line_{k}" for k in range(len(SUPPLIES))]
    return spice.run(_deck(models, vdd, ctl, nominal, netlist), folder, f"{tag}_trimmed", want)


def _trim_and_measure(models, vdd, temp, folder, tag, line, nominal=False, netlist=None):
    readings = _readings(models, vdd, folder, tag, nominal, netlist)
    picked = trim.pick_code(trim.dc_readings(readings))
    f = _trimmed(models, vdd, temp, picked.code, folder, tag, line, nominal, netlist)
    tc = measure.box_tc_ppm(TEMPS_BOX, [f[f"box_{k}"] for k in range(len(TEMPS_BOX))])
    out = {"code": picked.code, "tc_ppm": tc, "out27": f["out27"], "slope_uv_per_c": picked.slope_uv_per_c,
           "bracketed": picked.bracketed, "readings": readings}
    if line:
        out["line"] = measure.line_reg_pct_per_v(f["line_0"], f["line_2"], f["line_1"])
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("trim", "trim_mc"):
        print(__doc__, file=sys.stderr)
        return 2
    kind = argv[0]
    folder = Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    temp = float(_env("SIGNOFF_TEMP"))
    header = f".include {_env('SIGNOFF_HEADER')}"
    stress = _stress_flag()
    try:
        netlist = _stressed_cells(folder) if stress else None
        here = _trim_and_measure(header, vdd, temp, folder, "corner", line=(kind == "trim"), netlist=netlist)
        if kind == "trim":
            # the typical-corner schematic value: the kit's typical models, 1.8 V, the schematic core (not its
            # extraction), trimmed the same way
            pdk = _env("PDK_ROOT")
            tt = f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"
            ref = _trim_and_measure(tt, 1.8, 27.0, folder, "typical", line=False,
                                    netlist=_schematic_cells(folder))
            dev = (here["out27"] - ref["out27"]) / ref["out27"] * 100
            print(f"code = {here['code']}")
            print(f"tc_ppm = {here['tc_ppm']:.4g}")
            print(f"out27_mv = {here['out27'] * 1e3:.5g}")
            print(f"out27_dev_pct = {dev:.4g}")
            print(f"line_pct_per_v = {here['line']:.4g}")
            print(f"# typical reference: code {ref['code']}, {ref['out27'] * 1e3:.5g} mV; "
                  f"slope at the picked code {here['slope_uv_per_c']:.3g} uV/C, bracketed {here['bracketed']}")
            # the trim law at this corner: each bit's weight in leakage units (one unit per LSB: 1 2 4 8 16)
            w = measure.trim_unit_weights(trim.slopes(here["readings"]), N_FIXED)
            print(f"step_uv_per_c = {w['step_b'] * 1e6:.4g}")
            print(f"lsb_units = {w['lsb_units']:.4g}")
            for k in range(5):
                print(f"bit{k}_lsb = {w[f'bit{k}_lsb']:.4g}")
            print(f"stress = {int(stress)}")
        else:
            nom = _trim_and_measure(header, vdd, temp, folder, "nominal", line=False, nominal=True)
            dev = (here["out27"] - nom["out27"]) / nom["out27"] * 100
            ok = int(here["tc_ppm"] <= MC_TC_MAX and abs(dev) <= MC_DEV_MAX)
            print(f"code = {here['code']}")
            print(f"tc_ppm = {here['tc_ppm']:.4g}")
            print(f"dev_pct = {dev:.4g}")
            print(f"ok = {ok}")
            print(f"# nominal at this corner: code {nom['code']}, {nom['out27'] * 1e3:.5g} mV")
    except (spice.SpiceError, trim.TrimError, measure.MeasureError) as e:
        print(f"bench_trim: {kind} failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
