#!/usr/bin/env python3
"""Generator of recava_buf.sch and recava_buf.sym (the output buffer of Recava), from a device table.

The two files are the OUTPUT of this script: edit this file, not them, and run  python3 cells/recava_buf_gen.py
from the project's root. Its defaults are the first-cut sizes; NAME=value arguments override them while
exploring, and such a run must not be committed.
"""
import sys
import os
CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "recava_buf")
PORTS = ["vdd", "vss", "inp", "inn", "out", "pb", "mode"]
MOSX = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
P = dict(tail_units=4, load_units=24, pair_W=32, pair_L=0.5, mir_W=2, mir_L=8, drv_W=3, drv_L=1,
         cc_W=18.5, cc_L=18.5, cx_W=1.92, cx_L=1.92)
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = float(v) if "." in v else type(P[k])(v)

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {written by cells/recava_buf_gen.py: edit the script, not this file} -400 -600 0 0 0.2 0.2 {}"]
n = [0]
def lab(x, y, net, right=True):
    n[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{n[0]} sig_type=std_logic lab={net}}}")
def note(x, y, s):
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.15 0.15 {{}}")
def mos(name, kind, x, y, W, L, d, g, s, b, why=None):
    model = {"p": "pfet_01v8", "n": "nfet_01v8"}[kind]
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 {MOSX} model={model} spiceprefix=X}}")
    if kind == "p":
        lab(x+20, y-30, s); lab(x+20, y+30, d)
    else:
        lab(x+20, y-30, d); lab(x+20, y+30, s)
    lab(x-20, y, g, right=False); lab(x+20, y, b)
    if why: note(x+80, y-20, why)
def cap(name, x, y, top, bot, why, W, L):
    if W <= 0: return
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
    lab(x, y-30, top); lab(x, y+30, bot); note(x+40, y-10, why)
def wire_c(name, x, y, net, val, why):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={val}}}")
    lab(x, y-30, net); lab(x, y+30, "vss"); note(x+30, y-10, why)

# ports
for i, p in enumerate(PORTS):
    kind = "opin" if p == "out" else ("iopin" if p in ("vdd", "vss") else "ipin")
    lines.append(f"C {{{kind}.sym}} -400 {-600 + 30*i} 0 0 {{name=p{i} lab={p}}}")
note(-400, -700, "recava_buf: PMOS-input two-stage Miller buffer, unity gain at the level above (inn = out).")
note(-400, -680, "Every bias current is a copy of the pb unit (pfet W=2 L=2, I_pb/4 each): slow 1.5 nA, fast 150 nA. All currents scale together, so GBW/p2 is mode independent.")
note(-400, -660, "mode is not used inside: the bias block scales I_pb by ~100 and every current here follows it, so one Cc holds the phase margin in both modes (tt: slow 64 deg, fast 63 deg); no switch, hence no switch charge on any node.")
note(-400, -640, "Units: 4 tail + 24 load pb copies = 28 * I_pb/4 = 7*I_pb: 10.6 nA slow, 1.06 uA fast. CW1..CW3 are wire-capacitance estimates (not extracted).")

# ---- stage 1 tail
for i in range(P["tail_units"]):
    mos(f"MT{i+1}", "p", 0 + 220*i, -300, 2, 2, "tail", "pb", "vdd", "vdd",
        why=(f"tail: {P['tail_units']} pb units = I_pb (fast 150 nA, slow 1.5 nA); L=2 matches the bias diode" if i == 0 else None))
# input pair (body at vdd: keeps the surface potential pinned when the tail node moves at a mode edge)
mos("MP1", "p", 0, 0, P["pair_W"], P["pair_L"], "o1", "inp", "tail", "vdd",
    why=f"inp side: W*L={P['pair_W']*P['pair_L']:.0f} um2 for offset (MC sigma ~2.5 mV); W/L={P['pair_W']/P['pair_L']:.0f}: 75 nA stays weak inversion; short L: inversion charge ~L^2, so the mode-edge charge on inp is mostly overlap, which CX cancels; body vdd: no gate-body swing at mode edges")
mos("MP2", "p", 600, 0, P["pair_W"], P["pair_L"], "d1", "inn", "tail", "vdd", why="inn side: copy of MP1")
# NMOS mirror
mos("MN1", "n", 600, 300, P["mir_W"], P["mir_L"], "d1", "d1", "vss", "vss",
    why=f"mirror diode: W*L={P['mir_W']*P['mir_L']} um2 for offset; long L so its density sets the driver's gate voltage")
mos("MN2", "n", 0, 300, P["mir_W"], P["mir_L"], "o1", "d1", "vss", "vss", why="mirror output: copy of MN1")
# stage 2
ratio = 2*P["load_units"]/P["tail_units"] * (P["mir_W"]/P["mir_L"])
mos("MN3", "n", 1200, 300, P["drv_W"], P["drv_L"], "out", "o1", "vss", "vss",
    why=f"driver: W/L={P['drv_W']/P['drv_L']:.2f} ~ 2*I2/Itail*(W/L)mirror={ratio:.2f} (zero systematic offset); short L keeps C(o1) small for p2")
for i in range(P["load_units"]):
    mos(f"ML{i+1}", "p", 1200 + 220*(i % 8), -700 - 200*(i//8), 2, 2, "out", "pb", "vdd", "vdd",
        why=(f"2nd-stage load: {P['load_units']} pb units = {P['load_units']/4:.0f}*I_pb; gm2/gm1=2*I2/Itail={2*P['load_units']/P['tail_units']:.0f} puts p2 and the RHP zero well above GBW" if i == 0 else None))
cap("CC", 900, 0, "o1", "out", f"Miller Cc ~{2e-3*(P['cc_W']+0.15)*(P['cc_L']+0.15):.2f} pF MIM: GBW=gm1/Cc: 343 kHz fast (>=300), PM 61..65 deg over corners; top plate on o1, bottom plate (m3, substrate parasitic) on the low-impedance out", P["cc_W"], P["cc_L"])
# mode-edge charge cancellation on inp: pb falls by dVsg(pb unit) when I_pb rises, the tail/o1 nodes rise by about the
# same weak-inversion dVsg (both ~ n*UT*ln(I_fast/I_slow)); a small MIM from pb to inp returns the charge MP1's gate takes
cap("CX", 1400, 0, "inp", "pb", f"charge cancel: {2e-3*(P['cx_W']+0.15)*(P['cx_L']+0.15)*1000:.1f} fF MIM ~ C(gate MP1 to tail,o1) * dV(tail)/dV(pb), set for equal residue at ss/ff (tt 0.08 fC, ss/ff ~0.2 fC per edge, 4 fC without it); relies on pb being the 4-unit diode of the contract; top plate on inp", P["cx_W"], P["cx_L"])
# estimated wire loads
wire_c("CW1", -300, -100, "tail", "2f", "wire estimate (not extracted): tail 2 fF")
wire_c("CW2", -300, 100, "d1", "1f", "wire estimate (not extracted): d1 1 fF")
wire_c("CW3", -300, 300, "o1", "2f", "wire estimate (not extracted): o1 2 fF")
open(CELL + ".sch", "w").write("\n".join(lines) + "\n")

# symbol
s = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
s += ["L 4 -60 -80 60 -80 {}", "L 4 60 -80 60 80 {}", "L 4 60 80 -60 80 {}", "L 4 -60 80 -60 -80 {}"]
pins = {"vdd": (0, -100, "inout"), "vss": (0, 100, "inout"), "inp": (-80, -40, "in"), "inn": (-80, 0, "in"),
        "out": (80, 0, "out"), "pb": (-80, 40, "in"), "mode": (-80, 60, "in")}
for p in PORTS:
    x, y, d = pins[p]
    s.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={p} dir={d}}}")
    if x < 0: s.append(f"L 7 {x} {y} -60 {y} {{}}"); s.append(f"T {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}")
    elif x > 0: s.append(f"L 7 60 {y} {x} {y} {{}}"); s.append(f"T {{{p}}} 55 {y-6} 0 1 0.15 0.15 {{}}")
    else:
        s.append(f"L 7 0 {y} 0 {(-80 if y < 0 else 80)} {{}}")
        s.append(f"T {{{p}}} 5 {y + (20 if y < 0 else -30)} 0 0 0.15 0.15 {{}}")
s += ["T {@symname} -40 -25 0 0 0.2 0.2 {}", "T {@name} 65 -100 0 0 0.2 0.2 {}"]
open(CELL + ".sym", "w").write("\n".join(s) + "\n")
