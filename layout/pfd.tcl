# pfd: layout of the tri-state phase-frequency detector (cells/pfd.sch), drawn in Magic from
# the kit's standard cells (sg13g2_stdcell's GDS, read as it is) with every wire drawn here.
# Run by `make pfd-layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pfd.tcl
# Writes build/layout/pfd.gds, top cell pfd. The wire and via procedures (q, R, H, V, SQ, via,
# stack, pin) are layout/ring.tcl's, sourced with ring_procs_only set.
# Ports (labels on metal in the top cell, each at the block's edge), in the schematic's order:
#   ref, fb            Metal3, left edge (ref at the UP row's CLK, fb at the DN row's)
#   up, upb, dn, dnb   Metal3, right edge (each at its driving inverter's row)
#   vdd, vss           Metal1 rails, left edge (vdd the upper row's top rail, vss the middle one)
#
# Floorplan (x to the right, y up; three standard-cell rows of 3.78 um, 22.56 um wide):
#
#   y 11.34 vdd  +------------------------------------------------------------------+
#   row UP (N)   | XFU sg13g2_dfrbp_1 (ref)  | XLU1 XLU2 fill XUPB fill XUP         |-> upb up
#   y  7.56 vss  +------------------------------------------------------------------+
#   row mid (FS) | fill XRD(buf) tiehi  fill ...    XRST(nand2)  fill ...            |
#   y  3.78 vdd  +------------------------------------------------------------------+
#   row DN (N)   | XFD sg13g2_dfrbp_1 (fb)   | XLD1 XLD2 XDN1 XDN XDNB1 XDNB        |-> dn dnb
#   y  0    vss  +------------------------------------------------------------------+
#
# Why:
# - UP and DN rows are the same row, translated: the two flip-flops, their Q_N dummies
#   (XLU1/XLU2, XLD1/XLD2) and the output inverters sit at the same x in both rows, and every
#   wire of the UP row has its copy in the DN row, the same layers and lengths at the same
#   place. The pump's UP window runs from up rising (set) to upb rising (reset) and its DN
#   window from dnb falling to dn falling; so up and dnb (the set edges) leave from the same
#   column (x 21.12) and upb and dn (the reset edges) from the same column (x 18.24), and run
#   the same Metal3 to the right edge. Their difference is a static phase offset of the loop.
# - DN has one inverter more on each line than UP (the schematic's dn = inv(inv(Q)), dnb =
#   inv(inv(Q_N))): the UP row has a fill cell where DN has its first inverter, and the DN
#   row's qd and qdn Metal3 tracks run on, as open stubs, to the x where the UP row's qu and
#   qun tracks end, so each of the four flop outputs has the same Metal3 length (qu, qd 5.36 um;
#   qun, qdn 10.06 um) and the same Metal2 stubs at its pins. DN's inverter pairs are joined on
#   Metal1 alone (a strap from the first one's Y into the second one's A, where the abutting
#   cells have no other Metal1), out of the way of the qd and qdn tracks above them.
# - The cells the two flops share sit in the middle row between them: the reset NAND under the
#   flops' Q (qu comes down on Metal2 from the UP row at x 14.875 to its A input, qd up from the
#   DN row at x 13.915 to its B input), the reset buffer under both RESET_B pins (one Metal2 line
#   at x 2.41 from RESET_B of XFD through the buffer's output to RESET_B of XFU), the tie cell
#   beside it (one Metal2 line at x 0.43 through both D pins). qu's line crosses the UP row's
#   Q_N track on its way down; qd's also starts under the DN row's Q_N track, so each Q line
#   crosses its own Q_N line once, and qu's runs on past its pin so that both are 4.875 um long.
#   ref and fb enter each row at the left edge on the same Metal3 track.
# - The middle row is FS, so the three rows share their rails (vss at y 0 and 7.56, vdd at 3.78
#   and 11.34); the rails are joined by Metal2 straps (vdd at x 5.5 and 10.0, vss at x 3.3 and
#   9.0), each across all three rows and clear of the flop outputs' tracks (x 11.53 on), so both
#   flop rows have the same straps over them. The kit's cells carry their own well and substrate
#   ties; the gaps hold sg13g2_fill_1/2/4/8 (no decap: it would add devices that the schematic
#   does not have).
# - Wiring: Via1 on a pin's Metal1 where a 0.3 um pad fits; Metal2 for short vertical stubs
#   (as wide as their pads, 0.3 um) and the lines that cross rows; Metal3 for the tracks along
#   a row; Metal1 of the top cell only for the DN pairs' straps and the rails' ends at the ports.
# - Result (`signoff run signoff/pfd.toml --only drc,lvs,pex`): DRC clean, LVS match (100
#   devices), 62.4 fF of wiring. Each line and its counterpart in the other row, extracted:
#   qu / qd 2.92 / 2.93 fF, qun / qdn 3.03 / 3.04 fF, up / dnb 0.65 / 0.65 fF, upb / dn 0.89 /
#   0.91 fF, dnx / dnbx 0.94 / 0.93 fF. The first drawing (the vdd straps over the UP and
#   middle rows alone, at x 5.5 and 12.4, one of them across qu's and qun's tracks; DN's pairs
#   joined on Metal2 under the qd and qdn tracks; qd's line not across qdn's) had qu / qd 2.84
#   / 2.75, qun / qdn 3.09 / 2.89, up / dnb 0.65 / 0.77 fF, and the window skew of bench
#   pfd_pulse at tt / ss / ff was -1.7 / -2.4 / -1.3 ps against -1.4 / -2.0 / -1.1 ps now
#   (`signoff sim signoff/pfd.toml pfd_pulse --corner C`). The schematic's
#   (build/cells/pfd.spice, with its wire estimates, in pfd_pulse's deck: scratch run) is +0.8
#   / +1.1 / +0.7 ps: its estimates are not the extraction's loads (qun, qdn 1 fF on the sheet
#   against 3.0 fF extracted, and no wiring inside the kit's cells).
# ---------------------------------------------------------------------------------------------
set ring_procs_only 1
source [file join [file dirname [info script]] ring.tcl]

set ROWH 3.78
set WIDTH 22.56
set YQ 2.2          ;# the Q tracks' height in their row (the Q_N tracks': 1.255, at the Q_N pin)
# The kit's cells' pins used here, in the cell's own coordinates (a point inside each pin's
# Metal1 where the Via1 pad sits; from the kit's LEF, sg13g2_stdcell.lef)
array set PIN {
    sg13g2_dfrbp_1,D       {0.43 1.48}
    sg13g2_dfrbp_1,RESET_B {2.41 1.74}
    sg13g2_dfrbp_1,CLK     {6.72 1.68}
    sg13g2_dfrbp_1,Q_N     {11.53 1.255}
    sg13g2_dfrbp_1,Q       {13.35 2.6}
    sg13g2_inv_1,A         {0.4675 1.685}
    sg13g2_inv_1,Y         {0.97 2.6}
    sg13g2_nand2_1,A       {1.435 1.685}
    sg13g2_nand2_1,B       {0.475 1.685}
    sg13g2_nand2_1,Y       {0.96 2.6}
    sg13g2_buf_1,A         {0.4825 2.095}
    sg13g2_buf_1,X         {1.45 2.6}
    sg13g2_tiehi,L_HI      {1.4425 2.54}
}
array set INST {}

# place kit cell 'cell' as instance 'name' at x in row r (0 DN, 1 middle (FS), 2 UP)
proc cell {cell name x r} {
    global ROWH INST
    if {$r == 1} {
        set y0 [expr {2 * $ROWH}]
        box ${x}um ${y0}um ${x}um ${y0}um
        getcell $cell v child 0 0 parent ${x}um ${y0}um
    } else {
        set y0 [expr {$r * $ROWH}]
        box ${x}um ${y0}um ${x}um ${y0}um
        getcell $cell child 0 0 parent ${x}um ${y0}um
    }
    identify $name
    select clear
    set INST($name) [list $cell $x $r]
}
# a pin's point in the top cell's coordinates
proc P {name pin} {
    global INST PIN ROWH
    lassign $INST($name) cell x r
    lassign $PIN($cell,$pin) px py
    set gx [q [expr {$x + $px}]]
    if {$r == 1} { set gy [q [expr {2 * $ROWH - $py}]] } else { set gy [q [expr {$r * $ROWH + $py}]] }
    return [list $gx $gy]
}
proc Px {name pin} { return [lindex [P $name $pin] 0] }
proc Py {name pin} { return [lindex [P $name $pin] 1] }
# fill the gap x1 .. x2 of row r with the kit's fill cells, widest first
proc fill {x1 x2 r} {
    set k 0
    foreach {w c} {3.84 sg13g2_fill_8 1.92 sg13g2_fill_4 0.96 sg13g2_fill_2 0.48 sg13g2_fill_1} {
        while {$x1 + $w <= $x2 + 0.001} {
            cell $c fill_${r}_[q $x1] $x1 $r
            set x1 [q [expr {$x1 + $w}]]
        }
    }
    if {abs($x1 - $x2) > 0.001} { error "fill: gap to $x2 in row $r is no multiple of 0.48 um" }
}
# a pin joined to a Metal3 track at y: Via1 on the pin, Metal2 to y, Via2 (one stack if at y)
proc to3 {name pin y} {
    lassign [P $name $pin] x py
    if {abs($py - $y) < 0.001} { stack $x $y 1 3; return }
    via 1 $x $py
    # (as wide as the pads: two pads on a narrower wire leave a Metal2 notch under 0.21 um)
    V m2 $x $py $y 0.3
    via 2 $x $y
}

# one flip-flop row (DN: r 0, names XFD ..., or UP: r 2); 'cols' names the six 1.44 um columns
# after the flop (a fill pair where the row has no inverter)
proc flop_row {r flop cols} {
    cell sg13g2_dfrbp_1 $flop 0 $r
    set x 13.92
    foreach c $cols {
        if {$c eq "-"} { fill $x [expr {$x + 1.44}] $r } else { cell sg13g2_inv_1 $c $x $r }
        set x [q [expr {$x + 1.44}]]
    }
}

proc draw_pfd {} {
    global ROWH WIDTH YQ
    begin pfd
    # --- cells
    flop_row 0 XFD {XLD1 XLD2 XDN1 XDN XDNB1 XDNB}
    flop_row 2 XFU {XLU1 XLU2 - XUPB - XUP}
    fill 0 0.96 1
    cell sg13g2_buf_1 XRD 0.96 1
    cell sg13g2_tiehi xtie 2.88 1
    fill 4.80 13.44 1
    cell sg13g2_nand2_1 XRST 13.44 1
    fill 15.36 $WIDTH 1
    # the block's extent (the kit cells' wells reach past the rows)
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    # --- the two flop rows' own wires, the same in both (row base yb)
    foreach {yb f qn q l1 l2 a1 b1} [list 0 XFD qdn qd XLD1 XLD2 XDNB1 XDN1 \
                                          [expr {2 * $ROWH}] XFU qun qu XLU1 XLU2 XUP XUPB] {
        # Q_N track (Metal3, y yb + 1.255) from Q_N through both dummies to its line's first
        # inverter, on to x 21.5875 (XUP's input) in both rows
        set yqn [expr {$yb + 1.255}]
        to3 $f Q_N $yqn
        foreach i [list $l1 $l2 $a1] { to3 $i A $yqn }
        H m3 [Px $f Q_N] [Px XUP A] $yqn 0.2
        # Q track (Metal3, y yb + YQ) from Q to its line's first inverter, on to x 18.7075
        # (XUPB's input) in both rows
        set yq [expr {$yb + $YQ}]
        to3 $f Q $yq
        to3 $b1 A $yq
        H m3 [Px $f Q] [Px XUPB A] $yq 0.2
    }
    # DN's second inverters: dnx (XDN1 -> XDN) and dnbx (XDNB1 -> XDNB) on Metal1 alone, a
    # strap at the A pin's height from the first inverter's Y bar into the second's A pin (the
    # abutting cells have no other Metal1 there); on Metal2 they ran under the qd and qdn tracks
    set ys [expr {1.685}]
    foreach {i1 i2} {XDN1 XDN XDNB1 XDNB} {
        lassign $::INST($i1) c x1 r
        set xy [q [expr {$x1 + 0.855}]]
        set xa [q [expr {[Px $i2 A] + 0.1}]]
        R m1 $xy [expr {$ys - 0.085}] $xa [expr {$ys + 0.085}]
    }
    # --- outputs to the right edge on Metal3: the reset-edge lines (upb, dn) 0.5 um over the
    #     output's Via1 (row base + 3.1), the set-edge lines (up, dnb) 0.5 um under it (+ 2.1)
    foreach {net i yb} [list dn XDN 0 dnb XDNB 0 upb XUPB [expr {2 * $ROWH}] up XUP [expr {2 * $ROWH}]] {
        if {$net in {dn upb}} { set y [expr {$yb + 3.1}] } else { set y [expr {$yb + 2.1}] }
        to3 $i Y $y
        H m3 [Px $i Y] $bx1 $y 0.2
        set out($net) $y
    }
    # --- reset: qu down to XRST's A, qd up to its B (Metal2, each from its Q track). qu's line
    #     crosses the UP row's Q_N track on its way down; qd's runs on down across the DN row's
    #     Q_N track by the same reach (to yqn - 0.255), so that each Q line crosses its own Q_N
    #     line once. The middle row's pins are not halfway between the rows: the shorter line
    #     runs on past its pin by the difference, so both lines have the same length.
    set yqu [expr {2 * $ROWH + $YQ}]
    set yqd $YQ
    set yqd0 [expr {1.255 - 0.255}]
    lassign [P XRST A] xa ya
    lassign [P XRST B] xb yb
    set lu [expr {$yqu - $ya}]
    set ld [expr {$yb - $yqd0}]
    set extu [q [expr {max(0.0, $ld - $lu)}]]
    set extd [q [expr {max(0.0, $lu - $ld)}]]
    via 1 $xa $ya
    V m2 $xa [expr {$ya - $extu}] $yqu 0.2
    via 2 $xa $yqu
    via 1 $xb $yb
    V m2 $xb $yqd0 [expr {$yb + $extd}] 0.2
    via 2 $xb $yqd
    # rst0: XRST's Y to XRD's A on a Metal3 track at y 4.4
    to3 XRST Y 4.4
    to3 XRD A 4.4
    H m3 [Px XRD A] [Px XRST Y] 4.4 0.2
    # rstb: one Metal2 line at x 2.41 from XFD's RESET_B through XRD's X to XFU's RESET_B
    set x [Px XFD RESET_B]
    if {abs($x - [Px XRD X]) > 0.001 || abs($x - [Px XFU RESET_B]) > 0.001} { error "rstb line is not straight" }
    foreach {i p} {XFD RESET_B XRD X XFU RESET_B} { via 1 $x [Py $i $p] }
    V m2 $x [Py XFD RESET_B] [Py XFU RESET_B] 0.2
    # dhi: one Metal2 line at x 0.43 through both D pins, joined on Metal3 (y 5.02) to the tie
    set x [Px XFD D]
    foreach i {XFD XFU} { via 1 $x [Py $i D] }
    V m2 $x [Py XFD D] [Py XFU D] 0.2
    set yt [Py xtie L_HI]
    via 2 $x $yt
    to3 xtie L_HI $yt
    H m3 $x [Px xtie L_HI] $yt 0.2
    # --- ref and fb from the left edge on Metal3 to the flops' CLK
    foreach {net f} {ref XFU fb XFD} {
        lassign [P $f CLK] x y
        stack $x $y 1 3
        H m3 $bx0 $x $y 0.2
        set in($net) $y
    }
    # --- supplies: Metal2 straps join the rails (Via1 on each rail of their own net), each
    #     across all three rows, so that both flop rows have the same straps over them
    foreach {x ys} [list 5.5 [list $ROWH [expr {3 * $ROWH}]] 10.0 [list $ROWH [expr {3 * $ROWH}]] \
                         3.3 [list 0 [expr {2 * $ROWH}]] 9.0 [list 0 [expr {2 * $ROWH}]]] {
        foreach y $ys { via 1 $x $y }
        V m2 $x 0 [expr {3 * $ROWH}] 0.3
    }
    # the rails carried on to the block's left edge for the ports
    foreach y [list [expr {3 * $ROWH}] [expr {2 * $ROWH}]] { R m1 $bx0 [expr {$y - 0.22}] 0 [expr {$y + 0.22}] }
    # --- ports, in the schematic's order
    pin ref m3 [expr {$bx0 + 0.1}] $in(ref)
    pin fb m3 [expr {$bx0 + 0.1}] $in(fb)
    foreach net {up upb dn dnb} { pin $net m3 [expr {$bx1 - 0.1}] $out($net) }
    pin vdd m1 [expr {$bx0 + 0.1}] [expr {3 * $ROWH}]
    pin vss m1 [expr {$bx0 + 0.1}] [expr {2 * $ROWH}]
}

# ---------------------------------------------------------------------------------------------
# Main: read the kit's cells, draw and write build/layout/pfd.gds; any error exits 1
# ---------------------------------------------------------------------------------------------
if {[catch {
    # the kit's cells are kept as their GDS (readonly: written back unchanged)
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    draw_pfd
    load pfd
    select top cell
    puts "pfd.tcl: top cell pfd, bounding box [box values] um"
    file mkdir build/layout
    gds write build/layout/pfd.gds
} err]} {
    puts stderr "pfd.tcl: $err"
    exit 1
}
exit 0
