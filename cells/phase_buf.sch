v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: differential-to-single-ended converter and inverter chain, with an enable; drives one 100 fF lane load (Urtide)
Ports: inp (in: ring phase k), inn (in: ring phase k+4, the complement), out (out: rail to rail, in phase with inp),
  vbp (in: the bias block's PMOS mirror gate line), en (in: 1 = on; the logic's en_ring), vdd, vss (supply).
Topology: PMOS pair M1 (inp) / M2 (inn) on the tail MT (twelve vbp units, 240 uA); NMOS mirror M3 (diode, on M2's side)
  / M4, their sources on the footer MNF; the D2S output d2s is on M1's side (it falls as inp rises). Inverter I1
  (MP1/MN1) with the feedback resistor RF from x1 back to d2s through the switch MRN/MRP: the pair's output current
  returns through RF into I1's output, so d2s swings only about 0.41..0.84 V around I1's threshold, M1 and M4 stay
  saturated, and the tail node stays near 1.1 V whatever the input swing (without RF the tail rose to a
  swing-dependent level in the d2s-high state: 7 to 10 ps of swing dependence and a 54 to 61 % duty). I2 and I3 drive
  the load. An odd chain, hence d2s on the inp side; three inverters, not one: I1 with RF is a transimpedance stage
  whose output moves slowly (a scratch cut with I1 alone driving the lane load reached only 0.04..1.11 V).
  en low (standby; the ring is stopped then, its nodes near 0 V): MNF opens the mirror's sources, so the tail's
  current has no path to vss and stops (the pair's drains rise towards vdd); MPUD pulls d2s to vdd, so I1 holds x1
  low and out parks low; MRN/MRP open RF's path, which would carry 0.27 mA from d2s high to x1 low. No static
  current flows: bench standby gives 0.14 mW for the whole loop in standby at tt, 0.17 at ff. (A switch on MT's gate
  instead left the pair conducting from a d2s held high into the mirror's diode: 65 to 77 uA a buffer.)
The rising lane edge (the one bench ring_phases times) runs M2 -> nm -> M4 (the mirror turning on) -> d2s falls ->
  MP1 -> x1 rises -> MN2 -> x2 falls -> MP3 -> out rises; the devices of the other edge (M1 off, MN1, MP2, MN3) hardly
  move it, and the enable's devices are off (MPUD) or common to both mirror devices (MNF) or in RF's DC path (MRN,
  MRP). Its spread under the kit's mismatch, each device's share from one kit sigma of its dl, dw, delvto and factuo in
  a copy of its own (linear sensitivity, nominal models, tt, inputs replayed from the ring nodes of a ring_phases
  sample, scratch decks, the cell before the enable): 1.6 ps sigma (M2 0.7, MP1 0.8, M4 0.6, MP3 0.6, MN2 0.5, M3
  0.5 ps); the falling edge 3.7 ps. The kit's per-instance deviations l = agauss(l, 2 nm), w = agauss(w, 4 nm) do not
  shrink with w or m: at L = 0.13 um a PMOS's current moves 2.4 to 2.9 % per 2 nm (0.26 % for an NMOS at Vgs 1.2 V), at
  0.2 um 0.9 to 1.0 %, at 0.3 um 0.5 to 0.6 % (DC operating points, tt, scratch deck); so the PMOS on the timed edge
  are at L = 0.2 um or more, and the NMOS MN2 at 0.19 um for area. Each device here is one instance with its ng
  fingers (one draw of dl and dw for all its fingers), as the cell is simulated; a drawn cell would give each finger
  its own draw (Magic extracts one instance a finger), so the simulated spread of dl and dw is the larger one.
Against a CMOS pseudo-differential converter (an input inverter on each phase, PMOS 1/0.2 um and NMOS 2/0.2 um, then
  three inverters; no tail, no bias): that one drew 202 / 185 / 226 uW against this cell's 500 / 393 / 632 uW at tt /
  ss / ff at 600 MHz with the lane load, but its input inverters switch where their input crosses their own threshold,
  not where inp crosses inn: its delay moved by 59 to 102 ps between 0.7 and 0.95 V of input swing (this cell: 2 to 3
  ps), and bench ring_phases with eight of them gave 23.0 ps, 14 of 20 samples over the row's 10 ps (scratch cut).
Sizes:
  MT  sg13_lv_pmos w=4u l=1u ng=2 m=12: twelve units of vbp (the shared 20 uA unit), 240 uA: an earlier cut of these
    sizes spread 2.0 ps with 200 uA and 2.4 ps with 100 uA (slower d2s and nm edges).
  M1, M2 sg13_lv_pmos w=3.5u l=0.2u ng=2, body at vdd: the pair's dl share (L) and delvto share (area).
  M3, M4 sg13_lv_nmos w=3u l=0.8u ng=2: a long mirror with a large overdrive: its current error for a given delvto
    is small (w=3u l=0.3u gave 1.1 and 1.3 ps of the spread; w=1.5u l=0.6u 0.7 and 0.9 ps).
  MNF sg13_lv_nmos w=6u l=0.13u ng=2: under both mirror devices (their sources on one node, so its drop, a few mV,
    leaves their ratio), off in standby.
  RF  rppd w=0.5u l=7.3u (about 3.8 kOhm) with MRN 2/0.13 um and MRP 4/0.13 um in series (about 0.6 kOhm at d2s's
    levels): 240 uA x RF sets the d2s levels as the 4.4 kOhm of RF alone did before the switch.
  MPUD sg13_lv_pmos w=0.3u l=0.13u: only holds d2s high in standby. MIP/MIN (0.5 and 0.3/0.13 um): enb for MRP.
  I1  MP1 w=16u l=0.2u ng=4, MN1 w=3.2u l=0.13u: MP1 pulls x1 up on the timed edge (its dl share, L); MN1 only carries
    the RF current on the other edge.
  I2  MN2 w=10u l=0.19u ng=2 (pulls x2 down on the timed edge: area for delvto), MP2 w=9.6u l=0.13u ng=2.
  I3  MP3 w=16u l=0.2u ng=4 (pulls out up into 100 fF on the timed edge: L for dl), MN3 w=10u l=0.13u ng=2.
  The widths and lengths of the mirror, I1..I3 and RF came from a coordinate search on the spread above; the pair
  and MP1 were then set outside the search, and every size rounded.
  Junction areas: left 0; the kit's sg13_lv_nmos/pmos wrapper computes as/ad/ps/pd from w and ng.
Wire loads (estimates): d2s, x1, x2, rfd, ms 0.5 fF each (short, inside the cell), capacitors of value C*cap_cpara,
  the kit's cparasitic corner factor (signoff takes no cparasitic device in a schematic). The ring's phase nets carry
  their own wire estimate; the 100 fF lane load includes the lane's wire.
Figures (phase_buf_drive, schematic, tt / ss / ff, `signoff sim signoff/urtide.toml phase_buf_drive --corner C`, 0..0.7
  and 0..0.95 V inputs, the ring's swing range): delay 281 / 375 / 216 ps, duty at 600 MHz 51.4 to 51.6 /
  51.4 to 51.5 / 51.7 to 52.0 % (at 1.5 GHz up to 54.7 / 54.7 / 55.4 %), delay change between the two swings 2.2 / 2.8 /
  1.8 ps, 500 / 393 / 632 uW at 600 MHz with 100 fF, input 8.6 / 7.8 / 9.3 fF (inp; inn 8.4 / 8.0 / 8.7 fF).
Bench ring_phases (the row phase_spacing, 20 fixed-seed mismatch samples at tt, extracted ring, eight of these buffers,
  `signoff sim signoff/urtide.toml ring_phases --corner tt`): largest spacing error 9.8 ps, the 20 samples 2.8 to 9.8
  ps (sigma 1.7); at the ring nodes 1.8 to 5.3 ps.
Eight copies in the loop, one a lane (spice/pll.spice): every ring node is the inp of one and the inn of another, so
  each node carries one input in each role (the D2S's two inputs load differently: M1's drain swings, M2's sits at
  the mirror's diode). Lane 0's output also clocks the divider; every other lane carries the same extra load.
Checked by: benches/phase_buf_drive.sp (bench phase_buf_drive); bench ring_phases (the row phase_spacing); bench
  standby (the parked outputs and the standby power).} -1200 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=vbp}
C {ipin.sym} -1200 -460 0 0 {name=p7 lab=en}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MT l=1u w=4u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -780 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -600 0 0 {name=M1 l=0.2u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -570 0 1 {name=l5 lab=d2s}
C {lab_pin.sym} -560 -600 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -520 -630 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -520 -600 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=M2 l=0.2u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -570 0 1 {name=l9 lab=nm}
C {lab_pin.sym} -300 -600 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -260 -630 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -260 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -600 0 0 {name=M3 l=0.8u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l13 lab=nm}
C {lab_pin.sym} -40 -600 0 0 {name=l14 lab=nm}
C {lab_pin.sym} 0 -570 0 1 {name=l15 lab=ms}
C {lab_pin.sym} 0 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -600 0 0 {name=M4 l=0.8u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l17 lab=d2s}
C {lab_pin.sym} 220 -600 0 0 {name=l18 lab=nm}
C {lab_pin.sym} 260 -570 0 1 {name=l19 lab=ms}
C {lab_pin.sym} 260 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MP1 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 480 -600 0 0 {name=l22 lab=d2s}
C {lab_pin.sym} 520 -630 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 -600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -380 0 0 {name=MN1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -820 -380 0 0 {name=l26 lab=d2s}
C {lab_pin.sym} -780 -350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -780 -380 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -380 0 0 {name=MP2 l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -350 0 1 {name=l29 lab=x2}
C {lab_pin.sym} -560 -380 0 0 {name=l30 lab=x1}
C {lab_pin.sym} -520 -410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -520 -380 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -380 0 0 {name=MN2 l=0.19u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -410 0 1 {name=l33 lab=x2}
C {lab_pin.sym} -300 -380 0 0 {name=l34 lab=x1}
C {lab_pin.sym} -260 -350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -260 -380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MP3 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l37 lab=out}
C {lab_pin.sym} -40 -380 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 0 -410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 0 -380 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -380 0 0 {name=MN3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l41 lab=out}
C {lab_pin.sym} 220 -380 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 260 -350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 260 -380 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=RF w=0.5u l=7.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -410 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 500 -350 0 1 {name=l46 lab=rfd}
C {capa.sym} -800 -160 0 0 {name=CW_d2s value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -800 -190 0 1 {name=l47 lab=d2s}
C {lab_pin.sym} -800 -130 0 1 {name=l48 lab=vss}
C {capa.sym} -540 -160 0 0 {name=CW_x1 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -540 -190 0 1 {name=l49 lab=x1}
C {lab_pin.sym} -540 -130 0 1 {name=l50 lab=vss}
C {capa.sym} -280 -160 0 0 {name=CW_x2 value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -280 -190 0 1 {name=l51 lab=x2}
C {lab_pin.sym} -280 -130 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l113 lab=rfd}
C {lab_pin.sym} -40 100 0 0 {name=l114 lab=en}
C {lab_pin.sym} 0 130 0 1 {name=l115 lab=d2s}
C {lab_pin.sym} 0 100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 320 0 0 {name=MRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 290 0 1 {name=l117 lab=d2s}
C {lab_pin.sym} -820 320 0 0 {name=l118 lab=enb}
C {lab_pin.sym} -780 350 0 1 {name=l119 lab=rfd}
C {lab_pin.sym} -780 320 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 320 0 0 {name=MPUD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 290 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -560 320 0 0 {name=l122 lab=en}
C {lab_pin.sym} -520 350 0 1 {name=l123 lab=d2s}
C {lab_pin.sym} -520 320 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 320 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 290 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -300 320 0 0 {name=l126 lab=en}
C {lab_pin.sym} -260 350 0 1 {name=l127 lab=enb}
C {lab_pin.sym} -260 320 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 320 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l129 lab=enb}
C {lab_pin.sym} -40 320 0 0 {name=l130 lab=en}
C {lab_pin.sym} 0 350 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 0 320 0 1 {name=l132 lab=vss}
C {capa.sym} -800 600 0 0 {name=CW_rfd value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -800 570 0 1 {name=l133 lab=rfd}
C {lab_pin.sym} -800 630 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 540 0 0 {name=MNF l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 510 0 1 {name=l201 lab=ms}
C {lab_pin.sym} -820 540 0 0 {name=l202 lab=en}
C {lab_pin.sym} -780 570 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -780 540 0 1 {name=l204 lab=vss}
C {capa.sym} -540 540 0 0 {name=CW_ms value='0.5f*cap_cpara' m=1}
C {lab_pin.sym} -540 510 0 1 {name=l205 lab=ms}
C {lab_pin.sym} -540 570 0 1 {name=l206 lab=vss}
