* currents: every current into vc at tt, 0 / 35 / 70 C, at the trimmed code of tt (13 = 01101: N = 33), slow mode
* (review of the first cut, C5: which currents bend the trimmed curve). The leaves wired as in recava; a .dc
* temperature sweep, device currents read per unit and multiplied by the count (no mismatch: units are equal).
* Names need the schematic: `signoff sim signoff/recava.toml currents --corner tt --schematic` (`make review`).
* Printed in pA, sign: + into vc. Categories:
*   ch    M1 channels (20 fixed + 12 switched-in units of groups 2 and 3, + group 0's two half units)
*   dj    M1 drain junctions (d to the p-well on vc)          sw   switches: off NMOS channels, switch junctions
*   well  p-well to deep n-well junctions of the islands on vc (vc, s0, s2, s3): recava_wells' diodes, the
*         card's (xdw_*) and the leakage-only ones (xdl_*) together
*   m2    M2 channels and drain junctions (out of vc)         m3   M3 channel and drain junction (out of vc)
.param fast=0
Vdd vdd 0 {vdd}
Rmp mode 0 1k
Vhi hi 0 {vdd}
Rt0 trim0 hi 1k
Rt1 trim1 0 1k
Rt2 trim2 hi 1k
Rt3 trim3 hi 1k
Rt4 trim4 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.save v(vc) v(vref)
.save @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @d.xwells.xdw_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibd] @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[ibd]
.save @m.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm3.msky130_fd_pr__nfet_01v8[ibd]
.control
set num_threads=1
dc temp 0 70 35
* W 4 units on vc: 20 fixed, 4 of group 2, 8 of group 3 (equal bias, so one stands for all); group 0: two W 2 halves
let n_on = 32
let ch = n_on * @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] + 2 * @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[id]
let dj = -n_on * @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[ibd] - 2 * @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
* the islands on vc: the fixed units' (vc) and the on groups' (s0, s2, s3), each as the card's diode and the leakage-only one
let well = -(@d.xwells.xdw_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id])
* on NMOS switches (3): both junctions on vc, to the substrate; off NMOS switches (2): channel from s_k on d into vc,
* source junction on vc; park NMOS switches of the on groups (3, off): channel from d into s_k = vc, source junction on vc
let sw = 3 * (@m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibd] + @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibs]) + 2 * (@m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[ibs]) + 3 * (@m.xcore.xmq0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[ibs])
let m2 = -5 * (@m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[ibd])
let m3 = -(@m.xcore.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xcore.xm3.msky130_fd_pr__nfet_01v8[ibd])
let bal = ch + dj + well + sw + m2 + m3
let t = 0
repeat 3
  let vcm = v(vc)[t] * 1e3
  let a = ch[t] * 1e12
  let b = dj[t] * 1e12
  let c = well[t] * 1e12
  let e = sw[t] * 1e12
  let f = m2[t] * 1e12
  let g = m3[t] * 1e12
  let h = bal[t] * 1e12
  let tc = 35 * t
  echo "T = $&tc C  vc = $&vcm mV  ch = $&a  dj = $&b  well = $&c  sw = $&e  m2 = $&f  m3 = $&g  sum = $&h pA"
  let t = t + 1
end
.endc
.end
