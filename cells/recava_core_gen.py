#!/usr/bin/env python3
"""Generator of recava_core.sch (the reference core leaf of Recava).

recava_core.sch is the OUTPUT of this script: do not edit the .sch by hand,
edit this file and run   python3 cells/recava_core_gen.py   (make schematics).
It types out the unit array (54 separate M1 devices: 22 fixed units, the trim groups' 30 units of W 4 and
group 0's two half units of W 2; 5 M2 units; no m=) with
net labels on the device pins and the trim switches, and puts the size reasons
as notes beside each group. Devices only: this is the schematic that LVS compares
with the drawn core (layout/core.tcl). The p-well to deep-n-well junctions, which
SKY130's Magic extraction writes as no device, sit beside the core in the top
level (recava_wells, written by layout/core.tcl from the drawn wells); the wire
loads come from the extraction. Ports d and s0..s4 exist for those junctions.

Core: V(vc) = threshold difference between a zero-V_GS lvt leaker array M1
(N units, N = 22 + code) and a long-L 5 V diode M2 carrying its current, with a long regular-threshold
1.8 V diode M3 beside M2 that takes out most of the curvature (design notes, items 19 and 20).
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "recava_core.sch")

N_FIXED = 22               # fixed M1 units on vc: 22 puts the zero-TC codes mid-range (design notes, item 41)
GROUPS = [1, 2, 4, 8, 16]  # trim group k: 2^k units, N = 22 + code
# group 0's one unit is drawn as two half units (W 2) in two mirrored islands, so that it too shares the
# array's centroid; every other unit is W 4
HALF_LSB = True
C_START = None             # MIM start-up cap vdd->vc: None = not needed, the well diodes overshoot vc (see note)
C_D_MIM = (18, 18)         # MIM d->vss, W x L um: ~660 fF, d must start below its final value (see note)
# the drawn stress of every leakage unit (sa, sb in um, BSIM4's length of diffusion; ngspice's scale applies, so no
# unit suffix): every unit finger stands in one island outline (layout/core.tcl, the kit's four-finger device
# [dummy, unit, unit, dummy] at L 0.5, gate pitch 0.79, 0.29 of diffusion beyond each end gate) as its second or
# third gate: 0.29 + 0.5 + 0.29 = 1.08 to one diffusion end, 1.08 + 0.79 = 1.87 to the other (the mirror for the
# third gate; the model is symmetric in sa and sb). Design review D8: one pair for every unit.
UNIT_SAB = (1.08, 1.87)
# the off dummies of the one-unit islands (groups 0 and 1, two islands each): in the twin unit's place (third gate,
# sa 1.87, sb 1.08), drain on x (the unit's drain strip), source and body on s_k, gate on vss: off, V_GS = -V(s_k)
# (about -0.25 V, some 1e-3 of a unit's current at V_GS = 0 while the group is on; V_DS = 0 while it is parked).
# Its source is s_k, not x: a device with drain and source both on x took, in Magic's extraction, the whole of x's
# n-diffusion (every M1 drain, 40 um^2) as a junction into group 0's p-well (design notes, item 37). LVS sees it,
# so it is here, W as its island's unit. Every other dummy (the end gates, all terminals on the island's net; the
# row-end islands on vss) is a shorted device that LVS drops and that no simulation would feel.
DUMMY_SAB = (1.87, 1.08)
DUMMY_GROUPS = (0, 1)      # the groups drawn in one-unit islands

L_SW = 0.15                # trim switch MN_k length (see the note at the switches)
L_PARK = 0.15              # park switch MQ_k length (see the note at MQ_k)
MC_WL = (1, 0.9)           # native cascode W, L (see the note at MC)
CPOR = (3, 3)              # start-up lift: MIM vdd -> por, W x L um
MPU_WL = (0.42, 0.5)       # start-up lift: 5 V NMOS vdd -> vc, gate por
MK_WL = (4, 0.5)         # start-up lift: lvt NMOS por -> vss, gate vc
# the lift's level (design review G2): por clamped by a replica of MPU (MPR, the same 0.42/0.5 5 V device, diode
# por -> pcl) over a replica of M2 (M2R: M2R_UNITS of M2's 15/5 unit, diodes pcl -> vss), so that MPU's source stops
# short of vc's final value whatever MK does (see the note at the lift)
M2R_UNITS = 4
# the off groups' park level (design review G1): the parked units themselves feed a diode of M2P_UNITS of M2's 15/5
# unit (park -> vss), so that park sits near vc's level, vc being set the same way by N units into M2's 5 (see the
# note at MQ_k)
M2P_UNITS = 3

AD = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
      "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"")

lines = []
pcount = [0]


def lab(x, y, net, flip):
    pcount[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pcount[0]} sig_type=std_logic lab={net}}}")


def note(text, x, y, size=0.3):
    lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(sym, name, x, y, W, L, model, d, g, s, b, pmos=False, sab=(0, 0)):
    """sab: the drawn (sa, sb) in um, the kit's stress terms (kit notes: written without a unit suffix)."""
    lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult=1 "
                 f"{AD} sa={sab[0]} sb={sab[1]} sd=0 model={model} spiceprefix=X}}")
    top, bot = (s, d) if pmos else (d, s)
    lab(x + 20, y - 30, top, 1)
    lab(x - 20, y, g, 0)
    lab(x + 20, y + 30, bot, 1)
    lab(x + 20, y, b, 1)



lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
note("Written by recava_core_gen.py (same folder): do not edit by hand, edit the script and rerun it.",
     -400, -1000, 0.4)
note("recava_core: V(vc) = V_T(M2, 5 V nfet L=5) - V_T(M1, lvt) set by N = 22 + code zero-V_GS lvt leakers into a long-L diode (M2 || M3).",
     -400, -960, 0.3)

# ports
for i, (pin, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vc")] +
                               [("ipin", f"trim{k}") for k in range(5)] +
                               # well nets, for the junctions beside the core (recava_wells)
                               [("iopin", "d"), ("iopin", "x")] + [("iopin", f"s{k}") for k in range(5)]):
    lines.append(f"C {{{pin}.sym}} -380 {-880 + 30 * i} 0 0 {{name=p{i} lab={net}}}")

# shield MS
mos("nfet_g5v0d10v5", "MS", 0, -820, 2, 1, "nfet_g5v0d10v5", "vdd", "vdd", "d", "vss")
note("MS shield 2/1 5V diode: holds d ~0.7 V below vdd, picoamps, no headroom need", 60, -860)

# native cascode MC between the shield's node d and the M1 drains x
mos("nfet_03v3_nvt", "MC", 300, -820, MC_WL[0], MC_WL[1], "nfet_03v3_nvt", "d", "vc", "x", "vss")
note(f"MC native cascode {MC_WL[0]}/{MC_WL[1]}, gate on vc: at the core's picoamps its V_GS is about -0.25 V, so x, every M1",
     360, -900)
note("drain, sits about 0.2 V above vc whatever d and the supply do (M1's drain-induced barrier lowering no longer sees",
     360, -870)
note("the supply: line regulation). x also carries the deep n-well (design review E3); off groups park on park (G1).",
     360, -840)
note("L 0.9, the kit's longest native (least barrier lowering): M1's V_DS 0.18 to 0.25 V (>= 6 U_T), line 0.15 to 0.17 %/V.",
     360, -810)
note("L 0.5 gave 10 % more current (start-up at ss 14.2 in place of 15.2 ms) but moved the zero-TC code at ff from 7 to 5 (20 fixed units),",
     360, -780)
note("leaving 2 spare codes after 3 sigma of mismatch; the trim range wins (design notes, item 38). Supply rejection the same.",
     360, -750)

# start-up lift, acting only on the supply ramp (design review E1)
lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 300 -1100 0 0 {{name=CPOR model=cap_mim_m3_1 "
             f"W={CPOR[0]} L={CPOR[1]} MF=1 spiceprefix=X}}")
lab(300, -1130, "vdd", 0)
lab(300, -1070, "por", 0)
mos("nfet_g5v0d10v5", "MPU", 500, -1100, MPU_WL[0], MPU_WL[1], "nfet_g5v0d10v5", "vdd", "por", "vc", "vss")
mos("nfet_01v8_lvt", "MK", 700, -1100, MK_WL[0], MK_WL[1], "nfet_01v8_lvt", "por", "vc", "vss", "vss")
note(f"Start-up lift: on the ramp CPOR ({CPOR[0]}x{CPOR[1]} MIM) carries por up with vdd and MPU ({MPU_WL[0]}/{MPU_WL[1]} 5 V NMOS) pulls vc",
     300, -1220)
note("up, no further than the level clamp lets por rise (MPR over M2R, below): it ends short of vc's final level. After the ramp",
     300, -1190)
note("MK holds por at vss: MPU sits at V_GS = -V(vc), its off leakage from vdd goes to the substrate (an NMOS, item 20), and",
     300, -1160)
note("por's ripple is CPOR's against MK's conductance, onto vc only through MPU's gate overlap.", 300, -1130)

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
note("its ~450 fF gate area is most of C(vc): tau = C(vc) n U_T / I_M1 at ss 0 C code 0 (bench tau)", 700, -870)

# fixed M1 units on vc
X0, Y0, DX, DY, PER_ROW = 0, -600, 140, 140, 12
note(f"M1 fixed {N_FIXED}x 4/0.5 lvt at V_GS=0 on vc: N = {N_FIXED} + code units, zero TC near N=38 at tt, 48 ss, 30 ff (with M3, drawn stress)",
     X0, Y0 - 80)
for i in range(N_FIXED):
    mos("nfet_01v8_lvt", f"M1_{i}", X0 + DX * (i % PER_ROW), Y0 + DY * (i // PER_ROW), 4, 0.5,
        "nfet_01v8_lvt", "x", "vc", "vc", "vc", sab=UNIT_SAB)
# 20 of them in two-unit islands, the last 2 in one-unit islands (one a row, layout/core.tcl): each of those has
# its off dummy in the twin's place, as groups 0 and 1 have (see DUMMY_SAB)
FIXED_ONE_UNIT = 2
for isl in range(FIXED_ONE_UNIT):
    j = N_FIXED + isl
    mos("nfet_01v8_lvt", f"M1D_f_{isl}_twin", X0 + DX * (j % PER_ROW), Y0 + DY * (j // PER_ROW), 4, 0.5,
        "nfet_01v8_lvt", "x", "vss", "vc", "vc", sab=DUMMY_SAB)
y = Y0 + DY * ((N_FIXED + FIXED_ONE_UNIT + PER_ROW - 1) // PER_ROW) + 80

# trim groups
for k, n in enumerate(GROUPS):
    s = f"s{k}"
    note(f"trim group {k}: {n} unit(s) of 4/0.5 lvt in p-well islands on {s}; trim{k}=1 puts {s} on vc, =0 on park (near vc)",
         X0, y - 80)
    # switches
    mos("nfet_01v8", f"MN{k}", -300, y, 0.42, L_SW, "nfet_01v8", s, f"trim{k}", "vc", "vss")
    # park switch: an NMOS from s_k to park on the complement of trim_k. A PMOS here (the first cut) put its
    # gate-induced drain leakage into vc whenever its group was on (gate at vdd over a drain at vc: 0.12 pA a
    # switch at tt, 0 C; review C5); an off NMOS sends its GIDL to the substrate. Parked on x (0.21 V above vc) an
    # off group's wells dumped C(s_k) x 0.21 V onto vc at every write (design review G1); parked on vref (the
    # buffer's copy of vc) the start-up at ss took 19.7 ms, the buffer's own start (design notes, item 48). park is
    # the core's own: the parked units conduct from x into M2P, as the on units into M2, so park sits within
    # n U_T ln((N_off / M2P_UNITS) / (N_on / 5)) of vc, less M3's share of vc's current: +0.6 mV at code 15 (the
    # one-LSB write 01111 -> 10000 swaps every group; 2 units gave +12.1 mV there, item 48), +35 mV at code 0 (ss,
    # 0 C, schematic); a write moves C(s_k) x that. The cost: the parked units' current (MC carries
    # all 53 units, 22 + 31, at every code). L 0.15 (L_PARK), the shortest: when MQ_k turns off with MN_k on, half its
    # channel charge lands on vc, about a seventh of what L 1 puts there (channel area); off, it holds
    # only park - vc (tens of mV), so its leakage is fA at any L
    mos("nfet_01v8", f"MQ{k}", -160, y, 0.42, L_PARK, "nfet_01v8", "park", f"trim{k}_b", s, "vss")
    # the complement, made here (a min 0.42/1 inverter: static, pA of leakage)
    mos("pfet_01v8", f"MIP{k}", -440, y, 0.42, 1, "pfet_01v8", f"trim{k}_b", f"trim{k}", "vdd", "vdd", pmos=True)
    mos("nfet_01v8", f"MIN{k}", -440, y + 70, 0.42, 1, "nfet_01v8", f"trim{k}_b", f"trim{k}", "vss", "vss")
    units = [(f"M1_g{k}_{i}", 4) for i in range(n)]
    if k == 0 and HALF_LSB:
        units = [(f"M1_g0_{i}", 2) for i in range(2)]
    for i, (name, w) in enumerate(units):
        mos("nfet_01v8_lvt", name, X0 + DX * (i % PER_ROW), y + DY * (i // PER_ROW), w, 0.5,
            "nfet_01v8_lvt", "x", s, s, s, sab=UNIT_SAB)
    if k in DUMMY_GROUPS:
        # per island (two): the off dummy in the twin's place (see DUMMY_SAB)
        w = units[0][1]
        for isl in range(2):
            j = len(units) + isl
            mos("nfet_01v8_lvt", f"M1D_g{k}_{isl}_twin", X0 + DX * (j % PER_ROW), y + DY * (j // PER_ROW), w,
                0.5, "nfet_01v8_lvt", "x", "vss", s, s, sab=DUMMY_SAB)
    rows = (n + PER_ROW - 1) // PER_ROW
    y += DY * max(rows, 2) + 100
note("switches 0.42/1: off leakage into vc is fA (off NMOS sees V_GS = -V(vc)); on resistance irrelevant at pA;", -400, y)
note("the park NMOS MQ holds s_k on park and carries the parked units' pA: weak inversion at ss, 1.62 V is enough", -400, y + 30)

note("Drawn (layout/core.tcl): two rows of p-well islands, row B row A turned about the centre, every unit in a [D U U D] island or", 1540, -690)
note("a one-unit [D U Doff D] one (groups 0, 1 and two fixed units), one deep n-well", 1540, -660)
note("on x (design review E3). The islands' junctions to it are recava_wells beside this cell (ports x, vc, s0..s4): LVS compares devices only.", 1540, -630)
# d hold-down MIM (top plate c0 on d, bottom plate c1 on vss)
lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 2100 -600 0 0 {{name=CD model=cap_mim_m3_1 "
             f"W={C_D_MIM[0]} L={C_D_MIM[1]} MF=1 spiceprefix=X}}")
lab(2100, -630, "d", 0)
lab(2100, -570, "vss", 0)
note("CD MIM 18x18 (~660 fF) d->vss, sized in the first cut (wells on a deep n-well on vdd): the off groups' well diodes coupled d up to ~vdd on the ramp;", 1540, -480)
note("d can then only fall at I_M1/C, and its fall pulls vc below its final value through the M1 drain junctions for ms.", 1540, -450)
note("CD makes d start below its final value at every code so MS pulls it up fast and vc settles from above. Sized: 300 fF not", 1540, -420)
note("enough at ss 0 C code 0 (d started 1.19 V > 0.96 V final), 600 fF started 0.86 V; 660 fF for margin. Adds nothing on vc.", 1540, -390)
note("Drawn, deep n-well on d: d ends the 10 us ramp at 0.58 V and rises to 0.96 V, vc peaks 26 mV above final (ss 0 C code 0).", 1540, -370)
note("No MIM vdd->vc: the island junctions (recava_wells) couple the ramp onto vc.", 1540, -350)
if C_START:
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 2000 -600 0 0 {{name=CST model=cap_mim_m3_1 "
                 f"W={C_START[0]} L={C_START[1]} MF=1 spiceprefix=X}}")
    lab(2000, -630, "vdd", 0)
    lab(2000, -570, "vc", 0)

# the start-up lift's level clamp (design review G2; drawn beside the lift), typed last so that the labels above keep
# their numbers
mos("nfet_g5v0d10v5", "MPR", 900, -1100, MPU_WL[0], MPU_WL[1], "nfet_g5v0d10v5", "por", "por", "pcl", "vss")
for i in range(M2R_UNITS):
    mos("nfet_g5v0d10v5", f"M2R_{i}", 1100 + 140 * i, -1100, 15, 5, "nfet_g5v0d10v5", "pcl", "pcl", "vss", "vss")
note(f"Level clamp: por <= V_GS(MPR) + V_GS(M2R) at CPOR's current, MPR a copy of MPU and M2R {M2R_UNITS} of M2's 15/5 units, so MPU's",
     300, -1400)
note("source stops short of vc's final value, by level and not by MK's strength (the lift had let go 58 % above it on a 10 us ramp",
     300, -1370)
note("and fired again on every fast supply return: design review G2). Sized at ss, 0 C, code 00000, schematic (item 49): 1 / 2 / 3 /",
     300, -1340)
note("4 / 6 units: start-up 15.4 / 8.8 / 11.4 / 12.5 / 13.5 ms, after the dip 13.3 / 6.9 / 0.97 / 0.96 / 0.95 ms (1 and 2 let the lift",
     300, -1310)
note("fire again on the return). 4 units: twice the 2 that fire. MK still holds por at vss once settled; the clamp then carries nothing.",
     300, -1280)

# the park level (design review G1; drawn in the clamp's row, left of M2R), typed last as the clamp
for i in range(M2P_UNITS):
    mos("nfet_g5v0d10v5", f"M2P_{i}", 1100 + 140 * (M2R_UNITS + 1 + i), -1100, 15, 5, "nfet_g5v0d10v5", "park", "park",
        "vss", "vss")
note(f"Park level: M2P {M2P_UNITS} of M2's 15/5 units, diodes, fed by the parked units (N_off = 31 - code) as M2 (with M3) by the on ones",
     300, -1520)
note("(N_on = 22 + code): park - vc +0.6 mV at code 15, +35 mV at code 0 (ss, 0 C; 2 units: +12.1 mV at 15, item 48);",
     300, -1490)
note("with no group off (code 31) it carries nothing and falls toward vss, but then no group is parked on it.", 300, -1460)

with open(OUT, "w") as f:
    f.write("\n".join(lines) + "\n")
print("wrote", OUT)
