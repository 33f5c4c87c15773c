* pll: the whole Urtide loop, hand-written SPICE above the leaf cells.
*
* Ports (subcircuit order):
*   ref                  in   50 MHz reference (driven through the reference's own source impedance)
*   clk0 .. clk7         out  the eight phases, clkk lags clk0 by k*45 deg, each for one 100 fF lane load
*   band4 .. band0       in   band code (5 bits, most significant first) from the logic
*   icp3 .. icp0         in   pump current code from the logic's table (1100 at every N, cells/lpf.sch)
*   s2 s1 s0             in   swallow count (= N - 8) from the logic
*   hold                 in   1 holds vctrl at vhold (band search)
*   en_cp en_ring en_div in   enables from the logic (standby turns them off)
*   fb                   out  divided clock as the PFD sees it (after the fb driver; to the logic's lock detector)
*   vdd vss                   supply 1.2 V +-5 %
*
* Topology: tri-state PFD -> current-steering charge pump with binary legs and UP/DN
* matching amplifier -> passive filter (R-C1 in parallel with C2) -> V2I -> four-stage
* differential current-controlled ring with a 5-bit band bank at each of its eight nodes
* -> eight phase buffers (D2S + inverter); a ninth phase buffer on ph0/ph4 clocks the
* divider (TSPC /2/3 prescaler + pulse-swallow counters, N = 8 + s), and seven dummy phase
* buffers on the other ordered pairs load every phase node alike. The divider's output
* (fb_div, the Q of one of the counters' own static flops, cells/dffs.sch; the kit flop that it replaced gave a 180 ps
* edge at ss) reaches the PFD through a drive-2 fb driver placed next to it
* (xfbdrv0/xfbdrv1): the PFD's fb flop then sees an edge
* like the reference's (fb 40 / 57 / 83 ps 10-90 % at ff / tt / ss against the reference's
* 80 ps, benches/pfd_cp_offset.sp), since a slower fb edge delays that flop's clock-to-Q
* (39 ps late at ss with the divider's own edge), about 0.4 ps per ps of 10-90 % time.
* Drive 2 rather than 4 or 1 (scratch runs of pfd_cp_offset at pump code 1100, zero of the
* net charge at ss / tt / ff): sg13g2_buf_4 0.0 / +7.1 / +13.6 ps (fb 64 / 46 / 35 ps),
* sg13g2_buf_2 -8.5 / +1.7 / +9.5 ps, sg13g2_buf_1 -28.7 ps at ss (143 ps edge). With the
* loop's code 1100 and the driver below: -9.1 / +2.3 / +10.9 ps (pfd_cp_offset, fb from the
* divider's own output stage: a dffs flop through swallow's fb inverter).
* Wire loads are written as C = estimate * cap_cpara: the body of the kit's cparasitic
* element, which follows the kit's capacitor corner (signoff refuses cparasitic by name).
* The beta-multiplier bias feeds the pump, the V2I and the buffers and gives vhold; its
* enable is tied on here, since the bias stays on in standby.
*
* Estimated wire loads of the nets between blocks, from a floorplan of
* about 250 um x 200 um with the filter capacitors at one side:
*   vctrl 30 fF (pump to filter to V2I, ~150 um of Metal2/3), up/upb/dn/dnb 4 fF each
*   (PFD next to pump, ~20 um), fb_div 12 fF (divider to the fb driver at the PFD, ~60 um),
*   fb 10 fF (driver to the PFD and on to the logic),
*   divider clock 8 fF (~40 um), vring 15 fF (V2I to ring), bias lines 10 fF each.
* Checked by: benches/loop.py (bench loop); the PFD, pump, filter and fb driver together by
* benches/pfd_cp_offset.sp (its fb driver and wire loads are these: keep the two alike).

.subckt pll ref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 band4 band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 s2 s1 s0 hold en_cp en_ring en_div fb vdd vss

* bias, always on
xbias vdd ib_cp ib_v2i vbp vhold vdd vss bias

* phase detection and pump
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 en_cp ib_cp vctrl vdd vss cp

* loop filter and its hold switch (holdb from a kit inverter; kit cells take the output first)
xholdb holdb hold vdd vss sg13g2_inv_1
xlpf vctrl hold holdb vhold vss lpf

* oscillator
xv2i vctrl en_ring ib_v2i vring vdd vss v2i
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 en_ring vring vdd vss ring

* phase buffers: phk and its complement ph(k+4)
xbuf0 ph0 ph4 clk0 vbp vdd vss phase_buf
xbuf1 ph1 ph5 clk1 vbp vdd vss phase_buf
xbuf2 ph2 ph6 clk2 vbp vdd vss phase_buf
xbuf3 ph3 ph7 clk3 vbp vdd vss phase_buf
xbuf4 ph4 ph0 clk4 vbp vdd vss phase_buf
xbuf5 ph5 ph1 clk5 vbp vdd vss phase_buf
xbuf6 ph6 ph2 clk6 vbp vdd vss phase_buf
xbuf7 ph7 ph3 clk7 vbp vdd vss phase_buf

* divider clock buffer and divider. The ninth phase buffer (xbufd) puts one more buffer input
* on ph0 (its inp) and ph4 (its inn). Seven dummy phase buffers, one on each other ordered pair
* (phk, ph(k+4)), make every node the inp of two buffers and the inn of two, each with its
* complement as the other input: the loads of the eight nodes are then the same devices in the
* same roles, whatever the buffer's inp and inn load (a D2S input with its swinging drain against
* one at the mirror's diode). Each dummy's output carries a cap_cmim of 2.53 um x 2.53 um (about
* 10 fF, the divider's input, urtide.ring.DUMMY_OUT_LOAD). Bench ring_phases holds the spacing
* row on these loads (urtide.ring.ring_node_loads, the ring deck's copy of them). Nominal
* devices, tt, 600 MHz: the largest spacing error 0.35 ps at the lane loads and 0.32 ps at the
* nodes (the deck of bench ring_phases, tree of 57e32bb; `signoff sim signoff/urtide.toml
* ring_phases --corner tt --samples 0` prints them as 0.3 and 0.3), against 0.51 and 0.46 ps
* with the 3.0 fF cap_cmim dummies on six nodes that these replace (tree of 99af0ca). The dummies draw 1.41 mW at tt, 600 MHz (202 uW
* each; the ring_phases deck by hand with their own supply), and bench loop's power_mw rose
* from 4.0 to 5.45 mW (`signoff sim signoff/urtide.toml loop --corner tt --at ndiv=12`, tree
* of 3fc8595). With the phase buffer resized against mismatch (cells/phase_buf.sch, commit
* 9ac1e7d: 240 uA tail, a larger pair) each buffer draws about 220 uW more (465 uW with a
* 10 fF load, 547 uW with 100 fF, nominal devices, tt, inputs replayed from the ring's nodes:
* a scratch deck), bench loop's power_mw is 9.06 mW (the same command, tree of 77d6774), and
* the ring runs about 9 % slower (the inputs 8.1 to 9.6 fF against 2.8 to 4.2 fF). On the
* extracted ring the nominal devices give 1.7 ps at the lane loads and 1.6 ps at the nodes
* (`signoff sim signoff/urtide.toml ring_phases --corner tt --samples 0`, tree of 77d6774),
* the spacings 2->3, 3->4, 6->7 and 7->0 the largest (-1.3, +1.7, -1.2, +1.4 ps); a scratch
* deck of the same circuit (band 1 or 2 held, vctrl 0.45 or 0.55 V, spacings over 10 ns after
* 10 ns) gave that pattern with the earlier buffer too (2.0 ps at band 1, 1.7 ps at band 2, at
* the lane loads): it is the drawn ring's, not the buffers'.
xbufd ph0 ph4 dclk vbp vdd vss phase_buf
xbdm40 ph4 ph0 dm40 vbp vdd vss phase_buf
xbdm15 ph1 ph5 dm15 vbp vdd vss phase_buf
xbdm51 ph5 ph1 dm51 vbp vdd vss phase_buf
xbdm26 ph2 ph6 dm26 vbp vdd vss phase_buf
xbdm62 ph6 ph2 dm62 vbp vdd vss phase_buf
xbdm37 ph3 ph7 dm37 vbp vdd vss phase_buf
xbdm73 ph7 ph3 dm73 vbp vdd vss phase_buf
xcdm40 dm40 vss cap_cmim w=2.53u l=2.53u m=1
xcdm15 dm15 vss cap_cmim w=2.53u l=2.53u m=1
xcdm51 dm51 vss cap_cmim w=2.53u l=2.53u m=1
xcdm26 dm26 vss cap_cmim w=2.53u l=2.53u m=1
xcdm62 dm62 vss cap_cmim w=2.53u l=2.53u m=1
xcdm37 dm37 vss cap_cmim w=2.53u l=2.53u m=1
xcdm73 dm73 vss cap_cmim w=2.53u l=2.53u m=1
xdiv dclk s2 s1 s0 en_div fb_div vdd vss divider

* fb driver next to the PFD: two kit sg13g2_buf_1 in parallel, the drive of one sg13g2_buf_2
* (the kit cells that reach this level are those the leaf cells use, and no cell uses buf_2)
xfbdrv0 fb fb_div vdd vss sg13g2_buf_1
xfbdrv1 fb fb_div vdd vss sg13g2_buf_1

* estimated wire loads between blocks (the drawn ring's own wiring comes from its extraction;
* cw_ph0..7: each phase from the ring's edge to its four buffer inputs, about 50 um of
* Metal3 at 0.08 fF/um)
cw_vctrl vctrl vss {30f*cap_cpara}
cw_up up vss {4f*cap_cpara}
cw_upb upb vss {4f*cap_cpara}
cw_dn dn vss {4f*cap_cpara}
cw_dnb dnb vss {4f*cap_cpara}
cw_fbdiv fb_div vss {12f*cap_cpara}
cw_fb fb vss {10f*cap_cpara}
cw_dclk dclk vss {8f*cap_cpara}
cw_vring vring vss {15f*cap_cpara}
cw_ph0 ph0 vss {4f*cap_cpara}
cw_ph1 ph1 vss {4f*cap_cpara}
cw_ph2 ph2 vss {4f*cap_cpara}
cw_ph3 ph3 vss {4f*cap_cpara}
cw_ph4 ph4 vss {4f*cap_cpara}
cw_ph5 ph5 vss {4f*cap_cpara}
cw_ph6 ph6 vss {4f*cap_cpara}
cw_ph7 ph7 vss {4f*cap_cpara}
cw_ibcp ib_cp vss {10f*cap_cpara}
cw_ibv2i ib_v2i vss {10f*cap_cpara}
cw_vbp vbp vss {10f*cap_cpara}
cw_vhold vhold vss {10f*cap_cpara}
.ends pll
