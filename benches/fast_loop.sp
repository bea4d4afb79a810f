* fast_loop: the fast-mode bias loop (OTA, follower, resistor), broken between vr and the OTA's inn
* (design review R5): 1e12 H closes the loop at DC, 1 F injects the AC test signal into inn, a low-impedance
* drive into a gate. L = -v(vr)/v(inn); pm_deg by recava.post fast_loop. The core (mid code) gives vc, and the
* buffer loads pb as in recava.
* g_margin_mv = v(OTA pair's common source) - 0.1 V - v(g) at the operating point (design review R3): the
* headroom left for the OTA's output to drive the follower's gate.
.param fast=1
.include spice/recava.spice
Vdd vdd 0 {vdd}
Vmp mp 0 {vdd*fast}
Rmp mp mode 1k
Rt4 vdd trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc inn g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
Lbrk vr inn 1e12
Cinj inn inj 1
Vinj inj 0 dc 0 ac 1
.control
set num_threads=1
op
let gm = (v(xota.cs) - 0.1 - v(g)) * 1e3
echo "g_margin_mv = $&gm"
echo "vr_op = $&v(vr)"
echo "vc_op = $&v(vc)"
ac dec 20 1 1g
let lg = -v(vr)/v(inn)
let mag_db = db(lg)
let phase_deg = cph(lg)*180/pi
set wr_vecnames
set wr_singlescale
wrdata fast_loop.txt mag_db phase_deg
.endc
.end
