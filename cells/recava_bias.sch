v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recava_bias: fast-mode bias (pb diode, leakage floor, native follower + xhigh_po resistor, mode switch)} -560 -680 0 0 0.4 0.4 {}
T {in Recava: g from recava_ota (out), vr to its inn; pb feeds recava_buf, pt the OTA tail} -560 -630 0 0 0.25 0.25 {}
T {MPB[1:4]: pb diode units (buffer contract): W2 L2,
4 separate devices; deep weak inversion 1.5 nA..150 nA} 200 -540 0 0 0.2 0.2 {}
T {MNF[1:88]: leakage floor = start seed: 88 separate lvt W20 L0.5
at V_GS = 0 (drain on yb, MCB's source), 16 pA each at tt 27 C -> ~1.4 nA;
L0.5 (not 0.15): no DIBL/short-channel Vt roll-off, so the
ss 0 C .. ff 70 C spread is ~280:1 instead of ~4000:1} -560 -530 0 0 0.2 0.2 {}
T {RPT: pt = pb through ~15 kohm xhigh_po (L2): no DC current;
keeps the OTA tail gate line a separate net and
isolates its kick from the buffer pb line} 520 -360 0 0 0.2 0.2 {}
T {MSW: mode switch in the follower drain (NMOS, gate = mode,
no inverter needed): on = strong inversion, drop << headroom;
off: pA leak, whole fast path off <= 0.2 nA at tt 27 C} 200 -250 0 0 0.2 0.2 {}
T {MFOL: native follower W1 L0.9 (kit L max): V_GS -0.08..+0.09 V
at 157 nA, so g ~ vc and g_margin >= 260 mV at all corners (R3);
needs the drain switch since it cannot be turned off by its gate} 200 -130 0 0 0.2 0.2 {}
T {RF1..RF4: fast current set: 4 x xhigh_po 0.35 x 58 um in series
= 1.70 Mohm (model at tt) -> vc/R = 156 nA at vc = 0.266 V;
L 64 -> 58 when vc fell from 0.28 to 0.26 V (curvature repair)
and the fast GBW at ss fell to 285 kHz (budget 300);
4 segments for layout folding and matched ends} 320 20 0 0 0.2 0.2 {}
T {CW1..CW4: estimated wire capacitance,
1 fF per internal net (estimate, not a device)} 320 200 0 0 0.2 0.2 {}
N -560 -560 20 -560 {lab=vdd}
N 20 -560 160 -560 {lab=vdd}
N 20 -560 20 -510 {lab=vdd}
N 20 -480 160 -480 {lab=vdd}
N 160 -560 160 -480 {lab=vdd}
N -20 -480 -60 -480 {lab=pb}
N -60 -480 -60 -420 {lab=pb}
N -60 -420 20 -420 {lab=pb}
N 20 -450 20 -420 {lab=pb}
N 20 -420 20 -380 {lab=pb}
N -300 -380 20 -380 {lab=pb}
N 20 -380 400 -380 {lab=pb}
N 400 -380 880 -380 {lab=pb}
N 400 -380 400 -350 {lab=pb}
N 20 -380 20 -270 {lab=pb}
N -300 -310 -300 -270 {lab=vss}
N -340 -340 -360 -340 {lab=vss}
N -360 -340 -360 -270 {lab=vss}
N -360 -270 -300 -270 {lab=vss}
N -300 -340 -180 -340 {lab=vss}
N -180 -340 -180 -270 {lab=vss}
N -300 -270 -180 -270 {lab=vss}
N 400 -290 400 -260 {lab=pt}
N 400 -260 880 -260 {lab=pt}
N 380 -320 350 -320 {lab=vss}
N -560 -240 -20 -240 {lab=mode}
N 20 -240 140 -240 {lab=vss}
N 140 -240 140 -80 {lab=vss}
N 20 -80 140 -80 {lab=vss}
N 20 -210 20 -190 {lab=nd}
N 20 -190 20 -110 {lab=nd}
N -80 -190 20 -190 {lab=nd}
N -560 -80 -20 -80 {lab=g}
N 20 -50 20 -40 {lab=vr}
N 20 -40 20 -30 {lab=vr}
N 20 -40 880 -40 {lab=vr}
N 20 30 20 50 {lab=r1}
N 20 50 20 70 {lab=r1}
N 20 50 220 50 {lab=r1}
N 20 130 20 150 {lab=r2}
N 20 150 20 170 {lab=r2}
N 20 150 220 150 {lab=r2}
N 20 230 20 250 {lab=r3}
N 20 250 20 270 {lab=r3}
N 20 250 220 250 {lab=r3}
N 20 330 20 380 {lab=vss}
N 0 0 -40 0 {lab=vss}
N 0 100 -40 100 {lab=vss}
N 0 200 -40 200 {lab=vss}
N 0 300 -40 300 {lab=vss}
N -40 0 -40 100 {lab=vss}
N -40 100 -40 200 {lab=vss}
N -40 200 -40 300 {lab=vss}
N -40 300 -40 380 {lab=vss}
N 220 110 280 110 {lab=vss}
N 220 210 280 210 {lab=vss}
N 220 310 280 310 {lab=vss}
N 280 110 280 210 {lab=vss}
N 280 210 280 310 {lab=vss}
N 280 310 280 380 {lab=vss}
N -560 380 -40 380 {lab=vss}
N -40 380 20 380 {lab=vss}
N 20 380 280 380 {lab=vss}
C {iopin.sym} -560 -560 0 1 {name=p0 lab=vdd}
C {iopin.sym} -560 380 0 1 {name=p1 lab=vss}
C {ipin.sym} -560 -240 0 0 {name=p2 lab=mode}
C {ipin.sym} -560 -80 0 0 {name=p3 lab=g}
C {opin.sym} 880 -40 0 0 {name=p4 lab=vr}
C {opin.sym} 880 -380 0 0 {name=p5 lab=pb}
C {opin.sym} 880 -260 0 0 {name=p6 lab=pt}
C {lab_pin.sym} -240 -270 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -320 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -130 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=nd}
C {lab_wire.sym} 120 50 0 0 {name=l6 sig_type=std_logic lab=r1}
C {lab_wire.sym} 120 150 0 0 {name=l7 sig_type=std_logic lab=r2}
C {lab_wire.sym} 120 250 0 0 {name=l8 sig_type=std_logic lab=r3}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MPB[1:4] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -340 0 0 {name=MNF[1:88] L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -80 0 0 {name=MFOL L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 0 0 0 {name=RF1 L=58 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 100 0 0 {name=RF2 L=58 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 200 0 0 {name=RF3 L=58 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 300 0 0 {name=RF4 L=58 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -320 0 0 {name=RPT L=2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {capa.sym} -80 -160 0 0 {name=CW1 m=1 value=1f}
C {capa.sym} 220 80 0 0 {name=CW2 m=1 value=1f}
C {capa.sym} 220 180 0 0 {name=CW3 m=1 value=1f}
C {capa.sym} 220 280 0 0 {name=CW4 m=1 value=1f}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -500 -420 0 0 {name=MCB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -480 -450 0 1 {name=lcb1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -520 -420 0 0 {name=lcb2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -390 0 1 {name=lcb3 sig_type=std_logic lab=yb}
C {lab_pin.sym} -480 -420 0 1 {name=lcb4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -370 0 1 {name=lcb5 sig_type=std_logic lab=yb}
T {MCB: native cascode W4 L0.5, gate on vss, between the floor MNF and pb: the 88 leakers' drain junctions and
gate overlaps (about 1 pF to vss) hang on yb (about 0.3 to 0.45 V, set by MCB's V_GS at the floor current),
so that pb no longer lags vdd at 1 kHz: in slow mode at ss pb carried 0.34 of the ripple and every pb current
source 0.66 of it in its V_SG (psrr_1k 27.8 dB at ss). W4 L0.5: W1 L0.9 dropped the slow-mode current
(design notes, item 40)} -560 -760 0 0 0.2 0.2 {}
T {CPB: 22 x 22 um MIM (about 1 pF) from pb to vdd, top plate on pb, bottom plate (substrate parasitic) on vdd:
gives back the capacitance that MCB took off pb, for the mode edges (without it the rise read 5.9 to 6.3 %),
but to vdd, so that pb still follows the supply (item 40)} -900 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -420 0 0 {name=CPB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -640 -450 0 0 {name=lcp1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -640 -390 0 0 {name=lcp2 sig_type=std_logic lab=vdd}
