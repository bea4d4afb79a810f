#!/usr/bin/env python3
"""Count of C(vc) and C(s_k) of the drawn core, part by part, against the extracted view.

    python3 layout/ccount.py [ss|tt|ff] [code]      (after `make layout netlists` and a signoff extraction)

Hand count at the corner's operating point, each part on its own:
  wells    each island net's p-well to deep-n-well junction from the kit's pw2dn card (cj, mj, pb, cjsw, mjsw,
           php; the corner's cj scale), the drawn area and perimeter from build/recava_wells.spice's header,
           at the reverse bias the operating point gives
  devices  M2, the fixed M1 units, each trim group's units, the switches, the buffer's and OTA's input gates:
           imag(I)/omega at 1 Hz through a 0 V source in series with each group, the node driven at its
           operating point (the extracted devices with their drawn junction areas, none of the wiring)
  wiring   the extraction's capacitors on the net (build/signoff/core/netlists/recava_core.spice), which also
           hold Magic's linear p-well area term (0.12 fF/um^2, subtracted from the wells above so that it
           is counted once)
Extracted view (the extracted core with recava_wells, bias, OTA and buffer, at the code given): C(vc) with vc
driven and d held at their operating points (the count's own conditions: imag(Y)/omega at 1 Hz), and as bench tau
defines it, 1 / (2 pi f_3dB |Z(0)|) with d free (its own capacitance, mostly CD, then sits in series).
Runs ngspice with gmin = abstol = 1e-15 and one thread; prints `name = value` lines (fF).
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ["PDK_ROOT"]
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 0), "ff": (1.98, 70)}
CJ_SCALE = {"tt": 0.0, "ss": 8.07e-05, "ff": -8.09e-05}   # the kit's sw_pw_dnw_cj corner offsets
C_MAGIC = 0.12                                            # fF/um^2, Magic's linear area term
OTHERS = ["recava_pw2dn", "recava_bias", "recava_ota", "recava_buf"]


def ngspice(deck: str) -> str:
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "d.sp"
        p.write_text(deck)
        r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, cwd=d, timeout=900)
    out = r.stdout + r.stderr
    if r.returncode or re.search(r"(?im)^\s*error", out):
        sys.exit("ccount: ngspice failed:\n" + out[-3000:])
    return out


def figs(out: str) -> dict:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def split_core(text: str) -> str:
    """The extracted core's devices (its capacitors left out: they are the wiring), every group on nets of its
    own, NET_GROUP; groups by model and pins: M2 (g5v0d10v5 on vc), fixed M1 (lvt on vc), trim units (lvt on
    s_k), switches (nfet_01v8, pfet_01v8)."""
    body = re.search(r"^\.subckt recava_core .*?^\.ends", text, re.S | re.M).group(0)
    body = re.sub(r"\n\+", " ", body)
    out = []
    for ln in body.splitlines()[1:-1]:
        w = ln.split()
        if not w or w[0][0] in "Cc*":
            continue
        model, pins = w[5], w[1:5]
        if "g5v0d10v5" in model and "vc" in pins:
            g = "m2"
        elif "lvt" in model and "vc" in pins:
            g = "m1f"
        elif "lvt" in model:
            g = "m1"
        elif model.endswith(("nfet_01v8", "pfet_01v8")):
            g = "sw"
        else:
            out.append(ln)
            continue
        pins = [(p + "_" + g if re.fullmatch(r"vc|s[0-4]", p) else p) for p in pins]
        out.append(" ".join([w[0]] + pins + w[5:]))
    ports = "vdd vss d trim0 trim1 trim2 trim3 trim4 vc_m2 vc_m1f vc_sw " + \
        " ".join(f"s{k}_m1 s{k}_sw" for k in range(5))
    return f".subckt core_split {ports}\n" + "\n".join(out) + "\n.ends core_split\n"


def cells(names):
    t = ""
    for n in names:
        t += (ROOT / "build" / f"{n}.spice").read_text() + "\n"
    return t


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss"
    code = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    vdd, temp = CORNERS[corner]
    bits = [(code >> k) & 1 for k in range(5)]
    head = (f"* ccount\n.lib {LIB} {corner}\n.option gmin=1e-15 abstol=1e-15\n.temp {temp}\n"
            + cells(OTHERS) + (ROOT / "build/recava_wells.spice").read_text())
    pins = "".join(f"Vt{k} trim{k} 0 {vdd * b}\n" for k, b in enumerate(bits))
    top = "Vdd vdd 0 {v}\nVmode mode 0 0\n{pins}xbias vdd 0 mode g vr pb pt recava_bias\n" \
          "Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1\n"
    # 1) extracted view: operating point and C(vc) as bench tau
    ext = (ROOT / "build/signoff/core/netlists/recava_core.spice").read_text()
    deck = head + ext + top.format(v=vdd, pins=pins) + """
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d s0 s1 s2 s3 s4 recava_core
xw vdd 0 d vc s0 s1 s2 s3 s4 recava_wells
xota vdd 0 vc vr g pt recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Iinj 0 vc dc 0 ac 1
.control
set num_threads=1
op
echo "v_vc = $&v(vc)"
echo "v_d = $&v(d)"
ac dec 40 0.01 1e5
let z = abs(v(vc))
let z0 = z[0]
let zc = z0 / sqrt(2)
meas ac f3 when z=zc fall=1
let c_ff = 1e15 / (2 * pi * f3 * z0)
echo "ext_c_vc = $&c_ff"
.endc
.end
"""
    f = figs(ngspice(deck))
    vvc, vd = f["v_vc"], f["v_d"]
    # the same view with vc driven and d held at their operating points: the count's own conditions
    held = deck.replace("Iinj 0 vc dc 0 ac 1", f"Vvc vc 0 dc {vvc} ac 1\nVdh d 0 dc {vd}")
    held = held[:held.index(".control")] + """.control
set num_threads=1
ac lin 1 1 1
let c_ff = -imag(i(vvc)) / (2*pi) * 1e15
echo "ext_c_vc_held = $&c_ff"
.endc
.end
"""
    f.update(figs(ngspice(held)))
    print(f"# {corner}, {vdd} V, {temp} C, code {code:05b}: V(vc) = {vvc*1e3:.1f} mV, V(d) = {vd*1e3:.1f} mV")
    # 2) devices, group by group, at that operating point (schematic)
    sk_on = {k: (vvc if b else vd) for k, b in enumerate(bits)}
    core = split_core(ext)
    meters = ["m2", "m1f", "sw"]
    srcs = [f"Vvc vcs 0 dc {vvc} ac 1", f"Vd d 0 dc {vd}"]
    for g in meters:
        srcs.append(f"Vm_vc_{g} vcs vc_{g} 0")
    for k in range(5):
        srcs.append(f"Vs{k} s{k}s 0 dc {sk_on[k]} ac 1")
        for g in ("m1", "sw"):
            srcs.append(f"Vm_s{k}_{g} s{k}s s{k}_{g} 0")
    srcs += ["Vm_ota vcs vc_ota 0", "Vm_buf vcs vc_buf 0"]
    names = [f"vc_{g}" for g in meters] + [f"s{k}_{g}" for k in range(5) for g in ("m1", "sw")] + ["ota", "buf"]
    ech = "\n".join(f'let c_{n} = imag(i(vm_{n})) / (2*pi*1) * 1e15\necho "dev_{n} = $&c_{n}"' for n in names)
    deck = head + core + top.format(v=vdd, pins=pins) + "\n".join(srcs) + """
xcore vdd 0 d trim0 trim1 trim2 trim3 trim4 vc_m2 vc_m1f vc_sw """ + \
        " ".join(f"s{k}_m1 s{k}_sw" for k in range(5)) + """ core_split
xota vdd 0 vc_ota vr g pt recava_ota
xbuf vdd 0 vc_buf vref vref pb mode recava_buf
.control
set num_threads=1
ac lin 1 1 1
""" + ech + "\n.endc\n.end\n"
    dev = {k[4:]: v for k, v in figs(ngspice(deck)).items() if k.startswith("dev_")}
    # 3) wells by the card, 4) wiring from the extraction
    hdr = (ROOT / "build/recava_wells.spice").read_text()
    wells = {m.group(1): (float(m.group(3)), float(m.group(4)))
             for m in re.finditer(r"^\*\s+(\w+): (\d+), ([\d.]+), ([\d.]+)$", hdr, re.M)}
    s = (0.0003824 + CJ_SCALE[corner]) / 0.0003824
    cj, cjsw = 0.3824 * s, 0.3743 * s

    def well(net, vr):
        a, p = wells[net]
        ca = a * cj * (1 + vr / 0.58758) ** -0.33982
        cp = p * cjsw * (1 + vr / 0.5348) ** -0.23357
        return a, p, ca, cp

    pair = {}
    body = re.search(r"^\.subckt recava_core .*?^\.ends", ext, re.S | re.M).group(0)
    for ln in body.splitlines():
        w = ln.split()
        if w and w[0][0] in "Cc" and len(w) >= 4 and w[1] != w[2]:
            v = float(re.sub(r"[fF]$", "", w[3])) * (1 if w[3][-1] in "fF" else 1e15)
            key = tuple(sorted((w[1], w[2])))
            pair[key] = pair.get(key, 0.0) + v
    on_vc = {"vc"} | {f"s{k}" for k in range(5) if bits[k]}

    def wiring(group):
        """extracted capacitance from the nets of `group` to every net outside it"""
        return sum(v for (x, y), v in pair.items() if (x in group) != (y in group))

    wire = {}
    for k in range(5):
        own = on_vc if bits[k] else {f"s{k}"}
        wire[f"s{k}"] = sum(v for (x, y), v in pair.items() if f"s{k}" in (x, y) and not (x in own and y in own))
    print(f"# pw2dn card at {corner}: cj = {cj:.4f} fF/um^2, cjsw = {cjsw:.4f} fF/um (zero bias)")
    total = {"vc": 0.0}
    a, p, ca, cp = well("vc", vd - vvc)
    parts = [("M2 (5 x 15/5, gate + drain)", dev["vc_m2"]), ("M1 fixed units (24)", dev["vc_m1f"]),
             ("switch MN sources (5)", dev["vc_sw"]),
             (f"vc islands: {a:.1f} um^2 x cj, {p:.1f} um x cjsw at {vd - vvc:.2f} V", ca + cp),
             ("OTA input gate", dev["ota"]), ("buffer input gate", dev["buf"]),
             ("wiring (extracted, less Magic's area term)", wiring(on_vc) - C_MAGIC * sum(wells[n][0] for n in on_vc)),
             ("Magic's linear area term 0.12 fF/um^2 (counted in the islands above)", 0.0)]
    for k in range(5):
        a, p, ca, cp = well(f"s{k}", vd - sk_on[k])
        c_sk = dev[f"s{k}_m1"] + dev[f"s{k}_sw"] + ca + cp
        print(f"hand_c_s{k} = {c_sk + wire[f's{k}'] - C_MAGIC * a:.1f}   # units {dev[f's{k}_m1']:.1f}, switches {dev[f's{k}_sw']:.1f}, "
              f"islands {ca + cp:.1f} ({a:.1f} um^2, {p:.1f} um), wiring {wire[f's{k}'] - C_MAGIC * a:.1f}")
        if bits[k]:
            parts.append((f"group {k} on vc (C(s{k}) above)", c_sk))
    for name, c in parts:
        print(f"#   {c:7.1f} fF  {name}")
        total["vc"] += c
    print(f"hand_c_vc = {total['vc']:.1f}   # d held, as counted")
    print(f"ext_c_vc_held = {f['ext_c_vc_held']:.1f}   # extracted view, vc driven, d held")
    print(f"diff_pct = {(f['ext_c_vc_held'] - total['vc']) / total['vc'] * 100:.2f}")
    print(f"ext_c_vc = {f['ext_c_vc']:.1f}   # extracted view as bench tau (d free: CD and d's own load in series)")


if __name__ == "__main__":
    main()
