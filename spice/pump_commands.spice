* pump_commands: the charge pump's UP and DN commands for its dc sweeps: static levels from
* two bench sources, each through 1 kohm into a chain of kit inverters that gives a command
* and its complement. Bench stimulus, not a block of the IP: in the loop the PFD drives these
* lines (cells/pfd.sch).
*
* Top-level lines (no subcircuit), so that they keep their place in the including deck's
* order; the two sources stay in the deck, since its control block sets their levels (alter
* Vsu, Vsd; urtide.noise writes its own levels into them): a deck places
*   Vsu su 0 dc 0
*   Vsd sd 0 dc 0
* and includes this file right after them.
* Included by: benches/cp_match.sp, urtide/blocks.py (_pump_stimulus: the model's pump legs,
*   the noise budget's pump).
*
* Nodes: su, sd in (the sources' nodes: UP on with su high, DN on with sd high); up upb dn dnb
*   out (the pump's switch lines, cells/cp.sch); sui sdi sun sup sdn sdp inside the chains;
*   vdd and ground the inverters' supply.
* Chain: up is su through two kit inverters (XU1, XU2), upb its complement through three
*   (XU1, XU3, XU4), one stage later; dn and dnb from sd alike (XD1 .. XD4). So the pump's
*   switch gates see kit-cell drivers, as they see the PFD's outputs in the loop, and not
*   ideal sources; 1 kohm is the sources' impedance into the first inverter's gate.
Rsu su sui 1k
Rsd sd sdi 1k
XU1 sun sui vdd 0 sg13g2_inv_1
XU2 up sun vdd 0 sg13g2_inv_1
XU3 sup sun vdd 0 sg13g2_inv_1
XU4 upb sup vdd 0 sg13g2_inv_1
XD1 sdn sdi vdd 0 sg13g2_inv_1
XD2 dn sdn vdd 0 sg13g2_inv_1
XD3 sdp sdn vdd 0 sg13g2_inv_1
XD4 dnb sdp vdd 0 sg13g2_inv_1
