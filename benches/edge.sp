* edge: charge that the mode edges put into vc (architecture, "Budgets": <= 0.15 fC per edge; design review R8)
* The loads of vc as recava wires them (bias, OTA, buffer with its 2 pF), with vc held at the core's level by a
* stiff source standing in for the core: the charge that flows into that source over each edge is the charge the
* edge puts on the picoamp node. Mode rises at 100 us and falls at 700 us (2 ns edges through 1 k); each charge is
* integrated over 550 us after its edge (recava.post edge). vc's level comes from the core at mid code in a first
* operating point.
.param fast=0
Vdd vdd 0 {vdd}
Vmp mp 0 pwl(0 0 100u 0 100.002u {vdd} 700u {vdd} 700.002u 0)
Rmp mp mode 1k
Rt4 vdd trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
xcore vdd 0 vcore trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vcore s0 s1 s2 s3 s4 recava_wells
Vvc vcs 0 dc 0.28
Vq vcs vc dc 0
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.save v(mode) i(vq) v(vdd) v(vcore)
.control
set num_threads=1
op
let vcx = v(vcore)
let vcx_mv = vcx * 1e3
echo "vc_core_mv = $&vcx_mv"
alter vvc dc = $&vcx
tran 20n 1.3m
* i(vq) flows from the source into the loads: the charge the loads put on vc is its negative
let iq = -i(vq)
set wr_vecnames
set wr_singlescale
wrdata edge.txt v(vdd) v(mode) iq
.endc
.end
