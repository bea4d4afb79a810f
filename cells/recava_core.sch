v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by recava_core_gen.py (same folder): do not edit by hand, edit the script and rerun it.} -400 -1000 0 0 0.4 0.4 {}
T {recava_core: V(vc) = V_T(M2, 5 V nfet L=5) - V_T(M1, lvt) set by N = 20 + code zero-V_GS lvt leakers into a long-L diode (M2 || M3).} -400 -960 0 0 0.3 0.3 {}
C {iopin.sym} -380 -880 0 0 {name=p0 lab=vdd}
C {iopin.sym} -380 -850 0 0 {name=p1 lab=vss}
C {iopin.sym} -380 -820 0 0 {name=p2 lab=vc}
C {ipin.sym} -380 -790 0 0 {name=p3 lab=trim0}
C {ipin.sym} -380 -760 0 0 {name=p4 lab=trim1}
C {ipin.sym} -380 -730 0 0 {name=p5 lab=trim2}
C {ipin.sym} -380 -700 0 0 {name=p6 lab=trim3}
C {ipin.sym} -380 -670 0 0 {name=p7 lab=trim4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -820 0 0 {name=MS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -850 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -820 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -790 0 1 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -820 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MS shield 2/1 5V diode: holds d ~0.7 V below vdd (line regulation), picoamps, no headroom need} 60 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -820 0 0 {name=M2_0 L=5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -850 0 1 {name=l5 sig_type=std_logic lab=vc}
C {lab_pin.sym} 680 -820 0 0 {name=l6 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -790 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -820 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -820 0 0 {name=M2_1 L=5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -850 0 1 {name=l9 sig_type=std_logic lab=vc}
C {lab_pin.sym} 820 -820 0 0 {name=l10 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 -790 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -820 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -820 0 0 {name=M2_2 L=5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -850 0 1 {name=l13 sig_type=std_logic lab=vc}
C {lab_pin.sym} 960 -820 0 0 {name=l14 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 -790 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -820 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -820 0 0 {name=M2_3 L=5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 -850 0 1 {name=l17 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1100 -820 0 0 {name=l18 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1140 -790 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -820 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -820 0 0 {name=M2_4 L=5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -850 0 1 {name=l21 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1240 -820 0 0 {name=l22 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1280 -790 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -820 0 1 {name=l24 sig_type=std_logic lab=vss}
T {M2 5x 15/5 (W 75 total): long L raises V_T so the zero-TC V(vc) is ~0.28 V; W sets the ratio to M1 (TC trim point)} 700 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -820 0 0 {name=M3 L=16 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -850 0 1 {name=l25 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1480 -820 0 0 {name=l26 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 -790 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -820 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M3 0.84/16 regular nfet diode beside M2: its threshold and slope move with temperature unlike the 5 V M2's, so the} 1540 -900 0 0 0.3 0.3 {}
T {current's share between them shifts over 0..70 C and bends vc the other way: the trimmed bow falls from 1.8 to 0.4 mV} 1540 -870 0 0 0.3 0.3 {}
T {(block runs, continuous trim, tt); L=12 0.69 mV, L=16 0.40 mV; W 0.84 for matching (sigma V_T ~1.4 mV)} 1540 -840 0 0 0.3 0.3 {}
T {its ~450 fF gate area is most of C(vc): tau = C(vc) n U_T / I_M1, 6.4 ms at ss 0 C code 0 (tau bench)} 700 -870 0 0 0.3 0.3 {}
T {M1 fixed 20x 4/0.5 lvt at V_GS=0 on vc: N = 20 + code units, zero TC near N=32 at tt, 40 ss, 24 ff (with M3)} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -600 0 0 {name=l30 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 -570 0 1 {name=l31 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 -600 0 1 {name=l32 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -600 0 0 {name=M1_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -630 0 1 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -600 0 0 {name=l34 sig_type=std_logic lab=vc}
C {lab_pin.sym} 160 -570 0 1 {name=l35 sig_type=std_logic lab=vc}
C {lab_pin.sym} 160 -600 0 1 {name=l36 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -600 0 0 {name=M1_2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l37 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 -600 0 0 {name=l38 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 -570 0 1 {name=l39 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 -600 0 1 {name=l40 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -600 0 0 {name=M1_3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l41 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 -600 0 0 {name=l42 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 -570 0 1 {name=l43 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 -600 0 1 {name=l44 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -600 0 0 {name=M1_4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 -600 0 0 {name=l46 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 -570 0 1 {name=l47 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 -600 0 1 {name=l48 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -600 0 0 {name=M1_5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l49 sig_type=std_logic lab=d}
C {lab_pin.sym} 680 -600 0 0 {name=l50 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -570 0 1 {name=l51 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -600 0 1 {name=l52 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -600 0 0 {name=M1_6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l53 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 -600 0 0 {name=l54 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 -570 0 1 {name=l55 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 -600 0 1 {name=l56 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -600 0 0 {name=M1_7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l57 sig_type=std_logic lab=d}
C {lab_pin.sym} 960 -600 0 0 {name=l58 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 -570 0 1 {name=l59 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 -600 0 1 {name=l60 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -600 0 0 {name=M1_8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -630 0 1 {name=l61 sig_type=std_logic lab=d}
C {lab_pin.sym} 1100 -600 0 0 {name=l62 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1140 -570 0 1 {name=l63 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1140 -600 0 1 {name=l64 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -600 0 0 {name=M1_9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l65 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 -600 0 0 {name=l66 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1280 -570 0 1 {name=l67 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1280 -600 0 1 {name=l68 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -600 0 0 {name=M1_10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l69 sig_type=std_logic lab=d}
C {lab_pin.sym} 1380 -600 0 0 {name=l70 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 -570 0 1 {name=l71 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 -600 0 1 {name=l72 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -600 0 0 {name=M1_11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -630 0 1 {name=l73 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 -600 0 0 {name=l74 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1560 -570 0 1 {name=l75 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1560 -600 0 1 {name=l76 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -460 0 0 {name=M1_12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l77 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -460 0 0 {name=l78 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 -430 0 1 {name=l79 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 -460 0 1 {name=l80 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -460 0 0 {name=M1_13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -490 0 1 {name=l81 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -460 0 0 {name=l82 sig_type=std_logic lab=vc}
C {lab_pin.sym} 160 -430 0 1 {name=l83 sig_type=std_logic lab=vc}
C {lab_pin.sym} 160 -460 0 1 {name=l84 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -460 0 0 {name=M1_14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -490 0 1 {name=l85 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 -460 0 0 {name=l86 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 -430 0 1 {name=l87 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 -460 0 1 {name=l88 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -460 0 0 {name=M1_15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -490 0 1 {name=l89 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 -460 0 0 {name=l90 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 -430 0 1 {name=l91 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 -460 0 1 {name=l92 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -460 0 0 {name=M1_16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -490 0 1 {name=l93 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 -460 0 0 {name=l94 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 -430 0 1 {name=l95 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 -460 0 1 {name=l96 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -460 0 0 {name=M1_17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l97 sig_type=std_logic lab=d}
C {lab_pin.sym} 680 -460 0 0 {name=l98 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -430 0 1 {name=l99 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -460 0 1 {name=l100 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -460 0 0 {name=M1_18 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -490 0 1 {name=l101 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 -460 0 0 {name=l102 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 -430 0 1 {name=l103 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 -460 0 1 {name=l104 sig_type=std_logic lab=vc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -460 0 0 {name=M1_19 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -490 0 1 {name=l105 sig_type=std_logic lab=d}
C {lab_pin.sym} 960 -460 0 0 {name=l106 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 -430 0 1 {name=l107 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 -460 0 1 {name=l108 sig_type=std_logic lab=vc}
T {trim group 0: 1x 4/0.5 lvt in own p-well on s0; trim0=1 puts s0 on vc, =0 on d (V_DS=0, no current)} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l109 sig_type=std_logic lab=s0}
C {lab_pin.sym} -320 -240 0 0 {name=l110 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -280 -210 0 1 {name=l111 sig_type=std_logic lab=vc}
C {lab_pin.sym} -280 -240 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 -240 0 0 {name=MP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -270 0 1 {name=l113 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 -240 0 0 {name=l114 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -140 -210 0 1 {name=l115 sig_type=std_logic lab=s0}
C {lab_pin.sym} -140 -240 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=M1_g0_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l117 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -240 0 0 {name=l118 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -210 0 1 {name=l119 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -240 0 1 {name=l120 sig_type=std_logic lab=s0}
C {recava_pw2dn.sym} -300 -100 0 0 {name=DW0 area=20 perim=18 spiceprefix=X}
C {lab_pin.sym} -300 -70 0 0 {name=l121 sig_type=std_logic lab=s0}
C {lab_pin.sym} -300 -130 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {capa.sym} -160 -100 0 0 {name=CW0 m=1 value=1f}
C {lab_pin.sym} -160 -130 0 0 {name=l123 sig_type=std_logic lab=s0}
C {lab_pin.sym} -160 -70 0 0 {name=l124 sig_type=std_logic lab=vss}
T {trim group 1: 2x 4/0.5 lvt in own p-well on s1; trim1=1 puts s1 on vc, =0 on d (V_DS=0, no current)} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 140 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 110 0 1 {name=l125 sig_type=std_logic lab=s1}
C {lab_pin.sym} -320 140 0 0 {name=l126 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -280 170 0 1 {name=l127 sig_type=std_logic lab=vc}
C {lab_pin.sym} -280 140 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 140 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 110 0 1 {name=l129 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 140 0 0 {name=l130 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -140 170 0 1 {name=l131 sig_type=std_logic lab=s1}
C {lab_pin.sym} -140 140 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=M1_g1_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l133 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 140 0 0 {name=l134 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 170 0 1 {name=l135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 140 0 1 {name=l136 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 140 0 0 {name=M1_g1_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 110 0 1 {name=l137 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 140 0 0 {name=l138 sig_type=std_logic lab=s1}
C {lab_pin.sym} 160 170 0 1 {name=l139 sig_type=std_logic lab=s1}
C {lab_pin.sym} 160 140 0 1 {name=l140 sig_type=std_logic lab=s1}
C {recava_pw2dn.sym} -300 280 0 0 {name=DW1 area=40 perim=36 spiceprefix=X}
C {lab_pin.sym} -300 310 0 0 {name=l141 sig_type=std_logic lab=s1}
C {lab_pin.sym} -300 250 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {capa.sym} -160 280 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} -160 250 0 0 {name=l143 sig_type=std_logic lab=s1}
C {lab_pin.sym} -160 310 0 0 {name=l144 sig_type=std_logic lab=vss}
T {trim group 2: 4x 4/0.5 lvt in own p-well on s2; trim2=1 puts s2 on vc, =0 on d (V_DS=0, no current)} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 520 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l145 sig_type=std_logic lab=s2}
C {lab_pin.sym} -320 520 0 0 {name=l146 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -280 550 0 1 {name=l147 sig_type=std_logic lab=vc}
C {lab_pin.sym} -280 520 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 520 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 490 0 1 {name=l149 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 520 0 0 {name=l150 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -140 550 0 1 {name=l151 sig_type=std_logic lab=s2}
C {lab_pin.sym} -140 520 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M1_g2_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l153 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 520 0 0 {name=l154 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 550 0 1 {name=l155 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 520 0 1 {name=l156 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 520 0 0 {name=M1_g2_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 490 0 1 {name=l157 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 520 0 0 {name=l158 sig_type=std_logic lab=s2}
C {lab_pin.sym} 160 550 0 1 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 160 520 0 1 {name=l160 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 520 0 0 {name=M1_g2_2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 490 0 1 {name=l161 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 520 0 0 {name=l162 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 550 0 1 {name=l163 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 520 0 1 {name=l164 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 520 0 0 {name=M1_g2_3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l165 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 520 0 0 {name=l166 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 550 0 1 {name=l167 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 520 0 1 {name=l168 sig_type=std_logic lab=s2}
C {recava_pw2dn.sym} -300 660 0 0 {name=DW2 area=80 perim=72 spiceprefix=X}
C {lab_pin.sym} -300 690 0 0 {name=l169 sig_type=std_logic lab=s2}
C {lab_pin.sym} -300 630 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {capa.sym} -160 660 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} -160 630 0 0 {name=l171 sig_type=std_logic lab=s2}
C {lab_pin.sym} -160 690 0 0 {name=l172 sig_type=std_logic lab=vss}
T {trim group 3: 8x 4/0.5 lvt in own p-well on s3; trim3=1 puts s3 on vc, =0 on d (V_DS=0, no current)} 0 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=l173 sig_type=std_logic lab=s3}
C {lab_pin.sym} -320 900 0 0 {name=l174 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -280 930 0 1 {name=l175 sig_type=std_logic lab=vc}
C {lab_pin.sym} -280 900 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 900 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 870 0 1 {name=l177 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 900 0 0 {name=l178 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -140 930 0 1 {name=l179 sig_type=std_logic lab=s3}
C {lab_pin.sym} -140 900 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M1_g3_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l181 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 900 0 0 {name=l182 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 930 0 1 {name=l183 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 900 0 1 {name=l184 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 900 0 0 {name=M1_g3_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 870 0 1 {name=l185 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 900 0 0 {name=l186 sig_type=std_logic lab=s3}
C {lab_pin.sym} 160 930 0 1 {name=l187 sig_type=std_logic lab=s3}
C {lab_pin.sym} 160 900 0 1 {name=l188 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 900 0 0 {name=M1_g3_2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l189 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 900 0 0 {name=l190 sig_type=std_logic lab=s3}
C {lab_pin.sym} 300 930 0 1 {name=l191 sig_type=std_logic lab=s3}
C {lab_pin.sym} 300 900 0 1 {name=l192 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 900 0 0 {name=M1_g3_3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l193 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 900 0 0 {name=l194 sig_type=std_logic lab=s3}
C {lab_pin.sym} 440 930 0 1 {name=l195 sig_type=std_logic lab=s3}
C {lab_pin.sym} 440 900 0 1 {name=l196 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 900 0 0 {name=M1_g3_4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 870 0 1 {name=l197 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 900 0 0 {name=l198 sig_type=std_logic lab=s3}
C {lab_pin.sym} 580 930 0 1 {name=l199 sig_type=std_logic lab=s3}
C {lab_pin.sym} 580 900 0 1 {name=l200 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=M1_g3_5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l201 sig_type=std_logic lab=d}
C {lab_pin.sym} 680 900 0 0 {name=l202 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 930 0 1 {name=l203 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 900 0 1 {name=l204 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=M1_g3_6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l205 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 900 0 0 {name=l206 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 930 0 1 {name=l207 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 900 0 1 {name=l208 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 900 0 0 {name=M1_g3_7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l209 sig_type=std_logic lab=d}
C {lab_pin.sym} 960 900 0 0 {name=l210 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1000 930 0 1 {name=l211 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1000 900 0 1 {name=l212 sig_type=std_logic lab=s3}
C {recava_pw2dn.sym} -300 1040 0 0 {name=DW3 area=160 perim=144 spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=l213 sig_type=std_logic lab=s3}
C {lab_pin.sym} -300 1010 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {capa.sym} -160 1040 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} -160 1010 0 0 {name=l215 sig_type=std_logic lab=s3}
C {lab_pin.sym} -160 1070 0 0 {name=l216 sig_type=std_logic lab=vss}
T {trim group 4: 16x 4/0.5 lvt in own p-well on s4; trim4=1 puts s4 on vc, =0 on d (V_DS=0, no current)} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1280 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1250 0 1 {name=l217 sig_type=std_logic lab=s4}
C {lab_pin.sym} -320 1280 0 0 {name=l218 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -280 1310 0 1 {name=l219 sig_type=std_logic lab=vc}
C {lab_pin.sym} -280 1280 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 1280 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 1250 0 1 {name=l221 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 1280 0 0 {name=l222 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -140 1310 0 1 {name=l223 sig_type=std_logic lab=s4}
C {lab_pin.sym} -140 1280 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=M1_g4_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l225 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1280 0 0 {name=l226 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1310 0 1 {name=l227 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1280 0 1 {name=l228 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1280 0 0 {name=M1_g4_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 1250 0 1 {name=l229 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 1280 0 0 {name=l230 sig_type=std_logic lab=s4}
C {lab_pin.sym} 160 1310 0 1 {name=l231 sig_type=std_logic lab=s4}
C {lab_pin.sym} 160 1280 0 1 {name=l232 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1280 0 0 {name=M1_g4_2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1250 0 1 {name=l233 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 1280 0 0 {name=l234 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 1310 0 1 {name=l235 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 1280 0 1 {name=l236 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1280 0 0 {name=M1_g4_3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l237 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 1280 0 0 {name=l238 sig_type=std_logic lab=s4}
C {lab_pin.sym} 440 1310 0 1 {name=l239 sig_type=std_logic lab=s4}
C {lab_pin.sym} 440 1280 0 1 {name=l240 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1280 0 0 {name=M1_g4_4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l241 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 1280 0 0 {name=l242 sig_type=std_logic lab=s4}
C {lab_pin.sym} 580 1310 0 1 {name=l243 sig_type=std_logic lab=s4}
C {lab_pin.sym} 580 1280 0 1 {name=l244 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1280 0 0 {name=M1_g4_5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l245 sig_type=std_logic lab=d}
C {lab_pin.sym} 680 1280 0 0 {name=l246 sig_type=std_logic lab=s4}
C {lab_pin.sym} 720 1310 0 1 {name=l247 sig_type=std_logic lab=s4}
C {lab_pin.sym} 720 1280 0 1 {name=l248 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1280 0 0 {name=M1_g4_6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l249 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 1280 0 0 {name=l250 sig_type=std_logic lab=s4}
C {lab_pin.sym} 860 1310 0 1 {name=l251 sig_type=std_logic lab=s4}
C {lab_pin.sym} 860 1280 0 1 {name=l252 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1280 0 0 {name=M1_g4_7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1250 0 1 {name=l253 sig_type=std_logic lab=d}
C {lab_pin.sym} 960 1280 0 0 {name=l254 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1000 1310 0 1 {name=l255 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1000 1280 0 1 {name=l256 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1280 0 0 {name=M1_g4_8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l257 sig_type=std_logic lab=d}
C {lab_pin.sym} 1100 1280 0 0 {name=l258 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1140 1310 0 1 {name=l259 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1140 1280 0 1 {name=l260 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1280 0 0 {name=M1_g4_9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l261 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 1280 0 0 {name=l262 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1280 1310 0 1 {name=l263 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1280 1280 0 1 {name=l264 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=M1_g4_10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l265 sig_type=std_logic lab=d}
C {lab_pin.sym} 1380 1280 0 0 {name=l266 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1420 1310 0 1 {name=l267 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1420 1280 0 1 {name=l268 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1280 0 0 {name=M1_g4_11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 1250 0 1 {name=l269 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 1280 0 0 {name=l270 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1560 1310 0 1 {name=l271 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1560 1280 0 1 {name=l272 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1420 0 0 {name=M1_g4_12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l273 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1420 0 0 {name=l274 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1450 0 1 {name=l275 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 1420 0 1 {name=l276 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1420 0 0 {name=M1_g4_13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 1390 0 1 {name=l277 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 1420 0 0 {name=l278 sig_type=std_logic lab=s4}
C {lab_pin.sym} 160 1450 0 1 {name=l279 sig_type=std_logic lab=s4}
C {lab_pin.sym} 160 1420 0 1 {name=l280 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1420 0 0 {name=M1_g4_14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1390 0 1 {name=l281 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 1420 0 0 {name=l282 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 1450 0 1 {name=l283 sig_type=std_logic lab=s4}
C {lab_pin.sym} 300 1420 0 1 {name=l284 sig_type=std_logic lab=s4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1420 0 0 {name=M1_g4_15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1390 0 1 {name=l285 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 1420 0 0 {name=l286 sig_type=std_logic lab=s4}
C {lab_pin.sym} 440 1450 0 1 {name=l287 sig_type=std_logic lab=s4}
C {lab_pin.sym} 440 1420 0 1 {name=l288 sig_type=std_logic lab=s4}
C {recava_pw2dn.sym} -300 1420 0 0 {name=DW4 area=320 perim=288 spiceprefix=X}
C {lab_pin.sym} -300 1450 0 0 {name=l289 sig_type=std_logic lab=s4}
C {lab_pin.sym} -300 1390 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {capa.sym} -160 1420 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} -160 1390 0 0 {name=l291 sig_type=std_logic lab=s4}
C {lab_pin.sym} -160 1450 0 0 {name=l292 sig_type=std_logic lab=vss}
T {switches 0.42/1: off leakage into vc is fA (off NMOS sees V_GS = -V(vc)); on resistance irrelevant at pA} -400 1660 0 0 0.3 0.3 {}
C {recava_pw2dn.sym} 1500 -600 0 0 {name=DW area=400 perim=360 spiceprefix=X}
C {lab_pin.sym} 1500 -570 0 0 {name=l293 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1500 -630 0 0 {name=l294 sig_type=std_logic lab=vdd}
T {DW: p-well of the 20 fixed units to deep n-well on vdd; estimate 20 um^2 + 18 um per unit until drawn;} 1540 -660 0 0 0.3 0.3 {}
T {its capacitance also couples the vdd ramp onto vc so vc starts above its final value} 1540 -630 0 0 0.3 0.3 {}
T {DW0..DW4: each trim group's own p-well, same per-unit estimate. area/perim are um^2/um (kit card scales cj by 1e-12:} 1540 -300 0 0 0.3 0.3 {}
T {20 um^2 + 18 um gives ~10 fF at 1.5 V reverse; in m^2 the diode would be 1e12 too small). Simulate with an rs = 0 copy} 1540 -270 0 0 0.3 0.3 {}
T {of the kit card: its rs/area ~1e-12 ohm breaks KCL in ngspice (uA of false current, false operating points).} 1540 -240 0 0 0.3 0.3 {}
T {Well perimeter is summed per unit (a pessimistic estimate): a shared outline is ~5x shorter, about -90 fF on vc.} 1540 -210 0 0 0.3 0.3 {}
C {capa.sym} 1700 -600 0 0 {name=CWvc m=1 value=1f}
C {lab_pin.sym} 1700 -630 0 0 {name=l295 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1700 -570 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 1850 -600 0 0 {name=CWd m=1 value=1f}
C {lab_pin.sym} 1850 -630 0 0 {name=l297 sig_type=std_logic lab=d}
C {lab_pin.sym} 1850 -570 0 0 {name=l298 sig_type=std_logic lab=vss}
T {CW*: estimated wire load 1 fF per internal net (vc, d, s0..s4) until extracted} 1540 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -600 0 0 {name=CD model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l299 sig_type=std_logic lab=d}
C {lab_pin.sym} 2100 -570 0 0 {name=l300 sig_type=std_logic lab=vss}
T {CD MIM 18x18 (~660 fF) d->vss: the off groups' well diodes (up to 31 units, ~300 fF) couple d up to ~vdd on the ramp;} 1540 -480 0 0 0.3 0.3 {}
T {d can then only fall at I_M1/C, and its fall pulls vc below its final value through the M1 drain junctions for ms.} 1540 -450 0 0 0.3 0.3 {}
T {CD makes d start below its final value at every code so MS pulls it up fast and vc settles from above. Sized: 300 fF not} 1540 -420 0 0 0.3 0.3 {}
T {enough at ss 0 C code 0 (d started 1.19 V > 0.96 V final), 600 fF started 0.86 V; 660 fF for margin. Adds nothing on vc.} 1540 -390 0 0 0.3 0.3 {}
T {No MIM vdd->vc: the well diodes alone take vc to ~0.63 V on the ramp (ss 0 C code 0), above its 0.26 V final value.} 1540 -350 0 0 0.3 0.3 {}
