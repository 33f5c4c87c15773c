v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: pseudo-differential CMOS phase buffer with an enable; drives one 100 fF lane load (Urtide)
Ports: inp (in: ring phase k), inn (in: ring phase k+4, the complement), out (out: rail to rail, in phase with inp),
  en (in: 1 = on; the logic's en_ring), vdd, vss (supply).
Topology: an input inverter on each phase, MPA/MNA on inp (node a) and MPB/MNB on inn (node b), then three inverters
  from a (MP1/MN1 to x1, MP2/MN2 to x2, MP3/MN3 to out); b drives a copy of the first one (MPD/MND, its output xd
  open), so a and b, and with them inp and inn, carry the same devices: every ring node is the inp of one buffer and
  the inn of another and sees the same load in both roles. The ring's nodes swing from 0 to vring (0.74 to 0.92 V over
  the control window and the corners, bench v2i_window), so each input inverter's NMOS turns fully off and on while its
  PMOS, at 0.2 to 0.5 V of source-gate voltage when its input is high, only weakens: no stage needs a bias or a tail
  current, and the power is that of the edges.
  en low: MPE and MPEB pull a and b to vdd, so out parks low; the ring is stopped then (its nodes near 0 V), so the
  input inverters' NMOS are off and no static current flows. MPEB is there so that b carries what a carries.
  Compared with the cell before (a PMOS differential pair on a 240 uA tail from the bias's vbp, an NMOS mirror, a
  transimpedance inverter with a 4.4 kOhm rppd in feedback, two inverters), phase_buf_drive at tt / ss / ff:
                         D2S with feedback (before)       this cell
    delay at 600 MHz     253 / 336 / 197 ps               292 / 380 / 230 ps (0.7 V input)
    duty at 600 MHz      51.6 to 52.5 %                   49.2 to 57.6 %
    delay, swing 0.7 to 0.95 V (0.6 to 0.9 V before)   3.8 to 4.4 ps   59 to 102 ps: the input inverters switch at their
                                                       threshold, not at inp's crossing with inn; every node swings alike
    power at 600 MHz     522 / 411 / 657 uW               202 / 185 / 226 uW (100 fF lane load in both)
    input                8.9 / 8.1 / 9.6 fF               9.2 / 8.6 / 9.8 fF
    static current       240 uA tail and the RF current   none (only with an input high: the weakened PMOS)
  The delay's dependence on the swing is common to the eight buffers (the ring's nodes swing alike), so the spacing
  sees only its mismatch part; the power is what the spacing row's first cell cost (the loop drew 9.06 mW at tt).
The rising lane edge (the one bench ring_phases times) runs MNA (a falls) -> MP1 (x1 rises) -> MN2 (x2 falls) -> MP3
  (out rises): each at L = 0.2 um, where a PMOS's current moves about 1 % per 2 nm of the kit's per-instance length
  deviation (2.4 to 2.9 % at 0.13 um).
Sizes:
  MPA, MPB sg13_lv_pmos w=1u l=0.2u; MNA, MNB sg13_lv_nmos w=2u l=0.2u: the input inverter's threshold near the middle
    of the ring's swing (49 to 52 % duty at 0.7 V), its NMOS the timed device, at L = 0.2 um for the kit's dl.
  MP1 w=3u l=0.2u, MN1 w=1.5u l=0.2u; MP2 w=3u l=0.13u, MN2 w=3u l=0.2u; MP3 w=12u l=0.2u ng=2, MN3 w=6u l=0.13u ng=2:
    a taper of about 3 from a into the 100 fF lane load; the timed devices (MP1, MN2, MP3) at L = 0.2 um.
  MPD, MND as MP1, MN1 (the copy on b). MPE, MPEB w=0.3u l=0.13u: off in operation, they only hold a and b high in
    standby (0.83 fF on en a buffer).
  Junction areas: left 0; the kit's sg13_lv_nmos/pmos wrapper computes as/ad/ps/pd from w and ng.
Wire loads (estimates): a, b, x1, xd, x2 0.5 fF each (short, inside the cell), capacitors of value C*cap_cpara, the kit's
  cparasitic corner factor (signoff takes no cparasitic device in a schematic). The ring's phase nets carry their own
  wire estimate (spice/pll.spice); the 100 fF lane load includes the lane's wire.
Figures: phase_buf_drive, schematic (`signoff sim signoff/urtide.toml phase_buf_drive --corner C`).
MISMATCH: TO FILL
Eight copies in the loop, one a lane (spice/pll.spice); lane 0's output also clocks the divider, and every other lane
  carries the same extra load (urtide.ring.ring_node_loads).
Checked by: benches/phase_buf_drive.sp (bench phase_buf_drive); bench ring_phases (the row phase_spacing); bench
  standby (the parked outputs and the standby power).} -1200 -1500 0 0 0.25 0.25 {}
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
