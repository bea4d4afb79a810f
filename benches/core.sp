* core: the drawn recava_core alone (signoff/core.toml), with its wells' junctions beside it (recava_wells),
* at code 00000 (the least current, the slowest start). Prints the output and its time constant:
*   vc_mv   V(vc) at the operating point
*   tau_ms  1 / (2 pi f_3dB) of the impedance at vc (an AC current into vc);  c_vc_ff = tau / r(vc)
* No buffer or OTA gates here (the tau bench of signoff/recava.toml adds them): the core's own share of C(vc).
Vdd vdd 0 {vdd}
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Rt4 trim4 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
xw vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
Iinj 0 vc dc 0 ac 1
.control
set num_threads=1
op
let vc_mv = v(vc) * 1000
echo "vc_mv = $&vc_mv"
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
