* buffer_loop: the buffer's loop gain, all four leaves, the fast loop closed as in recava; only the buffer's
* inn-out feedback is broken (design review R5): 1e12 H closes it at DC, 1 F injects the AC test signal into inn,
* a low-impedance drive into a gate. L = -v(out)/v(inn); pm_deg and gbw_khz by recava.post buffer_loop.
* Load: 2 pF kit MIM; with fast = 1 also the 200 fF sampling MIM through the kit transmission gate, held closed.
* Mid code (10000).
.param fast=0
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
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc inn out pb mode recava_buf
Lbrk out inn 1e12
Cinj inn inj 1
Vinj inj 0 dc 0 ac 1
Xcl out 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
* a DC load (design review D4; make load's re-runs): iload A drawn from the output, negative pushed into it;
* 0 by default: no load
.param iload=0
Iload out 0 dc {iload}
* sampling capacitor, connected in fast mode (gate levels from the mode level)
Vphi phi 0 {vdd*fast}
Vphib phib 0 {vdd*(1-fast)}
Xcs ns 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
Xtn out phi ns 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xtp out phib ns vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.control
set num_threads=1
op
echo "vout_op = $&v(out)"
ac dec 20 1 100meg
let lg = -v(out)/v(inn)
let mag_db = db(lg)
let phase_deg = cph(lg)*180/pi
set wr_vecnames
set wr_singlescale
wrdata buffer_loop.txt mag_db phase_deg
.endc
.end
