* pump_code: the charge pump's code and enable lines as the pump benches drive them, code 1100
* and en high. Bench stimulus, not a block of the IP: in the loop these lines come from the
* logic (spice/pll.spice's pins icp3..icp0 and en_cp).
*
* Top-level lines (no subcircuit), so that a deck's control block reaches the sources by
* their own names (cp_match alters V2 and Ven) and the lines keep their place in the deck's
* order: a deck includes this file where it needs the lines, just before its pump.
* Included by: benches/cp_match.sp, benches/pfd_reset.sp, benches/pfd_cp_offset.sp (and with it
*   urtide.blocks.offset_deck, the loop bench's pump offset).
*
* Nodes: icp3 icp2 icp1 icp0 and en (the pump's pins, cells/cp.sch); c3 .. c0 and cen are the
*   sources' own nodes. Sources: V3 V2 V1 V0 (icp3 .. icp0), Ven (en), each at 0 or {vdd}.
* Values: code 1100 (icp3 icp2 = 1, icp1 icp0 = 0), the loop's code at every N (cells/lpf.sch's
*   table), with the pump enabled; each line from its source through 1 kohm, a source
*   impedance in place of a logic output rather than an ideal source on the pin.
V3 c3 0 {vdd}
V2 c2 0 {vdd}
V1 c1 0 0
V0 c0 0 0
Ven cen 0 {vdd}
R3 c3 icp3 1k
R2 c2 icp2 1k
R1 c1 icp1 1k
R0 c0 icp0 1k
Ren cen en 1k
