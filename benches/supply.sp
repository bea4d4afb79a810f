* supply: supply current, code 11111 (the most current), mode {fast}, no sampling
* 10 us supply ramp; the mean over the last 20 % of a settled transient (recava.post supply); with fast = 1
* the figure counts only if the fast loop regulates, abs(v(vr) - v(vc)) <= 2 % of v(vc) (design review R9).
.param fast=0
.include spice/recava.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
* pins: static levels from the always-on domain, rising with the supply, through 1 k
Vmp mp 0 pwl(0 0 10u {vdd*fast})
Rmp mp mode 1k
Vtp tp 0 pwl(0 0 10u {vdd})
Rt0 tp trim0 1k
Rt1 tp trim1 1k
Rt2 tp trim2 1k
Rt3 tp trim3 1k
Rt4 tp trim4 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
* 2 pF load, kit MIM
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.save v(vdd) v(mode) v(vref) i(vdd) v(xdut.vr) v(xdut.vc)
* Gear integration: the trapezoidal rule rang from step to step in the supply current (+-7 % at 10 us steps),
* which a 1 % band reads as never settled.
.option method=gear
.control
set num_threads=1
tran 10u 10m
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata supply.txt v(vdd) v(mode) v(vref) idd v(xdut.vr) v(xdut.vc)
.endc
.end
