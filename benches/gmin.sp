* gmin: the simulator floor (design review R1). The core alone at code 00000 (the least current), its output
* vc at the configured gmin and abstol and again with both divided by 10; the move must stay <= 0.1 mV.
* Printed at every corner; the finding names ss, 0 C.
.param fast=0
Vdd vdd 0 {vdd}
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Rt4 trim4 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
.control
set num_threads=1
op
let v1 = v(vc)
set v1s = "$&v1"
option gmin=1e-16 abstol=1e-16
op
let dv = abs($v1s - v(vc)) * 1e3
let vc_mv = $v1s * 1e3
echo "vc_mv = $&vc_mv"
echo "gmin_move_mv = $&dv"
.endc
.end
