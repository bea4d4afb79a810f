* kick: fast-mode hold under the SAR's sampling kicks, mid code (10000)
* Starts from the slow-mode operating point; mode rises at t = 0 (2 ns edge through 1 k). From 200 us, six kicks
* 10 us apart: a kit transmission gate connects a 200 fF kit MIM (reset to 0 V by a kit NMOS) to vref for 5.1 us,
* so that it opens 100 ns after the reading at 5 us (design review R7); the reset closes 200 ns after the gate
* opens and opens 300 ns before the next connect (non-overlapping).
* err_mv = worst abs(v(vref) 5 us after each connect - v(vref) at the fast-mode DC operating point at the same
* code, supply and temperature), computed by recava.post kick. The reference is the settled level, not the
* level just before the first kick, so that a slow error left by the mode edge is counted (second review, case 1).
.param fast=1
.include spice/recava.spice
Vdd vdd 0 {vdd}
* mode: its dc value serves the fast-mode operating point; the transient starts from pwl(0) = 0, slow
Vmp mp 0 dc {vdd} pwl(0 0 1n {vdd})
Rmp mp mode 1k
Vt4 tp4 0 {vdd}
Rt4 tp4 trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* a DC load (design review D4; make load's re-runs): iload A drawn from vref, negative pushed into it. Its dc
* value serves the fast-mode operating point; in the transient it rises with the mode (the converter that draws it
* wakes with it). 0 by default: no load.
.param iload=0
Iload vref 0 dc {iload} pwl(0 0 1n {iload})
* sampling capacitor, transmission gate and reset: kit devices
Xcs ns 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
Xtn vref phi ns 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xtp vref phib ns vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xrs ns rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* clocks through 1 k, 2 ns edges. connect k at 200u + k*10u, open 5.1 us later; reset between.
.param v1={vdd}
Vphi phis 0 pwl(0 0 200u 0 200.002u {v1} 205.1u {v1} 205.102u 0 210u 0 210.002u {v1} 215.1u {v1} 215.102u 0
+ 220u 0 220.002u {v1} 225.1u {v1} 225.102u 0 230u 0 230.002u {v1} 235.1u {v1} 235.102u 0
+ 240u 0 240.002u {v1} 245.1u {v1} 245.102u 0 250u 0 250.002u {v1} 255.1u {v1} 255.102u 0)
Rphi phis phi 1k
Vphib phibs 0 pwl(0 {v1} 200u {v1} 200.002u 0 205.1u 0 205.102u {v1} 210u {v1} 210.002u 0 215.1u 0 215.102u {v1}
+ 220u {v1} 220.002u 0 225.1u 0 225.102u {v1} 230u {v1} 230.002u 0 235.1u 0 235.102u {v1}
+ 240u {v1} 240.002u 0 245.1u 0 245.102u {v1} 250u {v1} 250.002u 0 255.1u 0 255.102u {v1})
Rphib phibs phib 1k
Vrst rsts 0 pwl(0 {v1} 199.7u {v1} 199.702u 0 205.3u 0 205.302u {v1} 209.7u {v1} 209.702u 0 215.3u 0 215.302u {v1}
+ 219.7u {v1} 219.702u 0 225.3u 0 225.302u {v1} 229.7u {v1} 229.702u 0 235.3u 0 235.302u {v1}
+ 239.7u {v1} 239.702u 0 245.3u 0 245.302u {v1} 249.7u {v1} 249.702u 0 255.3u 0 255.302u {v1})
Rrst rsts rst 1k
.save v(vref) v(xdut.vr) v(xdut.vc)
.control
set num_threads=1
* the settled fast-mode level: DC operating point with mode high, sampling switch open
op
echo "vref_fast_op = $&v(vref)"
echo "vr_fast_op = $&v(xdut.vr)"
echo "vc_fast_op = $&v(xdut.vc)"
tran 20n 260u
set wr_vecnames
set wr_singlescale
wrdata kick.txt v(vref)
.endc
.end
