v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: differential-to-single-ended converter and inverter chain; drives one 100 fF lane load (Urtide)
Ports: inp (in: ring phase k), inn (in: ring phase k+4, the complement), out (out: rail to rail, in phase with inp),
  vbp (in: the bias block's PMOS mirror gate line), vdd, vss (supply).
Topology: PMOS pair M1 (inp) / M2 (inn) on the tail MT (five vbp units, 100 uA); NMOS mirror M3 (diode, on M2's side)
  / M4; the D2S output d2s is on M1's side (it falls as inp rises). Inverter I1 (MP1/MN1) with the feedback resistor RF
  from x1 back to d2s: the pair's output current returns through RF into I1's output, so d2s swings only about
  0.3..0.85 V around I1's threshold, M1 and M4 stay saturated, and the tail node stays near 0.9 V whatever the input
  swing (without RF the tail rose to a swing-dependent level in the d2s-high state: 7 to 10 ps of swing dependence and
  a 54 to 61 % duty). I2 and I3 taper to the load. Three inverters, not one: an inverter big enough for 100 fF (about
  20 fF of gate) on the D2S would need several times the tail current for the same edge, beyond the power budget;
  an odd chain, hence d2s on the inp side.
Sizes:
  MT  sg13_lv_pmos w=4u l=1u ng=2 m=5: five units of vbp (the shared 20 uA unit), 100 uA: the d2s slew, and the
    current whose mismatch-free part sets the edges.
  M1, M2 sg13_lv_pmos w=2u l=0.13u ng=2, body at vdd: input capacitance 2.8 to 4.2 fF (budget 6 fF); the body effect
    holds the tail near 0.9 V with the on gate at 0 V, so M1 stays saturated for d2s up to 0.8 V; the off gate
    (0.5 to 1.0 V) is fully off for any ring swing.
  M3, M4 sg13_lv_nmos w=3u l=0.3u ng=2: large enough that their mismatch is not the main term of the delay spread
    (w=1u l=0.13u gave a delay sigma of 5 ps between copies), small enough for a fast mirror node.
  RF  rppd w=0.5u l=20u (10.5 kOhm): 100 uA x RF sets the d2s levels about vdd/2 +- 0.3 V.
  I1  MN1 w=1.4u, MP1 w=2.8u ng=2 (l=0.13u): carries the RF current with x1 near the rails.
  I2  MN2 w=2.4u, MP2 w=4.8u ng=2; I3 MN3 w=5u ng=2, MP3 w=7u ng=4 (l=0.13u): fanouts about 2.5, 3 and 6 into
    100 fF; the P/N ratio of I3 centres the duty.
  Junction areas: left 0; the kit's sg13_lv_nmos/pmos wrapper computes as/ad/ps/pd from w and ng.
Wire loads (estimates): d2s, x1, x2 0.5 fF each (short, inside the cell), capacitors of value C*cap_cpara, the kit's
  cparasitic corner factor (signoff takes no cparasitic device in a schematic). The ring's phase nets carry their own
  wire estimate; the 100 fF lane load includes the lane's wire.
Figures (phase_buf_drive, schematic, tt / ss / ff): delay 210 / 294 / 159 ps, duty 50.1 to 52.0 %, delay change
  between 0..0.6 V and 0..0.9 V inputs 2.8 / 3.4 / 1.2 ps, 291 / 252 / 322 uW at 600 MHz with 100 fF (budget 350),
  input 2.8 to 4.2 fF.
The delay spread between copies under the kit's mismatch models, about 2.6 ps sigma at tt (eight copies, six
  seeds, scratch runs), enters the spacing of the eight phases: bench ring_phases measures that row (the phase
  buffers' mismatch alone gave 4.7 ps rms of spacing error at the lanes, scratch decks at tt).
Sixteen copies in the loop: eight to the lanes, a ninth on ph0/ph4 that clocks the divider, and seven dummies,
  one on each other ordered pair (phk, ph(k+4)), each output loaded as the divider's input, so every ring node
  is the inp of two copies and the inn of two (spice/pll.spice; urtide.ring.ring_node_loads). Nominal devices,
  tt, 600 MHz: the largest adjacent-spacing error at the lane loads 0.35 ps (the deck of bench ring_phases,
  tree of 57e32bb), against 0.51 ps with 3.0 fF cap_cmim dummies on six nodes, the arrangement before.
Checked by: benches/phase_buf_drive.sp (bench phase_buf_drive).
} -1200 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=vbp}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MT l=1u w=4u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -780 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -600 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -570 0 1 {name=l5 lab=d2s}
C {lab_pin.sym} -560 -600 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -520 -630 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -520 -600 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -570 0 1 {name=l9 lab=nm}
C {lab_pin.sym} -300 -600 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -260 -630 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -260 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -600 0 0 {name=M3 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l13 lab=nm}
C {lab_pin.sym} -40 -600 0 0 {name=l14 lab=nm}
C {lab_pin.sym} 0 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 0 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -600 0 0 {name=M4 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l17 lab=d2s}
C {lab_pin.sym} 220 -600 0 0 {name=l18 lab=nm}
C {lab_pin.sym} 260 -570 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 260 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MP1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 480 -600 0 0 {name=l22 lab=d2s}
C {lab_pin.sym} 520 -630 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 -600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -380 0 0 {name=MN1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -820 -380 0 0 {name=l26 lab=d2s}
C {lab_pin.sym} -780 -350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -780 -380 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -380 0 0 {name=MP2 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -350 0 1 {name=l29 lab=x2}
C {lab_pin.sym} -560 -380 0 0 {name=l30 lab=x1}
C {lab_pin.sym} -520 -410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -520 -380 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -380 0 0 {name=MN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -410 0 1 {name=l33 lab=x2}
C {lab_pin.sym} -300 -380 0 0 {name=l34 lab=x1}
C {lab_pin.sym} -260 -350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -260 -380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MP3 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l37 lab=out}
C {lab_pin.sym} -40 -380 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 0 -410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 0 -380 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -380 0 0 {name=MN3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l41 lab=out}
C {lab_pin.sym} 220 -380 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 260 -350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 260 -380 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=RF w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -410 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 500 -350 0 1 {name=l46 lab=d2s}
C {capa.sym} -800 -160 0 0 {name=CW_d2s value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -800 -190 0 1 {name=l47 lab=d2s}
C {lab_pin.sym} -800 -130 0 1 {name=l48 lab=vss}
C {capa.sym} -540 -160 0 0 {name=CW_x1 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -540 -190 0 1 {name=l49 lab=x1}
C {lab_pin.sym} -540 -130 0 1 {name=l50 lab=vss}
C {capa.sym} -280 -160 0 0 {name=CW_x2 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -280 -190 0 1 {name=l51 lab=x2}
C {lab_pin.sym} -280 -130 0 1 {name=l52 lab=vss}
