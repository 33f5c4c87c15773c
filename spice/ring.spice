* ring: four-stage differential current-controlled ring with a 5-bit band bank at each node
*
* Topology (Fahim, Clock Generators for SOC Processors, section 3.5.2: the V2I feeds the ring's
* supply node; section 3.5.1: coarse tuning by capacitor bands). Four ring_stage in a loop, each
* a pseudo-differential delay cell whose PMOS sources sit at vring, the current-fed supply that
* the v2i block drives: the ring's frequency follows the V2I current (f ~ I / (8 C V)) and its
* swing is 0 .. v(vring). Stage k takes (ph(k-1), ph(k+3)) to (phk, ph(k+4)); the last stage
* closes the loop with its outputs crossed (outp = ph4, outn = ph0), the inversion that a
* four-stage differential ring needs. So phk lags ph0 by k*45 deg and ph(k+4) is the complement
* of phk. With its nodes loaded as spice/pll.spice loads them and nominal devices, every
* adjacent spacing at the lane loads is within 0.35 ps of T/8 at 600 MHz, 0.32 ps at the nodes,
* on this schematic (the deck of bench ring_phases at tt, the schematic ring in place of the
* drawn one); the drawn ring's extraction gives 1.6 ps at the lane loads (`signoff sim
* signoff/urtide.toml ring_phases --corner tt --samples 0`), a systematic pattern of its
* wiring. Bench ring_phases holds the spacing row, under mismatch. (The earlier figures of
* bench ring_spacing, 0.34 / 0.61 / 0.32 ps at tt / ss / ff at the nodes, were made on the
* schematic ring with three buffer inputs a node, before the layout; not rerun since.)
* Eight band_bank (one per node) share the code b4..b0: code 0 = no cap = fastest band.
*
* Ports: ph0 .. ph7 (out, phases), b4 b3 b2 b1 b0 (in, band code, msb first), en (in, high =
* run), vring (inout: the ring supply, fed by v2i.iout), vdd (supplies the two small enable
* inverters and the n-well of the band banks' plate holds; carries no ring current), vss.
*
* Start-up and en. The ring has a second, static state: all phk equal to ph(k+4) (a latched
* common-mode pattern), stable because the stage latch is weaker than the main inverters. It
* must be started in its differential mode. Two NMOS holds pull ph0 and ph7 low: that pattern is
* differential on three of the four stage pairs and releases as a travelling edge. They are on
*   - while en is low (xmh0e, xmh7e, gate enb = not en): en low stops the ring even with the
*     V2I still on (checked at tt, ss, ff with vctrl = 0.8 V, band 0), and
*   - while vring is still rising (xmh0v, xmh7v, gate vrlow): vrlow comes from a skewed inverter
*     on vring (trip 0.51 .. 0.58 V over the corners; in operation vring >= 0.73 V and vrlow
*     <= 60 mV, 0.6 uA at most), so after standby (V2I off, vring near 0) the holds stay on
*     until vring is up and the ring powers up in the held differential pattern.
*   Holds released at once with en (an earlier cut held ph0 and ph3) let the ring wake into the
*   common-mode state at ss. Now: wake from long and 1 ns standby, bands 0 and 31, vctrl 0.35
*   and 0.80 V, tt/ss/ff: differential every time, first edge 5 to 13 ns after en.
*   The holds arm only while en is low: with en already high while vdd ramps, vring follows the
*   supply, vrlow never rises, and the ring can come up in the latched common-mode pattern.
*   The level above drives en through the start kicker (cells/ring_kick.sch in spice/pll.spice),
*   which pulls en low for about 10 ns once fb has stopped for a few hundred ns, so the holds
*   arm and the ring starts again; the logic also restarts a ring that gives no fb (rtl/README).
*   Holding the logic's rst_n low until vdd is within its range remains the recommendation.
* Dummies: the same two switch drains (4 um + 2 um, one finger each, as the holds) on ph1..ph6,
* gates at vss, so every node has the same junction load (ring_spacing at tt on a copy without them: adjacent spacings within
* 1.52 ps of T/8 at the nodes, 2.26 ps at the lane loads, against 0.34 and 0.41 ps with them).
*
* Loads and sizes:
*   - xcdec: 1 pF cap_cmim (25 um x 25 um) on vring: ripple at 600 MHz (tt) falls from 10 mV
*     to 4 mV p-p; the vring pole (about 0.22 kohm of ring resistance, dV/dI, against 1 pF
*     and the ring's own capacitance) stays above 500 MHz, far above the loop.
*   - Wiring: the ring's own wiring is drawn (layout/ring.tcl, `make layout`) and comes from
*     the extraction of that layout (signoff/ring.toml, cell ring: Magic, capacitance only), so
*     this netlist carries no estimated wire loads; the wires beyond the drawn block (to the
*     phase buffers and the V2I) are the level above's.
*   - The phase buffers' inputs are not here: spice/pll.spice puts two buffer inputs on every
*     node (the inp of one phase buffer and the inn of another), and the benches load each
*     node as it does (urtide.ring.ring_node_loads; ring_core with two kit-capacitor units a
*     node).
*   - Enable inverter 1/0.5 um; vring-sense inverter PMOS 0.15/1 um, NMOS 0.15/4 um (skewed up,
*     weak, a static current under 1 uA); holds 4 um (en) and 2 um (vring), L = 0.13 um, strong
*     enough to hold a node low against a stage with the full V2I current.
* Junction areas: every MOS leaves as/ad/ps/pd at 0, so the kit's wrapper computes them from w
* and ng (fingers as a layout would draw them).
* Devices: 132 MOS (32 in the stages, 40 band switches, 40 plate holds, 20 enable/hold/dummy),
* 41 cap_cmim. The extracted layout has 156 MOS instances, one a finger (48 in the stages, 48
* band switches, 40 plate holds, 20 enable/hold/dummy), and 249 cap_cmim units
* (build/extracted/ring.spice of `signoff extract signoff/ring.toml ring`): the switches, the
* stages' PMOS and the 4 um holds and dummies have wide fingers to keep that count low.
* Layout: layout/ring.tcl (`make layout`, build/layout/ring.gds) draws exactly this netlist;
* signoff/ring.toml checks it (DRC in the kit's KLayout deck, LVS by Magic and netgen) and
* simulates its extraction (capacitance) on bench ring_core.
* Checked by: benches/ring_bands.py (signoff bench ring_bands: every band's range, Kvco and
* power at 600 MHz, every corner); benches/ring_core.py (signoff/ring.toml bench ring_core: this
* cell alone over the V2I's current window, every corner); benches/ring_spacing.py
* (signoff/urtide.toml bench ring_spacing: the eight phases' spacing).
.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd vss
xs1 ph0 ph4 ph1 ph5 vring vdd vss ring_stage
xs2 ph1 ph5 ph2 ph6 vring vdd vss ring_stage
xs3 ph2 ph6 ph3 ph7 vring vdd vss ring_stage
xs4 ph3 ph7 ph4 ph0 vring vdd vss ring_stage
xb0 ph0 b4 b3 b2 b1 b0 vss vdd band_bank
xb1 ph1 b4 b3 b2 b1 b0 vss vdd band_bank
xb2 ph2 b4 b3 b2 b1 b0 vss vdd band_bank
xb3 ph3 b4 b3 b2 b1 b0 vss vdd band_bank
xb4 ph4 b4 b3 b2 b1 b0 vss vdd band_bank
xb5 ph5 b4 b3 b2 b1 b0 vss vdd band_bank
xb6 ph6 b4 b3 b2 b1 b0 vss vdd band_bank
xb7 ph7 b4 b3 b2 b1 b0 vss vdd band_bank
* enable: enb = not en; vrlow is high while vring is below about 0.55 V (both from vdd)
xmienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmvsp vrlow vring vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
xmvsn vrlow vring vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1
* holds: ph0 and ph7 low while en is low or vring is still rising
xmh0e ph0 enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmh0v ph0 vrlow vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmh7e ph7 enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmh7v ph7 vrlow vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* dummies: the same two switch drains on the other six nodes, gates at vss
xmd1a ph1 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd1b ph1 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd2a ph2 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd2b ph2 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd3a ph3 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd3b ph3 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd4a ph4 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd4b ph4 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd5a ph5 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd5b ph5 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd6a ph6 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd6b ph6 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* vring decoupling
xcdec vring vss cap_cmim w=25u l=25u m=1
.ends ring
