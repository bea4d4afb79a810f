#!/usr/bin/env python3
"""Generator of recava_bias.sch/.sym and recava_ota.sch/.sym (the fast-mode bias loop of Recava).

The four files are the OUTPUT of this script: edit this file, not them, and run  python3 cells/recava_loop_gen.py
from the project's root. It types out the devices joined by net labels on their pins, with the reason for each
size as a note beside the device. Its defaults are the first-cut sizes; NAME=value arguments override them while
exploring, and such a run must not be committed.
"""
import sys
P = dict(PMOD='pfet_01v8_lvt', NMOD='nfet_01v8_lvt', 
    NFLOOR=88, WFLOOR=20, LFLOOR=0.5,
    WF=1, LF=0.9,
    LR=58,
    WP=1, LP=2, WN=1, LN=4,
    CCW=14, CCL=14,
)
for a in sys.argv[1:]:
    k, v = a.split('=')
    try: P[k] = int(v)
    except ValueError:
        try: P[k] = float(v)
        except ValueError: P[k] = v
MOSX = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(s): s.lines = []; s.n = 0
    def lab(s, x, y, net, flip=0):
        s.n += 1; s.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{s.n} sig_type=std_logic lab={net}}}")
    def note(s, x, y, t): s.lines.append(f"T {{{t}}} {x} {y} 0 0 0.15 0.15 {{}}")
    def mos(s, x, y, sym, name, W, L, d, g, src, b, note=None):
        model = sym
        s.lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 {MOSX} model={model} spiceprefix=X}}")
        pmos = sym.startswith('pfet')
        top, bot = (src, d) if pmos else (d, src)
        s.lab(x+20, y-30, top, 1); s.lab(x-20, y, g, 0); s.lab(x+20, y+30, bot, 1); s.lab(x+20, y, b, 1)
        if note: s.note(x+60, y-20, note)
    def res(s, x, y, name, L, p, m, b, note=None):
        s.lines.append(f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={L} model=res_xhigh_po_0p35 spiceprefix=X mult=1}}")
        s.lab(x, y-30, p, 1); s.lab(x, y+30, m, 1); s.lab(x-20, y, b, 0)
        if note: s.note(x+30, y-20, note)
    def mim(s, x, y, name, W, L, top, bot, note=None):
        s.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        s.lab(x, y-30, top, 1); s.lab(x, y+30, bot, 1)
        if note: s.note(x+30, y-20, note)
    def capw(s, x, y, name, net, val="1f"):
        s.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={val}}}")
        s.lab(x, y-30, net, 0); s.lab(x, y+30, 'vss', 0)
    def pins(s, ports, x=-400, y=-400):
        for i, p in enumerate(ports):
            s.lines.append(f"C {{iopin.sym}} {x} {y+20*i} 0 0 {{name=p{i} lab={p}}}")
    def write(s, fn, title):
        open(fn, 'w').write(HEAD + f"T {{{title}}} -400 -520 0 0 0.3 0.3 {{}}\n"
                            + "T {written by cells/recava_loop_gen.py: edit the script, not this file} -400 -560 0 0 0.2 0.2 {}\n"
                            + "\n".join(s.lines) + "\n")

def sym(fn, ports):
    h = 40 + 20*len(ports)
    t = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
         f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {h-20} {{}}", f"L 4 60 {h-20} -60 {h-20} {{}}", f"L 4 -60 {h-20} -60 -20 {{}}"]
    for i, p in enumerate(ports):
        y = 20*i
        t.append(f"B 5 -82.5 {y-2.5} -77.5 {y+2.5} {{name={p} dir=inout}}")
        t.append(f"L 7 -80 {y} -60 {y} {{}}")
        t.append(f"T {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}")
    t.append("T {@symname} -50 -40 0 0 0.2 0.2 {}"); t.append("T {@name} 10 -40 0 0 0.2 0.2 {}")
    open(fn, 'w').write("\n".join(t) + "\n")

D = sys.argv[0].rsplit('/', 1)[0]
import os
OUT = os.path.dirname(os.path.abspath(__file__))
# ---------------- recava_bias ----------------
s = Sch()
ports = ['vdd', 'vss', 'mode', 'g', 'vr', 'pb', 'pt']
s.pins(ports)
for i in range(4):
    s.mos(200*i, 0, 'pfet_01v8', f'MPB{i+1}', 2, 2, 'pb', 'pb', 'vdd', 'vdd',
          'pb diode unit (buffer contract): W2 L2, 4 separate; deep weak inversion 1.5 nA..150 nA' if i == 0 else None)
nf = P['NFLOOR']
for i in range(nf):
    s.mos(200*(i % 11), 300 + 120*(i//11), 'nfet_01v8_lvt', f'MNF{i+1}', P['WFLOOR'], P['LFLOOR'], 'pb', 'vss', 'vss', 'vss',
          f'leakage floor = start seed: {nf} x lvt W{P["WFLOOR"]} L{P["LFLOOR"]} at V_GS=0 (drain pb ~1.1 V), 16 pA each at tt 27 C -> ~1.4 nA; L0.5 (not 0.15): no DIBL/short-channel Vt roll-off, so ss 0 C .. ff 70 C spread is ~280:1 instead of ~4000:1' if i == 0 else None)
y0 = 300 + 120*((nf+10)//11) + 100
s.mos(0, y0, 'nfet_01v8', 'MSW', 1, 0.5, 'pb', 'mode', 'nd', 'vss',
      'mode switch in follower drain (NMOS, gate = mode, no inverter needed): on = strong inversion, drop << headroom; off: pA leak, whole fast path off <= 0.2 nA at tt 27 C')
s.mos(0, y0+150, 'nfet_03v3_nvt', 'MFOL', P['WF'], P['LF'], 'nd', 'g', 'vr', 'vss',
      'native follower W1 L0.9 (kit L max): V_GS -0.08..+0.09 V at 157 nA, so g ~ vc and g_margin >= 260 mV at all corners (R3); needs the drain switch since it cannot be turned off by its gate')
rn = ['vr', 'r1', 'r2', 'r3', 'vss']
for i in range(4):
    s.res(400, y0 + 150*i, f'RF{i+1}', P['LR'], rn[i], rn[i+1], 'vss',
          f'fast current set: 4 x xhigh_po 0.35 x {P["LR"]} um in series = 1.70 Mohm (model at tt) -> vc/R = 156 nA at vc = 0.266 V; L 64 -> 58 when vc fell from 0.28 to 0.26 V (curvature repair) and the fast GBW at ss fell to 285 kHz (budget 300); 4 segments for layout folding and matched ends' if i == 0 else None)
s.res(700, y0, 'RPT', 2, 'pb', 'pt', 'vss', 'pt = pb through ~15 kohm xhigh_po (L2): no DC current; keeps the OTA tail gate line a separate net and isolates its kick from the buffer pb line')
for i, n in enumerate(['nd', 'r1', 'r2', 'r3']):
    s.capw(900 + 100*i, y0, f'CW{i+1}', n)
s.note(900, y0-60, 'CW*: estimated wire capacitance 1 fF per internal net (estimate, not a device)')
s.write(f'{OUT}/recava_bias.sch', 'recava_bias: fast-mode bias (pb diode, leakage floor, native follower + xhigh_po resistor, mode switch)')
sym(f'{OUT}/recava_bias.sym', ports)
# ---------------- recava_ota ----------------
s = Sch()
ports = ['vdd', 'vss', 'inp', 'inn', 'out', 'pt']
s.pins(ports)
s.mos(0, 0, 'pfet_01v8', 'MT1', 2, 2, 'tm', 'pt', 'vdd', 'vdd',
      'tail: 2 pb units W2 L2 in series (= W2 L4) -> 1/8 of I_pb by construction: 20 nA fast, 0.2 nA slow at tt 27 C')
s.mos(0, 150, 'pfet_01v8', 'MT2', 2, 2, 'cs', 'pt', 'tm', 'vdd')
s.mos(-200, 300, P['PMOD'], 'M1', P['WP'], P['LP'], 'x', 'inp', 'cs', 'vdd',
      f'pair lvt W{P["WP"]} L{P["LP"]}: lvt keeps cs low (tail headroom at 1.62 V) and its slow/fast gate charge change small (0.06 fC per mode edge); L2 for gain/offset; body at vdd so no body swing reaches vc')
s.mos(200, 300, P['PMOD'], 'M2', P['WP'], P['LP'], 'out', 'inn', 'cs', 'vdd')
s.mos(-200, 450, P['NMOD'], 'M3', P['WN'], P['LN'], 'x', 'x', 'vss', 'vss',
      f'mirror load lvt W{P["WN"]} L{P["LN"]}: lvt puts V(x) near V(out)=g, cutting systematic offset (vr-vc <= 1.1 %); long for matching; pole well above UGF')
s.mos(200, 450, P['NMOD'], 'M4', P['WN'], P['LN'], 'out', 'x', 'vss', 'vss')
s.mim(500, 300, 'CC', P['CCW'], P['CCL'], 'out', 'vss',
      f'compensation MIM {P["CCW"]}x{P["CCL"]} um ~0.4 pF: dominant pole at out (=g): UGF 59..92 kHz, PM 90 deg over corners; sets 21 us settling at ss')
for i, n in enumerate(['cs', 'x', 'tm']):
    s.capw(700 + 100*i, 300, f'CW{i+1}', n)
s.note(700, 240, 'CW*: estimated wire capacitance 1 fF per internal net (estimate)')
s.write(f'{OUT}/recava_ota.sch', 'recava_ota: 5T OTA, PMOS pair, NMOS mirror, PMOS tail from pt; out on the inn side')
sym(f'{OUT}/recava_ota.sym', ports)
