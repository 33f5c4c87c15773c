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
*   en_reg               in   the ring's supply regulator on (regulated mode); 0: the direct mode
*   en_bias              in   the bias block on; 0: the power-down, every current source off
*   fb                   out  divided clock as the PFD sees it (after the fb driver; to the logic's lock detector)
*   vdd vss                   supply 1.2 V +-5 %
*
* Topology: tri-state PFD -> current-steering charge pump with binary legs and UP/DN
* matching amplifier -> passive filter (R-C1 in parallel with C2) -> V2I -> four-stage
* differential current-controlled ring with a 5-bit band bank at each of its eight nodes
* (its en through the start kicker, which restarts a ring whose fb has stopped)
* -> eight phase buffers (D2S + inverters, enabled with the ring); lane 0's output also
* clocks the divider (TSPC /2/3 prescaler + pulse-swallow
* counters, N = 8 + s), and every other lane carries the same extra load. The divider's output
* (fb_div, the Q of one of the counters' own static flops, cells/dffs.sch; the kit flop that it replaced gave a 180 ps
* edge at ss) reaches the PFD through a drive-2 fb driver placed next to it (xfbdrv: the
* subcircuit fb_driver of spice/fb_driver.spice, two kit sg13g2_buf_1 in parallel, whose
* header gives its edges and why drive 2), so that the PFD's fb flop sees an edge like the
* reference's. A deck that places pll includes spice/fb_driver.spice, as it includes
* spice/divider.spice.
* Wire loads are written as C = estimate * cap_cpara: the body of the kit's cparasitic
* element, which follows the kit's capacitor corner (signoff refuses cparasitic by name).
* The beta-multiplier bias feeds the pump and the V2I and gives vhold; its enable is the
* logic's en_bias, high but in the power-down (the bias stays on in standby); its vbp output
* (a diode of its own) biases the phase buffers' tails.
*
* Estimated wire loads of the nets between blocks, from a floorplan of
* about 250 um x 200 um with the filter capacitors at one side:
*   vctrl 30 fF (pump to filter to V2I, ~150 um of Metal2/3), up/upb/dn/dnb 4 fF each
*   (PFD next to pump, ~20 um), fb_div 12 fF (divider to the fb driver at the PFD, ~60 um),
*   fb 12 fF (driver to the PFD, the start kicker and on to the logic), ren 2 fF (the
*   kicker next to the ring, ~20 um),
*   divider clock 8 fF (~40 um, and the same on every other lane), vring 15 fF (V2I to ring),
*   vreg 15 fF (the regulator beside the V2I, on to the ring),
*   bias lines 10 fF each, each phase 10 fF (below).
* Checked by: benches/loop.py (bench loop); the PFD, pump, filter and fb driver together by
* benches/pfd_cp_offset.sp (it places the same fb_driver; its wire loads are these: keep the
* two alike).

.subckt pll ref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 band4 band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 s2 s1 s0 hold en_cp en_ring en_div en_reg en_bias fb vdd vss

* bias, on but in the power-down (en_bias from the logic)
xbias en_bias ib_cp ib_v2i vbp vhold vdd vss bias

* phase detection and pump
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 en_cp ib_cp vctrl vdd vss cp

* loop filter and its hold switch (holdb from a kit inverter; kit cells take the output first)
xholdb holdb hold vdd vss sg13g2_inv_1
xlpf vctrl hold holdb vhold vss lpf

* oscillator: the V2I and the ring on vreg, the output of the ring's supply regulator
* (cells/ldo.sch: vreg = 1.2 x vring with en_reg high, vdd less its pass drop with it low; its
* pass off in the power-down, en_bias low)
xldo en_reg en_bias ib_v2i vring vreg vdd vss ldo
xv2i vctrl en_ring ib_v2i vring vreg vss v2i
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 ren vring vreg vss ring
* start kicker between the logic's en_ring and the ring's en: it holds the ring for about 10 ns
* when fb has stopped for a few hundred ns while the divider counts (cells/ring_kick.sch), so a
* ring that came up in its latched common-mode state starts again; the V2I and the buffers stay
* on en_ring
xkick fb en_div en_ring ren vbp vdd vss ring_kick

* phase buffers: phk and its complement ph(k+4), enabled with the ring (in standby the ring is
* stopped and the buffers park their outputs low). Every node is the inp of one buffer and the
* inn of another (phk is the inn of buffer k+4), so every node carries one input in each
* role: the eight nodes are loaded alike whatever the buffer's inp and inn load (a D2S input
* with its swinging drain against one at the mirror's diode).
xbuf0 ph0 ph4 clk0 vbp en_ring vdd vss phase_buf
xbuf1 ph1 ph5 clk1 vbp en_ring vdd vss phase_buf
xbuf2 ph2 ph6 clk2 vbp en_ring vdd vss phase_buf
xbuf3 ph3 ph7 clk3 vbp en_ring vdd vss phase_buf
xbuf4 ph4 ph0 clk4 vbp en_ring vdd vss phase_buf
xbuf5 ph5 ph1 clk5 vbp en_ring vdd vss phase_buf
xbuf6 ph6 ph2 clk6 vbp en_ring vdd vss phase_buf
xbuf7 ph7 ph3 clk7 vbp en_ring vdd vss phase_buf

* divider: clocked by lane 0's output clk0 over the dclk wire (cw_dclk0, about 40 um). Each
* other lane output carries the same extra load, the wire estimate and a cap_cmim of the
* divider's input (2.53 um x 2.53 um, about 10 fF: the prescaler's clock gates; a deck with
* tspc_presc itself there ran within 0.01 MHz of one with 10 fF at 600 MHz), so the eight
* lanes see one load (urtide.ring.ring_node_loads, the ring deck's copy of these loads).
xdiv clk0 s2 s1 s0 en_div fb_div vdd vss divider
cw_dclk0 clk0 vss {8f*cap_cpara}
cw_dclk1 clk1 vss {8f*cap_cpara}
cw_dclk2 clk2 vss {8f*cap_cpara}
cw_dclk3 clk3 vss {8f*cap_cpara}
cw_dclk4 clk4 vss {8f*cap_cpara}
cw_dclk5 clk5 vss {8f*cap_cpara}
cw_dclk6 clk6 vss {8f*cap_cpara}
cw_dclk7 clk7 vss {8f*cap_cpara}
xcdm1 clk1 vss cap_cmim w=2.53u l=2.53u m=1
xcdm2 clk2 vss cap_cmim w=2.53u l=2.53u m=1
xcdm3 clk3 vss cap_cmim w=2.53u l=2.53u m=1
xcdm4 clk4 vss cap_cmim w=2.53u l=2.53u m=1
xcdm5 clk5 vss cap_cmim w=2.53u l=2.53u m=1
xcdm6 clk6 vss cap_cmim w=2.53u l=2.53u m=1
xcdm7 clk7 vss cap_cmim w=2.53u l=2.53u m=1

* fb driver next to the PFD (spice/fb_driver.spice: two kit sg13g2_buf_1 in parallel, the drive
* of one sg13g2_buf_2)
xfbdrv fb fb_div vdd vss fb_driver

* estimated wire loads between blocks (the drawn ring's own wiring comes from its extraction).
* cw_ph0..7: each phase from the drawn ring's bus end to its two buffer inputs, about 15 um of
* shielded Metal3 at the drawn bus's extracted density (0.66 fF/um: 65 to 67 fF on its 99 um
* tracks): the buffers sit in pairs (k, k+4) at the bus's end, each pair on the same two tracks,
* and the pair (0, 4) about 1.7 um nearer, 8.9 fF against 10 fF. Why: the drawn ring's last stage,
* whose outputs ph4 and ph0 cross, runs late (nominal devices, bench ring_phases at tt with
* --samples 0: spacings 3-4 and 7-0 +1.2 and +0.8 ps, the largest 1.2 ps); with ph0 and ph4
* 1.1 fF lighter the largest is 0.8 ps (+0.8 and +0.4; 0.9 ps at 9.3 fF; 1.0 fF more on ph3 and
* ph7 instead moved spacing 2-3 and left 3-4: scratch runs of the bench's nominal deck). A load
* without mismatch: the samples' draws stay as they were.
cw_vctrl vctrl vss {30f*cap_cpara}
cw_up up vss {4f*cap_cpara}
cw_upb upb vss {4f*cap_cpara}
cw_dn dn vss {4f*cap_cpara}
cw_dnb dnb vss {4f*cap_cpara}
cw_fbdiv fb_div vss {12f*cap_cpara}
cw_fb fb vss {12f*cap_cpara}
cw_ren ren vss {2f*cap_cpara}
cw_vring vring vss {15f*cap_cpara}
cw_vreg vreg vss {15f*cap_cpara}
cw_ph0 ph0 vss {8.9f*cap_cpara}
cw_ph1 ph1 vss {10f*cap_cpara}
cw_ph2 ph2 vss {10f*cap_cpara}
cw_ph3 ph3 vss {10f*cap_cpara}
cw_ph4 ph4 vss {8.9f*cap_cpara}
cw_ph5 ph5 vss {10f*cap_cpara}
cw_ph6 ph6 vss {10f*cap_cpara}
cw_ph7 ph7 vss {10f*cap_cpara}
cw_ibcp ib_cp vss {10f*cap_cpara}
cw_ibv2i ib_v2i vss {10f*cap_cpara}
cw_vbp vbp vss {10f*cap_cpara}
cw_vhold vhold vss {10f*cap_cpara}
.ends pll
