# recava_core drawn in Magic (SKY130A), and its well junctions written beside it.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# run from the project's root (make layout). Writes build/layout/recava_core.mag (+ .gds) and
# build/recava_wells.spice, the p-well to deep-n-well junctions sized from the wells drawn here, on the nets that
# Magic finds on those wells in the saved cell (not on names in this script).
# Devices come from the kit's generators (sky130::*_draw), which draw at the origin: each is drawn
# there, selected and moved, so nothing is ever placed within 16 um of the origin.
# The schematic it is drawn for: cells/recava_core_gen.py (N = 22 + code: 22 fixed M1 units on vc, trim
# groups of 1, 2, 4, 8, 16 units, group 0 as two half units W 2; every M1 drain on x, the source of the native
# cascode MC (drain d, gate vc); M2 5 x 15/5 and M3 0.84/16 on vc; per bit MN_k, the park NMOS MQ_k (s_k to park)
# and the inverter MIP_k / MIN_k that makes trim_k_b; the start-up lift CPOR, MPU, MK on the internal net por).
#
# Floor plan (x right, y up; um):
#   deep n-well  two rows of M1 p-well islands on x, row B = row A turned 180 deg about the array's centre
#                (common centroid at island level). Every island is one outline, the kit's 4-finger lvt device
#                in its own p-tap ring: [dummy, unit, unit, dummy], so that every unit finger sees the same
#                diffusion on both sides, (sa, sb) = (1.08, 1.87) um or its mirror (design review D8). Fixed
#                units 10 islands and two of one unit, group 4 eight, group 3 four, group 2 two; group 1 two
#                islands of one unit and group 0 two of one W 2 half, each [dummy, unit, off dummy, dummy] (row B: the mirror), so
#                that the unit stands where a unit of a two-unit island stands; one all-vss island at each row end.
#                One m2 channel of island nets above each row, one m2 drain bus (x) over each row.
#   left         m3 risers from the channels and drain buses down to the bank
#   bank         m2 tracks vdd d x s0..s4 vss vc under the deep n-well, ports labelled at its left end
#   below        per bit k, left to right: MN_k, MIP_k (n-well on vdd, outside the deep n-well), MIN_k,
#                MQ_k (to park, an m3 track over the switches); trim_k joins the first three gates on m1 below them, trim_k_b (an m2 hop over MIN_k's
#                vss columns, m1 down between MIN_k and MQ_k) the inverter's drains to MQ_k's gate;
#                then the cascode MC and the start-up lift MK, MPU, CPOR (por on m1 under MK and MPU)
#   right        M2 x5, M3 (the long diode beside M2), MS, CD (MIM)
#
# Unit fingers and dummies. Each island's five diffusion strips e0..e4 (between the four gates): a two-unit
# island has e0 e1 e3 e4 on the island's net and e2 on x, its gates all on the island's net: the end dummies
# have every terminal on the island's net (no current, no capacitance of their own on any other net) and
# the two units share the drain strip e2. A one-unit island has the same strips, e2 alone on x, and the gate
# of the twin's place (g2 in row A, g1 in row B, beside e2) on vss: that dummy is off (V_GS = -V(s_k), drain x,
# source s_k), the end dummy has every terminal on s_k. No device has its drain and its source both on x:
# Magic's ext2spice gives a device whose two diffusion terminals are one node the whole of that node's
# diffusion as its source area (design notes, item 37), and on x that was every M1 drain's n+ (40 um^2)
# written as a junction into group 0's p-well. vc sees one unit's gate and source, as without the dummies.

# ---- constants --------------------------------------------------------------------------------
set mag build/layout/recava_core    ;# written as the cell recava_core in build/layout
set wells_out build/recava_wells.spice
set C_MAGIC_AREA 0.12     ;# fF/um^2: Magic's linear p-well to deep-n-well area capacitance (kit-notes)
# the ports of recava_wells, in order; every well net found on the drawn wells must be one of them
set WELL_PORTS {vdd vss d x vc s0 s1 s2 s3 s4}
file delete -force $wells_out

proc bx {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via1 (m1-m2) and via2 (m2-m3), with metal pads, centred at x y
proc v1 {x y} {
    pt metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc v2 {x y} {
    pt metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# draw a kit device at the origin, then move it to x y
proc place {gen params x y} {
    box 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    bx -16 -16 16 16
    select area
    move e ${x}um
    move n ${y}um
    select clear
}
proc lbl {name layer x y} { bx $x $y $x $y; label $name c $layer }

cellname rename (UNNAMED) recava_core
snap internal

# ---- the M1 array ------------------------------------------------------------------------------
# units: nfet_01v8_lvt W 4 / L 0.5 (one finger = one unit of the schematic). Island = one kit device of four
# fingers (L 0.5) with its p-tap ring, in its own p-well. An island is {kind net}: kind 2 = two units, 1 = one
# unit, h = one W 2 half unit (group 0; the whole island is W 2), v = a row-end island, every terminal on vss.
# Row A left to right:
set rowA {{v vss} {2 s4} {2 vc} {2 s3} {2 vc} {2 s4} {2 vc} {2 s2} {1 s1} {1 vc} {h s0} {2 vc} {2 s4} {2 vc} {2 s3} {2 s4} {v vss}}
set rowB [lreverse $rowA]
set NF 4                  ;# gates an island
set PITCH 0.79            ;# finger pitch of the kit's lvt generator at L = 0.5
set GAP 1.0               ;# n-well strip between islands (>= 0.84; taps then 1.36 apart, > 1.1)
set X0 60.0
set cyB 100.0
set cyA 112.5
set nets_ch {vc s0 s1 s2 s3 s4 vss}     ;# channel tracks, bottom up
# track heights above an island row's centre: vc alone at the bottom, 1.8 um from the next track, to keep
# the coupling onto vc (counted in C(vc), design review P3) small
set YCH [dict create vc 3.3 s0 5.1 s1 5.9 s2 6.7 s3 7.5 s4 8.3 vss 9.1]
# risers left of the deep n-well, one per net
set XV [dict create x 56 s4 55 s3 54 s2 53 s1 52 s0 51 vc 50 vss 49]
# bank tracks under the deep n-well; vc last, 1.8 um below vss (coupling onto vc kept small), x (quiet, it
# follows vc) between d and the s_k; each track runs only as far right as its last connection
set bank_nets {vdd d x s0 s1 s2 s3 s4 vss vc}
set YB [dict create vdd 92.9 d 92.0 x 91.1 s0 90.2 s1 89.3 s2 88.4 s3 87.5 s4 86.6 vss 85.7 vc 83.9]
set XR [dict create]
proc reach {net x} {
    global XR
    if {![dict exists $XR $net] || [dict get $XR $net] < $x} { dict set XR $net $x }
}

proc hw {n} { expr {$n*0.395 + 0.835} }   ;# half width of an island's p-well (n gates)
# the nets of an island's diffusion strips e0..e4, left to right (row B's islands are row A's turned)
proc colnets {kind net row} {
    switch -- $kind {
        2 { return [list $net $net x $net $net] }
        v { return [list $net $net $net $net $net] }
        default { return [list $net $net x $net $net] }
    }
}

# island centres
set xend 0
foreach rowname {A B} {
    set x $X0
    set isl {}
    foreach it [set row$rowname] {
        lassign $it kind net
        set w [expr {$kind eq "h" ? 2 : 4}]
        set cx [expr {$x + [hw $NF]}]
        lappend isl [list $kind $w $net $cx]
        set x [expr {$cx + [hw $NF] + $GAP}]
    }
    set islands($rowname) $isl
    set xend [expr {$x - $GAP}]
}

# deep n-well with its n-well ring (0.4 um outside its edge, as the kit's sky130::deep_nwell_draw), n-well
# everywhere between the islands, and one n-tap (below, at the tie) in place of the kit's n-tap ring all round:
# Magic's ext2spice gives a net's whole diffusion (taps included) to a device whose drain and source are both on
# that net, and the ring's 125 um^2 and 760 um of n+ landed on a dummy of group 0 (an x-to-s0 junction that the
# silicon does not have: the ring sits in the n-well on x). A 3 um tap carries the well's picoamps; no device now
# has drain and source both on x (item 37 of the design notes), so the tap's n+ goes to no device.
set dl [expr {$X0 - 1.6}]
set dr [expr {$xend + 1.6}]
set db [expr {$cyB - 2.895 - 1.6}]
set dt [expr {$cyA + 2.895 + 1.6}]
tech unlock *
pt dnwell $dl $db $dr $dt
pt nwell [expr {$dl-0.4}] [expr {$db-0.4}] [expr {$dr+0.4}] [expr {$dt+0.4}]

set wellpts {}     ;# one record an island: a point inside its p-well, its drawn width and height (um)
foreach rowname {A B} {
    set cy [set cy$rowname]
    foreach it $islands($rowname) {
        lassign $it kind w net cx
        # the gate contact row sits at cy + w/2 (the generator centres the device; diffusion at -0.155)
        set yg [expr {$cy + $w/2.0}]
        place sky130_fd_pr__nfet_01v8_lvt [list w $w l 0.5 nf $NF guard 1 topc 1 botc 0] $cx $cy
        set c0 [expr {$cx - $NF*$PITCH/2.0}]
        set cn [expr {$cx + $NF*$PITCH/2.0}]
        # gate strip on m1 over the gate contacts; the island net's strips up into it; the gates' li joined to
        # the p-tap ring: every gate = the island's net = body. A one-unit island's off dummy (the twin's place,
        # g2 in row A, g1 in row B) keeps its gate out of both strips, which are split either side of it: its
        # gate contact rises on m1 to the channel's vss track; the island's stub moves 0.2 um away from it. The
        # off dummy's source strip (e3 in row A, e1 in row B), too close to its gate pad for an m1 column, joins
        # the p-tap ring (s_k) on li below the diffusion.
        set sx $cx
        set os -1
        if {$kind in {1 h}} {
            set og [expr {$rowname eq "A" ? 2 : 1}]
            set xg [expr {$c0 + ($og+0.5)*$PITCH}]
            set os [expr {$og == 2 ? 3 : 1}]
            if {$og == 2} {
                set sx [expr {$cx-0.2}]
                set m1w [list [expr {$c0-0.115}] [expr {$cx-0.05}] [expr {$cx+0.955}] [expr {$cn+0.115}]]
                set liw [list [expr {$c0+$PITCH/2-0.25}] [expr {$cx-0.145}] [expr {$cx+0.935}] [expr {$cn-$PITCH/2+0.25}]]
            } else {
                set sx [expr {$cx+0.2}]
                set m1w [list [expr {$c0-0.115}] [expr {$cx-0.955}] [expr {$cx+0.05}] [expr {$cn+0.115}]]
                set liw [list [expr {$c0+$PITCH/2-0.25}] [expr {$cx-0.935}] [expr {$cx+0.145}] [expr {$cn-$PITCH/2+0.25}]]
            }
            foreach {a b} $m1w { pt metal1 $a [expr {$yg+0.005}] $b [expr {$yg+0.235}] }
            foreach {a b} $liw { pt locali $a [expr {$yg+0.035}] $b [expr {$yg+0.715}] }
            set tyv [expr {$cy + [dict get $YCH vss]}]
            pt metal1 [expr {$xg-0.115}] [expr {$yg+0.005}] [expr {$xg+0.115}] $tyv
            v1 $xg $tyv
        } else {
            pt metal1 [expr {$c0-0.115}] [expr {$yg+0.005}] [expr {$cn+0.115}] [expr {$yg+0.235}]
            pt locali [expr {$c0+$PITCH/2-0.25}] [expr {$yg+0.035}] [expr {$cn-$PITCH/2+0.25}] [expr {$yg+0.715}]
        }
        set i 0
        foreach cnet [colnets $kind $net $rowname] {
            set xc [expr {$c0 + $i*$PITCH}]
            if {$i == $os} {
                pt locali [expr {$xc-0.085}] [expr {$cy-$w/2.0-0.6}] [expr {$xc+0.085}] [expr {$cy-$w/2.0-0.1}]
            } elseif {$cnet ne "x"} {
                pt metal1 [expr {$xc-0.115}] [expr {$yg-0.2}] [expr {$xc+0.115}] [expr {$yg+0.05}]
            } else {
                # a drain strip: via1 to the row's drain bus (x)
                pt metal1 [expr {$xc-0.2}] [expr {$cy-1.2}] [expr {$xc+0.2}] [expr {$cy-0.6}]
                pt via1 [expr {$xc-0.13}] [expr {$cy-1.05}] [expr {$xc+0.13}] [expr {$cy-0.75}]
            }
            incr i
        }
        # stub up to the island's channel track
        set ty [expr {$cy + [dict get $YCH $net]}]
        pt metal1 [expr {$sx-0.15}] [expr {$yg+0.1}] [expr {$sx+0.15}] $ty
        v1 $sx $ty
        set chr($rowname,$net) $sx
        lbl $net metal1 $sx [expr {$yg+0.9}]
        # the island's p-well, read back from the layout; its net is asked of the saved cell below
        bx [expr {$cx-[hw $NF]-0.3}] [expr {$cy-3.2}] [expr {$cx+[hw $NF]+0.3}] [expr {$cy+3.2}]
        select area pwell
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set pw [expr {($x2-$x1)/200.0}]
        set ph [expr {($y2-$y1)/200.0}]
        lappend wellpts [list [expr {$x1/200.0 + 0.05}] [expr {($y1+$y2)/400.0}] $pw $ph]
    }
    # drain bus (x) over the row
    set xd [dict get $XV x]
    pt metal2 [expr {$xd-0.2}] [expr {$cy-1.2}] [expr {$xend+0.5}] [expr {$cy-0.6}]
    v2 $xd [expr {$cy-0.9}]
    # channel tracks above the row, each joined to its riser
    foreach net $nets_ch {
        set ty [expr {$cy + [dict get $YCH $net]}]
        set xv [dict get $XV $net]
        pt metal2 [expr {$xv-0.2}] [expr {$ty-0.2}] [expr {$chr($rowname,$net)+0.2}] [expr {$ty+0.2}]
        v2 $xv $ty
    }
}
# risers (m3) from the top channel / drain bus down to the bank
dict for {net xv} $XV {
    if {$net eq "x"} { set top [expr {$cyA-0.9}] } else { set top [expr {$cyA+[dict get $YCH $net]}] }
    set yb [dict get $YB $net]
    pt metal3 [expr {$xv-0.2}] [expr {$yb-0.2}] [expr {$xv+0.2}] [expr {$top+0.2}]
    v2 $xv $yb
}
# the deep n-well's ties: its n-tap to x (the cascode's source, the M1 drains' node: the islands' junctions
# then sit at about 0.25 V reverse, and x carries no supply ripple, design review E3). n-tap, li, mcon and m1 on
# the well ring's bottom side, m1 down to the bank's x track. Its net is read back from the saved cell below, not assumed.
# Three ties, at the left end, the middle and the right end: Magic's nwell.4 check floods from a tap only within the
# area it checks at a time, so with one tie at the left the well's right end, 100 um away, read as untapped once the
# array grew by one island (design notes, item 41).
proc dnw_tie {xt} {
    global db YB
    set ytap [expr {$db - 0.03}]
    pt nsd [expr {$xt-1.7}] [expr {$ytap-0.185}] [expr {$xt+1.7}] [expr {$ytap+0.185}]
    pt locali [expr {$xt-1.6}] [expr {$ytap-0.085}] [expr {$xt+1.6}] [expr {$ytap+0.085}]
    pt nsc [expr {$xt-1.3}] [expr {$ytap-0.085}] [expr {$xt+1.3}] [expr {$ytap+0.085}]
    pt mcon [expr {$xt-1.5}] [expr {$db-0.115}] [expr {$xt+1.5}] [expr {$db+0.055}]
    pt metal1 [expr {$xt-1.55}] [expr {$db-0.145}] [expr {$xt+1.55}] [expr {$db+0.085}]
    pt metal1 [expr {$xt-0.2}] [dict get $YB x] [expr {$xt+0.2}] $db
    v1 $xt [dict get $YB x]
    reach x $xt
}
set xt [expr {$dl + 4.5}]
dnw_tie $xt
dnw_tie [expr {($dl + $dr) / 2.0}]
dnw_tie [expr {$dr - 4.5}]

# ---- bank: tracks are painted at the end, as far as each net reaches ------------------------------
set bl 48.0
# a device terminal (m1 column top at x, ytop) up to its bank track
proc up {x ytop net} {
    global YB
    set y [dict get $YB $net]
    pt metal1 [expr {$x-0.115}] $ytop [expr {$x+0.115}] $y
    v1 $x $y
    reach $net $x
}

# ---- switches, per bit k (cells/recava_core_gen.py gives the sizes and reasons) -------------------
#   MN_k  nfet_01v8 0.42/0.15 s_k - vc, gate trim_k     MQ_k nfet_01v8 0.42/0.15 park - s_k, gate trim_k_b (park: the M2P diodes' level)
#   MIP_k pfet_01v8 0.42/1 vdd -> trim_k_b, gate trim_k, its n-well and n-tap ring on vdd (outside the deep n-well)
#   MIN_k nfet_01v8 0.42/1 trim_k_b -> vss, gate trim_k
# Left to right MN_k, MIP_k, MIN_k, MQ_k: trim_k_b (which sits at vdd, with its ripple, while group k is off) then
# crosses no vc wire; vc's column is MN_k's, at the left. The NMOS' p-tap rings on vss (the substrate). Columns of
# a kit device at its centre x: L/2 + 0.145 either side (0.645 at L 1, 0.22 at L 0.15), guard ring via column
# L/2 + 0.715 (1.215 at L 1, 0.79 at L 0.15; viagl or viagr); gate contact below (botc). MN_k's vc column jogs
# right on m1 before it rises, so that its via clears the s_k column 0.44 um away.
set yd 81.2
set XSW 51.0              ;# MN_0's centre
set SWP 17.0              ;# pitch of one bit's four devices
set ytb [expr {$yd + 1.5}]  ;# trim_k_b's m2 hop over MIN_k's vss columns
# park (the off groups' level, set by M2P in the clamp's row below; design review G1): an m3 track over the
# switches, under the trim_k_b hops and 1.6 um below the bank's vc track, from MQ_0 to MQ_4; at bit 2 it drops on m3
# to M2P's bar (see the clamp's row)
set ypk [expr {$yd + 1.1}]
for {set k 0} {$k < 5} {incr k} {
    set xm [expr {$XSW + $SWP*$k}]
    set xp [expr {$xm + 4}]
    set xn [expr {$xm + 8}]
    set xr [expr {$xm + 10}]
    set xq [expr {$xm + 12}]
    place sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 viagl 100} $xm $yd
    place sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 guard 1 topc 0 botc 1 viagl 100} $xp $yd
    place sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 guard 1 topc 0 botc 1 viagr 100} $xn $yd
    place sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 viagl 100} $xq $yd
    # MN_k: s_k (left) to vc (right), p-tap ring to vss
    up [expr {$xm-0.79}] [expr {$yd+0.8}] vss
    up [expr {$xm-0.22}] [expr {$yd+0.3}] s$k
    pt metal1 [expr {$xm+0.105}] [expr {$yd+0.3}] [expr {$xm+0.335}] [expr {$yd+0.75}]
    pt metal1 [expr {$xm+0.105}] [expr {$yd+0.45}] [expr {$xm+0.965}] [expr {$yd+0.75}]
    up [expr {$xm+0.85}] [expr {$yd+0.45}] vc
    # inverter: MIP source and n-tap ring to vdd (joined below the bank, one column up), MIN source and p-tap
    # ring to vss
    pt metal1 [expr {$xp-1.33}] [expr {$yd+0.55}] [expr {$xp-0.53}] [expr {$yd+0.85}]
    up [expr {$xp-0.645}] [expr {$yd+0.3}] vdd
    up [expr {$xn+0.645}] [expr {$yd+0.3}] vss
    up [expr {$xn+1.215}] [expr {$yd+0.8}] vss
    # trim_k_b: the inverter's drains joined on m1 above them, via1 up to m2 over MIN's vss columns, via1 down
    # between MIN and MQ to m1, and under MQ to its gate
    pt metal1 [expr {$xp+0.53}] [expr {$yd+0.3}] [expr {$xp+0.76}] [expr {$yd+0.9}]
    pt metal1 [expr {$xn-0.76}] [expr {$yd+0.3}] [expr {$xn-0.53}] [expr {$yd+0.9}]
    pt metal1 [expr {$xp+0.53}] [expr {$yd+0.6}] [expr {$xn-0.53}] [expr {$yd+0.9}]
    set xb [expr {($xp+$xn)/2.0}]
    pt metal1 [expr {$xb-0.15}] [expr {$yd+0.6}] [expr {$xb+0.15}] $ytb
    v1 $xb $ytb
    pt metal2 [expr {$xb-0.2}] [expr {$ytb-0.2}] [expr {$xr+0.2}] [expr {$ytb+0.2}]
    v1 $xr $ytb
    pt metal1 [expr {$xr-0.15}] [expr {$yd-2.0}] [expr {$xr+0.15}] $ytb
    pt metal1 [expr {$xq-0.2}] [expr {$yd-1.6}] [expr {$xq+0.2}] [expr {$yd-0.3}]
    pt metal1 [expr {$xr-0.15}] [expr {$yd-2.0}] [expr {$xq+0.2}] [expr {$yd-1.6}]
    # MQ_k (L 0.15, drawn as MN_k): s_k (left) to park (right: jogged right on m1 as MN_k's vc column, up to the
    # park track, via1 and via2 onto it), p-tap ring to vss on the left
    up [expr {$xq-0.79}] [expr {$yd+0.8}] vss
    up [expr {$xq-0.22}] [expr {$yd+0.3}] s$k
    pt metal1 [expr {$xq+0.105}] [expr {$yd+0.3}] [expr {$xq+0.335}] [expr {$yd+0.75}]
    pt metal1 [expr {$xq+0.105}] [expr {$yd+0.45}] [expr {$xq+0.965}] [expr {$yd+0.75}]
    pt metal1 [expr {$xq+0.735}] [expr {$yd+0.45}] [expr {$xq+0.965}] $ypk
    v1 [expr {$xq+0.85}] $ypk
    v2 [expr {$xq+0.85}] $ypk
    set xpk [expr {$xq+0.85}]
    # trim_k: MN, MIP and MIN gates joined below them (the port)
    foreach xg [list $xm $xp $xn] {
        pt metal1 [expr {$xg-0.2}] [expr {$yd-2.8}] [expr {$xg+0.2}] [expr {$yd-0.3}]
    }
    pt metal1 [expr {$xm-0.2}] [expr {$yd-2.8}] [expr {$xn+0.2}] [expr {$yd-2.4}]
    lbl trim$k metal1 [expr {$xm+2}] [expr {$yd-2.6}]
}
set xsw_end [expr {$XSW + $SWP*4 + 14}]   ;# right of the last MQ

# ---- MC: nfet_03v3_nvt 1/0.9, the native cascode: drain d, gate vc, source x, body vss --------------
# its gate contact below (botc); vc leaves it on m2 (via1 on the contact), 2.2 um left and 3 um up into the bank's
# vc track, the shortest vc wire of any device here; drain and source columns (at -+0.595) rise to d and x
set xmc [expr {$xsw_end + 3.0}]
set ymc $yd
place sky130_fd_pr__nfet_03v3_nvt {w 1 l 0.9 nf 1 guard 1 topc 0 botc 1 viagr 100} $xmc $ymc
up [expr {$xmc-0.595}] [expr {$ymc+0.5}] d
up [expr {$xmc+0.595}] [expr {$ymc+0.5}] x
up [expr {$xmc+1.265}] [expr {$ymc+1.0}] vss
v1 $xmc [expr {$ymc-0.62}]
pt metal2 [expr {$xmc-2.2}] [expr {$ymc-0.82}] [expr {$xmc+0.2}] [expr {$ymc-0.42}]
pt metal2 [expr {$xmc-2.2}] [expr {$ymc-0.82}] [expr {$xmc-1.8}] [dict get $YB vc]
reach vc [expr {$xmc-2.0}]

# ---- start-up lift: MK (lvt 4/0.5, drain por, gate vc, source vss), MPU (5 V 0.42/0.5, drain vdd, gate por,
# source vc), CPOR (MIM 3 x 3, top plate m4 on vdd, bottom plate m3 on por). por runs on m1 under MK and MPU,
# 5 um below the bank's vc track; MK's gate contact on top (topc), straight up on m2 into the vc track; its drain
# leaves at the bottom, its source joins its p-tap ring there
set ypor [expr {$yd - 4.4}]
set xmk [expr {$xmc + 4.5}]
set ymk [expr {$yd - 1.1}]
place sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 1 guard 1 topc 1 botc 0 viagr 100} $xmk $ymk
v1 $xmk [expr {$ymk+2.2}]
pt metal2 [expr {$xmk-0.2}] [expr {$ymk+2.2}] [expr {$xmk+0.2}] [dict get $YB vc]
reach vc $xmk
pt metal1 [expr {$xmk+0.28}] [expr {$ymk-2.4}] [expr {$xmk+1.08}] [expr {$ymk-2.0}]
up [expr {$xmk+0.965}] [expr {$ymk+2.3}] vss
pt metal1 [expr {$xmk-0.51}] [expr {$ypor-0.2}] [expr {$xmk-0.28}] [expr {$ymk-2.0}]
set xmpu [expr {$xmk + 4.5}]
set ympu $yd
place sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagl 100} $xmpu $ympu
up [expr {$xmpu-0.395}] [expr {$ympu+0.3}] vdd
up [expr {$xmpu+0.395}] [expr {$ympu+0.3}] vc
up [expr {$xmpu-1.065}] [expr {$ympu+0.8}] vss
pt metal1 [expr {$xmpu-0.2}] [expr {$ypor-0.2}] [expr {$xmpu+0.2}] [expr {$ympu-0.3}]
set xpor [expr {$xmpu + 5.0}]
set ycp [expr {$yd - 2.2}]
place sky130_fd_pr__cap_mim_m3_1 {w 3 l 3} $xpor $ycp
pt metal3 [expr {$xpor+1.2}] [expr {$ypor-0.2}] [expr {$xpor+1.8}] [expr {$ycp-1.5}]
v2 [expr {$xpor+1.5}] $ypor
v1 [expr {$xpor+1.5}] $ypor
pt metal1 [expr {$xmk-0.51}] [expr {$ypor-0.2}] [expr {$xpor+1.7}] [expr {$ypor+0.2}]
set yvdd [dict get $YB vdd]
pt metal4 [expr {$xpor-1.5}] [expr {$ycp+0.5}] [expr {$xpor-0.5}] [expr {$yvdd+0.3}]
pt metal3 [expr {$xpor-1.3}] [expr {$yvdd-0.3}] [expr {$xpor-0.7}] [expr {$yvdd+0.3}]
pt via3 [expr {$xpor-1.2}] [expr {$yvdd-0.2}] [expr {$xpor-0.8}] [expr {$yvdd+0.2}]
v2 [expr {$xpor-1.0}] $yvdd
reach vdd [expr {$xpor-1.0}]
set xsu_end [expr {$xpor + 2.43}]   ;# right of CPOR
# ---- the lift's level clamp (design review G2): MPR (5 V 0.42/0.5, a copy of MPU, diode: drain and gate por,
# source pcl) right of CPOR; M2R_0..3 (5 V 15/5, M2's unit, diodes: drain and gate pcl, source vss) in a row of
# their own below the lift and bit 4's switches, under the por line, so that M2, M3 and vc's track stay where they
# were (a first draw continued M2's row with them: vc's track 36 um longer, C(vc) +3.8 fF at ss, tau 5.58 ->
# 5.62 ms on the core alone). MPR's gate contact below joins the por line (extended to it), its drain column
# rises on m1 and drops on m2 to that line; its source column rises on m1 and drops on m2 (beside the drain's)
# to pcl, an m2 bar over the M2R row at ypcl; M2R's sources and rings join an m2 bar at yvs, which an m1 riser
# right of MPR takes up to the bank's vss track. Nothing of the clamp comes near vc's track or its risers.
# The park level (design review G1): M2P_0..2 (M2's 15/5 unit, diodes: drain and gate park, source vss) continue the
# row to the left, under bits 2 and 3's switches; their drains join an m2 bar of their own at ypcl, from which an m3
# riser at M2P_2's drain column climbs to the park track over the switches (ypk), 3.5 um left of MQ_2's park via. Their
# sources join the row's vss bar, extended to them.
set xmpr [expr {$xpor + 4.43}]
set ympr $yd
place sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 viagl 100} $xmpr $ympr
up [expr {$xmpr-1.065}] [expr {$ympr+0.8}] vss
pt metal1 [expr {$xpor+1.7}] [expr {$ypor-0.2}] [expr {$xmpr+0.2}] [expr {$ypor+0.2}]
pt metal1 [expr {$xmpr-0.2}] [expr {$ypor-0.2}] [expr {$xmpr+0.2}] [expr {$ympr-0.3}]
pt metal1 [expr {$xmpr-0.51}] [expr {$ympr+0.3}] [expr {$xmpr-0.28}] [expr {$ympr+1.2}]
v1 [expr {$xmpr-0.395}] [expr {$ympr+1.0}]
pt metal2 [expr {$xmpr-0.595}] $ypor [expr {$xmpr-0.195}] [expr {$ympr+1.0}]
v1 [expr {$xmpr-0.395}] $ypor
set yR [expr {$ypor - 10.4}]       ;# M2R's centre height: the row's top 1.8 um under the por line
set ypcl [expr {$yR + 9.4}]
set yvs [expr {$yR + 8.2}]
pt metal1 [expr {$xmpr+0.28}] [expr {$ympr+0.3}] [expr {$xmpr+0.51}] [expr {$ympr+1.2}]
v1 [expr {$xmpr+0.395}] [expr {$ympr+1.0}]
pt metal2 [expr {$xmpr+0.195}] $ypcl [expr {$xmpr+0.595}] [expr {$ympr+1.0}]
set XR2 [expr {$xmpr - 30.43}]
# one of M2's 15/5 units as a diode in the clamp's row at xh: gate joined to the drain column below, the drain column
# up to the bar at ypcl (via1), the source column and the ring's via column onto the vss bar at yvs
proc row_diode {xh} {
    global yR ypcl yvs
    place sky130_fd_pr__nfet_g5v0d10v5 {w 15 l 5 nf 1 guard 1 topc 0 botc 1 viagr 100} $xh $yR
    pt metal1 [expr {$xh-2.76}] [expr {$yR-7.735}] [expr {$xh-2.0}] [expr {$yR-7.285}]
    pt metal1 [expr {$xh-2.76}] [expr {$yR+7.3}] [expr {$xh-2.53}] $ypcl
    v1 [expr {$xh-2.645}] $ypcl
    pt metal1 [expr {$xh+2.53}] [expr {$yR+7.3}] [expr {$xh+2.76}] $yvs
    v1 [expr {$xh+2.645}] $yvs
    v1 [expr {$xh+3.315}] $yvs
}
for {set i 0} {$i < 4} {incr i} { row_diode [expr {$XR2 + 9*$i}] }
pt metal2 [expr {$XR2-2.845}] [expr {$ypcl-0.2}] [expr {$xmpr+0.595}] [expr {$ypcl+0.2}]
set NP 3                  ;# M2P units (cells/recava_core_gen.py, M2P_UNITS)
for {set i 1} {$i <= $NP} {incr i} { row_diode [expr {$XR2 - 9*$i}] }
set xpv [expr {$XR2 - 9*$NP - 2.645}]   ;# the park riser, on the last M2P's drain column
pt metal2 [expr {$xpv-0.2}] [expr {$ypcl-0.2}] [expr {$XR2-9-2.445}] [expr {$ypcl+0.2}]
v2 $xpv $ypcl
pt metal3 [expr {$xpv-0.2}] $ypcl [expr {$xpv+0.2}] [expr {$ypk+0.2}]
# the track itself, from MQ_0's park via to MQ_4's
pt metal3 [expr {$XSW+12.85-0.2}] [expr {$ypk-0.2}] [expr {$xpk+0.2}] [expr {$ypk+0.2}]
set xvs [expr {$xmpr + 2.0}]
pt metal2 [expr {$XR2-9*$NP+2.445}] [expr {$yvs-0.2}] [expr {$xvs+0.2}] [expr {$yvs+0.2}]
v1 $xvs $yvs
up $xvs $yvs vss

# ---- M2: 5 x nfet_g5v0d10v5 15/5 diodes on vc (body and source vss) ---------------------------
set yh 74.7
set XM2 [expr {$xsu_end + 8.5}]
for {set i 0} {$i < 5} {incr i} {
    set xh [expr {$XM2 + 9*$i}]
    place sky130_fd_pr__nfet_g5v0d10v5 {w 15 l 5 nf 1 guard 1 topc 0 botc 1 viagr 100} $xh $yh
    pt metal1 [expr {$xh-2.76}] [expr {$yh-7.735}] [expr {$xh-2.0}] [expr {$yh-7.285}]
    up [expr {$xh-2.645}] [expr {$yh+7.6}] vc
    up [expr {$xh+2.645}] [expr {$yh+7.6}] vss
    up [expr {$xh+3.315}] [expr {$yh+8.2}] vss
}

# a one-finger diode-connected device with its guard ring: an m1 strap (box relative to the device's centre)
# joins the gate contact strip to the drain column; then the drain and source columns (at -sd and +sd) and the
# guard via (at +gd) are taken up to their bank tracks (heights y0, y1, ygd above the centre)
proc diode_dev {gen params x y strap sd gd y0 y1 ygd dnet snet} {
    place $gen $params $x $y
    lassign $strap sx0 sy0 sx1 sy1
    pt metal1 [expr {$x+$sx0}] [expr {$y+$sy0}] [expr {$x+$sx1}] [expr {$y+$sy1}]
    up [expr {$x-$sd}] [expr {$y+$y0}] $dnet
    up [expr {$x+$sd}] [expr {$y+$y1}] $snet
    up [expr {$x+$gd}] [expr {$y+$ygd}] vss
}
# ---- M3: nfet_01v8 0.84/16 diode on vc beside M2 (body and source vss) --------------------------
# the kit draws L along x: the device is 17.9 um wide, 2.5 um tall; drain column -8.145, source +8.145,
# guard via +8.715, gate contact strip below, joined to the drain column
set x3 [expr {$XM2 + 9*4 + 16.0}]
set y3 $yd
diode_dev sky130_fd_pr__nfet_01v8 {w 0.84 l 16 nf 1 guard 1 topc 0 botc 1 viagr 100} $x3 $y3 \
    {-8.26 -0.655 -7.9 -0.2} 8.145 8.715 0.5 0.5 0.9 vc vss

# ---- MS: nfet_g5v0d10v5 2/1 diode vdd -> d (the shield) ---------------------------------------
set xs [expr {$x3 + 14.0}]
set ys 81.2
diode_dev sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 1 nf 1 guard 1 topc 0 botc 1 viagr 100} $xs $ys \
    {-0.76 -1.235 -0.3 -0.785} 0.645 1.315 1.1 1.1 1.7 vdd d

# ---- CD: cap_mim_m3_1 18 x 18, top plate (m4) on d, bottom plate (m3) on vss ------------------
set xc [expr {$xs + 15.0}]
set yc 72.6
place sky130_fd_pr__cap_mim_m3_1 {w 18 l 18} $xc $yc
set yd_t [dict get $YB d]
pt metal4 [expr {$xc-6}] [expr {$yc+8.5}] [expr {$xc-5}] [expr {$yd_t+0.3}]
pt metal3 [expr {$xc-5.8}] [expr {$yd_t-0.3}] [expr {$xc-5.2}] [expr {$yd_t+0.3}]
pt via3 [expr {$xc-5.7}] [expr {$yd_t-0.2}] [expr {$xc-5.3}] [expr {$yd_t+0.2}]
v2 [expr {$xc-5.5}] $yd_t
reach d [expr {$xc-5.5}]
set ysv [dict get $YB vss]
pt metal3 [expr {$xc+8}] [expr {$yc+9.0}] [expr {$xc+9}] [expr {$ysv+0.2}]
v2 [expr {$xc+8.5}] $ysv
reach vss [expr {$xc+8.5}]
foreach net $bank_nets {
    set y [dict get $YB $net]
    pt metal2 $bl [expr {$y-0.2}] [expr {[dict get $XR $net]+0.2}] [expr {$y+0.2}]
    lbl $net metal2 [expr {$bl+0.3}] $y
}

# ---- save ------------------------------------------------------------------------------------
# the MIM generator leaves its own FIXED_BBOX on the cell (a boundary at the origin in the GDS): take it off
property FIXED_BBOX {}
file mkdir build/layout
cd build/layout
save recava_core
gds write recava_core.gds
cd ../..

# ---- the wells' nets, from the saved cell ----------------------------------------------------------
# Magic's extraction writes no device for a p-well to deep-n-well junction, so LVS never sees these nets: each
# island's net and the deep n-well's are asked of the saved cell (Magic's connectivity, as its extraction finds
# it: a well is a net through its taps, li and metal to a port's label), never taken from this script. A well
# whose tie is missing comes back on a net of its own, unlabelled, and the build stops here (design review D9).
load recava_core
proc wellnet {layer x y} {
    select clear
    bx $x $y [expr {$x+0.1}] [expr {$y+0.1}]
    select area $layer
    set n [getnode]
    select clear
    return [string trim $n]
}
set bad {}
set dnw_net [wellnet dnwell [expr {$dl+0.2}] [expr {($db+$dt)/2.0}]]
if {$dnw_net ni $WELL_PORTS} { lappend bad "the deep n-well is on '$dnw_net'" }
set wells [dict create]
foreach rec $wellpts {
    lassign $rec px py pw ph
    set net [wellnet pwell $px $py]
    if {$net ni $WELL_PORTS} {
        lappend bad [format "the p-well island at (%.2f, %.2f) um is on '%s'" $px $py $net]
    }
    dict lappend wells $net [list $pw $ph]
}
if {[llength $bad]} {
    puts stderr "core.tcl: ERROR: well net not a port of recava_core ([join $WELL_PORTS {, }]):"
    foreach b $bad { puts stderr "core.tcl: ERROR:   $b" }
    puts stderr "core.tcl: ERROR: a well tie (tap, contact or wire to its port) is missing; no $wells_out written"
    exit 1
}
puts "core.tcl: deep n-well on $dnw_net; islands on [lsort [dict keys $wells]]"

# ---- the wells' junctions, written beside the core ---------------------------------------------
# Capacitance counted once, leakage whole. The kit's pw2dn card (cj, mj, pb at tt) gives the junction's area
# capacitance at 0.7 V reverse; Magic's extraction already holds C_MAGIC_AREA of it, linear.
# So each island net carries two diodes: recava_pw2dn (the kit's card, rs = 0) on the area scaled by
# ascale = 1 - C_MAGIC_AREA / cj(0.7 V) and the whole perimeter (Magic extracts no perimeter term), and
# recava_pw2dn_leak (the same card with cj = cjsw = 0: leakage only) on the rest of the area, so that the
# area leakage js * area, which Magic does not extract, is whole.
set cj_tt [expr {0.3824 * pow(1 + 0.7/0.58758, -0.33982)}]
set ascale [expr {1.0 - $C_MAGIC_AREA / $cj_tt}]
set f [open $wells_out w]
puts $f "* recava_wells: the p-well to deep-n-well junctions of the drawn recava_core, one pair per island net."
puts $f "* Generated by layout/core.tcl from the wells it drew (build/layout/recava_core.mag). Do not edit."
puts $f "* Devices (spice/make_pw2dn.py; area in um^2, perimeter in um):"
puts $f "*   recava_pw2dn       the kit's pw2dn card with rs = 0: capacitance and leakage"
puts $f "*   recava_pw2dn_leak  the same card with cj = cjsw = 0: leakage only, no capacitance"
puts $f "* Capacitance counted once: Magic's C-only extraction of the core already holds a linear p-well to"
puts $f [format "* deep-n-well capacitance of %.2f fF/um^2 of island area. The card's area capacitance at 0.7 V reverse" $C_MAGIC_AREA]
puts $f [format "* is %.3f fF/um^2 at tt, so xdw_NET carries the island area times %.3f (= 1 - %.2f / %.3f) and the" $cj_tt $ascale $C_MAGIC_AREA $cj_tt]
puts $f "* whole island perimeter (Magic extracts no perimeter term)."
puts $f [format "* Leakage whole: xdl_NET carries the remaining %.3f of the area with no capacitance, so that the area" [expr {1.0 - $ascale}]]
puts $f "* leakage (js * area, which Magic's extraction does not hold) is the card's on the whole drawn area;"
puts $f "* the perimeter leakage (jsw * perimeter) is whole in xdw_NET."
puts $f "* Nets as Magic finds them on the saved cell's wells: deep n-well on $dnw_net."
puts $f "*   net: islands, drawn area um^2, drawn perimeter um"
set lines {}
foreach net [lsort [dict keys $wells]] {
    set a 0; set p 0
    set lst [dict get $wells $net]
    foreach wh $lst { lassign $wh w h; set a [expr {$a + $w*$h}]; set p [expr {$p + 2*($w+$h)}] }
    puts $f [format "*   %s: %d, %.2f, %.2f" $net [llength $lst] $a $p]
    lappend lines [format "xdw_%s %s %s recava_pw2dn area=%.3f perim=%.3f" $net $net $dnw_net [expr {$a*$ascale}] $p]
    lappend lines [format "xdl_%s %s %s recava_pw2dn_leak area=%.3f perim=0" $net $net $dnw_net [expr {$a*(1.0-$ascale)}]]
}
puts $f ".subckt recava_wells [join $WELL_PORTS { }]"
foreach l $lines { puts $f $l }
puts $f ".ends recava_wells"
close $f
puts "core.tcl: wrote $mag.mag, $mag.gds, $wells_out"
quit -noprompt
