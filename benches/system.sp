* system: the whole IP from a ramped supply: slow until settled, mode rises, six sampling kicks, mode falls
* 10 us supply ramp; mid code (10000); mode rises at tr = 30 ms (every corner has settled by then: startup is
* within 20 ms) and falls at tr + 270 us; kicks as in the kick bench, from tr + 200 us. Checkpoints at fixed
* times after each edge (design review R8): tr + 200 us, 5 us after each connect, 2 ms after the fall.
* hold_pct = worst abs deviation at the checkpoints from the slow-mode level just before the rise, in %;
* wake_us = time from the rise until vref stays within 0.5 mV of its level at tr + 200 us (recava.post system,
* which finds the edges from the mode pin).
.param tr=30m
.param tf={tr+270u}
.include spice/recava.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vmp mp 0 pwl(0 0 {tr} 0 {tr+2n} {vdd} {tf} {vdd} {tf+2n} 0)
Rmp mp mode 1k
Vt4 tp4 0 pwl(0 0 10u {vdd})
Rt4 tp4 trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* sampling capacitor, transmission gate and reset: kit devices, as in the kick bench
Xcs ns 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
Xtn vref phi ns 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xtp vref phib ns vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xrs ns rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.param v1={vdd}
* the gate-off levels of the clocks rise with the supply; the clocks move only after tr
Vphi phis 0 pwl(0 0 {tr+200u} 0 {tr+200u+2n} {v1} {tr+205.1u} {v1} {tr+205.1u+2n} 0 {tr+210u} 0
+ {tr+210u+2n} {v1} {tr+215.1u} {v1} {tr+215.1u+2n} 0 {tr+220u} 0 {tr+220u+2n} {v1} {tr+225.1u} {v1}
+ {tr+225.1u+2n} 0 {tr+230u} 0 {tr+230u+2n} {v1} {tr+235.1u} {v1} {tr+235.1u+2n} 0 {tr+240u} 0
+ {tr+240u+2n} {v1} {tr+245.1u} {v1} {tr+245.1u+2n} 0 {tr+250u} 0 {tr+250u+2n} {v1} {tr+255.1u} {v1}
+ {tr+255.1u+2n} 0)
Rphi phis phi 1k
Vphib phibs 0 pwl(0 0 10u {v1} {tr+200u} {v1} {tr+200u+2n} 0 {tr+205.1u} 0 {tr+205.1u+2n} {v1} {tr+210u} {v1}
+ {tr+210u+2n} 0 {tr+215.1u} 0 {tr+215.1u+2n} {v1} {tr+220u} {v1} {tr+220u+2n} 0 {tr+225.1u} 0
+ {tr+225.1u+2n} {v1} {tr+230u} {v1} {tr+230u+2n} 0 {tr+235.1u} 0 {tr+235.1u+2n} {v1} {tr+240u} {v1}
+ {tr+240u+2n} 0 {tr+245.1u} 0 {tr+245.1u+2n} {v1} {tr+250u} {v1} {tr+250u+2n} 0 {tr+255.1u} 0
+ {tr+255.1u+2n} {v1})
Rphib phibs phib 1k
Vrst rsts 0 pwl(0 0 10u {v1} {tr+199.7u} {v1} {tr+199.7u+2n} 0 {tr+205.3u} 0 {tr+205.3u+2n} {v1} {tr+209.7u} {v1}
+ {tr+209.7u+2n} 0 {tr+215.3u} 0 {tr+215.3u+2n} {v1} {tr+219.7u} {v1} {tr+219.7u+2n} 0 {tr+225.3u} 0
+ {tr+225.3u+2n} {v1} {tr+229.7u} {v1} {tr+229.7u+2n} 0 {tr+235.3u} 0 {tr+235.3u+2n} {v1} {tr+239.7u} {v1}
+ {tr+239.7u+2n} 0 {tr+245.3u} 0 {tr+245.3u+2n} {v1} {tr+249.7u} {v1} {tr+249.7u+2n} 0 {tr+255.3u} 0
+ {tr+255.3u+2n} {v1})
Rrst rsts rst 1k
* The edge windows resolved (architecture, "Measurements that resolve what they judge"; design review D1): each
* source below puts an ngspice breakpoint every 20 ns for 30 us from a mode edge (a trapezoid of period 60 ns with
* 20 ns edges and top, 500 periods), so that every step there is 20 ns or less; each drives a resistor of its own
* and nothing else.
* Elsewhere the step is at most 1 us. Gear integration throughout. recava.post refuses a record with fewer than 10
* points a microsecond in either window.
Vbr1 br1 0 pulse(0 1 {tr} 20n 20n 20n 60n 500)
Rbr1 br1 0 1k
Vbr2 br2 0 pulse(0 1 {tf} 20n 20n 20n 60n 500)
Rbr2 br2 0 1k
.options method=gear
.save v(mode) v(vref)
.control
set num_threads=1
tran 1u 32.3m
set wr_vecnames
set wr_singlescale
wrdata system.txt v(mode) v(vref)
.endc
.end
