* codestep: vref while a trim code is written in slow mode (design review G1). Two whole IPs, each with the kit
* MIM of 2 pF on vref as the other benches: dut a is written 01111 -> 10000 at tw1 and back at tw2 (one LSB that
* swaps every group), dut b 00000 -> 11111 and back. Each trim pin is driven through 1 kohm with 2 ns edges; both
* IPs start from their DC operating point at the first code, mode low. The settled level of each code is the DC
* operating point at that code (run first, with the series sources vakK / vbkK turning the bits over); recava.post
* codestep reads, for each write, vref's peak excursion from the new code's level (in % of it) and the time after
* which vref stays within 0.1 % and 0.02 % of it, and refuses a record that has not reached that level by the
* next write or the end.
.param tw1=1m
.param tw2=61m
.include spice/recava.spice
Vdd vdd 0 {vdd}
Vmp mode 0 0
* one-LSB case, 01111 -> 10000 -> 01111: bits 0 to 3 fall at tw1 and rise at tw2, bit 4 the other way
Va0 pa0 qa0 pwl(0 {vdd} {tw1} {vdd} {tw1+2n} 0 {tw2} 0 {tw2+2n} {vdd})
Va1 pa1 qa1 pwl(0 {vdd} {tw1} {vdd} {tw1+2n} 0 {tw2} 0 {tw2+2n} {vdd})
Va2 pa2 qa2 pwl(0 {vdd} {tw1} {vdd} {tw1+2n} 0 {tw2} 0 {tw2+2n} {vdd})
Va3 pa3 qa3 pwl(0 {vdd} {tw1} {vdd} {tw1+2n} 0 {tw2} 0 {tw2+2n} {vdd})
Va4 pa4 qa4 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
* full-range case, 00000 -> 11111 -> 00000: every bit rises at tw1 and falls at tw2
Vb0 pb0 qb0 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
Vb1 pb1 qb1 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
Vb2 pb2 qb2 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
Vb3 pb3 qb3 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
Vb4 pb4 qb4 pwl(0 0 {tw1} 0 {tw1+2n} {vdd} {tw2} {vdd} {tw2+2n} 0)
* series sources, 0 V during the transient; the second operating point sets them to the written code
Vak0 qa0 0 0
Vak1 qa1 0 0
Vak2 qa2 0 0
Vak3 qa3 0 0
Vak4 qa4 0 0
Vbk0 qb0 0 0
Vbk1 qb1 0 0
Vbk2 qb2 0 0
Vbk3 qb3 0 0
Vbk4 qb4 0 0
Ra0 pa0 ta0 1k
Ra1 pa1 ta1 1k
Ra2 pa2 ta2 1k
Ra3 pa3 ta3 1k
Ra4 pa4 ta4 1k
Rb0 pb0 tb0 1k
Rb1 pb1 tb1 1k
Rb2 pb2 tb2 1k
Rb3 pb3 tb3 1k
Rb4 pb4 tb4 1k
Xa vdd 0 vrefa mode ta0 ta1 ta2 ta3 ta4 recava
Xb vdd 0 vrefb mode tb0 tb1 tb2 tb3 tb4 recava
Xcla vrefa 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
Xclb vrefb 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* The writes resolved: each source below puts an ngspice breakpoint every 20 ns from 1 us before a write to 59 us
* after it (a trapezoid of period 60 ns with 20 ns edges and top, 1000 periods), so that every step there is 20 ns
* or less; each drives a resistor of its own and nothing else. Elsewhere the step is at most 1 us: with steps of
* 10 us vref crept by 7 to 40 uV while it settled (ss), against a 0.02 % band of about 50 uV. Gear integration
* throughout. recava.post refuses a record with fewer than 10 points a microsecond there.
Vbr1 br1 0 pulse(0 1 {tw1-1u} 20n 20n 20n 60n 1000)
Rbr1 br1 0 1k
Vbr2 br2 0 pulse(0 1 {tw2-1u} 20n 20n 20n 60n 1000)
Rbr2 br2 0 1k
.options method=gear
.save v(vdd) v(ta4) v(tb4) v(vrefa) v(vrefb)
.control
set num_threads=1
* the settled levels: the first code, then the written code (the series sources turn each bit over)
op
let va_mv = v(vrefa) * 1e3
let vb_mv = v(vrefb) * 1e3
echo "level_a_first_mv = $&va_mv"
echo "level_b_first_mv = $&vb_mv"
let vlo = -v(vdd)
let vhi = v(vdd)
alter vak0 dc = $&vlo
alter vak1 dc = $&vlo
alter vak2 dc = $&vlo
alter vak3 dc = $&vlo
alter vak4 dc = $&vhi
alter vbk0 dc = $&vhi
alter vbk1 dc = $&vhi
alter vbk2 dc = $&vhi
alter vbk3 dc = $&vhi
alter vbk4 dc = $&vhi
op
let va_mv = v(vrefa) * 1e3
let vb_mv = v(vrefb) * 1e3
echo "level_a_written_mv = $&va_mv"
echo "level_b_written_mv = $&vb_mv"
alter vak0 dc = 0
alter vak1 dc = 0
alter vak2 dc = 0
alter vak3 dc = 0
alter vak4 dc = 0
alter vbk0 dc = 0
alter vbk1 dc = 0
alter vbk2 dc = 0
alter vbk3 dc = 0
alter vbk4 dc = 0
* the transient at reltol 1e-4 (at the default 1e-3 it settled up to 43 uV away from the operating point at ss;
* at 1e-5 neither its operating point nor its steps converge); with 1 us steps it settles within 6 uV of the
* operating point (ss). The operating points are taken at the default: at ss one at 1e-4 lies within 1 uV.
option reltol=1e-4
tran 1u 121m
set wr_vecnames
set wr_singlescale
wrdata codestep.txt v(ta4) v(tb4) v(vrefa) v(vrefb)
.endc
.end
