* burst: fast-mode hold under a sustained 100 kS/s sampling burst, mid code (10000) (design review D2)
* The kick bench's circuit and schedule, 300 kicks long (3 ms) in place of six: each kick moves the picoamp node vc
* a little and vc recovers with tau of milliseconds, so a long burst may pump vc, and vref with it, off its level.
* Starts from the slow-mode operating point; mode rises at t = 0 (2 ns edge through 1 k). From 200 us, 300 kicks
* 10 us apart: a kit transmission gate connects a 200 fF kit MIM (reset to 0 V by a kit NMOS) to vref for 5.1 us,
* so that it opens 100 ns after the reading at 5 us; the reset closes 200 ns after the gate opens and opens 300 ns
* before the next connect (non-overlapping), as in benches/kick.sp.
* recava.post burst reads vref 5 us after each connect against the fast-mode DC operating point at the same code,
* supply and temperature: err_first_mv, err_last_mv (mean of the last 10), err_worst_mv, drift_mv (signed).
* kicks = 0 (`--at kicks=0`) keeps the gate open throughout: the same record with no kick, the mode edge's own tail.
.param fast=1
.param kicks=1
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
* sampling capacitor, transmission gate and reset: kit devices, as in the kick bench
Xcs ns 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
Xtn vref phi ns 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xtp vref phib ns vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xrs ns rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* clocks through 1 k, 2 ns edges, 300 periods of 10 us. pulse(v1 v2 delay rise fall width period count): the level
* moves from v1 at delay, reaches v2 at delay + rise, leaves it at delay + rise + width.
*   phi, phib: connect k from 200u + k*10u to 205.1u + k*10u (edge ends 2 ns later)
*   rst: open from 199.7u + k*10u to 205.3u + k*10u (300 ns before the connect, 200 ns after the gate opens)
* The dc value of each (pulse's v1) is the idle level: gate open, reset closed.
.param v1={vdd}
Vphi phis 0 pulse(0 {v1*kicks} 200u 2n 2n 5.098u 10u 300)
Rphi phis phi 1k
Vphib phibs 0 pulse({v1} {v1*(1-kicks)} 200u 2n 2n 5.098u 10u 300)
Rphib phibs phib 1k
Vrst rsts 0 pulse({v1} 0 199.7u 2n 2n 5.598u 10u 300)
Rrst rsts rst 1k
.save v(vref) v(xdut.vc) v(xdut.vr)
* A tighter reltol than ngspice's 1e-3 for the transient (design notes, items 39 and 42): vc moves by microvolts a
* kick, below what the default tolerance resolves. At 1e-3 each kick left a false -1.2 uV on vc at ss, and 300 kicks
* a false -0.25 mV; at 1e-6 the record with kicks followed the record with none (kicks = 0) within 2 uV, and at 1e-5
* within 3 uV over 30 kicks (about 30 uV over the burst at most, against D2's 0.25 mV). The circuit's operating
* points do not converge at 1e-6 (the slow one does at 1e-5, the fast one only at 1e-4 or looser; item 42), so the
* fast-mode reference is solved at the default reltol, as the kick bench solves it, and the transient, which starts
* from the slow-mode point, runs at 1e-5.
.control
set num_threads=1
* the settled fast-mode level: DC operating point with mode high, sampling switch open
op
echo "vref_fast_op = $&v(vref)"
echo "vr_fast_op = $&v(xdut.vr)"
echo "vc_fast_op = $&v(xdut.vc)"
option reltol=1e-5
* 20 ns steps at most throughout (ngspice's largest step is the print step here), as in the kick bench: every
* connect, opening and reset edge and the 5.1 us that follow each connect are resolved alike. 3.2 ms is about
* 250 000 points: 18 MB of wrdata with the three nodes saved.
tran 20n 3.2m
set wr_vecnames
set wr_singlescale
wrdata burst.txt v(vref) v(xdut.vc) v(xdut.vr)
.endc
.end
