* loop_bench: the whole loop as the benches of the whole loop place it (benches/loop.py,
* benches/standby.py): spice/pll.spice's pll, the reference's 50 ohm source impedance, and a
* lane load on each of the eight outputs. Bench fixture around the IP: the deck gives the
* supply, the reference's source and what drives the control inputs.
*
* Top-level lines (no subcircuit), so that the deck's probes and initial conditions reach the
* loop by the names they have always had (v(xpll.vctrl), v(xpll.xlpf.nrc), v(ref), v(fb),
* v(clk0)) and the lines keep their place in the deck's order: a deck includes this file
* right after its supply (vdd vdd 0 {vdd}) and its reference source (vref refs 0 ...), and
* includes before it the cells that pll places (the kit's cells, spice/divider.spice,
* spice/fb_driver.spice, spice/pll.spice).
*
* Nodes: refs in (the reference source's node); ref, fb and clk0 .. clk7 out (the PLL's
*   reference input, its fb and its lanes); band4 .. band0, icp3 .. icp0, s2 s1 s0, hold,
*   en_cp, en_ring, en_div, en_reg, en_bias in (the control inputs, on nodes of their own names, as
*   urtide.logic.CONTROL and pll_instance have them: the loop drives them from the logic,
*   the standby bench from sources); vdd the supply.
* Params: lane_load, each lane's load (a .param of the deck, from urtide.spec.LANE_LOAD: the
*   specification's 100 fF lane load on each phase buffer).
* Values: 50 ohm, the reference's source impedance (the specification feeds clocks through a
*   real source impedance with real edges; the deck's source gives the 100 ps edges).
rref refs ref 50
xpll ref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 band4 band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 s2 s1 s0 hold en_cp en_ring en_div en_reg en_bias fb vdd 0 pll
* lane loads
cl0 clk0 0 {lane_load}
cl1 clk1 0 {lane_load}
cl2 clk2 0 {lane_load}
cl3 clk3 0 {lane_load}
cl4 clk4 0 {lane_load}
cl5 clk5 0 {lane_load}
cl6 clk6 0 {lane_load}
cl7 clk7 0 {lane_load}
