#!/usr/bin/env python3
"""Count of C(vc) and C(s_k) of the drawn core, part by part, against the extracted view.

    python3 layout/ccount.py [ss|tt|ff] [code] [extracted core]      (after `make layout netlists` and a signoff
    run of signoff/core.toml; the extracted core defaults to build/signoff/core/netlists/recava_core.spice, the
    netlist of a run made with --out DIR is DIR/netlists/recava_core.spice)

Hand count at the corner's operating point, each part on its own:
  wells    each island net's p-well to deep-n-well junction from the kit's pw2dn card (cj, mj, pb, cjsw, mjsw,
           php; the corner's cj scale; the temperature law cta, ctp, tpb, tphp from tref = 30 C), the drawn area
           and perimeter from build/recava_wells.spice's header, at the reverse bias the operating point gives
  devices  M2, M3, the fixed M1 units, each trim group's units (with their islands' dummies), the switches (MN_k
           on vc and s_k, MQ_k on s_k), the cascode MC's gate, the start-up lift (MK's gate, MPU's source), the
           buffer's and OTA's input gates:
           imag(I)/omega at 1 Hz through a 0 V source in series with each group, the node driven at its
           operating point (the extracted devices with their drawn junction areas, none of the wiring)
  wiring   the extraction's capacitors on the net (build/signoff/core/netlists/recava_core.spice), which also
           hold Magic's linear p-well area term (0.12 fF/um^2, subtracted from the wells above so that it
           is counted once)
The count takes the card's junction whole; the simulated view holds Magic's linear 0.12 fF/um^2 plus the card on
the area share that recava_wells gives it (set at 0.7 V reverse, tt), which is less than the card near zero bias
(the parked groups at code 00000) and more far from it. view_c_* is the count with the area term as the view
holds it, and diff_view_* compares that with the extraction.
The deep n-well is on x (the cascode's source, every M1 drain): the islands' reverse bias is V(x) less their net's;
a parked s_k sits at park, near vc (design review G1).
Extracted view (the extracted core with recava_wells, bias, OTA and buffer, at the code given), vc, d, x and every
s_k held at their operating points by sources, imag(Y)/omega at 1 Hz:
  C(vc)   vc driven together with the groups switched onto it (the count's own conditions), against hand_c_vc;
          and as bench tau defines it, 1 / (2 pi f_3dB |Z(0)|) with d and x free (x follows vc through MC, so
          the islands' capacitance to x is partly bootstrapped there, and d's own, mostly CD, sits in series)
  C(s_k)  s_k driven alone, every other net held (vc too, where the group is on), against hand_c_sK, which then
          counts the group's switches with vc held and its wiring to every other net
Usage for the record: ss 0, ss 31, tt 0, tt 31 (C(vc) at the least and the most current).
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
    own, NET_GROUP; groups by model and pins: M2 (g5v0d10v5 with its gate on vc), M3 (nfet_01v8 with its gate on vc),
    fixed M1 (lvt with its body on vc, the fixed islands' shorted and off dummies with them), trim units (lvt with its body
    on s_k, with their dummies), MC (the native cascode, gate on vc), the start-up lift (MPU, a g5v0d10v5 with its
    source on vc; MK, the lvt with its body on vss and its gate on vc), switches (the other nfet_01v8 and
    pfet_01v8: MN_k, MQ_k and the inverters, which touch neither vc nor s_k)."""
    body = re.search(r"^\.subckt recava_core .*?^\.ends", text, re.S | re.M).group(0)
    body = re.sub(r"\n\+", " ", body)
    out = []
    for ln in body.splitlines()[1:-1]:
        w = ln.split()
        if not w or w[0][0] in "Cc*":
            continue
        model, pins = w[5], w[1:5]
        if "g5v0d10v5" in model and pins[1] == "vc":
            g = "m2"
        elif "g5v0d10v5" in model and "vc" in pins:
            g = "su"
        elif "nvt" in model:
            g = "mc"
        elif model.endswith("nfet_01v8") and pins[1] == "vc":
            g = "m3"
        elif "lvt" in model and pins[3] == "vc":
            g = "m1f"
        elif "lvt" in model and re.fullmatch(r"s[0-4]", pins[3]):
            g = "m1"
        elif "lvt" in model:
            g = "su"
        elif model.endswith(("nfet_01v8", "pfet_01v8")):
            g = "sw"
        else:
            out.append(ln)
            continue
        pins = [(p + "_" + g if re.fullmatch(r"vc|s[0-4]", p) else p) for p in pins]
        out.append(" ".join([w[0]] + pins + w[5:]))
    ports = "vdd vss d x trim0 trim1 trim2 trim3 trim4 vc_m2 vc_m3 vc_m1f vc_sw vc_mc vc_su " + \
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
    ext_path = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "build/signoff/core/netlists/recava_core.spice"
    ext = ext_path.read_text()
    deck = head + ext + top.format(v=vdd, pins=pins) + """
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
xw vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Iinj 0 vc dc 0 ac 1
.control
set num_threads=1
op
echo "v_vc = $&v(vc)"
echo "v_d = $&v(d)"
echo "v_x = $&v(x)"
echo "v_s0 = $&v(s0)"
echo "v_s1 = $&v(s1)"
echo "v_s2 = $&v(s2)"
echo "v_s3 = $&v(s3)"
echo "v_s4 = $&v(s4)"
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
    vvc, vd, vx = f["v_vc"], f["v_d"], f["v_x"]
    # each s_k sits at the node its switch joins it to (x or vc), so its units (or MN_k) stand at V_DS = 0, where
    # BSIM4 takes its source and drain by the sign of V_DS: a difference of one rounding step swaps them and moves
    # C(s_k) by up to 2 fF (s1 at tt, code 00000). Both views below therefore hold s_k 1 uV above that node, so
    # that they compare the same operating point.
    V_NUDGE = 1e-6
    vs = [(vvc if bits[k] else vx) + V_NUDGE for k in range(5)]
    # the same view with vc, d, x and every s_k held at their operating points by sources; C(vc) with vc and the
    # groups on it driven together (the count's own conditions), then C(s_k) with s_k alone driven: imag(Y)/omega
    # at 1 Hz
    on = [k for k in range(5) if bits[k]]
    held = deck.replace("Iinj 0 vc dc 0 ac 1", f"Vvc vc 0 dc {vvc} ac 1\nVdh d 0 dc {vd}\nVxh x 0 dc {vx}\n" +
                        "".join(f"Vsh{k} s{k} 0 dc {vs[k]} ac {1 if bits[k] else 0}\n" for k in range(5)))
    runs = ["ac lin 1 1 1", "let c_ff = -imag(i(vvc)" + "".join(f" + i(vsh{k})" for k in on) +
            ") / (2*pi) * 1e15", 'echo "ext_c_vc_held = $&c_ff"', "alter @vvc[acmag]=0"]
    runs += [f"alter @vsh{k}[acmag]=0" for k in on]
    for k in range(5):
        runs += [f"alter @vsh{k}[acmag]=1", "ac lin 1 1 1", f"let c_ff = -imag(i(vsh{k})) / (2*pi) * 1e15",
                 f'echo "ext_c_s{k}_held = $&c_ff"', f"alter @vsh{k}[acmag]=0"]
    held = held[:held.index(".control")] + ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"
    f.update(figs(ngspice(held)))
    print(f"# {corner}, {vdd} V, {temp} C, code {code:05b}: V(vc) = {vvc*1e3:.1f} mV, V(d) = {vd*1e3:.1f} mV, "
          f"V(x) = {vx*1e3:.1f} mV, "
          "V(s0..s4) - V(x) = " + " ".join(f"{(f[f'v_s{k}'] - vx)*1e3:.3f}" for k in range(5)) + " mV")
    # 2) devices, group by group, at that operating point (schematic)
    sk_on = dict(enumerate(vs))
    core = split_core(ext)
    meters = ["m2", "m3", "m1f", "sw", "mc", "su"]
    srcs = [f"Vvc vcs 0 dc {vvc} ac 1", f"Vd d 0 dc {vd}", f"Vx x 0 dc {vx}"]
    for g in meters:
        srcs.append(f"Vm_vc_{g} vcs vc_{g} 0")
    for k in range(5):
        srcs.append(f"Vs{k} s{k}s 0 dc {sk_on[k]} ac 1")
        for g in ("m1", "sw"):
            srcs.append(f"Vm_s{k}_{g} s{k}s s{k}_{g} 0")
    srcs += ["Vm_ota vcs vc_ota 0", "Vm_buf vcs vc_buf 0"]
    names = [f"vc_{g}" for g in meters] + [f"s{k}_{g}" for k in range(5) for g in ("m1", "sw")] + ["ota", "buf"]
    ech = "\n".join(f'let c_{n} = imag(i(vm_{n})) / (2*pi*1) * 1e15\necho "dev_{n} = $&c_{n}"' for n in names)
    # again with vc held, each s_k driven alone (the s_k are joined by no device): C(s_k)'s switches as the
    # extracted view's held C(s_k) sees them
    ech += "\nalter @vvc[acmag]=0\nac lin 1 1 1\n" + "\n".join(
        f'let c_h{k} = imag(i(vm_s{k}_sw)) / (2*pi*1) * 1e15\necho "devh_s{k}_sw = $&c_h{k}"' for k in range(5))
    deck = head + core + top.format(v=vdd, pins=pins) + "\n".join(srcs) + """
xcore vdd 0 d x trim0 trim1 trim2 trim3 trim4 vc_m2 vc_m3 vc_m1f vc_sw vc_mc vc_su """ + \
        " ".join(f"s{k}_m1 s{k}_sw" for k in range(5)) + """ core_split
xota vdd 0 vc_ota vr g pt mode recava_ota
xbuf vdd 0 vc_buf vref vref pb mode recava_buf
.control
set num_threads=1
ac lin 1 1 1
""" + ech + "\n.endc\n.end\n"
    got = figs(ngspice(deck))
    dev = {k[4:]: v for k, v in got.items() if k.startswith("dev_")}
    devh = {k[5:]: v for k, v in got.items() if k.startswith("devh_")}
    # 3) wells by the card, 4) wiring from the extraction
    hdr = (ROOT / "build/recava_wells.spice").read_text()
    wells = {m.group(1): (float(m.group(3)), float(m.group(4)))
             for m in re.finditer(r"^\*\s+(\w+): (\d+), ([\d.]+), ([\d.]+)$", hdr, re.M)}
    s = (0.0003824 + CJ_SCALE[corner]) / 0.0003824
    # the card's temperature law (tlevc = 1, tref = 30 C): cj and cjsw scale by (1 + cta or ctp * dT), pb and php
    # fall by tpb or tphp * dT
    dt = temp - 30.0
    cj, cjsw = 0.3824 * s * (1 + 0.0016157 * dt), 0.3743 * s * (1 + 0.0008 * dt)
    pb, php = 0.58758 - 0.0025003 * dt, 0.5348 - 0.001675 * dt

    ascale = float(re.search(r"area times ([\d.]+)", hdr).group(1))

    def well(net, vr):
        a, p = wells[net]
        ca = a * cj * (1 + vr / pb) ** -0.33982
        cp = p * cjsw * (1 + vr / php) ** -0.23357
        return a, p, ca, cp

    def view_less_card(net, vr):
        """what the simulated view holds of an island's area term (Magic's linear C_MAGIC plus the card on ascale
        of the area) less the card's on the whole area: zero at 0.7 V reverse at tt, where ascale is set"""
        a, p, ca, cp = well(net, vr)
        return a * C_MAGIC - (1 - ascale) * ca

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

    print(f"# pw2dn card at {corner}, {temp} C: cj = {cj:.4f} fF/um^2, cjsw = {cjsw:.4f} fF/um (zero bias), "
          f"pb = {pb:.4f} V, php = {php:.4f} V")
    total = {"vc": 0.0}
    a, p, ca, cp = well("vc", vx - vvc)
    parts = [("M2 (5 x 15/5, gate + drain)", dev["vc_m2"]), ("M3 (0.84/16, gate + drain)", dev["vc_m3"]),
             ("M1 fixed units (22, two off dummies)", dev["vc_m1f"]), ("switch MN_k on vc (5)", dev["vc_sw"]),
             ("cascode MC (gate)", dev["vc_mc"]), ("start-up lift (MK gate, MPU source)", dev["vc_su"]),
             (f"vc islands: {a:.1f} um^2 x cj, {p:.1f} um x cjsw at {vx - vvc:.2f} V", ca + cp),
             ("OTA input gate", dev["ota"]), ("buffer input gate", dev["buf"]),
             ("wiring (extracted, less Magic's area term)", wiring(on_vc) - C_MAGIC * sum(wells[n][0] for n in on_vc)),
             ("Magic's linear area term 0.12 fF/um^2 (counted in the islands above)", 0.0)]
    for k in range(5):
        a, p, ca, cp = well(f"s{k}", vx - sk_on[k])
        # C(s_k) alone, every other net held (the extracted view's ext_c_sK_held): its units, its switches with
        # vc held, its islands, and its wiring to every other net
        w_all = sum(v for (x, y), v in pair.items() if f"s{k}" in (x, y)) - C_MAGIC * a
        c_sk = dev[f"s{k}_m1"] + devh[f"s{k}_sw"] + ca + cp + w_all
        e_sk = f[f"ext_c_s{k}_held"]
        print(f"hand_c_s{k} = {c_sk:.1f}   # units {dev[f's{k}_m1']:.1f}, switches {devh[f's{k}_sw']:.1f}, "
              f"islands {ca + cp:.1f} ({a:.1f} um^2, {p:.1f} um, {abs(vx - sk_on[k]):.2f} V), wiring {w_all:.1f}")
        print(f"ext_c_s{k}_held = {e_sk:.1f}   # extracted view, s{k} driven alone, every other net held")
        v_sk = c_sk + view_less_card(f"s{k}", vx - sk_on[k])
        print(f"diff_s{k}_pct = {(e_sk - c_sk) / c_sk * 100:.2f}")
        print(f"view_c_s{k} = {v_sk:.1f}   # the count with the islands' area term as the view holds it "
              f"(0.12 fF/um^2 + {ascale:.3f} x the card)")
        print(f"diff_view_s{k}_pct = {(e_sk - v_sk) / v_sk * 100:.2f}")
        if bits[k]:
            # on vc: driven with vc, so its switches' and wiring's share towards vc and the other groups on vc
            # carries no current; its wiring to nets off vc is in the wiring line below
            parts.append((f"group {k} on vc: units, switches, islands", dev[f"s{k}_m1"] + dev[f"s{k}_sw"] + ca + cp))
    for name, c in parts:
        print(f"#   {c:7.1f} fF  {name}")
        total["vc"] += c
    print(f"hand_c_vc = {total['vc']:.1f}   # d and x held, as counted")
    print(f"ext_c_vc_held = {f['ext_c_vc_held']:.1f}   # extracted view, vc driven, d and x held")
    print(f"diff_pct = {(f['ext_c_vc_held'] - total['vc']) / total['vc'] * 100:.2f}")
    v_vc = total["vc"] + view_less_card("vc", vx - vvc) + sum(view_less_card(f"s{k}", vx - sk_on[k]) for k in on)
    print(f"view_c_vc = {v_vc:.1f}   # the count with the islands' area term as the view holds it")
    print(f"diff_view_pct = {(f['ext_c_vc_held'] - v_vc) / v_vc * 100:.2f}")
    print(f"ext_c_vc = {f['ext_c_vc']:.1f}   # extracted view as bench tau (d and x free)")


if __name__ == "__main__":
    main()
