# ring_lef.tcl: the LEF abstract of the drawn ring (build/layout/ring.gds, layout/ring.tcl)
# for the chip's integration, written by Magic (`make lef` -> build/lef/ring.lef; the
# committed copy lef/ring.lef must equal it: signoff/ring.toml's [[rebuilt]]).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#      layout/ring_lef.tcl, from the project's root.
#
# The abstract: the block's size, each port's labelled metal as its PIN, and every other
# shape under OBS, layer by layer (`lef write -hide`: the inside is hidden, so a router
# keeps out of the whole block on each layer that it uses and reaches only the pins).
# Each pin's direction and use, set here on the ports that layout/ring.tcl labels:
#   ph0..ph7  OUTPUT ANALOG  the ring's nodes: each goes only to its phase buffers (the
#                            spacing of the eight phases wants equal wires, so a router
#                            must not treat them as ordinary signals or clocks)
#   b4..b0 en INPUT SIGNAL   levels from the control logic's flops
#   vring     INOUT ANALOG   the ring's current-fed supply: only to the V2I's output, never
#                            to a power grid (it sits about 0.8 to 0.9 V, set by the current)
#   vdd       INOUT POWER    1.2 V (the bank holds' and inverters' wells and sources)
#   vss       INOUT GROUND
gds readonly true
gds read build/layout/ring.gds
load ring
select top cell
expand
foreach {names cls use} {
    {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} output analog
    {b4 b3 b2 b1 b0 en}               input  signal
    {vring}                           inout  analog
    {vdd}                             inout  power
    {vss}                             inout  ground
} {
    foreach n $names {
        if {[catch {findlabel $n} err]} {
            puts stderr "ring_lef.tcl: no port label $n in the layout: $err"
            exit 1
        }
        port class $cls
        port use $use
    }
}
lef write build/lef/ring.lef -hide
quit -noprompt
