v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: differential current-controlled delay cell of the Urtide ring
Topology: pseudo-differential. Inverter A (MNA, MPA) inp -> outn, inverter B (MNB, MPB) inn -> outp,
so each single-ended path inverts and outp follows inp one stage delay later. A weak cross-coupled
inverter pair (MNLN/MPLN drives outn from outp, MNLP/MPLP drives outp from outn) keeps outp and outn
complementary; it is 0.15 of the main inverters, so inputs flip it well before the next edge and the
ring cannot stall with the latch holding a stage. The ring needs the latch: without it the loop through
both rails is eight inverters, an even number, which settles. All PMOS sources at vring, the current-fed ring supply that
the V2I feeds (Fahim, Clock Generators for SOC Processors, section 3.5.2): swing 0 .. v(vring).
Ports: inp inn (in), outp outn (out), vring (in: ring supply current), vdd (not connected inside:
kept so that the cell has the project port list), vss.
PMOS n-well (bulk) at vring, not vdd: no reverse body bias (vdd - vring is 0.25 to 0.5 V), so the PMOS threshold is lower
and the ring ran about 17 % faster at vring = 0.8 V (tt, simulated while sizing); vdd noise does not reach the ring
through its wells. Cost: the ring PMOS sit in their own n-well at vring (its well capacitance adds
to the vring decoupling).
Sizes: L = 0.15 um on all devices, the shortest above the kit minimum (flicker); L = 0.2 um cost
22 to 30 % of speed, and the slow corner then misses its top band. MNA/MNB 6 um (2 fingers),
MPA/MPB 15 um (2 fingers of 7.5 um, so that the extracted layout has few instances; against 6
fingers of 2.5 um the model gives 2 % less current at |Vgs| 0.8 V, |Vds| 0.4 V, tt: DC operating point
of the device alone, scratch deck): P/N = 2.5 because the kit PMOS gives about a quarter of the NMOS current
at 0.8 V; this width sets the top frequency at ss and, with the load, the ring current (the
first-cut schematic, six fingers, before the bands' holds and the layout: band 0 to 1.18 GHz at
vring 0.91 V at ss, 0.71 mA at 600 MHz at tt; the drawn ring's extraction reaches 747 MHz in
band 0 at vring 0.92 V at ss, bench ring_core of signoff/ring.toml). Latch MNLN/MNLP 0.9 um, MPLN/MPLP 2.25 um
(0.15 of main; 0.25 was 7 % slower at ss). Junction areas: left 0, so the kit wrapper computes as/ad/ps/pd
from w and ng. Simulated near 600 MHz at tt, ss, ff: phases within 0.1 deg of 45 deg steps, duty 49.9 to 50.0 %.
Known property: the ring has a static common-mode state (every phk equal to ph(k+4)); the ring's
start-up holds (spice/ring.spice) bring it up in the differential mode.
Checked by: benches/ring_bands.py (signoff bench ring_bands, every corner).} -600 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -920 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -880 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=vring}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=0.15u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=0.15u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNLN l=0.15u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPLN l=0.15u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNLP l=0.15u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPLP l=0.15u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 170 0 1 {name=l31 sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 200 0 1 {name=l32 sig_type=std_logic lab=vring}
