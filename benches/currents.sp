* currents: every current into vc at tt, 0 / 35 / 70 C, at code 15 (01111: N = 37; tt trims to 14), slow mode
* (review of the first cut, C5: which currents bend the trimmed curve). The leaves wired as in recava; a .dc
* temperature sweep, device currents read per unit and multiplied by the count (no mismatch: units are equal).
* Names need the schematic: `signoff sim signoff/recava.toml currents --corner tt --schematic` (`make review`).
* Printed in pA, sign: + into vc. Categories:
*   ch    M1 channels (22 fixed + 14 switched-in units of groups 1, 2 and 3, + group 0's two half units), and the
*         two fixed one-unit islands' off dummies (drain x, source vc, gate vss)
*   dj    M1 drain junctions (x to the p-well on vc)          sw   switches: off NMOS channels, switch junctions
*   lift  the start-up lift MPU (vdd to vc, gate por held at vss by MK): its channel and source junction; por's
*         level is printed beside it (its level clamp MPR / M2R, design review G2, touches no node of vc)
*   well  p-well to deep n-well (on x) junctions of the islands on vc (vc, s0..s3): recava_wells' diodes, the
*         card's (xdw_*) and the leakage-only ones (xdl_*) together
*   m2    M2 channels and drain junctions (out of vc)         m3   M3 channel and drain junction (out of vc)
.param fast=0
Vdd vdd 0 {vdd}
Rmp mode 0 1k
Vhi hi 0 {vdd}
Rt0 trim0 hi 1k
Rt1 trim1 hi 1k
Rt2 trim2 hi 1k
Rt3 trim3 hi 1k
Rt4 trim4 0 1k
xcore vdd 0 vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
* the core's well junctions beside it, as in recava (written by layout/core.tcl)
xwells vdd 0 d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd 0 mode g vr pb pt recava_bias
xota vdd 0 vc vr g pt mode recava_ota
xbuf vdd 0 vc vref vref pb mode recava_buf
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.save v(vc) v(vref) v(xcore.por)
.save @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @d.xwells.xdw_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdw_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwells.xdl_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibd] @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[ibs]
.save @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[ibs]
.save @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[ibd]
.save @m.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm3.msky130_fd_pr__nfet_01v8[ibd]
.control
set num_threads=1
dc temp 0 70 35
* W 4 units on vc: 22 fixed, 2 of group 1, 4 of group 2, 8 of group 3 (equal bias, so one stands for all); group 0: two W 2 halves
let n_on = 36
let ch = n_on * @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[id] + 2 * @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[id] + 2 * @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[id]
let dj = -n_on * @m.xcore.xm1_0.msky130_fd_pr__nfet_01v8_lvt[ibd] - 2 * @m.xcore.xm1_g0_0.msky130_fd_pr__nfet_01v8_lvt[ibd] - 2 * @m.xcore.xm1d_f_0_twin.msky130_fd_pr__nfet_01v8_lvt[ibd]
* the islands on vc: the fixed units' (vc) and the on groups' (s0..s3), each as the card's diode and the leakage-only one
let well = -(@d.xwells.xdw_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_vc.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s0.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s1.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s2.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdw_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] + @d.xwells.xdl_s3.dsky130_fd_pr__model__parasitic__diode_pw2dn[id])
* on NMOS switches (4): both junctions on vc, to the substrate; off NMOS switch (MN4): channel from s4 on park (near
* vc) into vc, source junction on vc; park NMOS switches of the on groups (4, off): channel from park into s_k = vc,
* source junction on vc
let sw = 4 * (@m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibd] + @m.xcore.xmn0.msky130_fd_pr__nfet_01v8[ibs]) + (@m.xcore.xmn4.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn4.msky130_fd_pr__nfet_01v8[ibs]) + 4 * (@m.xcore.xmq0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmq0.msky130_fd_pr__nfet_01v8[ibs])
* the start-up lift MPU, off (gate por at vss): its channel from vdd and its source junction (on vc, to the substrate)
let lift = @m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xcore.xmpu.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let m2 = -5 * (@m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xcore.xm2_0.msky130_fd_pr__nfet_g5v0d10v5[ibd])
let m3 = -(@m.xcore.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xcore.xm3.msky130_fd_pr__nfet_01v8[ibd])
let bal = ch + dj + well + sw + lift + m2 + m3
let t = 0
repeat 3
  let vcm = v(vc)[t] * 1e3
  let a = ch[t] * 1e12
  let b = dj[t] * 1e12
  let c = well[t] * 1e12
  let e = sw[t] * 1e12
  let f = m2[t] * 1e12
  let g = m3[t] * 1e12
  let l = lift[t] * 1e12
  let pm = v(xcore.por)[t] * 1e3
  let h = bal[t] * 1e12
  let tc = 35 * t
  echo "T = $&tc C  vc = $&vcm mV  ch = $&a  dj = $&b  well = $&c  sw = $&e  lift = $&l (por at $&pm mV)  m2 = $&f  m3 = $&g  sum = $&h pA"
  let t = t + 1
end
.endc
.end
