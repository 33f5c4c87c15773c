* ring_harness: the oscillator path of spice/pll.spice, as the ring benches hold it: the bias
* block, the V2I, the ring (four ring_stage, eight band_bank; the drawn ring from signoff's
* extraction), the eight phase buffers with their lane loads, and the stand-ins of what lies
* beyond the path in the loop (the pump's input diode on the bias's pump output, the
* divider's input on lane 0). Bench fixture, not a block of the IP: the loop deck places
* the blocks themselves (spice/pll.spice), and tests/test_ring_harness.py holds the two alike.
*
* Three subcircuits, so that a bench can keep the core and load the ring its own way (bench
* ring_start drives the divider from lane 0 and stands kit capacitors in for the other
* buffers' inputs: osc_lane0 in place of osc_lanes):
*
* osc_core  vctrl en ren ereg b4 b3 b2 b1 b0 ph0..ph7 vbp vring vdd_ro vdd vss
*   vctrl      in   the V2I's control voltage
*   en         in   the V2I's enable (en_ring in the loop)
*   ren        in   the ring's enable (the start kicker's output in the loop; tie to en)
*   ereg       in   the ring's supply regulator's enable (en_reg in the loop: 1 the regulated
*                   mode, 0 the direct mode, the regulator's pass device fully on)
*   b4..b0     in   band code, most significant first
*   ph0..ph7   out  the ring's nodes
*   vbp        out  the bias block's vbp line for the phase buffers' tails
*   vring      out  the ring's supply node (the V2I's output), for probes
*   vdd_ro          the supply pin of the regulator, behind which the V2I and the ring sit
*                   (a bench's ammeter from vdd feeds it)
*   vdd vss         the bias block's supply
* osc_lanes ph0..ph7 clk0..clk7 vbp en vdd vss
*   each phase's wire to its buffers, and the eight phase buffers, one on each ordered pair
*   (phk, ph(k+4)), so that every node is the inp of one buffer and the inn of another,
*   enabled by en; clkk with its 100 fF lane load and its dclk wire; lane 0 also with the
*   divider's input, every other lane with the same load as a kit capacitor
* osc_lane0 ph0..ph7 clk0 vbp en vdd vss
*   the lanes as bench ring_start loads the ring: lane 0's phase buffer (inp ph0, inn ph4,
*   enabled by en) with its lane load (the deck's .param lane_load, urtide.spec.LANE_LOAD)
*   and its dclk wire, its output clk0 for the deck's divider; each phase's wire; and for
*   the other seven buffers a kit capacitor on each of their inputs (cap_cmim 2.17 um x
*   2.17 um, urtide.ring.DUMMY_LOAD: one on ph0 and ph4, which carry lane 0's buffer, two on
*   every other node), since the start is the ring's and eight buffers cost two and a half
*   times the CPU of one (the 200 ns ramp at tt, which starts the same with either)
*
* Loads and their sizes are spice/pll.spice's (its header gives the floorplan they come from):
*   the bias's pump output ib_cp into a diode-connected NMOS that stands in for the pump's
*   input diode (w = 2 um, l = 2 um); wires vring 15 fF, vreg 15 fF, ib_v2i, ib_cp and vbp
*   10 fF each,
*   each phase node 10 fF, ph0 and ph4 8.9 fF (from the drawn ring's bus end to its two buffer
*   inputs: spice/pll.spice says why), each
*   lane's dclk wire 8 fF; the divider's input 10 fF on clk0 (a deck with tspc_presc itself
*   there ran within 0.01 MHz of one with 10 fF at 600 MHz), and on clk1..7 a kit cap_cmim
*   of the same size, 2.53 um x 2.53 um: 1.5 fF/um2 x 6.40 um2 + 40 aF/um x 10.1 um = 10.0
*   fF at typical. Wire loads are C = estimate * cap_cpara, as in spice/pll.spice.

.subckt osc_core vctrl en ren ereg b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vring
+ vdd_ro vdd vss
* the bias block, on (in spice/pll.spice its enable is en_bias, high in every state but the
* power-down, where the ring is off)
xbias vdd ib_cp ib_v2i vbp vhold vdd vss bias
* ib_cp's load: the pump's input diode stand-in
xmcpd ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
* the ring's supply regulator on vdd_ro; the V2I and the ring on its output vreg
xldo ereg vdd ib_v2i vring vreg vdd_ro vss ldo
xv2i vctrl en ib_v2i vring vreg vss v2i
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 ren vring vreg vss ring
* the wire loads of spice/pll.spice on the oscillator's nets
cw_vring vring vss {15f*cap_cpara}
cw_vreg vreg vss {15f*cap_cpara}
cw_ibv2i ib_v2i vss {10f*cap_cpara}
cw_ibcp ib_cp vss {10f*cap_cpara}
cw_vbp vbp vss {10f*cap_cpara}
.ends osc_core

.subckt osc_lanes ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7
+ vbp en vdd vss
* each phase's wire from the drawn ring's bus end to its two buffer inputs
cw_ph0 ph0 vss {8.9f*cap_cpara}
cw_ph1 ph1 vss {10f*cap_cpara}
cw_ph2 ph2 vss {10f*cap_cpara}
cw_ph3 ph3 vss {10f*cap_cpara}
cw_ph4 ph4 vss {8.9f*cap_cpara}
cw_ph5 ph5 vss {10f*cap_cpara}
cw_ph6 ph6 vss {10f*cap_cpara}
cw_ph7 ph7 vss {10f*cap_cpara}
xbuf0 ph0 ph4 clk0 vbp en vdd vss phase_buf
xbuf1 ph1 ph5 clk1 vbp en vdd vss phase_buf
xbuf2 ph2 ph6 clk2 vbp en vdd vss phase_buf
xbuf3 ph3 ph7 clk3 vbp en vdd vss phase_buf
xbuf4 ph4 ph0 clk4 vbp en vdd vss phase_buf
xbuf5 ph5 ph1 clk5 vbp en vdd vss phase_buf
xbuf6 ph6 ph2 clk6 vbp en vdd vss phase_buf
xbuf7 ph7 ph3 clk7 vbp en vdd vss phase_buf
* the lane loads
cl0 clk0 vss 100f
cl1 clk1 vss 100f
cl2 clk2 vss 100f
cl3 clk3 vss 100f
cl4 clk4 vss 100f
cl5 clk5 vss 100f
cl6 clk6 vss 100f
cl7 clk7 vss 100f
* each lane's dclk wire; lane 0 clocks the divider (its input), every other lane the same load
cw_dclk0 clk0 vss {8f*cap_cpara}
cw_dclk1 clk1 vss {8f*cap_cpara}
cw_dclk2 clk2 vss {8f*cap_cpara}
cw_dclk3 clk3 vss {8f*cap_cpara}
cw_dclk4 clk4 vss {8f*cap_cpara}
cw_dclk5 clk5 vss {8f*cap_cpara}
cw_dclk6 clk6 vss {8f*cap_cpara}
cw_dclk7 clk7 vss {8f*cap_cpara}
cld clk0 vss 10f
xcdm1 clk1 vss cap_cmim w=2.53u l=2.53u
xcdm2 clk2 vss cap_cmim w=2.53u l=2.53u
xcdm3 clk3 vss cap_cmim w=2.53u l=2.53u
xcdm4 clk4 vss cap_cmim w=2.53u l=2.53u
xcdm5 clk5 vss cap_cmim w=2.53u l=2.53u
xcdm6 clk6 vss cap_cmim w=2.53u l=2.53u
xcdm7 clk7 vss cap_cmim w=2.53u l=2.53u
.ends osc_lanes

.subckt osc_lane0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 vbp en vdd vss
* lane 0's phase buffer with its lane load and dclk wire (clk0 clocks the deck's divider)
xbuf0 ph0 ph4 clk0 vbp en vdd vss phase_buf
cl0 clk0 vss {lane_load}
cw_dclk0 clk0 vss {8f*cap_cpara}
* each phase's wire to its buffers, as osc_lanes
cw_ph0 ph0 vss {8.9f*cap_cpara}
cw_ph1 ph1 vss {10f*cap_cpara}
cw_ph2 ph2 vss {10f*cap_cpara}
cw_ph3 ph3 vss {10f*cap_cpara}
cw_ph4 ph4 vss {8.9f*cap_cpara}
cw_ph5 ph5 vss {10f*cap_cpara}
cw_ph6 ph6 vss {10f*cap_cpara}
cw_ph7 ph7 vss {10f*cap_cpara}
* the other buffer inputs: the ring deck's kit-capacitor stand-in (urtide.ring.DUMMY_LOAD)
xcin0 ph0 vss cap_cmim w=2.17u l=2.17u m=1
xcin1 ph1 vss cap_cmim w=2.17u l=2.17u m=2
xcin2 ph2 vss cap_cmim w=2.17u l=2.17u m=2
xcin3 ph3 vss cap_cmim w=2.17u l=2.17u m=2
xcin4 ph4 vss cap_cmim w=2.17u l=2.17u m=1
xcin5 ph5 vss cap_cmim w=2.17u l=2.17u m=2
xcin6 ph6 vss cap_cmim w=2.17u l=2.17u m=2
xcin7 ph7 vss cap_cmim w=2.17u l=2.17u m=2
.ends osc_lane0
