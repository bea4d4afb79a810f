v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/recava_buf_gen.py: edit the script, not this file} -400 -600 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=pb}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=mode}
T {recava_buf: PMOS-input two-stage Miller buffer, unity gain at the level above (inn = out).} -400 -700 0 0 0.15 0.15 {}
T {Every bias current is a copy of the pb unit (pfet W=2 L=2, I_pb/4 each): slow 1.5 nA, fast 150 nA. All currents scale together, so GBW/p2 is mode independent.} -400 -680 0 0 0.15 0.15 {}
T {Mode edges (every current steps by 100 while Cc holds its voltage): Cc's bottom plate sits on ls = out + V_GS(MLS), and MLS runs at MN3's current density, so ls and o1 step together and Cc needs no charge from stage 1; MND matches o1's capacitance to d1's; RL delays the load behind stage 1 at a rise, and MSL (gate on mode) bypasses RL in slow mode so that at a fall the load drops at once.} -400 -660 0 0 0.15 0.15 {}
T {Units: 4 tail + 18 load + 6 level-shift pb copies = 28 * I_pb/4 = 7*I_pb: 10.6 nA slow, 1.06 uA fast (MLS's current is part of MN3's). CW1..CW4 are wire-capacitance estimates (not extracted).} -400 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail: 4 pb units = I_pb (fast 150 nA, slow 1.5 nA); L=2 matches the bias diode} 80 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -300 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -270 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 -300 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -270 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -300 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -270 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 -300 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {inp side: W*L=16 um2 for offset (MC sigma ~2.5 mV); W/L=64: 75 nA stays weak inversion; short L: inversion charge ~L^2, so the mode-edge charge on inp stays small (2.2 fC at tt), which MXN and MXP cancel; body vdd: no gate-body swing at mode edges} 80 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {inn side: copy of MP1} 680 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 330 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror diode: W*L=16 um2 for offset; long L so its density sets the driver's gate voltage} 680 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {mirror output: copy of MN1} 80 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MND1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {o1 gate load: 1 copies of the mirror device (W2 L8), gate on o1, channel on vss; o1 sits at d1's level, so their gate charge is MN1+MN2's at every corner and mode: the mode-edge charge that d1's mirror gates take from MP2 is matched on o1} 380 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l39 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {driver: W/L=3.00 ~ 2*I2/Itail*(W/L)mirror=3.00 (zero systematic offset); short L keeps C(o1) small for p2} 1280 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -700 0 0 {name=RL1 L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -730 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2400 -670 0 1 {name=l42 sig_type=std_logic lab=pbl1}
C {lab_pin.sym} 2380 -700 0 0 {name=l43 sig_type=std_logic lab=vss}
T {load-line delay: 4 x xhigh_po 0.35 x 60 um with the second stage's gates: at a mode rise the load current follows pb about 1 us behind the tail, which is when the first stage (tail, pair, mirror d1) has its new level, so the load does not lead the driver; no DC current} 2430 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 -700 0 0 {name=RL2 L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -730 0 1 {name=l44 sig_type=std_logic lab=pbl1}
C {lab_pin.sym} 2600 -670 0 1 {name=l45 sig_type=std_logic lab=pbl2}
C {lab_pin.sym} 2580 -700 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 -700 0 0 {name=RL3 L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -730 0 1 {name=l47 sig_type=std_logic lab=pbl2}
C {lab_pin.sym} 2800 -670 0 1 {name=l48 sig_type=std_logic lab=pbl3}
C {lab_pin.sym} 2780 -700 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -700 0 0 {name=RL4 L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -730 0 1 {name=l50 sig_type=std_logic lab=pbl3}
C {lab_pin.sym} 3000 -670 0 1 {name=l51 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2980 -700 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1000 0 0 {name=MSL L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 1 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 -970 0 1 {name=l54 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2380 -1000 0 0 {name=l55 sig_type=std_logic lab=mode}
C {lab_pin.sym} 2420 -1000 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {mode bypass of RL: lvt PMOS W1 L0.5, gate on mode (no inverter needed): on in slow mode, so at a mode fall the load current drops with the tail at once (a lagging load would lift out); off in fast mode, where RL carries no DC current; lvt so that it still turns on with pb at its ss fast level (0.63 V)} 2480 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -700 0 0 {name=l59 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1220 -700 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2nd-stage load: 18 pb units straight into out, plus 6 through MLS = 6*I_pb in MN3; gm2/gm1=2*I2/Itail=12 puts p2 well above GBW} 1280 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -700 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -730 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -670 0 1 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 -700 0 0 {name=l63 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1440 -700 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -700 0 0 {name=ML3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -730 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -670 0 1 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -700 0 0 {name=l67 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1660 -700 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -700 0 0 {name=ML4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -730 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -670 0 1 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 1840 -700 0 0 {name=l71 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1880 -700 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -700 0 0 {name=ML5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -670 0 1 {name=l74 sig_type=std_logic lab=out}
C {lab_pin.sym} 2060 -700 0 0 {name=l75 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2100 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=ML6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -670 0 1 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 2280 -700 0 0 {name=l79 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2320 -700 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -700 0 0 {name=ML7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -730 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -670 0 1 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 -700 0 0 {name=l83 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2540 -700 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -700 0 0 {name=ML8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 -730 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -670 0 1 {name=l86 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 -700 0 0 {name=l87 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2760 -700 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=ML9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -870 0 1 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -900 0 0 {name=l91 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1220 -900 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -900 0 0 {name=ML10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -930 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -870 0 1 {name=l94 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 -900 0 0 {name=l95 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1440 -900 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -900 0 0 {name=ML11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -870 0 1 {name=l98 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -900 0 0 {name=l99 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1660 -900 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -900 0 0 {name=ML12 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -870 0 1 {name=l102 sig_type=std_logic lab=out}
C {lab_pin.sym} 1840 -900 0 0 {name=l103 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1880 -900 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -900 0 0 {name=ML13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -930 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -870 0 1 {name=l106 sig_type=std_logic lab=out}
C {lab_pin.sym} 2060 -900 0 0 {name=l107 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2100 -900 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=ML14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -930 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -870 0 1 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} 2280 -900 0 0 {name=l111 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2320 -900 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -900 0 0 {name=ML15 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -930 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -870 0 1 {name=l114 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 -900 0 0 {name=l115 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2540 -900 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -900 0 0 {name=ML16 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 -930 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -870 0 1 {name=l118 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 -900 0 0 {name=l119 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2760 -900 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=ML17 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1070 0 1 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -1100 0 0 {name=l123 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1220 -1100 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -1100 0 0 {name=ML18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -1130 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -1070 0 1 {name=l126 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 -1100 0 0 {name=l127 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1440 -1100 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1500 0 0 {name=MLY1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1530 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1470 0 1 {name=l130 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1180 -1500 0 0 {name=l131 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1220 -1500 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {level-shift feed: 6 pb units into ls, then through MLS into out (part of MN3's current, no extra supply current)} 1280 -1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -1500 0 0 {name=MLY2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -1530 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -1470 0 1 {name=l134 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1400 -1500 0 0 {name=l135 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1440 -1500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1500 0 0 {name=MLY3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -1530 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -1470 0 1 {name=l138 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1620 -1500 0 0 {name=l139 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1660 -1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -1500 0 0 {name=MLY4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -1530 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -1470 0 1 {name=l142 sig_type=std_logic lab=ls}
C {lab_pin.sym} 1840 -1500 0 0 {name=l143 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 1880 -1500 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -1500 0 0 {name=MLY5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -1530 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -1470 0 1 {name=l146 sig_type=std_logic lab=ls}
C {lab_pin.sym} 2060 -1500 0 0 {name=l147 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2100 -1500 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1500 0 0 {name=MLY6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -1530 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -1470 0 1 {name=l150 sig_type=std_logic lab=ls}
C {lab_pin.sym} 2280 -1500 0 0 {name=l151 sig_type=std_logic lab=pbl}
C {lab_pin.sym} 2320 -1500 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MLS L=1 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l153 sig_type=std_logic lab=ls}
C {lab_pin.sym} 2020 330 0 1 {name=l154 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 300 0 0 {name=l155 sig_type=std_logic lab=ls}
C {lab_pin.sym} 2020 300 0 1 {name=l156 sig_type=std_logic lab=vss}
T {level-shift diode ls = out + V_GS: W/L=0.75 = MN3's W/L * 6/24, the driver's own current density, so ls moves with o1 by the same V_GS step when every current scales at a mode edge and Cc's voltage stays put (no slewing of Cc by stage 1: the rise overshoot and fall dip). 1/gm of MLS in series with Cc is a tracking nulling resistor: LHP zero near gm2/(3 Cc)} 2080 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l157 sig_type=std_logic lab=o1}
C {lab_pin.sym} 900 30 0 1 {name=l158 sig_type=std_logic lab=ls}
T {Miller Cc ~0.52 pF MIM: GBW=gm1/Cc >= 300 kHz fast at ss with 2.2 pF (buffer_loop), the level shift ls adds a LHP zero so PM is 74..85 deg over corners and modes; top plate on o1, bottom plate (m3, substrate parasitic) on the low-impedance ls} 940 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MXN L=0.15 W=15.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l159 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 30 0 1 {name=l160 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l161 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 0 0 1 {name=l162 sig_type=std_logic lab=vss}
T {charge cancel, overlap part: nfet W15.4 L0.15, gate on inp, S/D on pb: V_GS = vc - pb < 0 at every corner and mode, so the channel never forms and only the gate-edge overlap (bias and corner independent, about 0.12 fF/um) couples pb's step into inp; minimum L keeps its gate area (a quiet load on vc) small} 1480 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MXP L=0.15 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l163 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 30 0 1 {name=l164 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1680 0 0 0 {name=l165 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1720 0 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {charge cancel, inversion part: pfet W4.4 L0.15 (the pair's device), gate on inp, S/D on pb, body vdd: V_SG = pb - vc sits near threshold like MP1's, so its charge grows at ff/hot and shrinks at ss/cold as MP1's does; sized with MXN for <= 0.15 fC per edge at ss, tt, ff and the two crossings} 1780 -20 0 0 0.15 0.15 {}
C {capa.sym} -300 -100 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} -300 -130 0 1 {name=l167 sig_type=std_logic lab=tail}
C {lab_pin.sym} -300 -70 0 1 {name=l168 sig_type=std_logic lab=vss}
T {wire estimate (not extracted): tail 2 fF} -270 -110 0 0 0.15 0.15 {}
C {capa.sym} -300 100 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} -300 70 0 1 {name=l169 sig_type=std_logic lab=d1}
C {lab_pin.sym} -300 130 0 1 {name=l170 sig_type=std_logic lab=vss}
T {wire estimate (not extracted): d1 1 fF} -270 90 0 0 0.15 0.15 {}
C {capa.sym} -300 300 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} -300 270 0 1 {name=l171 sig_type=std_logic lab=o1}
C {lab_pin.sym} -300 330 0 1 {name=l172 sig_type=std_logic lab=vss}
T {wire estimate (not extracted): o1 2 fF} -270 290 0 0 0.15 0.15 {}
C {capa.sym} -300 500 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} -300 470 0 1 {name=l173 sig_type=std_logic lab=ls}
C {lab_pin.sym} -300 530 0 1 {name=l174 sig_type=std_logic lab=vss}
T {wire estimate (not extracted): ls 2 fF} -270 490 0 0 0.15 0.15 {}
