v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recava_buf: PMOS-input two-stage Miller buffer, unity gain at the level above (inn = out)} -800 -1400 0 0 0.4 0.4 {}
T {Every bias current is a copy of the pb unit (pfet W=2 L=2, I_pb/4 each): slow 1.5 nA, fast 150 nA. All currents scale together, so GBW/p2 is mode independent.
Units: 4 tail + 18 load + 6 level-shift = 28 * I_pb/4 = 7*I_pb: 10.6 nA slow, 1.06 uA fast (MLS's current is part of MN3's).
Mode edges (every current steps by 100 while Cc holds its voltage): Cc's bottom plate sits on ls = out + V_GS(MLS), and MLS runs at MN3's current density,
so ls and o1 step together and Cc needs no charge from stage 1; MND matches o1's capacitance to d1's; RL delays the load behind stage 1 at a rise,
and MSL (gate on mode) bypasses RL in slow mode so that at a fall the load drops at once.
Arrays: MT[1:4], ML[1:18] and MLY[1:6] netlist as 4, 18 and 6 separate pfet W=2 L=2 units.} -800 -1340 0 0 0.2 0.2 {}
N -100 -1000 1760 -1000 {lab=vdd}
N -100 -300 1760 -300 {lab=vss}
C {iopin.sym} -100 -1000 0 1 {name=p0 lab=vdd}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vss}
C {ipin.sym} 500 -760 0 0 {name=p2 lab=inp}
C {ipin.sym} -60 -700 0 0 {name=p3 lab=inn}
C {opin.sym} 1740 -540 0 0 {name=p4 lab=out}
C {ipin.sym} -760 -900 0 0 {name=p5 lab=pb}
C {ipin.sym} -760 -680 0 0 {name=p6 lab=mode}
C {sky130_fd_pr/pfet_01v8.sym} 260 -900 0 0 {name=MT[1:4] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -930 280 -1000 {lab=vdd}
N 280 -900 360 -900 {lab=vdd}
N 360 -900 360 -1000 {lab=vdd}
N 280 -870 280 -800 {lab=tail}
T {MT: tail, 4 pb units = I_pb (fast 150 nA,
slow 1.5 nA); L=2 matches the bias diode} 400 -980 0 0 0.2 0.2 {}
N 20 -800 140 -800 {lab=tail}
N 140 -800 280 -800 {lab=tail}
N 280 -800 400 -800 {lab=tail}
C {lab_wire.sym} 220 -800 0 0 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 420 -700 0 1 {name=MP1 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 -730 400 -800 {lab=tail}
N 400 -670 400 -580 {lab=o1}
N 400 -580 400 -480 {lab=o1}
N 400 -700 320 -700 {lab=nw}
C {lab_pin.sym} 320 -700 0 0 {name=l6 sig_type=std_logic lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} 120 -700 0 0 {name=MP2 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -60 -700 100 -700 {lab=inn}
N 140 -730 140 -800 {lab=tail}
N 140 -670 140 -600 {lab=d1}
N 140 -600 140 -540 {lab=d1}
N 140 -540 140 -480 {lab=d1}
N 140 -700 200 -700 {lab=nw}
C {lab_pin.sym} 200 -700 0 1 {name=l5 sig_type=std_logic lab=nw}
T {MP1 (inp), MP2 (inn): W*L=16 um2 for offset (MC sigma
~2.5 mV); W/L=64: 75 nA stays weak inversion; short L:
inversion charge ~L^2, so the mode-edge charge on inp stays
small (2.2 fC at tt), which MXN and MXP cancel; body vdd:
no gate-body swing at mode edges; n-well on nw (quiet), not vdd} -370 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -450 0 1 {name=MN1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -450 0 0 {name=MN2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 -420 140 -300 {lab=vss}
N 140 -450 50 -450 {lab=vss}
N 50 -450 50 -300 {lab=vss}
N 400 -420 400 -300 {lab=vss}
N 400 -450 480 -450 {lab=vss}
N 480 -450 480 -300 {lab=vss}
N 180 -450 240 -450 {lab=d1}
N 240 -450 360 -450 {lab=d1}
N 140 -540 240 -540 {lab=d1}
N 240 -540 240 -450 {lab=d1}
T {MN1 (diode), MN2: mirror, W*L=16 um2 for offset; long L
so its density sets the driver's gate voltage} 0 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 -540 0 0 {name=l13 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -450 0 0 {name=MND1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -330 0 0 {name=MND2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l60 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 -360 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -330 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -300 0 1 {name=l63 sig_type=std_logic lab=vss}
T {MND2: half a copy more (W1 L8) on o1: with MND1 alone o1 rose ahead of d1 when the tail's current
stepped up at a rise (resolved at 20 ns), and MN3 pulled vref 13 to 17 mV low; 1.5 copies keep o1 with d1
(two full copies made the fall's bump 1.3 %; design notes, items 22 and 43)} 790 -380 0 0 0.2 0.2 {}
N 600 -580 600 -450 {lab=o1}
N 600 -450 620 -450 {lab=o1}
N 660 -480 740 -480 {lab=vss}
N 740 -480 740 -450 {lab=vss}
N 660 -450 740 -450 {lab=vss}
N 740 -450 740 -300 {lab=vss}
N 660 -420 660 -300 {lab=vss}
T {MND1: o1 gate load, a copy of the mirror device (W2 L8), gate on o1,
channel on vss. o1 sits at d1's level, so its gate charge follows the
mirror gates' at every corner and mode: the mode-edge charge that d1's
mirror gates take from MP2 is matched on o1, which then steps with d1
(the step that MN3 needs) without drawing on Cc} 790 -540 0 0 0.2 0.2 {}
N 400 -580 530 -580 {lab=o1}
N 530 -580 600 -580 {lab=o1}
N 600 -580 1100 -580 {lab=o1}
N 1100 -580 1500 -580 {lab=o1}
N 1500 -580 1500 -400 {lab=o1}
N 1500 -400 1580 -400 {lab=o1}
C {lab_wire.sym} 720 -580 0 0 {name=l14 sig_type=std_logic lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MN3 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -370 1620 -300 {lab=vss}
N 1620 -400 1720 -400 {lab=vss}
N 1720 -400 1720 -300 {lab=vss}
T {MN3: driver, W/L=3.00 ~ 2*I2/Itail*(W/L)mirror = 3.00
(zero systematic offset); short L keeps C(o1) small for p2} 1800 -420 0 0 0.2 0.2 {}
N 1620 -850 1620 -640 {lab=out}
N 1620 -640 1620 -540 {lab=out}
N 1620 -540 1620 -430 {lab=out}
N 1620 -540 1740 -540 {lab=out}
N -760 -900 -660 -900 {lab=pb}
N -660 -900 -500 -900 {lab=pb}
N -500 -900 240 -900 {lab=pb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 -830 0 0 {name=RL1 L=180 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 -730 0 0 {name=RL2 L=180 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 -630 0 0 {name=RL3 L=180 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -500 -530 0 0 {name=RL4 L=180 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N -500 -900 -500 -860 {lab=pb}
N -500 -800 -500 -760 {lab=pbl1}
N -500 -700 -500 -660 {lab=pbl2}
N -500 -600 -500 -560 {lab=pbl3}
N -500 -500 -500 -460 {lab=pbl}
N -520 -830 -520 -730 {lab=vss}
N -520 -730 -520 -630 {lab=vss}
N -520 -630 -520 -530 {lab=vss}
C {lab_pin.sym} -520 -530 0 0 {name=l2 sig_type=std_logic lab=vss}
N -660 -460 -500 -460 {lab=pbl}
N -500 -460 -440 -460 {lab=pbl}
C {lab_pin.sym} -440 -460 0 1 {name=l3 sig_type=std_logic lab=pbl}
T {RL1..RL4: load-line delay, 4 x xhigh_po 0.35 x 180 um
with the second stage's gates: at a mode rise the
load current follows pb a few us behind the tail,
when stage 1 (tail, pair, mirror d1) has its new level,
so the load does not lead the driver; no DC current.
60 um left the load ahead of MN3 at ss: +17 mV at the
rise resolved at 20 ns (design notes, item 43)} -370 -870 0 0 0.2 0.2 {}
C {lab_wire.sym} -500 -780 0 1 {name=l16 sig_type=std_logic lab=pbl1}
C {lab_wire.sym} -500 -680 0 1 {name=l17 sig_type=std_logic lab=pbl2}
C {lab_wire.sym} -500 -580 0 1 {name=l18 sig_type=std_logic lab=pbl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -680 0 0 {name=MSL L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -760 -680 -700 -680 {lab=mode}
N -660 -710 -660 -900 {lab=pb}
N -660 -650 -660 -460 {lab=pbl}
N -660 -680 -620 -680 {lab=vdd}
C {lab_pin.sym} -620 -680 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {MSL: mode bypass of RL, lvt PMOS W1 L0.5, gate on mode (no inverter needed):
on in slow mode, so at a mode fall the load current drops with the tail
at once (a lagging load would lift out); off in fast mode, where RL
carries no DC current; lvt so that it still turns on with pb at its
ss fast level (0.63 V)} -800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 0 {name=ML[1:18] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -880 0 1 {name=MLY[1:6] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1280 -910 1280 -1000 {lab=vdd}
N 1280 -880 1180 -880 {lab=vdd}
N 1180 -880 1180 -940 {lab=vdd}
N 1180 -940 1280 -940 {lab=vdd}
N 1620 -910 1620 -1000 {lab=vdd}
N 1620 -880 1720 -880 {lab=vdd}
N 1720 -880 1720 -1000 {lab=vdd}
N 1320 -880 1450 -880 {lab=pbl}
N 1450 -880 1580 -880 {lab=pbl}
N 1450 -880 1450 -820 {lab=pbl}
N 1450 -820 1480 -820 {lab=pbl}
C {lab_pin.sym} 1480 -820 0 1 {name=l10 sig_type=std_logic lab=pbl}
T {MLY: level-shift feed, 6 pb units into ls, then
through MLS into out (part of MN3's current,
no extra supply current)} 1100 -1100 0 0 0.2 0.2 {}
T {ML: 2nd-stage load, 18 pb units straight into out,
plus 6 through MLS = 6*I_pb in MN3; gm2/gm1 =
2*I2/Itail = 12 puts p2 well above GBW} 1480 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -700 0 0 {name=MLS L=1 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 -850 1280 -790 {lab=ls}
N 1280 -790 1280 -730 {lab=ls}
N 1280 -790 1200 -790 {lab=ls}
N 1200 -790 1200 -760 {lab=ls}
N 1200 -760 1200 -700 {lab=ls}
N 1200 -700 1240 -700 {lab=ls}
N 1100 -760 1200 -760 {lab=ls}
N 1100 -760 1100 -730 {lab=ls}
C {lab_wire.sym} 1190 -760 0 0 {name=l15 sig_type=std_logic lab=ls}
N 1280 -670 1280 -640 {lab=out}
N 1280 -640 1620 -640 {lab=out}
T {MLS: level-shift diode, ls = out + V_GS. W/L=0.75 = MN3's W/L * 6/24,
the driver's own current density, so ls moves with o1 by the same V_GS
step when every current scales at a mode edge and Cc's voltage stays put
(no slewing of Cc by stage 1: the rise overshoot and fall dip).
1/gm of MLS in series with Cc is a tracking nulling resistor:
LHP zero near gm2/(3 Cc)} 1800 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -700 2 0 {name=CC model=cap_mim_m3_1 W=15.9 L=15.9 MF=1 spiceprefix=X}
N 1100 -670 1100 -580 {lab=o1}
T {CC: Miller Cc ~0.52 pF MIM: GBW = gm1/Cc >= 300 kHz fast at ss with
2.2 pF (buffer_loop); the level shift ls adds a LHP zero, so PM is
74..85 deg over corners and modes; top plate on o1, bottom plate
(m3, substrate parasitic) on the low-impedance ls} 790 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -660 0 0 {name=MXN L=0.15 W=15.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -820 0 0 {name=MXP L=0.15 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 -700 560 -700 {lab=inp}
N 500 -760 560 -760 {lab=inp}
N 560 -820 560 -760 {lab=inp}
N 560 -760 560 -700 {lab=inp}
N 560 -700 560 -660 {lab=inp}
N 560 -820 600 -820 {lab=inp}
N 560 -660 600 -660 {lab=inp}
N 640 -790 640 -740 {lab=pb}
N 640 -740 640 -690 {lab=pb}
N 640 -740 820 -740 {lab=pb}
N 640 -850 820 -850 {lab=pb}
N 820 -850 820 -740 {lab=pb}
N 820 -740 820 -630 {lab=pb}
N 640 -630 820 -630 {lab=pb}
N 820 -740 880 -740 {lab=pb}
C {lab_pin.sym} 880 -740 0 1 {name=l7 sig_type=std_logic lab=pb}
N 640 -820 760 -820 {lab=nw}
C {lab_pin.sym} 760 -820 0 1 {name=l8 sig_type=std_logic lab=nw}
N 640 -660 760 -660 {lab=vss}
C {lab_pin.sym} 760 -660 0 1 {name=l9 sig_type=std_logic lab=vss}
T {MXN, MXP: mode-edge charge cancellation on inp. When every current
scales by ~100, MP1's tail and o1 rise and its gate takes charge from vc:
an overlap part (fixed by the gate edges) and a part that grows with MP1's
inversion level (more at ff and hot, less at ss and cold). pb falls by a step
that tracks the tail's (1.61..1.68 times it at ss, tt, ff). Two MOS capacitors
from inp to pb return the charge, each tracking one part; no MIM (a MIM
moves +-20 % with the cap corner, not with the transistors).
MXN, overlap part: nfet W15.4 L0.15, V_GS = vc - pb < 0 at every corner and
mode, so no channel forms and only the gate-edge overlap (about 0.12 fF/um,
bias and corner independent) couples pb's step into inp; minimum L keeps its
gate area (a quiet load on vc) small.
MXP, inversion part: pfet W4.4 L0.15 (the pair's device), body vdd:
V_SG = pb - vc sits near threshold like MP1's, so its charge grows at ff/hot
and shrinks at ss/cold as MP1's does; sized with MXN for <= 0.15 fC per edge
at ss, tt, ff and the two crossings} 480 -1230 0 0 0.2 0.2 {}
C {capa.sym} 20 -770 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 20 -740 0 0 {name=l4 sig_type=std_logic lab=vss}
N 140 -600 0 -600 {lab=d1}
C {capa.sym} 0 -570 0 0 {name=CW2 m=1 value=1f}
N 0 -540 0 -300 {lab=vss}
C {capa.sym} 530 -550 0 0 {name=CW3 m=1 value=2f}
N 530 -520 530 -300 {lab=vss}
N 1280 -790 1360 -790 {lab=ls}
C {capa.sym} 1360 -760 0 0 {name=CW4 m=1 value=2f}
N 1360 -730 1360 -700 {lab=vss}
N 1280 -700 1360 -700 {lab=vss}
N 1360 -700 1400 -700 {lab=vss}
C {lab_pin.sym} 1400 -700 0 1 {name=l11 sig_type=std_logic lab=vss}
T {CW1..CW4: wire-capacitance estimates (not extracted):
tail 2 fF, d1 1 fF, o1 2 fF, ls 2 fF} -370 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MWD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l21 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1120 -150 0 1 {name=l22 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1120 -120 0 1 {name=l23 sig_type=std_logic lab=nw}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MCW[1:4] L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l24 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1420 -180 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -120 0 1 {name=l27 sig_type=std_logic lab=vss}
T {nw: the n-well of MP1, MP2 and MXP, quiet at 1 kHz. Their gates sit on vc; with the well on vdd each gate's
capacitance to its well (MP1 about 18 fF) put supply ripple onto the picoamp node vc. Not on tail: a pair in a well on
its tail takes three times the mode-edge charge (design notes, item 23).
MWD, pfet W1 L0.5, source vdd, gate = drain = body = nw: the wells' only DC path. Its source junction to nw and its
channel carry the wells' junction leakage (fA at ss 0 C, 9 pA at ff 70 C) at a drop of 0.16 to 0.18 V, so the pair's
source-well junction stays >= 0.30 V reverse-biased in both modes at ss, tt, ff; small-signal conductance
leakage / (n U_T) against MCW: nw carries <= 2 % of the supply ripple at 1 kHz. Body on nw (not vdd): the forward
source junction lowers its threshold, so on the 10 us supply ramp nw reaches 0.91 V at ss 0 C (a regular-Vt
diode on vdd: 0.55 V) and the pair's source junction is forward only during the ramp.
MCW[1:4], nfet W8 L8 x 4 (gate nw, inverted, about 2.1 pF to vss): sets nw's pole against MWD (ripple) and holds
nw within a few mV when the pair's tail, drains and pb step at a mode edge (junction charge about 10 fC),
whose share into vc stays inside the edge budget with MXN, MXP as sized.} 900 -260 0 0 0.2 0.2 {}
