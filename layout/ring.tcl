# ring: layout of the ring with its band switches (spice/ring.spice with cells/ring_stage.sch
# and cells/band_bank.sch), drawn in Magic on the kit's device generators.
# Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring.tcl
# Writes build/layout/ring.gds, top cell ring, 113 x 121.7 um. The devices are the kit's
# generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim); every wire is drawn here.
# Ports (labels on metal in the top cell, each at the block's edge), in the schematic's order:
#   ph0 .. ph7   Metal3, left edge (the phase tracks' ends)
#   b4 .. b0     Metal3, right edge (the upper bank row's code lines)
#   en           Metal3, left edge;  vring  Metal4, left edge (the vring spine)
#   vdd, vss     Metal3, right edge (the upper bank row's vdd and vss lines)
#
# Floorplan (x to the right, y up; the phase bus runs along the middle):
#
#   +------------------------------------------------------------------------------+---+
#   | decap MIM 25x25 |  bank ph0  |  bank ph1  |  bank ph2  |  bank ph3  (N)         | l |
#   | (vring / vss)   |            |            |            |                        | a |
#   | s1      s2 (N)  |            |            |            |                        | n |
#   |==== phase bus: 8 Metal3 tracks ph0..ph7, vss shields between and outside =======| e |
#   | s4      s3 (FS) |  bank ph7  |  bank ph6  |  bank ph5  |  bank ph4  (FS)        |   |
#   | en, vring-sense inverters                                                        |   |
#   +------------------------------------------------------------------------------+---+
#   left edge: vring spine (Metal4) and vss spine (Metal4); right: the code-line lane
#
# Why:
# - One bus for all eight phase nodes. Every node is one Metal3 track of the same length
#   (from the left edge to x 99), and every connection to a node is a Metal2 stub across the
#   whole bus height, whichever row it comes from and whichever track it joins. Each node has
#   the same four stubs: its driving half stage's out, the latch gate (gl) of the other half
#   of that stage, the next stage's in, and its bank. So every node has the same layers and
#   the same lengths, whatever the node; no hop is shorter than another.
# - Bus pitch 0.8 um (BP): tracks and shields 0.2 um wide with 0.6 um gaps. Against 0.3 um
#   gaps (0.5 um pitch) every node's wiring fell from 75.1..75.9 to 66.5..67.2 fF, and its
#   part to vss from 50.8..52.2 to 42.0..43.4 fF, for 4.8 um more height; at 0.7, 0.9, 1.0 and
#   1.2 um pitch the longer stubs gave part of it back (67.2..67.9, 66.7..67.4, 67.4..68.1 and
#   69.7..70.4 fF). Figures: `signoff extract signoff/ring.toml ring` on this layout with BP
#   set to each value.
# - Shields: a vss Metal3 line between and outside the tracks, and a vss Metal2 guard 0.5 um
#   to each side of every stub, joined to every shield: in the bus no stub or track runs
#   beside another phase. (In the first drawing, without the guards, the two rows' stubs sat
#   0.3 um apart and the phase-to-phase coupling ran from 0.1 to 3.8 fF a pair, unevenly;
#   `signoff extract signoff/ring.toml ring`.) What couples phases now: inside each stage its
#   in, out and gl wires (the same in every stage), and the top plates of neighbouring banks,
#   1.7 fF a pair, which the four middle banks' nodes have twice and the four row ends' once
#   (`signoff extract signoff/ring.toml ring` on this layout: every node 66.5 to 67.2 fF of
#   wiring, 42.0 to 43.4 fF of it to vss; 76.9 to 77.6 fF in the earlier drawing with
#   six-finger PMOS and 0.5 um bus pitch).
# - Stages: s1 s2 over the bus and s4 s3 under it, the 2x2 folded ring (each stage's
#   neighbour in the square is the next stage). All four are one cell made of two mirrored
#   halves; the lower pair is the same cell mirrored about the bus, so the gates run the same
#   way in every stage and every stage sees the bus alike. The stage's cross-coupled latch
#   gates are pins joined to the other side's output on the bus, which keeps the two halves
#   mirror images (no crossing inside the stage).
# - Banks beside their nodes, in two rows of four, the lower row mirrored about the bus; each
#   bank carries its node's hold (ph0, ph7) or dummy pair (the others), the same devices in the
#   same place, so every node has the same junctions. The MIM units are 2.4 x 2.4 um at 4.2 um
#   pitch; a bank's 16 parallel units match the schematic's m = 16 (LVS merges them).
# - Wells and taps: each half stage has its ptap (vss) under its NMOS and its ntap in the
#   stage n-well at vring, within 0.5 um of the devices; the holds' n-well (vdd) runs along each bank
#   row with its ntaps, the switches' ptap along the row's vss rail; the inverters have both.
# - vring: a Metal4 spine (1.6 um) at the left edge feeds the stages' vring rails (Metal1 and
#   Metal2, 0.7 um, two via stacks at the spine) and the 25 x 25 um decoupling MIM over the upper
#   stages; vss: a Metal4 spine (1.6 um) beside it, joined to the stages' rails, the shields,
#   the banks' vss rails and the decap's bottom plate.
# - The codes, vdd, vss, enb and vrlow run as nine Metal3 lines along each bank row; the two
#   rows' lines meet in the lane at the right edge, where the ports are.
# - Generator widths: the generator's w is per finger (a 2-finger w = 7.5 um PMOS is the
#   schematic's w = 15u ng = 2; LVS, signoff/ring.toml).
# - Fingers: wide and few (stage PMOS 2 x 7.5 um, b4 2 x 6 um, b3 6 um, b2 3 um, holds and
#   dummies 4 and 2 um), since every finger is one instance of the flat extraction and the
#   simulation's cost follows the instance count. A two-finger device has its drain in the
#   middle (the generator's S1 contact, which gets the Via1s) and its sources outside, as the
#   kit's wrapper assumes for the schematic (ad = W z2/2): the stage PMOS's drain on the phase
#   node, b4's on its bottom plate. The stage NMOS (2 x 3 um) keeps its drains outside. The
#   extraction has 156 MOS instances (276 with the earlier 1.5 and 2.5 um fingers), and each
#   phase node 8.50 um2 of junction area and 56.8 um of junction perimeter (9.25 um2 and 64.6
#   um before): the ad/as and pd/ps that touch the node in build/extracted/ring.spice of
#   `signoff extract signoff/ring.toml ring`, this layout against the narrow fingers'.
# - Result (ring_core, `signoff sim signoff/ring.toml ring_core --corner C`, this layout when
#   it was drawn): 5 targets in two bands at tt / ss / ff, band_margin_pct 20 / 15 / 21 %
#   (narrow fingers and 0.5 um bus pitch: 19 and 10 % at tt and ss), in about half the run
#   time of the narrow fingers at tt and two thirds at ss. The margins to whole points:
#   ring_core's CHEAP and FINE runs differ by 0.3.
# ---------------------------------------------------------------------------------------------
# Helpers: coordinates in um on the 5 nm grid
# ---------------------------------------------------------------------------------------------
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc R {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]; set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]; set yb [q [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# horizontal and vertical wires of width w
proc H {layer x1 x2 y w} { R $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc V {layer x y1 y2 w} { R $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# a square of side s centred at (x, y)
proc SQ {layer x y s} { R $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}] }

# Via n joins metal n and metal n+1 (n = 1..4: Via1..Via4, 5: TopVia1 to TopMetal1).
# Pads: 0.3 um squares on a wire end; 'stack' makes inner pads 0.4 um (metal area rule).
proc via {n x y {pb 0.3} {pt 0.3}} {
    if {$n <= 4} {
        SQ m$n $x $y $pb
        SQ m[expr {$n + 1}] $x $y $pt
        SQ via$n $x $y 0.2
    } else {
        SQ m5 $x $y 0.62
        SQ m6 $x $y 1.64
        SQ via5 $x $y 0.62
    }
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        set pb [expr {$n == $from ? 0.3 : 0.4}]
        set pt [expr {$n + 1 == $to ? 0.3 : 0.4}]
        if {$n == 5} { error "stack: no via above metal6" }
        via $n $x $y $pb $pt
    }
}

# a port label on metal: a box of side s centred at x y on layer (which must be drawn there)
proc pin {name layer x y {s 0.2}} {
    box [q [expr {$x - $s / 2.0}]]um [q [expr {$y - $s / 2.0}]]um [q [expr {$x + $s / 2.0}]]um [q [expr {$y + $s / 2.0}]]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# Devices: each distinct generator call is made once; its cell is then placed with getcell.
# A device's geometry is read from its own labels (D, S, G or D0, S1, ..., G), in the
# generator's coordinates, whose origin is the device's centre.
# ---------------------------------------------------------------------------------------------
array set devcache {}
array set devlabel {}
proc devcell {type args} {
    global devcache devlabel
    set key "$type $args"
    if {[info exists devcache($key)]} { return $devcache($key) }
    global cur
    set parent $cur
    box 0 0 0 0
    eval magic::gencell sg13g2::$type gentmp $args
    set child [instance list celldef gentmp]
    select cell gentmp
    delete
    load $child
    select top cell
    set devlabel($child,bbox) [box values]
    foreach l {D S G D0 S1} {
        box 0 0 0 0
        if {[catch {findlabel $l}]} continue
        set v [box values]
        if {$v ne "0 0 0 0"} {
            # a generator's label is a 5 nm box whose lower left corner is the terminal's centre
            set devlabel($child,$l) [list [lindex $v 0] [lindex $v 1]]
        }
    }
    load $parent
    set devcache($key) $child
    return $child
}
# Place device cell 'cell' as instance 'name' with its origin at (x, y); flip = mirror in x.
# Returns a dict: x y of the origin, flip, and the device's geometry in the parent's
# coordinates: sd (list of contact x, left to right), ysd (contact row y), g (gate bar x y).
proc dev {cell name x y {flip 0}} {
    global devlabel
    set bb $devlabel($cell,bbox)
    set llx [lindex $bb 0]; set lly [lindex $bb 1]
    set urx [lindex $bb 2]
    box [q [expr {$x + $llx}]]um [q [expr {$y + $lly}]]um [q [expr {$x + $llx}]]um [q [expr {$y + $lly}]]um
    getcell $cell
    identify $name
    select cell $name
    if {$flip} { sideways }
    # getcell may align a generator's fixed box rather than its extent: move it into place
    moveto $name [expr {$flip ? $x - $urx : $x + $llx}] [expr {$y + $lly}]
    select clear
    set sgn [expr {$flip ? -1.0 : 1.0}]
    set d [dict create x $x y $y flip $flip]
    if {[info exists devlabel($cell,D0)]} {
        set x0 [lindex $devlabel($cell,D0) 0]
        set p [expr {[lindex $devlabel($cell,S1) 0] - $x0}]
        set n [expr {round(2.0 * (-$x0) / $p)}]
        set sd {}
        for {set k 0} {$k <= $n} {incr k} { lappend sd [q [expr {$x + $sgn * ($x0 + $k * $p)}]] }
        if {$flip} { set sd [lreverse $sd] }
        dict set d sd $sd
        dict set d ysd [q [expr {$y + [lindex $devlabel($cell,D0) 1]}]]
    } elseif {[info exists devlabel($cell,D)]} {
        set xd [q [expr {$x + $sgn * [lindex $devlabel($cell,D) 0]}]]
        set xs [q [expr {$x + $sgn * [lindex $devlabel($cell,S) 0]}]]
        dict set d sd [lsort -real [list $xd $xs]]
        dict set d xd $xd
        dict set d xs $xs
        dict set d ysd [q [expr {$y + [lindex $devlabel($cell,D) 1]}]]
    }
    if {[info exists devlabel($cell,G)]} {
        dict set d gx [q [expr {$x + $sgn * [lindex $devlabel($cell,G) 0]}]]
        dict set d gy [q [expr {$y + [lindex $devlabel($cell,G) 1]}]]
    }
    dict set d bb [list [q [expr {$x + $llx}]] [q [expr {$y + $lly}]] [q [expr {$x + $urx}]] [q [expr {$y + [lindex $bb 3]}]]]
    return $d
}

# move instance 'name' so that its bounding box's lower left corner is at x y
proc moveto {name x y} {
    select cell $name
    set b [box values]
    set dx [q [expr {$x - [lindex $b 0]}]]
    set dy [q [expr {$y - [lindex $b 1]}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select cell $name
    set b [box values]
    if {abs([lindex $b 0] - $x) > 0.001 || abs([lindex $b 1] - $y) > 0.001} {
        error "moveto $name: at [lindex $b 0] [lindex $b 1], not $x $y"
    }
}
proc begin {name} {
    global cur
    set cur $name
    load $name -force
    box 0 0 0 0
}
proc place {cell name x y {orient N}} {
    # place a drawn sub-cell with its lower left corner (of its own coordinates 0,0) at x y;
    # orient N, FN (mirrored in x), FS (mirrored in y), S (both)
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell
    identify $name
    select cell $name
    if {$orient eq "FN" || $orient eq "S"} { sideways }
    if {$orient eq "FS" || $orient eq "S"} { upsidedown }
    moveto $name $x $y
    select clear
}

# ---------------------------------------------------------------------------------------------
# Half stage: one inverter (MP, MN: gate in, drain out) and one latch half (MLP, MLN: gate gl,
# drain out), PMOS sources at vring, NMOS sources at vss. x = 0 is the stage's outer edge,
# x = 6.5 its centre line; y = 0 is the edge toward the phase bus, where the pins in (x 0.5),
# out (x 2.5) and gl (x 4.5) end on Metal2; y = HT (15.25) the far edge, the n-well's, with the
# vring rail along it (centre YR). The inverter's PMOS (two 7.5 um fingers) sets the height.
# ---------------------------------------------------------------------------------------------
set HW 6.5
set HT 15.25
set YR [expr {$HT - 0.6}]
proc draw_half {} {
    global HW HT YR
    begin ring_half
    # (the PMOS's drain is its middle contact, the generator's S1, which gets the Via1s; its
    # sources are the two outer contacts)
    set cP  [devcell sg13_lv_pmos w 7.5 l 0.15 nf 2 topc 0 botc 1 viagate 0 viasrc 1 viadrn 0 conn_gates 1]
    set cN  [devcell sg13_lv_nmos w 3 l 0.15 nf 2 topc 1 botc 0 viagate 0 viasrc 0 conn_gates 1]
    set cLP [devcell sg13_lv_pmos w 2.25 l 0.15 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cLN [devcell sg13_lv_nmos w 0.9 l 0.15 nf 1 topc 1 botc 0 viagate 0 viasrc 0]
    set mp  [dev $cP  mp  2.25 10.075]
    set mn  [dev $cN  mn  2.25 3.345]
    set mlp [dev $cLP mlp 4.75 7.7]
    set mln [dev $cLN mln 4.75 2.295]
    # rails: vss (ptap) at the bus side, vring (ntap in the n-well) at the far side
    R psd 0 0.85 $HW 1.35
    R psc 0.2 0.95 [expr {$HW - 0.2}] 1.25
    R m1 0 0.75 $HW 1.45
    R nwell 0 6.1 $HW $HT
    R nsd 0.3 [expr {$YR - 0.25}] [expr {$HW - 0.3}] [expr {$YR + 0.25}]
    R nsc 0.45 [expr {$YR - 0.15}] [expr {$HW - 0.45}] [expr {$YR + 0.15}]
    R m1 0 [expr {$YR - 0.35}] $HW [expr {$YR + 0.35}]
    R m2 0 [expr {$YR - 0.35}] $HW [expr {$YR + 0.35}]
    foreach x {0.75 1.75 2.75 3.75 4.75 5.75} { via 1 $x $YR }
    # sources to the rails
    set sdp [dict get $mp sd]
    foreach k {0 2} { V m1 [lindex $sdp $k] [dict get $mp ysd] [expr {$YR - 0.15}] 0.26 }
    V m1 [dict get $mlp xs] [dict get $mlp ysd] [expr {$YR - 0.15}] 0.26
    V m1 [lindex [dict get $mn sd] 1] 1.2 [dict get $mn ysd] 0.26
    V m1 [dict get $mln xs] 1.2 [dict get $mln ysd] 0.26
    # drains to the out bar (Metal2, y 5.6)
    V m2 [lindex $sdp 1] 5.6 [dict get $mp ysd] 0.2
    foreach k {0 2} { V m2 [lindex [dict get $mn sd] $k] 5.6 [dict get $mn ysd] 0.2 }
    V m2 [dict get $mlp xd] 5.6 [dict get $mlp ysd] 0.2
    V m2 [dict get $mln xd] 5.6 [dict get $mln ysd] 0.2
    H m2 [expr {[lindex [dict get $mn sd] 0] - 0.1}] [expr {[dict get $mlp xd] + 0.1}] 5.6 0.3
    # in: the two gate bars joined by Metal1 at the NMOS's first gate, and to the pin at x 0.5
    V m1 [dict get $mn gx] [dict get $mn gy] [dict get $mp gy] 0.2
    H m1 0.4 [dict get $mn gx] 5.5 0.2
    V m1 0.5 4.15 5.6 0.2
    stack 0.5 4.3 1 3
    # gl: the latch gate bars joined at their gate, to x 5.5, Metal3 down and over to the pin
    # at x 4.5 (the latch drains' Metal2 leaves no room for a via at x 4.5)
    V m1 [dict get $mln gx] [dict get $mln gy] [dict get $mlp gy] 0.2
    H m1 [dict get $mln gx] 5.6 4.0 0.2
    stack 5.5 4.0 1 3
    V m3 5.5 1.0 4.0 0.3
    H m3 4.35 5.65 1.0 0.3
    # out: from the bar
    via 2 2.5 5.6
    # the three pins: Metal3 down to y 0.4, Metal2 to the edge
    foreach {x ytop} {0.5 4.3 2.5 5.6 4.5 1.0} {
        V m3 $x 0.4 $ytop 0.3
        via 2 $x 0.4
        V m2 $x 0 0.55 0.3
    }
}

# ---------------------------------------------------------------------------------------------
# Stage: two halves, the second mirrored about the centre line (x 6.5): the A half drives outn
# from inp, the B half outp from inn; each latch gate gl is a pin joined to the other side's
# output through the phase bus. Pins at y = 0 from left to right, 2 um apart but the middle:
#   inp 0.5, outn 2.5, gl_a 4.5 (= outp), gl_b 8.5 (= outn), outp 10.5, inn 12.5.
# ---------------------------------------------------------------------------------------------
proc draw_stage {} {
    global HW
    begin ring_stage_l
    place ring_half ha 0 0
    place ring_half hb $HW 0 FN
}

# ---------------------------------------------------------------------------------------------
# Band bank: one phase node's 5-bit bank (cells/band_bank.sch) and the node's hold or dummy
# pair (spice/ring.spice). x 0..18, y = 0 at the phase bus, where the node pin (x 8.5) ends on
# Metal2. Bottom to top:
#   y  0.2 ..  1.8  TopMetal1 strap joining the four columns' top plates, node via stack
#   y  2.8 .. 35.8  the MIM array, 4 columns of 2.4 x 2.4 um units at 4.2 um pitch: columns
#                   0-1 the 16 units of b4, column 2 the 8 of b3, column 3 from the bottom the
#                   4 of b2, the 2 of b1, the 1 of b0 and a place that takes the node's upper
#                   via stack; b1's and b2's bottom plates leave by Metal4 in a lane right of
#                   the array (x 16.8 .. 17.8)
#   y 35.8 .. 37.8  bottom-plate risers to Metal2
#   y 38.0 .. 40.3  the hold PMOS (one per bit, n-well at vdd with its ntaps), node line below
#   y 41.0 .. 45.0  nine Metal3 lines shared by the row of banks: vdd b0 b1 b2 b3 b4 vss enb vrlow
#   y 45.6 .. 52.9  the switch NMOS and the hold/dummy pair, gates toward the lines; the
#                   tallest fingers (b4's two and b3's one, 6 um) set the height
#   y 53.2 .. 54.1  vss rail over its ptap
# kind hold: the pair's gates on enb (4 um) and vrlow (2 um); kind dummy: both on vss.
# ---------------------------------------------------------------------------------------------
set BW 18.0
set BH 54.1
set YV [expr {$BH - 0.6}]   ;# the vss rail's centre line, where the sources end
set YC 2.8
set LINES {vdd b0 b1 b2 b3 b4 vss enb vrlow}
proc lineY {name} { global LINES; return [expr {41.0 + 0.5 * [lsearch $LINES $name]}] }

# origin y of a device whose diffusion starts at ybot (contacts are at the diffusion's centre)
proc dev_at {cell name x ybot w {flip 0}} {
    global devlabel
    if {[info exists devlabel($cell,D0)]} { set ly [lindex $devlabel($cell,D0) 1] } else { set ly [lindex $devlabel($cell,D) 1] }
    return [dev $cell $name $x [q [expr {$ybot + $w / 2.0 - $ly}]] $flip]
}

proc draw_bank {kind} {
    global BW BH YC YV
    begin band_bank_$kind
    # --- MIM array: plates' left edges at 0.4 + 4.2 k; units' rows at YC + 4.2 r
    set c8 [devcell cap_cmim w 2.4 l 2.4 nx 1 ny 8]
    set c4 [devcell cap_cmim w 2.4 l 2.4 nx 1 ny 4]
    set c2 [devcell cap_cmim w 2.4 l 2.4 nx 1 ny 2]
    set c1 [devcell cap_cmim w 2.4 l 2.4 nx 1 ny 1]
    # column centres; a column of n units from row r0 has its centre at YC - 0.3 + 4.2 (r0 + n / 2)
    set xc {2.2 6.4 10.6 14.8}
    proc ymid {r0 n} { global YC; return [expr {$YC - 0.3 + 4.2 * ($r0 + $n / 2.0)}] }
    dev $c8 c4a [lindex $xc 0] [ymid 0 8]
    dev $c8 c4b [lindex $xc 1] [ymid 0 8]
    dev $c8 c3  [lindex $xc 2] [ymid 0 8]
    dev $c4 c2  [lindex $xc 3] [ymid 0 4]
    # (the generator's bottom-plate tabs reach half a space past an array's end: b1's and b0's
    # units sit 0.6 and 0.9 um above the 4.2 um rows, so that no tab meets the next group's)
    dev $c2 c1  [lindex $xc 3] [expr {[ymid 4 2] + 0.6}]
    dev $c1 c0  [lindex $xc 3] [expr {[ymid 6 1] + 0.9}]
    set ya [expr {$YC + 33.0}]
    # top plates (node): each column's TopMetal1 down to a strap under the array, column 3's
    # three pieces joined and up to the upper via stack
    foreach x $xc { V m6 $x 0.18 [expr {$YC + 1.8}] 2.0 }
    H m6 [expr {[lindex $xc 0] - 1.0}] [expr {[lindex $xc 3] + 1.0}] 1.0 1.64
    V m6 [lindex $xc 3] [expr {$YC + 1.8}] [expr {$YC + 31.2 + 0.82}] 2.0
    # node: lower via stack and pin at x 8.5
    via 5 8.5 1.0
    stack 8.5 1.0 2 5
    V m2 8.5 0 1.0 0.3
    # node: upper via stack in column 3's empty place, Metal1 up to the node line
    set xn 14.8
    set yn [expr {$YC + 31.2}]
    via 5 $xn $yn
    stack $xn $yn 1 5
    V m1 $xn $yn 38.3 0.3
    H m1 1.46 16.75 38.3 0.3
    # --- bottom plates to the risers (Metal2 at x: b4 4.3, b3 10.6, b0 13.3, b1 14.5, b2 15.7)
    R m5 3.8 [expr {$ya - 0.8}] 4.8 37.0
    stack 4.3 36.7 2 5
    R m5 10.1 [expr {$ya - 0.8}] 11.1 37.0
    stack 10.6 36.7 2 5
    # b0: its unit's plate up through the empty place
    R m5 13.1 [expr {$YC + 29.0}] 13.9 37.0
    stack 13.3 36.7 2 5
    # b1: from its upper unit's plate right to the lane, Metal4 up, Metal3 left to x 14.5
    R m5 16.4 [expr {$YC + 22.9}] 17.25 [expr {$YC + 23.9}]
    via 4 17.0 [expr {$YC + 23.4}]
    V m4 17.0 [expr {$YC + 23.4}] 36.4 0.2
    via 3 17.0 36.4
    H m3 14.5 17.0 36.4 0.3
    via 2 14.5 36.4
    # b2: from its top unit's plate, lane at x 17.6, Metal3 left to x 15.7
    R m5 16.4 [expr {$YC + 14.1}] 17.85 [expr {$YC + 15.1}]
    via 4 17.6 [expr {$YC + 14.6}]
    V m4 17.6 [expr {$YC + 14.6}] 37.2 0.2
    via 3 17.6 37.2
    H m3 15.7 17.6 37.2 0.3
    via 2 15.7 37.2
    # --- devices
    # (b4's drain is its middle contact, the generator's S1, with the Via1s; its sources the
    # two outer ones)
    set cS4 [devcell sg13_lv_nmos w 6 l 0.13 nf 2 topc 0 botc 1 viagate 0 viasrc 1 viadrn 0 conn_gates 1]
    set cS3 [devcell sg13_lv_nmos w 6 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cS2 [devcell sg13_lv_nmos w 3 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cS1 [devcell sg13_lv_nmos w 1.5 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cS0 [devcell sg13_lv_nmos w 0.75 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cHA [devcell sg13_lv_nmos w 4 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cHB [devcell sg13_lv_nmos w 2 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0]
    set cH  [devcell sg13_lv_pmos w 0.15 l 0.13 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
    set yb 46.4
    set yh 39.5
    # bit: switch cell, finger width, switch origin x, bottom-plate vertical x (each switch's
    # gate at x 2.515, 9.835, 16.3, 15.1, 13.9 for b4 .. b0, over its hold PMOS)
    set bits [list \
        b4 $cS4 6.0  2.77 4.3 \
        b3 $cS3 6.0  9.835 10.6 \
        b2 $cS2 3.0  16.3 15.7 \
        b1 $cS1 1.5  15.1 14.5 \
        b0 $cS0 0.75 13.9 13.3 ]
    foreach {b cell w xs xv} $bits {
        set s [dev_at $cell s$b $xs $yb $w]
        set g [dict get $s gx]
        set gy [dict get $s gy]
        set sd [dict get $s sd]
        set ys [dict get $s ysd]
        # drain (one finger: the generator's D; two: the middle contact) down to a bar at
        # y 45.6, joined to the bottom-plate vertical; sources up to the vss rail
        if {[llength $sd] == 2} { set ds [list [dict get $s xd]]; set ss [list [dict get $s xs]] } else {
            set ds [list [lindex $sd 1]]
            set ss [list [lindex $sd 0] [lindex $sd 2]]
        }
        foreach x $ds { V m2 $x 45.6 $ys 0.2 }
        set xl [expr {min([lindex $ds 0], $xv) - 0.1}]
        set xr [expr {max([lindex $ds end], $xv) + 0.1}]
        H m2 $xl $xr 45.6 0.3
        # sources up to the vss rail
        foreach x $ss { V m1 $x $ys $YV 0.26 }
        # hold PMOS with its gate on the same Metal1 vertical as the switch's gate
        set h [dev $cH h$b $g $yh]
        set hd [dict get $h xd]
        set hs [dict get $h xs]
        set hy [dict get $h ysd]
        V m1 $hd 38.85 $hy 0.26
        via 1 $hd 38.85
        H m2 $hd $xv 38.85 0.3
        V m1 $hs 38.3 $hy 0.26
        # the bit's Metal1 gate vertical from the hold's gate to the switch's gate bar
        V m1 $g [dict get $h gy] $gy 0.2
        stack $g [lineY $b] 1 3
        # bottom-plate vertical from its riser to the drain bar
        set yr [expr {$b eq "b1" ? 36.4 : ($b eq "b2" ? 37.2 : 36.7)}]
        V m2 $xv $yr 45.6 0.2
    }
    # hold or dummy pair: A (4 um) with its gate at x 0.845, B (2 um) at x 8.0; drains to the
    # node line (A's by a bar at y 45.6 and a Metal2 vertical at x 1.61)
    set a [dev_at $cHA sa 0.845 $yb 4.0]
    set ys [dict get $a ysd]
    V m2 [dict get $a xd] 45.6 $ys 0.2
    H m2 [expr {[dict get $a xd] - 0.1}] 1.71 45.6 0.3
    V m2 1.61 38.3 45.6 0.2
    via 1 1.61 38.3
    V m1 [dict get $a xs] $ys $YV 0.26
    set bb [dev_at $cHB sb 8.0 $yb 2.0]
    V m2 [dict get $bb xd] 45.6 [dict get $bb ysd] 0.2
    H m2 7.2 [expr {[dict get $bb xd] + 0.1}] 45.6 0.3
    V m2 7.3 38.3 45.6 0.2
    via 1 7.3 38.3
    V m1 [dict get $bb xs] [dict get $bb ysd] $YV 0.26
    if {$kind eq "hold"} { set la enb; set lb vrlow } else { set la vss; set lb vss }
    V m1 [dict get $a gx] [lineY $la] [dict get $a gy] 0.2
    stack [dict get $a gx] [lineY $la] 1 3
    V m1 [dict get $bb gx] [lineY $lb] [dict get $bb gy] 0.2
    stack [dict get $bb gx] [lineY $lb] 1 3
    # hold n-well (vdd) across the bank, ntaps tied to the vdd line
    R nwell 0 38.7 $BW 40.35
    foreach x {6.0 12.0} {
        R nsd [expr {$x - 0.25}] 39.25 [expr {$x + 0.25}] 39.75
        R nsc [expr {$x - 0.1}] 39.4 [expr {$x + 0.1}] 39.6
        V m1 $x 39.3 [lineY vdd] 0.3
        stack $x [lineY vdd] 1 3
    }
    # the vss line joined to the vss rail
    stack 12.5 [lineY vss] 1 3
    V m1 12.5 [lineY vss] $YV 0.3
    # the nine lines, and the vss rail over its ptap
    global LINES
    foreach l $LINES { H m3 0 $BW [lineY $l] 0.25 }
    R psd 0 [expr {$YV - 0.25}] $BW [expr {$YV + 0.25}]
    R psc 0.3 [expr {$YV - 0.15}] [expr {$BW - 0.3}] [expr {$YV + 0.15}]
    R m1 0 [expr {$YV - 0.3}] $BW $BH
}

# ---------------------------------------------------------------------------------------------
# Top cell ring
# ---------------------------------------------------------------------------------------------
set X0 4.0          ;# stages' left edge (top row; the bottom row is 1 um to the right)
set SP 14.0         ;# stage pitch
set XB 34.0         ;# banks' left edge (top row; the bottom row is 1 um to the right)
set YB0 $BH         ;# phase bus: bottom edge (the bottom row's cells end here) ...
set BP 0.8          ;# phase bus pitch: 0.2 um lines, 0.6 um gaps
set YB1 [expr {$BH + 0.7 + 16 * $BP}]   ;# ... and top edge (the top row's cells start here)
set XT 99.0         ;# phase tracks' right end (past the last bank pin's guard)
set XL 108.5        ;# first vertical of the right lane
set XR 113.0        ;# block's right edge
# bus element k (0 = top shield, 2 i + 1 = track of ph i, 2 i = shield) centre y
proc busY {k} { global YB1 BP; return [expr {$YB1 - 0.35 - $BP * $k}] }
proc trackY {i} { return [busY [expr {2 * $i + 1}]] }
# a stub: Metal2 across the whole bus at x, joined to the track of phase i; its guards (vss
# stubs 0.5 um to either side, joined to every shield) are drawn once all stubs are known
set stubs {}
proc stub {x i} {
    global YB0 YB1 stubs
    V m2 $x $YB0 $YB1 0.2
    # the stub and the track are the via's pads (each runs on past it)
    SQ via2 $x [trackY $i] 0.2
    lappend stubs $x
}
proc guards {} {
    global YB0 YB1 stubs
    set gs {}
    foreach x $stubs { lappend gs [q [expr {$x - 0.5}]] [q [expr {$x + 0.5}]] }
    foreach g [lsort -real -unique $gs] {
        if {[lsearch -real $stubs $g] >= 0} { error "guard at $g falls on a stub" }
        V m2 $g $YB0 $YB1 0.2
        for {set k 0} {$k <= 16} {incr k 2} { SQ via2 $g [busY $k] 0.2 }
    }
}

proc draw_top {} {
    global X0 SP XB YB0 YB1 BH BW XT XL XR HW HT YR LINES
    begin ring
    # --- stages: s1 s2 over the bus, s4 s3 under it (mirrored, 1 um to the right)
    #     stage: {name x y orient inp inn outp outn}
    set stages [list \
        [list s1 $X0 $YB1 N 0 4 1 5] \
        [list s2 [expr {$X0 + $SP}] $YB1 N 1 5 2 6] \
        [list s4 [expr {$X0 + 1.0}] [expr {$YB0 - $HT}] FS 3 7 4 0] \
        [list s3 [expr {$X0 + 1.0 + $SP}] [expr {$YB0 - $HT}] FS 2 6 3 7]]
    foreach s $stages {
        lassign $s n x y o inp inn outp outn
        place ring_stage_l $n $x $y $o
        # pins: inp 0.5, outn 2.5, gl_a 4.5 (outp), gl_b 8.5 (outn), outp 10.5, inn 12.5
        foreach {dx ph} [list 0.5 $inp 2.5 $outn 4.5 $outp 8.5 $outn 10.5 $outp 12.5 $inn] {
            stub [expr {$x + $dx}] $ph
        }
    }
    # --- banks: ph0..ph3 over the bus, ph7 ph6 ph5 ph4 under it; ph0 and ph7 carry the holds
    draw_bank hold
    draw_bank dummy
    begin ring
    set banks [list 0 1 2 3 7 6 5 4]
    for {set k 0} {$k < 8} {incr k} {
        set ph [lindex $banks $k]
        set kind [expr {$ph == 0 || $ph == 7 ? "hold" : "dummy"}]
        if {$k < 4} {
            set x [expr {$XB + $BW * $k}]
            place band_bank_$kind b$ph $x $YB1 N
        } else {
            set x [expr {$XB + 1.0 + $BW * ($k - 4)}]
            place band_bank_$kind b$ph $x 0 FS
        }
        stub [expr {$x + 8.5}] $ph
    }
    guards
    # --- the bus: eight tracks from the left edge (the phase ports) to XT, shields between
    #     and outside them, joined to the vss spine
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2} { H m3 0 $XT [busY $k] 0.2 } else { H m3 0.4 $XT [busY $k] 0.2; via 3 2.8 [busY $k] 0.3 0.3 }
    }
    # --- spines at the left edge: vring (Metal4, x 0 .. 1.6) and vss (Metal4, x 2.0 .. 3.6)
    set ydt [expr {$YB1 + $HT + 1.75}]      ;# decoupling MIM's plate, lower edge
    set ydc [expr {$ydt + 13.1}]            ;# and centre
    R m4 0 12.0 1.6 [expr {$ydc + 1.6}]
    R m4 2.0 0 3.6 [expr {$YB1 + $BH}]
    # stage rails to the spines: vss rails (Metal1 at the bus side), vring rails (Metal1 and
    # Metal2 at the far side), for the upper and the lower (mirrored) pair
    foreach {xs yvss yvr} [list $X0 [expr {$YB1 + 1.1}] [expr {$YB1 + $YR}] \
                               [expr {$X0 + 1.0}] [expr {$YB0 - 1.1}] [expr {$YB0 - $YR}]] {
        # (drawn along the whole pair: the rails also bridge the 1 um between the stages)
        set xe [expr {$xs + $SP + 2 * $HW}]
        H m1 2.0 $xe $yvss 0.7
        foreach x {2.45 3.15} { stack $x $yvss 1 4 }
        H m1 0 $xe $yvr 0.7
        H m2 0 $xe $yvr 0.7
        foreach x {0.45 1.15} { via 1 $x $yvr; stack $x $yvr 2 4 }
    }
    # bank rows' vss rails (the far edges) to the vss spine
    H m1 2.4 $XB [expr {$YB1 + $BH - 0.45}] 0.9
    stack 2.8 [expr {$YB1 + $BH - 0.45}] 1 4
    H m1 2.4 [expr {$XB + 1.0}] 0.45 0.9
    stack 2.8 0.45 1 4
    # --- vring decoupling: 25 x 25 um MIM over the upper stages; top plate (vring) to the vring
    #     spine, bottom plate (vss) to the vss spine
    set cd [devcell cap_cmim w 25 l 25 nx 1 ny 1]
    dev $cd cdec [expr {$X0 + 13.1}] $ydc
    H m6 0 [expr {$X0 + 1.5}] $ydc 3.0
    foreach y [list [expr {$ydc - 0.8}] [expr {$ydc + 0.8}]] { via 5 0.85 $y; via 4 0.85 $y 0.62 0.3 }
    H m5 2.4 [expr {$X0 + 0.6}] [expr {$ydt + 3.0}] 2.0
    foreach y [list [expr {$ydt + 2.5}] [expr {$ydt + 3.5}]] { via 4 2.8 $y 0.3 0.3 }
    # --- enable and vring-sense inverters under the lower stages, on the lower row's lines
    draw_inverters
    # --- the lines of the two bank rows joined in the right lane; ports on the upper row's
    set i 0
    foreach l $LINES {
        set yt [expr {$YB1 + 41.0 + 0.5 * $i}]
        set yb [expr {$BH - 41.0 - 0.5 * $i}]
        set x [expr {$XL + 0.5 * $i}]
        H m3 [expr {$XB + 4 * $BW - 0.1}] $XR $yt 0.25
        H m3 [expr {$XB + 1.0 + 4 * $BW - 0.1}] [expr {$x + 0.15}] $yb 0.25
        V m4 $x $yb $yt 0.2
        via 3 $x $yt 0.3 0.3
        via 3 $x $yb 0.3 0.3
        if {$l ni {enb vrlow}} { pin $l m3 [expr {$XR - 0.15}] $yt 0.2 }
        incr i
    }
    # --- ports
    for {set i 0} {$i < 8} {incr i} { pin ph$i m3 0.1 [trackY $i] 0.2 }
    pin vring m4 0.3 [expr {$YB0 + 4.0}] 0.4
}

# enable inverter (en -> enb, PMOS 1 um, NMOS 0.5 um) and vring-sense inverter (vring -> vrlow,
# PMOS 0.15/1 um, NMOS 0.15/4 um), x 5 .. 28, y Y0 .. Y0 + 7.6 with Y0 = BH - 38.6 (the lower
# row's lines keep their place above them); their outputs go down to the lower row's enb and
# vrlow lines, their supplies to its vdd and vss lines
proc draw_inverters {} {
    global BH XB
    set y_vdd [expr {$BH - 41.0}]
    set y_vss [expr {$BH - 44.0}]
    set y_enb [expr {$BH - 44.5}]
    set y_vrl [expr {$BH - 45.0}]
    set y0 [expr {$BH - 38.6}]
    proc Y {d} { upvar 1 y0 y0; return [expr {$y0 + $d}] }
    foreach y [list $y_vdd $y_vss $y_enb $y_vrl] { H m3 5.5 [expr {$XB + 1.1}] $y 0.25 }
    # ptap rail (vss) and ntap rail (vdd)
    R psd 5.0 [Y 0.1] 28.0 [Y 0.5]
    R psc 5.3 [Y 0.2] 27.7 [Y 0.4]
    R m1 5.0 [Y 0.0] 28.0 [Y 0.6]
    V m1 6.0 $y_vss [Y 0.3] 0.3
    stack 6.0 $y_vss 1 3
    R nwell 5.0 [Y 4.3] 28.0 [Y 7.6]
    R nsd 5.5 [Y 6.8] 27.5 [Y 7.2]
    R nsc 5.8 [Y 6.9] 27.2 [Y 7.1]
    R m1 5.0 [Y 6.7] 28.0 [Y 7.3]
    via 1 7.0 [Y 7.0]
    V m2 7.0 $y_vdd [Y 7.0] 0.3
    via 2 7.0 $y_vdd
    set pairs [list \
        [list sense 12.0 [devcell sg13_lv_nmos w 0.15 l 4 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0] \
                         [devcell sg13_lv_pmos w 0.15 l 1 nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0] $y_vrl] \
        [list enable 22.0 [devcell sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0] \
                          [devcell sg13_lv_pmos w 1.0 l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0] $y_enb]]
    foreach p $pairs {
        lassign $p name x cn cp yout
        set n [dev $cn ${name}_n $x [Y 1.7]]
        set m [dev $cp ${name}_p $x [Y 5.3]]
        # drains: Metal1 out of the device (below the NMOS, above the PMOS) to a Via1
        set xn [dict get $n xd]
        set xp [dict get $m xd]
        V m1 $xn [Y 1.05] [dict get $n ysd] 0.26
        via 1 $xn [Y 1.05]
        V m1 $xp [dict get $m ysd] [Y 6.2] 0.26
        via 1 $xp [Y 6.2]
        # gates joined
        V m1 $x [dict get $n gy] [dict get $m gy] 0.2
        # sources to the rails
        V m1 [dict get $n xs] [Y 0.3] [dict get $n ysd] 0.26
        V m1 [dict get $m xs] [dict get $m ysd] [Y 7.0] 0.26
        # drains joined by Metal2, and down to the output's line
        V m2 $xn [Y 1.05] [Y 3.6] 0.2
        H m2 [expr {min($xn, $xp) - 0.1}] [expr {max($xn, $xp) + 0.1}] [Y 3.6] 0.2
        V m2 $xp [Y 3.6] [Y 6.2] 0.2
        V m2 $xn $yout [Y 1.05] 0.2
        via 2 $xn $yout
    }
    # vring into the sense inverter: Metal1 to the vring spine
    H m1 0.6 12.0 [Y 3.0] 0.2
    stack 0.8 [Y 3.0] 1 4
    # en from the left edge on Metal3 into the enable inverter
    H m1 22.0 23.0 [Y 3.3] 0.2
    stack 22.9 [Y 3.3] 1 3
    V m3 22.9 [Y 3.3] [Y 9.5] 0.3
    H m3 0 22.9 [Y 9.5] 0.3
    pin en m3 0.1 [Y 9.5] 0.2
}

# ---------------------------------------------------------------------------------------------
# Main: draw and write build/layout/ring.gds; any error exits 1
# (a script that sets ring_procs_only before sourcing this file gets the procedures alone)
# ---------------------------------------------------------------------------------------------
if {[info exists ring_procs_only]} return
if {[catch {
    draw_half
    draw_stage
    draw_top
    load ring
    select top cell
    puts "ring.tcl: top cell ring, bounding box [box values] um"
    file mkdir build/layout
    gds write build/layout/ring.gds
} err]} {
    puts stderr "ring.tcl: $err"
    exit 1
}
exit 0
