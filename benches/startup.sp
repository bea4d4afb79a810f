* startup: a supply ramp at 0 C (the row sets the temperature), mode {fast}, and its cases (design review G2):
*   ramp = 10u  the rows startup_slow / startup_fast: t_ms, the time after the ramp after which vref and the supply
*               current both stay within 1 % of final; the run is 40 ms and final is its last 10 %, which must be flat
*               (recava.post startup); with fast = 1 the figure counts only if the fast loop regulates,
*               abs(v(vr) - v(vc)) <= 2 % of v(vc) (design review R9)
*   ramp = 1m   the same figure after a 1 ms ramp
*   dip = 1     brown-out: the part settles from the ramp, then at tdip = 30 ms the supply falls to 0 V in 10 us, stays
*               there 100 us and returns in 10 us; dip_ms = vref's time to 1 % of final after the return (row
*               brownout); the run is 70 ms
*   trim = 1    code 11111 in place of 00000 (the trim pins rise, and dip, with the supply)
* por_mv: the start-up lift's gate node (xcore's por) at the end of the record, once settled.
.param fast=0 trim=0 ramp=10u dip=0
.param tdip=30m tfall=10u thold=100u tret=10u
.param tback={tdip+tfall+thold+tret}
.csparam tstop={dip > 0 ? 70m : 40m}
.include spice/recava.spice
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+tfall} {vdd*(1-dip)} {tdip+tfall+thold} {vdd*(1-dip)} {tback} {vdd})
* pins: static levels from the always-on domain, which rise and fall with the supply, through 1 k
Emp mp 0 vdd 0 {fast}
Rmp mp mode 1k
Etp tp 0 vdd 0 {trim}
Rt0 tp trim0 1k
Rt1 tp trim1 1k
Rt2 tp trim2 1k
Rt3 tp trim3 1k
Rt4 tp trim4 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
* 2 pF load, kit MIM
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* The dip's edges resolved (design review D1's rule): with dip = 1 each source below puts an ngspice breakpoint every
* 20 ns for 40 us from the start of the fall and of the return (a trapezoid of period 60 ns, 667 periods), so that
* every step there is 20 ns or less; each drives a resistor of its own and nothing else. Elsewhere the step is at
* most 10 us. Gear integration throughout.
Vbr1 br1 0 pulse(0 1 {tdip} 20n 20n 20n 60n {dip > 0 ? 667 : 1})
Rbr1 br1 0 1k
Vbr2 br2 0 pulse(0 1 {tdip+tfall+thold} 20n 20n 20n 60n {dip > 0 ? 667 : 1})
Rbr2 br2 0 1k
.save v(vdd) v(mode) v(vref) i(vdd) v(xdut.vr) v(xdut.vc) v(xdut.xcore.por)
* Gear integration: the trapezoidal rule rang from step to step in the supply current (+-7 % at 10 us steps),
* which a 1 % band reads as never settled.
.option method=gear
.control
set num_threads=1
tran 10u $&tstop
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdd) v(mode) v(vref) idd v(xdut.vr) v(xdut.vc) v(xdut.xcore.por)
.endc
.end
