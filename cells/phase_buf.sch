v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: pseudo-differential phase buffer, CMOS, with an enable; drives one 100 fF lane load (Urtide)
Ports: inp (in: ring phase k), inn (in: ring phase k+4, the complement), out (out: rail to rail, in phase with inp),
  en (in: 1 = on; the logic's en_ring), vdd, vss (supply).
Topology: an input inverter on each phase, MPA/MNA on inp (node a) and MPB/MNB on inn (node b), then a chain of three
  inverters from a (MP1/MN1 to x1, MP2/MN2 to x2, MP3/MN3 to out); b drives a copy of the first inverter (MPD/MND, its
  output xd open), so a and b, and with them inp and inn, carry the same devices: every ring node is the inp of one
  buffer and the inn of another, and sees the same load in both roles. The ring's nodes swing from 0 to vring (0.77 to
  0.89 V over the control window at tt, bench ring_bands), so each input inverter's NMOS turns fully off and on while
  its PMOS, at 0.3 to 0.4 V of source-gate voltage when its input is high, only weakens: no stage needs a bias or a
  tail current, and the power is the edges' own.
  en low: MPE and MPEB pull a and b to vdd, so out parks low; the ring is stopped then (its nodes near 0 V), so the
  input inverters' NMOS are off and no static current flows. MPEB is there for b to match a.
The rising lane edge (the one bench ring_phases times) runs MNA (a falls) -> MP1 (x1 rises) -> MN2 (x2 falls) -> MP3
  (out rises): each at L = 0.2 um, where a PMOS's current moves about 1 % per 2 nm of the kit's per-instance length
  deviation (2.4 to 2.9 % at 0.13 um).
Sizes (TO BE FILLED)} -1200 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=en}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MPA l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -780 -570 0 1 {name=l3 lab=a}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -600 0 0 {name=MNA l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -630 0 1 {name=l5 lab=a}
C {lab_pin.sym} -560 -600 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -520 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -520 -600 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=MPB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -300 -600 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -260 -570 0 1 {name=l11 lab=b}
C {lab_pin.sym} -260 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -600 0 0 {name=MNB l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l13 lab=b}
C {lab_pin.sym} -40 -600 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 0 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 0 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -600 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -600 0 0 {name=l18 lab=en}
C {lab_pin.sym} 260 -570 0 1 {name=l19 lab=a}
C {lab_pin.sym} 260 -600 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=l22 lab=en}
C {lab_pin.sym} 520 -570 0 1 {name=l23 lab=b}
C {lab_pin.sym} 520 -600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -380 0 0 {name=MP1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -820 -380 0 0 {name=l26 lab=a}
C {lab_pin.sym} -780 -350 0 1 {name=l27 lab=x1}
C {lab_pin.sym} -780 -380 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -380 0 0 {name=MN1 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -410 0 1 {name=l29 lab=x1}
C {lab_pin.sym} -560 -380 0 0 {name=l30 lab=a}
C {lab_pin.sym} -520 -350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -520 -380 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -380 0 0 {name=MPD l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -300 -380 0 0 {name=l34 lab=b}
C {lab_pin.sym} -260 -350 0 1 {name=l35 lab=xd}
C {lab_pin.sym} -260 -380 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -380 0 0 {name=MND l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -410 0 1 {name=l37 lab=xd}
C {lab_pin.sym} -40 -380 0 0 {name=l38 lab=b}
C {lab_pin.sym} 0 -350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 0 -380 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -380 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 220 -380 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 260 -350 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 260 -380 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=MN2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 480 -380 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 520 -350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 -380 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=MP3 l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -820 -160 0 0 {name=l50 lab=x2}
C {lab_pin.sym} -780 -130 0 1 {name=l51 lab=out}
C {lab_pin.sym} -780 -160 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -160 0 0 {name=MN3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -190 0 1 {name=l53 lab=out}
C {lab_pin.sym} -560 -160 0 0 {name=l54 lab=x2}
C {lab_pin.sym} -520 -130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -520 -160 0 1 {name=l56 lab=vss}
C {capa.sym} -800 120 0 0 {name=CW_a value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -800 90 0 1 {name=l57 lab=a}
C {lab_pin.sym} -800 150 0 1 {name=l58 lab=vss}
C {capa.sym} -540 120 0 0 {name=CW_b value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -540 90 0 1 {name=l59 lab=b}
C {lab_pin.sym} -540 150 0 1 {name=l60 lab=vss}
C {capa.sym} -280 120 0 0 {name=CW_x1 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -280 90 0 1 {name=l61 lab=x1}
C {lab_pin.sym} -280 150 0 1 {name=l62 lab=vss}
C {capa.sym} -20 120 0 0 {name=CW_xd value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -20 90 0 1 {name=l63 lab=xd}
C {lab_pin.sym} -20 150 0 1 {name=l64 lab=vss}
C {capa.sym} 240 120 0 0 {name=CW_x2 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} 240 90 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 240 150 0 1 {name=l66 lab=vss}
