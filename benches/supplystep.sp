* supplystep: a supply step of 0.18 V in 1 us inside the range, and back, mode {fast}, mid code (10000), 2 pF load
* (design review G3). 10 us supply ramp; at 30 ms (every corner has settled: startup is within 20 ms) the supply
* steps 0.18 V in 1 us, up from 1.62 and 1.8 V, down from 1.98 V; at 50 ms it steps back; the record ends at 70 ms.
* The pins are static levels from the always-on domain, so they follow the supply through 1 kohm. recava.post
* supplystep prints, for each edge, vref's worst excursion from its level before the edge (mV, signed) and the
* time after the edge from which vref stays within 0.1 % of the level it ends the segment at.
.param fast=0
.param dv={(vdd + 0.18 < 1.981) ? 0.18 : -0.18}
.param ts=30m
.param tb=50m
.include spice/recava.spice
Vdd vdd 0 pwl(0 0 10u {vdd} {ts} {vdd} {ts+1u} {vdd+dv} {tb} {vdd+dv} {tb+1u} {vdd})
Vmp mp 0 pwl(0 0 10u {vdd*fast} {ts} {vdd*fast} {ts+1u} {(vdd+dv)*fast} {tb} {(vdd+dv)*fast} {tb+1u} {vdd*fast})
Rmp mp mode 1k
Vt4 tp4 0 pwl(0 0 10u {vdd} {ts} {vdd} {ts+1u} {vdd+dv} {tb} {vdd+dv} {tb+1u} {vdd})
Rt4 tp4 trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* each edge resolved: a breakpoint every 20 ns for 30 us from the edge (as in the system bench), Gear throughout;
* elsewhere the step is at most 1 us; recava.post refuses a record with fewer than 10 points a microsecond there
Vbr1 br1 0 pulse(0 1 {ts} 20n 20n 20n 60n 500)
Rbr1 br1 0 1k
Vbr2 br2 0 pulse(0 1 {tb} 20n 20n 20n 60n 500)
Rbr2 br2 0 1k
.options method=gear
.save v(vdd) v(vref)
.control
set num_threads=1
tran 1u 70m
set wr_vecnames
set wr_singlescale
wrdata supplystep.txt v(vdd) v(vref)
.endc
.end
