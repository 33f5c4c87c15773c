* fb_driver: the fb driver next to the PFD, two kit sg13g2_buf_1 in parallel (the drive of one
* sg13g2_buf_2). It drives the PFD's fb input (and the start kicker's and the logic's fb) from
* the divider's output fb_div.
*
* Ports (subcircuit order; output first, as the kit's cells):
*   out    out  fb, to the PFD, the start kicker and the logic
*   in     in   fb_div, the divider's output (the Q of one of the counters' own static flops,
*               cells/dffs.sch, through swallow's fb inverter)
*   vdd vss     supply
*
* Why a driver: the PFD's fb flop then sees an edge like the reference's (bench pfd_cp_offset
* prints both 10-90 % times, edge_fb_ps and edge_ref_ps), since a slower fb edge delays that
* flop's clock-to-Q (39 ps late at ss with the divider's own edge), about 0.4 ps per ps of
* 10-90 % time.
* Why drive 2 rather than 4 or 1 (scratch runs of pfd_cp_offset at pump code 1100, zero of the
* net charge at ss / tt / ff): sg13g2_buf_4 0.0 / +7.1 / +13.6 ps (fb 64 / 46 / 35 ps),
* sg13g2_buf_2 -8.5 / +1.7 / +9.5 ps, sg13g2_buf_1 -28.7 ps at ss (143 ps edge). With the
* loop's code 1100 and this driver: -9.1 / +2.3 / +10.9 ps (pfd_cp_offset, fb from the
* divider's own output stage).
* Why two sg13g2_buf_1 and not one sg13g2_buf_2: the kit cells that reach this level are those
* the leaf cells use, and no cell uses buf_2.
*
* Placed by: spice/pll.spice (xfbdrv, the IP); benches/pfd_cp_offset.sp (and with it
* urtide.blocks.offset_deck) and benches/ring_start.py (the loop's fb path on the bench),
* urtide/noise.py (the driver's edge jitter). A deck that places it, or spice/pll.spice,
* includes this file.

.subckt fb_driver out in vdd vss
xb0 out in vdd vss sg13g2_buf_1
xb1 out in vdd vss sg13g2_buf_1
.ends fb_driver
