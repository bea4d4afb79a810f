#!/usr/bin/env python3
"""Generator of recava_core.sch (the reference core leaf of Recava).

recava_core.sch is the OUTPUT of this script: do not edit the .sch by hand,
edit this file and run   python3 recava_core_gen.py   in /work/main/cells.
It types out the unit array (86 separate M1 units, 5 M2 units, no m=) with
net labels on the device pins, the trim switches, the well diodes and the
estimated wire loads, and puts the size reasons as notes beside each group.

Core: V(vc) = threshold difference between a zero-V_GS lvt leaker array M1
(N units, N = 20 + code) and a long-L 5 V diode M2 carrying its current, with a long regular-threshold
1.8 V diode M3 beside M2 that takes out most of the curvature (design notes, curvature).
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "recava_core.sch")

N_FIXED = 20               # fixed M1 units on vc
GROUPS = [1, 2, 4, 8, 16]  # trim group k: 2^k units, N = 20 + code
UNIT_AREA_UM2 = 20.0       # p-well/deep-n-well estimate per M1 unit (until drawn)
UNIT_PERIM_UM = 18.0
C_WIRE = "1f"              # estimated wire load per internal net (until extracted)
C_START = None             # MIM start-up cap vdd->vc: None = not needed, the well diodes overshoot vc (see note)
C_D_MIM = (18, 18)         # MIM d->vss, W x L um: ~660 fF, d must start below its final value (see note)

AD = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
      "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

lines = []
pcount = [0]


def lab(x, y, net, flip):
    pcount[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pcount[0]} sig_type=std_logic lab={net}}}")


def note(text, x, y, size=0.3):
    lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(sym, name, x, y, W, L, model, d, g, s, b, pmos=False):
    lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 "
                 f"{AD} model={model} spiceprefix=X}}")
    top, bot = (s, d) if pmos else (d, s)
    lab(x + 20, y - 30, top, 1)
    lab(x - 20, y, g, 0)
    lab(x + 20, y + 30, bot, 1)
    lab(x + 20, y, b, 1)


def diode(name, x, y, anode, cathode, n_units):
    a = UNIT_AREA_UM2 * n_units
    p = UNIT_PERIM_UM * n_units
    # the kit's pw2dn junction (recava_pw2dn: the kit's card with rs = 0, written from $PDK_ROOT by
    # spice/make_pw2dn.py, since the kit's 2e-12 ohm breaks KCL in ngspice). Area in um^2, perim in um:
    # the card scales cj by 1e-12 and cjsw by 1e-6 (checked by a run)
    lines.append(f"C {{recava_pw2dn.sym}} {x} {y} 0 0 {{name={name} "
                 f"area={a:g} perim={p:g} spiceprefix=X}}")
    lab(x, y + 30, anode, 0)
    lab(x, y - 30, cathode, 0)


def capa(name, x, y, p, m, value):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
    lab(x, y - 30, p, 0)
    lab(x, y + 30, m, 0)


lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
note("Written by recava_core_gen.py (same folder): do not edit by hand, edit the script and rerun it.",
     -400, -1000, 0.4)
note("recava_core: V(vc) = V_T(M2, 5 V nfet L=5) - V_T(M1, lvt) set by N = 20 + code zero-V_GS lvt leakers into a long-L diode (M2 || M3).",
     -400, -960, 0.3)

# ports
for i, (pin, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vc")] +
                               [("ipin", f"trim{k}") for k in range(5)]):
    lines.append(f"C {{{pin}.sym}} -380 {-880 + 30 * i} 0 0 {{name=p{i} lab={net}}}")

# shield MS
mos("nfet_g5v0d10v5", "MS", 0, -820, 2, 1, "nfet_g5v0d10v5", "vdd", "vdd", "d", "vss")
note("MS shield 2/1 5V diode: holds d ~0.7 V below vdd (line regulation), picoamps, no headroom need", 60, -860)

# M2 diode, 5 units
for i in range(5):
    mos("nfet_g5v0d10v5", f"M2_{i}", 700 + 140 * i, -820, 15, 5, "nfet_g5v0d10v5", "vc", "vc", "vss", "vss")
note("M2 5x 15/5 (W 75 total): long L raises V_T so the zero-TC V(vc) is ~0.28 V; W sets the ratio to M1 (TC trim point)",
     700, -900)
mos("nfet_01v8", "M3", 1500, -820, 0.84, 16, "nfet_01v8", "vc", "vc", "vss", "vss")
note("M3 0.84/16 regular nfet diode beside M2: its threshold and slope move with temperature unlike the 5 V M2's, so the",
     1540, -900)
note("current's share between them shifts over 0..70 C and bends vc the other way: the trimmed bow falls from 1.8 to 0.4 mV",
     1540, -870)
note("(block runs, continuous trim, tt); L=12 0.69 mV, L=16 0.40 mV; W 0.84 for matching (sigma V_T ~1.4 mV)", 1540, -840)
note("its ~450 fF gate area is most of C(vc): tau = C(vc) n U_T / I_M1, 6.4 ms at ss 0 C code 0 (tau bench)", 700, -870)

# fixed M1 units on vc
X0, Y0, DX, DY, PER_ROW = 0, -600, 140, 140, 12
note("M1 fixed 20x 4/0.5 lvt at V_GS=0 on vc: N = 20 + code units, zero TC near N=32 at tt, 40 ss, 24 ff (with M3)",
     X0, Y0 - 80)
for i in range(N_FIXED):
    mos("nfet_01v8_lvt", f"M1_{i}", X0 + DX * (i % PER_ROW), Y0 + DY * (i // PER_ROW), 4, 0.5,
        "nfet_01v8_lvt", "d", "vc", "vc", "vc")
y = Y0 + DY * ((N_FIXED + PER_ROW - 1) // PER_ROW) + 80

# trim groups
for k, n in enumerate(GROUPS):
    s = f"s{k}"
    note(f"trim group {k}: {n}x 4/0.5 lvt in own p-well on {s}; trim{k}=1 puts {s} on vc, =0 on d (V_DS=0, no current)",
         X0, y - 80)
    # switches
    mos("nfet_01v8", f"MN{k}", -300, y, 0.42, 1, "nfet_01v8", s, f"trim{k}", "vc", "vss")
    # park switch: an NMOS from s_k to d on the complement of trim_k. A PMOS here (the first cut) put its
    # gate-induced drain leakage into vc whenever its group was on (gate at vdd over a drain at vc: 0.12 pA a
    # switch at tt, 0 C, 2.5 % of the core current; review C5); an off NMOS sends its GIDL from d to the substrate
    mos("nfet_01v8", f"MQ{k}", -160, y, 0.42, 1, "nfet_01v8", "d", f"trim{k}_b", s, "vss")
    # the complement, made here (a min 0.42/1 inverter: static, pA of leakage)
    mos("pfet_01v8", f"MIP{k}", -440, y, 0.42, 1, "pfet_01v8", f"trim{k}_b", f"trim{k}", "vdd", "vdd", pmos=True)
    mos("nfet_01v8", f"MIN{k}", -440, y + 70, 0.42, 1, "nfet_01v8", f"trim{k}_b", f"trim{k}", "vss", "vss")
    capa(f"CWB{k}", -20, y + 140, f"trim{k}_b", "vss", C_WIRE)
    for i in range(n):
        mos("nfet_01v8_lvt", f"M1_g{k}_{i}", X0 + DX * (i % PER_ROW), y + DY * (i // PER_ROW), 4, 0.5,
            "nfet_01v8_lvt", "d", s, s, s)
    rows = (n + PER_ROW - 1) // PER_ROW
    diode(f"DW{k}", -300, y + 140, s, "vdd", n)
    capa(f"CW{k}", -160, y + 140, s, "vss", C_WIRE)
    y += DY * max(rows, 2) + 100
note("switches 0.42/1: off leakage into vc is fA (off NMOS sees V_GS = -V(vc)); on resistance irrelevant at pA;", -400, y)
note("the park NMOS MQ only needs to hold s_k near d (no current flows there): weak inversion at ss, 1.62 V is enough", -400, y + 30)

# well diode of the fixed p-well and wire loads
diode("DW", 1500, -600, "vc", "vdd", N_FIXED)
note("DW: p-well of the 20 fixed units to deep n-well on vdd; estimate 20 um^2 + 18 um per unit until drawn;", 1540, -660)
note("its capacitance also couples the vdd ramp onto vc so vc starts above its final value", 1540, -630)
note("DW0..DW4: each trim group's own p-well, same per-unit estimate. area/perim are um^2/um (kit card scales cj by 1e-12:", 1540, -300)
note("20 um^2 + 18 um gives ~10 fF at 1.5 V reverse; in m^2 the diode would be 1e12 too small). Simulate with an rs = 0 copy", 1540, -270)
note("of the kit card: its rs/area ~1e-12 ohm breaks KCL in ngspice (uA of false current, false operating points).", 1540, -240)
note("Well perimeter is summed per unit (a pessimistic estimate): a shared outline is ~5x shorter, about -90 fF on vc.", 1540, -210)
capa("CWvc", 1700, -600, "vc", "vss", C_WIRE)
capa("CWd", 1850, -600, "d", "vss", C_WIRE)
note("CW*: estimated wire load 1 fF per internal net (vc, d, s0..s4) until extracted", 1540, -530)
# d hold-down MIM (top plate c0 on d, bottom plate c1 on vss)
lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 2100 -600 0 0 {{name=CD model=cap_mim_m3_1 "
             f"W={C_D_MIM[0]} L={C_D_MIM[1]} MF=1 spiceprefix=X}}")
lab(2100, -630, "d", 0)
lab(2100, -570, "vss", 0)
note("CD MIM 18x18 (~660 fF) d->vss: the off groups' well diodes (up to 31 units, ~300 fF) couple d up to ~vdd on the ramp;", 1540, -480)
note("d can then only fall at I_M1/C, and its fall pulls vc below its final value through the M1 drain junctions for ms.", 1540, -450)
note("CD makes d start below its final value at every code so MS pulls it up fast and vc settles from above. Sized: 300 fF not", 1540, -420)
note("enough at ss 0 C code 0 (d started 1.19 V > 0.96 V final), 600 fF started 0.86 V; 660 fF for margin. Adds nothing on vc.", 1540, -390)
note("No MIM vdd->vc: the well diodes alone take vc to ~0.63 V on the ramp (ss 0 C code 0), above its 0.26 V final value.", 1540, -350)
if C_START:
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 2000 -600 0 0 {{name=CST model=cap_mim_m3_1 "
                 f"W={C_START[0]} L={C_START[1]} MF=1 spiceprefix=X}}")
    lab(2000, -630, "vdd", 0)
    lab(2000, -570, "vc", 0)

with open(OUT, "w") as f:
    f.write("\n".join(lines) + "\n")
print("wrote", OUT)
