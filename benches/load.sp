* load: vref's DC load range, mode {fast}, mid code (10000), 2 pF kit MIM (design review D4, E5)
* A current drawn from vref (source), and in a second run pushed into it (sink), that rises exponentially from
* 1 pA to 100 uA at 0.05 decade per second (160 s), in steps of at most 0.001 decade: a quasi-static sweep. vref
* lags its DC level in proportion to the rate: in slow mode at tt, 27 C, 5.040, 5.156, 5.198 and 5.220 nA drawn at
* 5, 2, 1 and 0.5 decades per second where a DC sweep reads 5.241; at ss, 0 C the ramps at 0.2 and 0.4 decade per
* second read 2.0 % (source) and 2.2 % (sink) apart. So each way is run again at twice the rate, and recava.post load
* gives no figure where the two differ by more than 1 %. It reads the largest current each way at which vref stays
* within 0.5 mV of its level at the unloaded operating point (the first crossing; vref read as vref - vc, below),
* and rout, the small-signal output resistance at zero load (a transfer-function analysis).
* Not a DC sweep: under signoff's HSPICE compatibility (ngbehavior=hsa) no point of a DC sweep of the whole IP
* converges from the one before (the buffer's xhigh_po bodies together with its n-well node nw; either alone
* converges), so each point is solved afresh by gmin stepping, and at 0 C some fall back to ngspice's transient
* op and the sweep aborts (design notes).
* The load is a behavioural current source behind a 0 V ammeter (the figure is the ammeter's current); it has a
* compliance, a smooth cut to zero current 0.1 V from either rail, so that a ramp past the collapse does not drive
* vref through a rail (nothing between 0.2 V and vdd - 0.2 V sees more than 5e-5 of the current cut).
.param fast=0
.include spice/recava.spice
Vdd vdd 0 {vdd}
* pins: static levels through 1 k
Vmp mp 0 {vdd*fast}
Rmp mp mode 1k
Vt4 tp4 0 {vdd}
Rt4 tp4 trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* the load: sgn = +1 draws current out of vref (source), -1 pushes it in (sink), 0 none
* the ramp: from 10^lg0 A at rate decades per second (its start and rate as voltages, which the control section reads
* for the run's length and step and alters for the check at twice the rate)
.param lg0=-12 rate=0.05
Vlg0 nlg0 0 {lg0}
Vrate nrate 0 {rate}
Vsgn sgn 0 0
Vam vref vl 0
Bload vl 0 i = v(sgn)*exp((v(nlg0) + v(nrate)*time)*2.302585093)
+ / (1 + exp((0.1 - v(vl))/0.01)) / (1 + exp((v(vl) - v(vdd) + 0.1)/0.01))
* the transfer-function analysis's input, a current source with no DC value
Itf vref 0 dc 0
* reltol 1e-4 (26 uV at vref): 1e-5 sent 2 of the 12 runs' operating points (ss fast 0 C, tt slow 0 C) to ngspice's
* transient op, which left vref at 0.03 V. The figure is read from vref - vc, the buffer's own part: vc, a picoamp
* node, converges only to abstol's 1 fA times its gigaohms (a few uV from one tolerance to the next, and it drifts
* 16 uV in the first 50 ms of a ramp), while vref - vc agrees to 0.05 uV between reltol 1e-3, 1e-4 and 1e-5.
* Gear: no trapezoidal ringing on the ramp.
.option reltol=1e-4 method=gear
.control
set num_threads=1
op
* printed to 10 digits (echo gives 6, 0.5 uV at vref)
let vdd_op = v(vdd)
let mode_op = v(mode)
let vref_op = v(vref)
let vc_op = v(xdut.vc)
let vr_op = v(xdut.vr)
print vdd_op mode_op vref_op vc_op vr_op
* the ramp: up to 100 uA, in steps of at most 0.001 decade; then the same at twice the rate
let tstop = (-4 - v(nlg0))/v(nrate)
let tmax = 0.001/v(nrate)
let rate2 = 2*v(nrate)
let tstop2 = tstop/2
let tmax2 = tmax/2
set tstop = $&tstop
set tmax = $&tmax
set rate2 = $&rate2
set tstop2 = $&tstop2
set tmax2 = $&tmax2
tf v(vref) itf
echo "rout_ohm = $&output_impedance_at_v(vref)"
echo "tf_v_per_a = $&transfer_function"
* the ramps keep only what recava.post reads (a .save line would leave tf nothing)
save i(vam) v(vref) v(xdut.vc) v(xdut.vr)
set wr_vecnames
set wr_singlescale
alter vsgn dc = 1
tran $tmax $tstop 0 $tmax
wrdata load_source.txt i(vam) v(vref) v(xdut.vc) v(xdut.vr)
alter vsgn dc = -1
tran $tmax $tstop 0 $tmax
wrdata load_sink.txt i(vam) v(vref) v(xdut.vc) v(xdut.vr)
alter vrate dc = $rate2
alter vsgn dc = 1
tran $tmax2 $tstop2 0 $tmax2
wrdata load_source_2x.txt i(vam) v(vref) v(xdut.vc) v(xdut.vr)
alter vsgn dc = -1
tran $tmax2 $tstop2 0 $tmax2
wrdata load_sink_2x.txt i(vam) v(vref) v(xdut.vc) v(xdut.vr)
.endc
.end
