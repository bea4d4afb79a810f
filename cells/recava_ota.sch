v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recava_ota: 5T OTA, PMOS pair, NMOS mirror, PMOS tail from pt; out on the inn side} -400 -680 0 0 0.4 0.4 {}
T {in Recava: inp = vc, inn = vr, out = g (the fast-mode bias loop, with recava_bias); mode as the IP's pin} -400 -630 0 0 0.25 0.25 {}
T {tail MT1 + MT2: 2 pb units W2 L2 in series (= W2 L4)
-> 1/8 of I_pb by construction:
20 nA fast, 0.2 nA slow at tt 27 C} 220 -540 0 0 0.2 0.2 {}
T {CW1..CW3: estimated wire capacitance,
1 fF per internal net (estimate)} 220 -400 0 0 0.2 0.2 {}
T {pair M1 M2 lvt W1 L2: lvt keeps cs low
(tail headroom at 1.62 V) and its slow/fast
gate charge change small (0.06 fC per mode
edge); L2 for gain/offset; body on nw (quiet,
not vdd, not cs) so no body swing or supply
ripple reaches vc} -400 -300 0 0 0.2 0.2 {}
T {CC: compensation MIM 14x14 um ~0.4 pF;
dominant pole at out (= g): UGF 59..92 kHz,
PM 90 deg over corners; sets 21 us settling at ss} 420 60 0 0 0.2 0.2 {}
T {mirror load M3 M4 lvt W1 L4: lvt puts V(x) near V(out) = g, cutting
systematic offset (vr-vc <= 1.1 %); long for matching; pole well above UGF} -200 190 0 0 0.2 0.2 {}
N -400 -560 20 -560 {lab=vdd}
N 20 -560 160 -560 {lab=vdd}
N 20 -560 20 -510 {lab=vdd}
N 20 -480 160 -480 {lab=vdd}
N 160 -560 160 -480 {lab=vdd}
N 160 -480 160 -300 {lab=vdd}
N 20 -300 160 -300 {lab=vdd}
N 20 -450 20 -420 {lab=tm}
N 20 -420 20 -330 {lab=tm}
N 20 -420 80 -420 {lab=tm}
N -400 -390 -60 -390 {lab=pt}
N -60 -480 -60 -390 {lab=pt}
N -60 -390 -60 -300 {lab=pt}
N -60 -480 -20 -480 {lab=pt}
N -60 -300 -20 -300 {lab=pt}
N 20 -270 20 -240 {lab=cs}
N -140 -240 20 -240 {lab=cs}
N 20 -240 180 -240 {lab=cs}
N 180 -240 260 -240 {lab=cs}
N -140 -240 -140 -150 {lab=cs}
N 180 -240 180 -150 {lab=cs}
N -140 -120 20 -120 {lab=nw}
N 20 -120 180 -120 {lab=nw}
N -400 -120 -180 -120 {lab=inp}
N 220 -120 480 -120 {lab=fb}
N -140 -90 -140 -40 {lab=x}
N -140 -40 -140 0 {lab=x}
N -140 0 -140 30 {lab=x}
N -340 -40 -140 -40 {lab=x}
N -140 0 -60 0 {lab=x}
N -60 0 -60 60 {lab=x}
N -100 60 -60 60 {lab=x}
N -60 60 140 60 {lab=x}
N -340 20 -340 160 {lab=vss}
N -140 60 -240 60 {lab=vss}
N -240 60 -240 160 {lab=vss}
N 180 60 280 60 {lab=vss}
N 280 60 280 160 {lab=vss}
N -140 90 -140 160 {lab=vss}
N 180 90 180 160 {lab=vss}
N 180 -90 180 -20 {lab=out}
N 180 -20 180 30 {lab=out}
N 180 -20 380 -20 {lab=out}
N 380 -20 480 -20 {lab=out}
N 380 40 380 160 {lab=vss}
N -400 160 -340 160 {lab=vss}
N -340 160 -240 160 {lab=vss}
N -240 160 -140 160 {lab=vss}
N -140 160 180 160 {lab=vss}
N 180 160 280 160 {lab=vss}
N 280 160 380 160 {lab=vss}
C {iopin.sym} -400 -560 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p1 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=inp}
C {ipin.sym} 480 -200 0 1 {name=p3 lab=inn}
C {lab_pin.sym} 480 -120 0 1 {name=l30 sig_type=std_logic lab=fb}
C {opin.sym} 480 -20 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -390 0 0 {name=p5 lab=pt}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=mode}
C {lab_wire.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=tm}
C {lab_wire.sym} -60 -240 0 0 {name=l2 sig_type=std_logic lab=cs}
C {lab_wire.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -120 0 0 {name=l4 sig_type=std_logic lab=nw}
C {lab_pin.sym} 80 -360 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -120 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 1 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 60 0 1 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 60 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 10 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {capa.sym} 260 -210 0 0 {name=CW1 m=1 value=1f}
C {capa.sym} -340 -10 0 0 {name=CW2 m=1 value=1f}
C {capa.sym} 80 -390 0 0 {name=CW3 m=1 value=1f}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=MWD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -300 0 0 {name=l21 sig_type=std_logic lab=nw}
C {lab_pin.sym} 640 -300 0 1 {name=l22 sig_type=std_logic lab=nw}
C {lab_pin.sym} 640 -270 0 1 {name=l23 sig_type=std_logic lab=nw}
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 0 {name=MCW L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l24 sig_type=std_logic lab=nw}
C {lab_pin.sym} 840 -330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
T {nw: the pair's n-well, quiet at 1 kHz (M1's gate is on vc; on vdd its gate-over-well
capacitance, 2.6 fF, put supply ripple on vc). MWD, pfet W1 L0.5, source vdd, gate = drain =
body = nw: carries the wells' leakage (fA to 0.1 pA) at a 0.02 to 0.16 V drop, so cs stays
>= 0.57 V reverse-biased to the well in both modes at ss, tt, ff; body on nw so that the
supply ramp lifts nw past cs by the end of the ramp. MCW, nfet W4 L4 (about 0.13 pF to vss):
nw's pole against MWD, <= 1 % of the supply ripple on nw at 1 kHz; holds nw when cs and
out step at a mode edge (M1, M2 junctions about 1 fF)} 540 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MSF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -100 0 0 {name=l42 sig_type=std_logic lab=mode}
C {lab_pin.sym} 640 -70 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MSS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -130 0 1 {name=l45 sig_type=std_logic lab=fb}
C {lab_pin.sym} 800 -100 0 0 {name=l46 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 840 -70 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l50 sig_type=std_logic lab=mode}
C {lab_pin.sym} 640 130 0 1 {name=l51 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 640 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l53 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 800 100 0 0 {name=l54 sig_type=std_logic lab=mode}
C {lab_pin.sym} 840 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {fb, the pair's inverting gate: inn (vr) in fast mode through MSF, the OTA's own output in slow mode through
MSS (modeb from the inverter MIP/MIN), so that in slow mode the OTA follows vc and g waits at vc, near its
fast-mode level, in place of railing at 0.6 V. Without it, the rise closed the follower on a railed g: vr
went to 1.8 times its target within 50 ns and the buffer's bias overshot (design review D1, E4; design
notes, item 43). Nothing is tied to vc or vr, no current flows through R in slow mode, and vc sees only
M1's gate as before. MSF, MSS: 0.42/0.15 (pA through their off channels); MIP/MIN: 0.42/1, static} 540 -20 0 0 0.2 0.2 {}
