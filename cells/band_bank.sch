v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_bank: 5-bit binary capacitor bank at one ring node (coarse tuning, Fahim section 3.5.1)
Topology: five cap_cmim of 16:8:4:2:1 unit caps (m = 16 .. 1 of one unit, for matching), each in
series with an NMOS switch to vss. bK = 1 puts its cap on the node; code 0 = no cap = fastest band.
The cap's PLUS pin at the node, its MINUS pin (bottom plate side) at the switch, so the plate with the
larger parasitic is switched with its cap. An off switch leaves its cap in series with the switch
drain junction (a fraction of a fF per unit), which adds to the node's fixed load.
Hold: MH0..MH4, one minimum PMOS from each bottom plate to the node, gate at the same bit. bK = 0
(cap off): MH on with its gate at 0 V and its channel at the node's level, so it conducts in the
upper part of the swing only (10 mV across it at tt: 5 MOhm at 0.4 V, 75 kOhm at 0.6 V, 18 kOhm
at 0.8 V; scratch DC sweep of the device alone): it holds the floating plate near the node's level,
and ties a little of the off cap to the node near the swing's top. bK = 1:
MH off (gate at vdd), the NMOS holds the plate at vss. Why: without it the off plates started at 0 V
from the operating point, the ring's swing pumped them through the switch junctions, and they settled
by leakage over hundreds of ns: a slow drift of the ring's frequency after every start or band change
(docs/failures.md, the ring's slow drift). The PMOS's n-well is at vdd.
Ports: node (inout, the ring stage node), b4 b3 b2 b1 b0 (in, logic levels, msb first), vss, vdd (the
holds' n-well).
Sizes: unit cap 2.4 um x 2.4 um (9.0 fF at tt): 31 units = 279 fF against about 100 fF of node load at
code 0, so band 31 runs at 0.26 of band 0 and the band step is 8 to 10 % at code 0 and 2 % at
code 30, against an in-band range of 1.53 or more. Switch 0.75 um per unit cap, L = 0.13 um
(0.75, 1.5, 3, 6, 12 um; one finger each up to 6 um, b4 two 6 um fingers, so that the extracted layout
has few instances): Ron per unit = 0.96 / 1.30 / 0.82 kohm for b0 at tt / ss / ff, 0.83 / 1.09 / 0.72
kohm for b4 and b3 (the model gives wide fingers about 10 % more current per um than 1.5 um ones;
DC operating point of the switches alone at 10 mV, gate at vdd, scratch deck), so Ron*C = 6 to 13 ps,
a tenth of the stage delay or less at every corner (80 ps at band 1, 0.80 V, ff). Hold MH: sg13_lv_pmos
w=0.15u l=0.13u, the smallest device: with its junctions and its conduction near the swing's top
the band frequencies fell by about 0.4 % (band 10, tt, scratch runs of the ring deck with and without
the holds) and the range margin by about one point (ring_bands). Junction areas from w, ng (the kit's
wrapper).
Checked by: benches/ring_bands.py (band table fmin/fmax of every code, every corner).} -600 -1400 0 0 0.25 0.25 {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=node}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=b4}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=b3}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=b2}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=b1}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=b0}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=vss}
C {iopin.sym} -600 -720 0 0 {name=p8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C4 model=cap_cmim w=2.4u l=2.4u m=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bot4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=b4}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=2.4u l=2.4u m=8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=node}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=bot3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=2.4u l=2.4u m=4 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=bot2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=2.4u l=2.4u m=2 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l19 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 230 0 1 {name=l20 sig_type=std_logic lab=bot1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C0 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l25 sig_type=std_logic lab=node}
C {lab_pin.sym} 400 230 0 1 {name=l26 sig_type=std_logic lab=bot0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l27 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 580 200 0 0 {name=l28 sig_type=std_logic lab=b0}
C {lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MH4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=node}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=b4}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MH3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l35 sig_type=std_logic lab=node}
C {lab_pin.sym} 380 400 0 0 {name=l36 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 430 0 1 {name=l37 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 420 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l39 sig_type=std_logic lab=node}
C {lab_pin.sym} 780 400 0 0 {name=l40 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 430 0 1 {name=l41 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 820 400 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=node}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l47 sig_type=std_logic lab=node}
C {lab_pin.sym} 380 600 0 0 {name=l48 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 630 0 1 {name=l49 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 420 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
