* tau: the core's time constant at its least current, code 00000 (design review R2, architecture "Budgets":
* tau = C(vc) n U_T / I_core <= 4 ms at ss, 0 C). The core alone, with its wells, loaded by the gates that
* recava puts on vc (the buffer's and the OTA's input pairs, in slow mode). An AC current into vc:
* tau = 1 / (2 pi f_3dB) of the impedance at vc; C(vc) = tau / r(vc). Printed at every corner.
.param fast=0
Vdd vdd 0 {vdd}
Rmp mode 0 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Rt4 trim4 0 1k
* the leaves wired as in recava, with vc open to the bench
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
Iinj 0 vc dc 0 ac 1
.control
set num_threads=1
op
ac dec 40 0.01 1e5
let z = abs(v(vc))
let z0 = z[0]
let zc = z0 / sqrt(2)
meas ac f3 when z=zc fall=1
let tau_ms = 1e3 / (2 * pi * f3)
let c_ff = 1e15 / (2 * pi * f3 * z0)
echo "tau_ms = $&tau_ms"
echo "c_vc_ff = $&c_ff"
.endc
.end
