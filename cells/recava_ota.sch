v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recava_ota: 5T OTA, PMOS pair, NMOS mirror, PMOS tail from pt; out on the inn side} -400 -520 0 0 0.3 0.3 {}
T {written by cells/recava_loop_gen.py: edit the script, not this file} -400 -560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=pt}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tm}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail: 2 pb units W2 L2 in series (= W2 L4) -> 1/8 of I_pb by construction: 20 nA fast, 0.2 nA slow at tt 27 C} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=tm}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 300 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} -220 300 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 330 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pair lvt W1 L2: lvt keeps cs low (tail headroom at 1.62 V) and its slow/fast gate charge change small (0.06 fC per mode edge); L2 for gain/offset; body at vdd so no body swing reaches vc} -140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 sig_type=std_logic lab=cs}
C {lab_pin.sym} 180 300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 330 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 450 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 420 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} -220 450 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 450 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror load lvt W1 L4: lvt puts V(x) near V(out)=g, cutting systematic offset (vr-vc <= 1.1 %); long for matching; pole well above UGF} -140 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 450 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 450 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 330 0 1 {name=l26 sig_type=std_logic lab=vss}
T {compensation MIM 14x14 um ~0.4 pF: dominant pole at out (=g): UGF 59..92 kHz, PM 90 deg over corners; sets 21 us settling at ss} 530 280 0 0 0.15 0.15 {}
C {capa.sym} 700 300 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 700 270 0 0 {name=l27 sig_type=std_logic lab=cs}
C {lab_pin.sym} 700 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 800 300 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 900 300 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 900 270 0 0 {name=l31 sig_type=std_logic lab=tm}
C {lab_pin.sym} 900 330 0 0 {name=l32 sig_type=std_logic lab=vss}
T {CW*: estimated wire capacitance 1 fF per internal net (estimate)} 700 240 0 0 0.15 0.15 {}
