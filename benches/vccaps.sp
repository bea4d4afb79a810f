* vccaps: every capacitance on vc, the node at its other end, that node's supply ripple at 1 kHz and its swing
* at a mode rise (review of the first cut, C4; architecture, "After the first cut": the supply budget is met by
* the whole vc node, not by the core alone). Slow mode, mid code (10000: group 4 on vc), as bench psrr wires it.
* Names need the schematic: `signoff sim signoff/recava.toml vccaps --corner tt --schematic` (`make review`); the
* extracted core adds about 70 fF of wiring, mostly to vss (layout/ccount.py).
* Capacitances at the slow-mode operating point, fF: a gate's intrinsic part (|cgX|) plus its overlap (cgXo);
* junctions (capbd, capbs; the wells' diode capacitance). Per-unit values times the unit count (equal units).
* Then |v(node)| at 1 kHz for 1 V on the supply (the wells' nodes nw of the buffer and the OTA among them;
* ripple_x is the OTA's node x, ripple_core_x the core's cascode node x),
* each path's share of C(vc) x ripple in % of C(vc) (the table of design notes item 24), and each node's step
* from 10 us before a mode rise to 190 us after it (mV).
.param fast=0
Vdd vdd 0 dc {vdd} ac 1
Vmp mp 0 pwl(0 0 100u 0 100.002u {vdd})
Rmp mp mode 1k
Rt4 vdd trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.control
set num_threads=1
op
* --- capacitances on vc, fF ---
let f = 1e15
* M1: 22 fixed + 16 units of group 4 on vc; gate = source = body = vc, drain on x (the cascode's source)
let m1_d = 38 * f * (abs(@m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[capbd])
* the two fixed one-unit islands' off dummies: source and body on vc, drain on x, gate on vss
let m1dum_x = 2 * f * @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m1dum_ss = 2 * f * (abs(@m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[cgs]) + abs(@m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[cgb]) + @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[cgso])
* M2 (5 units) and M3: gate = drain = vc, source = body = vss
let m2_ss = 5 * f * (@m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[capbd])
let m3_ss = f * (@m.xcore.xm3.msky130_fd_pr__nfet_01v8[cgg] + @m.xcore.xm3.msky130_fd_pr__nfet_01v8[capbd])
* switches: MN4 on (channel at vc, gate on the trim4 pin); MN0..3 off (source on vc); MQ4 off (source on vc)
let mn4_t = f * (abs(@m.xcore.xmn4.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xcore.xmn4.msky130_fd_pr__nfet_01v8[cgd]) + @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[cgso] + @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[cgdo])
let sw_ss = f * (@m.xcore.xmn4.msky130_fd_pr__nfet_01v8[capbd] + @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[capbs] + 4 * @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[capbs] + @m.xcore.xmq4.msky130_fd_pr__nfet_01v8[capbs])
let mn0_t = 4 * f * (abs(@m.xcore.xmn0.msky130_fd_pr__nfet_01v8[cgs]) + @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[cgso])
let mq4_tb = f * (abs(@m.xcore.xmq4.msky130_fd_pr__nfet_01v8[cgs]) + @m.xcore.xmq4.msky130_fd_pr__nfet_01v8[cgso])
* the wells on vc (fixed units and group 4) to the deep n-well on x
let wl_d = f * (@d.xwells.xdw_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd] + @d.xwells.xdw_s4.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd])
* the OTA's pair device on vc: source cs, drain x, n-well on the OTA's quiet well node nw
let ota_cs = f * (abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs]) + @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgso])
let ota_x = f * (abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgd]) + @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgdo])
let ota_nw = f * (abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgb]) + @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgbo])
* the buffer's pair device on vc: source tail, drain o1, n-well on the buffer's quiet well node nw
let buf_tail = f * (abs(@m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgs]) + @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgso])
let buf_o1 = f * (abs(@m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgd]) + @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgdo])
let buf_nw = f * (abs(@m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgb]) + @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[cgbo])
* the buffer's edge cancellation: MXN (body vss) and MXP (n-well on nw), both with their channel ends on pb
let x_pb = f * (abs(@m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgd]) + @m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgso] + @m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgdo] + abs(@m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgs]) + abs(@m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgd]) + @m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgso] + @m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgdo])
let x_ss = f * (abs(@m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgb]) + @m.xbuf.xmxn.msky130_fd_pr__nfet_01v8[cgbo])
let x_nw = f * (abs(@m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgb]) + @m.xbuf.xmxp.msky130_fd_pr__pfet_01v8[cgbo])
* the native cascode MC: gate on vc, drain on d, source on x
let mc_d = f * (abs(@m.xcore.xmc.msky130_fd_pr__nfet_03v3_nvt[cgd]) + @m.xcore.xmc.msky130_fd_pr__nfet_03v3_nvt[cgdo])
let mc_x = f * (abs(@m.xcore.xmc.msky130_fd_pr__nfet_03v3_nvt[cgs]) + @m.xcore.xmc.msky130_fd_pr__nfet_03v3_nvt[cgso])
* the start-up lift: MPU's source on vc under its gate on por; MK's gate on vc over its drain por and source vss
let mpu_por = f * (abs(@m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[cgs]) + @m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[cgso])
let mk_por = f * (abs(@m.xcore.xmk.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xcore.xmk.msky130_fd_pr__nfet_01v8_lvt[cgdo])
let mk_ss = f * (abs(@m.xcore.xmk.msky130_fd_pr__nfet_01v8_lvt[cgs]) + abs(@m.xcore.xmk.msky130_fd_pr__nfet_01v8_lvt[cgb]) + @m.xcore.xmk.msky130_fd_pr__nfet_01v8_lvt[cgso])
let c_total = m1dum_x + m1dum_ss + mc_d + mc_x + mpu_por + mk_por + mk_ss + m1_d + m2_ss + m3_ss + mn4_t + sw_ss + mn0_t + mq4_tb + wl_d + ota_cs + ota_x + ota_nw + buf_tail + buf_o1 + buf_nw + x_pb + x_ss + x_nw
echo "cap_m1_to_x_ff = $&m1_d"
echo "cap_m1_dummies_to_x_ff = $&m1dum_x"
echo "cap_m1_dummies_to_vss_ff = $&m1dum_ss"
echo "cap_m2_to_vss_ff = $&m2_ss"
echo "cap_m3_to_vss_ff = $&m3_ss"
echo "cap_mn4_to_trim4_ff = $&mn4_t"
echo "cap_switch_junctions_to_vss_ff = $&sw_ss"
echo "cap_mn_off_to_trim_ff = $&mn0_t"
echo "cap_mq4_to_trim4b_ff = $&mq4_tb"
echo "cap_wells_to_x_ff = $&wl_d"
echo "cap_mc_to_d_ff = $&mc_d"
echo "cap_mc_to_x_ff = $&mc_x"
echo "cap_mpu_to_por_ff = $&mpu_por"
echo "cap_mk_to_por_ff = $&mk_por"
echo "cap_mk_to_vss_ff = $&mk_ss"
echo "cap_ota_to_cs_ff = $&ota_cs"
echo "cap_ota_to_x_ff = $&ota_x"
echo "cap_ota_to_nw_ff = $&ota_nw"
echo "cap_buf_to_tail_ff = $&buf_tail"
echo "cap_buf_to_o1_ff = $&buf_o1"
echo "cap_buf_to_nw_ff = $&buf_nw"
echo "cap_mx_to_pb_ff = $&x_pb"
echo "cap_mx_to_vss_ff = $&x_ss"
echo "cap_mx_to_nw_ff = $&x_nw"
echo "cap_total_ff = $&c_total"
* the wells' nodes: DC level under the supply, and the reverse bias of the pair's source (tail, cs) to its well
let nwb_drop = v(vdd) - v(xbuf.nw)
let nwb_rev = v(xbuf.nw) - v(xbuf.tail)
let nwo_drop = v(vdd) - v(xota.nw)
let nwo_rev = v(xota.nw) - v(xota.cs)
echo "nw_buf_drop_v = $&nwb_drop"
echo "nw_buf_over_tail_v = $&nwb_rev"
echo "nw_ota_drop_v = $&nwo_drop"
echo "nw_ota_over_cs_v = $&nwo_rev"
* --- ripple at 1 kHz, per volt of supply ---
ac lin 1 1k 1k
let r_vc = abs(v(vc))
let r_d = abs(v(d))
let r_cx = abs(v(x))
let r_por = abs(v(xcore.por))
let r_trim4 = abs(v(trim4))
let r_trim4b = abs(v(xcore.trim4_b))
let r_cs = abs(v(xota.cs))
let r_x = abs(v(xota.x))
let r_tail = abs(v(xbuf.tail))
let r_o1 = abs(v(xbuf.o1))
let r_pb = abs(v(pb))
let r_vref = abs(v(vref))
let r_nw_buf = abs(v(xbuf.nw))
let r_nw_ota = abs(v(xota.nw))
echo "ripple_vc = $&r_vc"
echo "ripple_d = $&r_d"
echo "ripple_core_x = $&r_cx"
echo "ripple_por = $&r_por"
echo "ripple_trim4 = $&r_trim4"
echo "ripple_trim4b = $&r_trim4b"
echo "ripple_cs = $&r_cs"
echo "ripple_x = $&r_x"
echo "ripple_tail = $&r_tail"
echo "ripple_o1 = $&r_o1"
echo "ripple_pb = $&r_pb"
echo "ripple_vref = $&r_vref"
echo "ripple_nw_buf = $&r_nw_buf"
echo "ripple_nw_ota = $&r_nw_ota"
* each path's share of C(vc) x ripple, % (design notes item 24's table); the capacitances
* are the operating point's (plot op1)
let sh = 100 / op1.c_total
* the M1 drains and the islands face x, which follows vc through the cascode: their share is the ripple
* across them, |v(x) - v(vc)|; the cascode's gate faces d
let r_xvc = abs(v(x) - v(vc))
let sh_x = sh * (op1.m1_d + op1.m1dum_x + op1.wl_d) * r_xvc
let sh_d = sh * op1.mc_d * r_d
let sh_trim4 = sh * op1.mn4_t * r_trim4
let sh_ota_cs_x = sh * (op1.ota_cs * r_cs + op1.ota_x * r_x)
let sh_ota_well = sh * op1.ota_nw * r_nw_ota
let sh_buf_tail_o1 = sh * (op1.buf_tail * r_tail + op1.buf_o1 * r_o1)
let sh_buf_well = sh * op1.buf_nw * r_nw_buf
let sh_mx_pb = sh * op1.x_pb * r_pb
let sh_mxp_well = sh * op1.x_nw * r_nw_buf
let sh_sum = sh_x + sh_d + sh_trim4 + sh_ota_cs_x + sh_ota_well + sh_buf_tail_o1 + sh_buf_well + sh_mx_pb + sh_mxp_well
echo "share_x_pct = $&sh_x"
echo "share_d_pct = $&sh_d"
echo "share_trim4_pct = $&sh_trim4"
echo "share_ota_cs_x_pct = $&sh_ota_cs_x"
echo "share_ota_well_pct = $&sh_ota_well"
echo "share_buf_tail_o1_pct = $&sh_buf_tail_o1"
echo "share_buf_well_pct = $&sh_buf_well"
echo "share_mx_pb_pct = $&sh_mx_pb"
echo "share_mxp_well_pct = $&sh_mxp_well"
echo "share_sum_pct = $&sh_sum"
* --- swing at a mode rise, mV (10 us before, 190 us after) ---
tran 0.1u 290u
let s = 1e3
meas tran d_0 find v(d) at=90u
meas tran d_1 find v(d) at=290u
let sw_d = (d_1 - d_0) * s
echo "swing_d_mv = $&sw_d"
meas tran trim4b_0 find v(xcore.trim4_b) at=90u
meas tran trim4b_1 find v(xcore.trim4_b) at=290u
let sw_trim4b = (trim4b_1 - trim4b_0) * s
echo "swing_trim4b_mv = $&sw_trim4b"
meas tran cs_0 find v(xota.cs) at=90u
meas tran cs_1 find v(xota.cs) at=290u
let sw_cs = (cs_1 - cs_0) * s
echo "swing_cs_mv = $&sw_cs"
meas tran x_0 find v(xota.x) at=90u
meas tran x_1 find v(xota.x) at=290u
let sw_x = (x_1 - x_0) * s
echo "swing_x_mv = $&sw_x"
meas tran tail_0 find v(xbuf.tail) at=90u
meas tran tail_1 find v(xbuf.tail) at=290u
let sw_tail = (tail_1 - tail_0) * s
echo "swing_tail_mv = $&sw_tail"
meas tran o1_0 find v(xbuf.o1) at=90u
meas tran o1_1 find v(xbuf.o1) at=290u
let sw_o1 = (o1_1 - o1_0) * s
echo "swing_o1_mv = $&sw_o1"
meas tran pb_0 find v(pb) at=90u
meas tran pb_1 find v(pb) at=290u
let sw_pb = (pb_1 - pb_0) * s
echo "swing_pb_mv = $&sw_pb"
meas tran vc_0 find v(vc) at=90u
meas tran vc_1 find v(vc) at=290u
let sw_vc = (vc_1 - vc_0) * s
echo "swing_vc_mv = $&sw_vc"
.endc
.end
