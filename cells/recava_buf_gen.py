#!/usr/bin/env python3
"""Generator of recava_buf.sch and recava_buf.sym (the output buffer of Recava), from a device table.

The two files are the OUTPUT of this script: edit this file, not them, and run  python3 cells/recava_buf_gen.py
from the project's root. Its defaults are the current sizes (first cut, then the mode-edge repair); NAME=value arguments override them while
exploring, and such a run must not be committed.
"""
import sys
import os
CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "recava_buf")
PORTS = ["vdd", "vss", "inp", "inn", "out", "pb", "mode"]
MOSX = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
P = dict(tail_units=4, load_units=18, ls_units=6, ls_W=0.75, ls_L=1, o1_dummies=1, rl_L=60, rl_n=4, sw_W=1, sw_L=0.5, pair_W=32, pair_L=0.5, mir_W=2, mir_L=8, drv_W=3, drv_L=1,
         cc_W=15.9, cc_L=15.9, xn_W=15.4, xn_L=0.15, xp_W=4.4, xp_L=0.15)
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
    model = {"p": "pfet_01v8", "n": "nfet_01v8", "pl": "pfet_01v8_lvt"}[kind]
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 {MOSX} model={model} spiceprefix=X}}")
    if kind in ("p", "pl"):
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
note(-400, -660, "Mode edges (every current steps by 100 while Cc holds its voltage): Cc's bottom plate sits on ls = out + V_GS(MLS), and MLS runs at MN3's current density, so ls and o1 step together and Cc needs no charge from stage 1; MND matches o1's capacitance to d1's; RL delays the load behind stage 1 at a rise, and MSL (gate on mode) bypasses RL in slow mode so that at a fall the load drops at once.")
note(-400, -640, "Units: 4 tail + 18 load + 6 level-shift pb copies = 28 * I_pb/4 = 7*I_pb: 10.6 nA slow, 1.06 uA fast (MLS's current is part of MN3's). CW1..CW4 are wire-capacitance estimates (not extracted).")

# ---- stage 1 tail
for i in range(P["tail_units"]):
    mos(f"MT{i+1}", "p", 0 + 220*i, -300, 2, 2, "tail", "pb", "vdd", "vdd",
        why=(f"tail: {P['tail_units']} pb units = I_pb (fast 150 nA, slow 1.5 nA); L=2 matches the bias diode" if i == 0 else None))
# input pair (body at vdd: keeps the surface potential pinned when the tail node moves at a mode edge)
mos("MP1", "p", 0, 0, P["pair_W"], P["pair_L"], "o1", "inp", "tail", "vdd",
    why=f"inp side: W*L={P['pair_W']*P['pair_L']:.0f} um2 for offset (MC sigma ~2.5 mV); W/L={P['pair_W']/P['pair_L']:.0f}: 75 nA stays weak inversion; short L: inversion charge ~L^2, so the mode-edge charge on inp stays small (2.2 fC at tt), which MXN and MXP cancel; body vdd: no gate-body swing at mode edges")
mos("MP2", "p", 600, 0, P["pair_W"], P["pair_L"], "d1", "inn", "tail", "vdd", why="inn side: copy of MP1")
# NMOS mirror
mos("MN1", "n", 600, 300, P["mir_W"], P["mir_L"], "d1", "d1", "vss", "vss",
    why=f"mirror diode: W*L={P['mir_W']*P['mir_L']} um2 for offset; long L so its density sets the driver's gate voltage")
mos("MN2", "n", 0, 300, P["mir_W"], P["mir_L"], "o1", "d1", "vss", "vss", why="mirror output: copy of MN1")
# o1's capacitance to ground matched to d1's: when every current scales at a mode edge, MP2's step charges (or
# discharges) the mirror gates on d1 before MN2 follows, and the same charge arrives on o1 as an MP1 - MN2 excess;
# with equal capacitance on o1 it moves o1 by the same step as d1 (which is the step that MN3 needs), not Cc
for i in range(P["o1_dummies"]):
    mos(f"MND{i+1}", "n", 300 + 220*i, 500, P["mir_W"], P["mir_L"], "vss", "o1", "vss", "vss",
        why=(f"o1 gate load: {P['o1_dummies']} copies of the mirror device (W{P['mir_W']} L{P['mir_L']}), gate on o1, channel on vss; o1 sits at d1's level, so their gate charge is MN1+MN2's at every corner and mode: the mode-edge charge that d1's mirror gates take from MP2 is matched on o1" if i == 0 else None))
# stage 2
ratio = 2*(P["load_units"]+P["ls_units"])/P["tail_units"] * (P["mir_W"]/P["mir_L"])
mos("MN3", "n", 1200, 300, P["drv_W"], P["drv_L"], "out", "o1", "vss", "vss",
    why=f"driver: W/L={P['drv_W']/P['drv_L']:.2f} ~ 2*I2/Itail*(W/L)mirror={ratio:.2f} (zero systematic offset); short L keeps C(o1) small for p2")
PBL = "pbl" if P["rl_L"] > 0 else "pb"
def res(name, x, y, a, b, L, why=None):
    lines.append(f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={L} model=res_xhigh_po_0p35 spiceprefix=X mult=1}}")
    lab(x, y-30, a); lab(x, y+30, b); lab(x-20, y, "vss", right=False)
    if why: note(x+30, y-20, why)
rn = ["pb"] + [f"pbl{k+1}" for k in range(P["rl_n"] - 1)] + ["pbl"]
for k in range(P["rl_n"] if P["rl_L"] > 0 else 0):
    res(f"RL{k+1}", 2400 + 200*k, -700, rn[k], rn[k+1], P["rl_L"],
        why=(f"load-line delay: {P['rl_n']} x xhigh_po 0.35 x {P['rl_L']} um with the second stage's gates: at a mode rise the load current follows pb about 1 us behind the tail, which is when the first stage (tail, pair, mirror d1) has its new level, so the load does not lead the driver; no DC current" if k == 0 else None))
if P["rl_L"] > 0 and P["sw_W"] > 0:
    mos("MSL", "pl", 2400, -1000, P["sw_W"], P["sw_L"], "pbl", "mode", "pb", "vdd",
        why=f"mode bypass of RL: lvt PMOS W{P['sw_W']} L{P['sw_L']}, gate on mode (no inverter needed): on in slow mode, so at a mode fall the load current drops with the tail at once (a lagging load would lift out); off in fast mode, where RL carries no DC current; lvt so that it still turns on with pb at its ss fast level (0.63 V)")
for i in range(P["load_units"]):
    mos(f"ML{i+1}", "p", 1200 + 220*(i % 8), -700 - 200*(i//8), 2, 2, "out", PBL, "vdd", "vdd",
        why=(f"2nd-stage load: {P['load_units']} pb units straight into out, plus {P['ls_units']} through MLS = {(P['load_units']+P['ls_units'])/4:.0f}*I_pb in MN3; gm2/gm1=2*I2/Itail={2*(P['load_units']+P['ls_units'])/P['tail_units']:.0f} puts p2 well above GBW" if i == 0 else None))
for i in range(P["ls_units"]):
    mos(f"MLY{i+1}", "p", 1200 + 220*i, -1500, 2, 2, "ls", PBL, "vdd", "vdd",
        why=(f"level-shift feed: {P['ls_units']} pb units into ls, then through MLS into out (part of MN3's current, no extra supply current)" if i == 0 else None))
mos("MLS", "n", 2000, 300, P["ls_W"], P["ls_L"], "ls", "ls", "out", "vss",
    why=f"level-shift diode ls = out + V_GS: W/L={P['ls_W']/P['ls_L']:.2f} = MN3's W/L * {P['ls_units']}/{P['load_units']+P['ls_units']}, the driver's own current density, so ls moves with o1 by the same V_GS step when every current scales at a mode edge and Cc's voltage stays put (no slewing of Cc by stage 1: the rise overshoot and fall dip). 1/gm of MLS in series with Cc is a tracking nulling resistor: LHP zero near gm2/(3 Cc)")
cap("CC", 900, 0, "o1", "ls", f"Miller Cc ~{2e-3*(P['cc_W']+0.15)*(P['cc_L']+0.15):.2f} pF MIM: GBW=gm1/Cc >= 300 kHz fast at ss with 2.2 pF (buffer_loop), the level shift ls adds a LHP zero so PM is 74..85 deg over corners and modes; top plate on o1, bottom plate (m3, substrate parasitic) on the low-impedance ls", P["cc_W"], P["cc_L"])
# mode-edge charge cancellation on inp. When every current scales by ~100, MP1's source (tail) and drain (o1) rise and
# its gate takes charge from vc: an overlap part (fixed by the gate edges) and a part that grows with MP1's inversion
# level (more at ff and hot, less at ss and cold). pb falls by a step that tracks the tail's (1.61..1.68 times it at
# ss, tt, ff: both are V_SG steps of pfet_01v8 at a current ratio set by the bias block). Two MOS capacitors from inp
# to pb return the charge, each tracking one part; no MIM (a MIM moves +-20 % with the cap corner, not with the
# transistors):
mos("MXN", "n", 1400, 0, P["xn_W"], P["xn_L"], "pb", "inp", "pb", "vss",
    why=f"charge cancel, overlap part: nfet W{P['xn_W']} L{P['xn_L']}, gate on inp, S/D on pb: V_GS = vc - pb < 0 at every corner and mode, so the channel never forms and only the gate-edge overlap (bias and corner independent, about 0.12 fF/um) couples pb's step into inp; minimum L keeps its gate area (a quiet load on vc) small")
mos("MXP", "p", 1700, 0, P["xp_W"], P["xp_L"], "pb", "inp", "pb", "vdd",
    why=f"charge cancel, inversion part: pfet W{P['xp_W']} L{P['xp_L']} (the pair's device), gate on inp, S/D on pb, body vdd: V_SG = pb - vc sits near threshold like MP1's, so its charge grows at ff/hot and shrinks at ss/cold as MP1's does; sized with MXN for <= 0.15 fC per edge at ss, tt, ff and the two crossings")
# estimated wire loads
wire_c("CW1", -300, -100, "tail", "2f", "wire estimate (not extracted): tail 2 fF")
wire_c("CW2", -300, 100, "d1", "1f", "wire estimate (not extracted): d1 1 fF")
wire_c("CW3", -300, 300, "o1", "2f", "wire estimate (not extracted): o1 2 fF")
wire_c("CW4", -300, 500, "ls", "2f", "wire estimate (not extracted): ls 2 fF")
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
