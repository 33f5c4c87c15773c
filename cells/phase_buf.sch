v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: differential-to-single-ended converter and inverter chain, with an enable; drives one 100 fF lane load (Urtide)
Ports: inp (in: ring phase k), inn (in: ring phase k+4, the complement), out (out: rail to rail, in phase with inp),
  vbp (in: the bias block's PMOS mirror gate line), en (in: 1 = on; the logic's en_ring), vdd, vss (supply).
Topology: PMOS pair M1 (inp) / M2 (inn) on the tail MT (24 vbp units, 480 uA); NMOS mirror M3 (diode, on M2's side)
  / M4, their sources on the footer MNF; the D2S output d2s is on M1's side (it falls as inp rises). Inverter I1
  (MP1/MN1) with the feedback resistor RF from x1 back to d2s through the switch MRN/MRP: the pair's output current
  returns through RF into I1's output, so d2s swings only about 0.4..0.85 V around I1's threshold, M1 and M4 stay
  saturated, and the tail node stays near 1.1 V whatever the input swing (without RF the tail rose to a
  swing-dependent level in the d2s-high state: 7 to 10 ps of swing dependence and a 54 to 61 % duty). I2 and I3 drive
  the load. An odd chain, hence d2s on the inp side; three inverters, not one: I1 with RF is a transimpedance stage
  whose output moves slowly (a scratch cut with I1 alone driving the lane load reached only 0.04..1.11 V).
  en low (standby; the ring is stopped then, its nodes near 0 V): MNF opens the mirror's sources, so the tail's
  current has no path to vss and stops (the pair's drains rise towards vdd); MPUD pulls d2s to vdd, so I1 holds x1
  low and out parks low; MRN/MRP open RF's path, which would carry current from d2s high to x1 low. No static
  current flows in standby. (A switch on MT's gate instead left the pair conducting from a d2s held high into the
  mirror's diode: 65 to 77 uA a buffer.)
The rising lane edge (the one the row phase_spacing times) runs M2 -> nm -> M4 (the mirror turning on) -> d2s falls ->
  MP1 -> x1 rises -> MN2 -> x2 falls -> MP3 -> out rises; the falling lane edge M1 -> d2s rises -> MN1 -> x1 falls ->
  MP2 -> x2 rises -> MN3 -> out falls.
Spread under the kit's mismatch, as simulated (scratch deck, not in the project: 120 copies of the cell at tt with the
  kit's mismatch sections, seed 7, all driven by the same ring-node waveforms ph0/ph4 replayed from a bench ring_phases
  run at 600 MHz, vbp from a nominal PMOS diode at the 20 uA unit, each out with 118 fF: the 100 fF lane, its 8 fF
  wire, the divider's 10 fF; sigma of each copy's mean edge time over the copies, every device of the cell included):
  this cell 1.59 ps on the rising lane edge and 2.99 ps on the falling one (the cut before, 240 uA: 1.93 and 3.60 ps,
  the same deck; its header's 1.6 ps was a linear estimate without M1 and RF). Shares of the cut before, mismatch on
  one device at a time (40 copies, seed 1, about 11 % sampling error each): MP1 0.99, M2 0.81, MP3 0.73, M4 0.73,
  M3 0.57, RF 0.51, MN2 0.46, MRP 0.43, M1 0.43, MRN 0.37, MP2 0.22, MN1 0.21, MN3 0.12 ps, the others 0.03 ps or
  less; the kit's per-instance dl and dw alone gave 1.46 ps and its area-scaled delvto and factuo alone 1.48 ps. The
  kit draws dl (2 nm) and dw (4 nm) once an instance, whatever its width, fingers or m; a drawn cell is extracted one
  instance a finger (as the drawn ring is), each finger with its own draw. So the devices whose dl share was largest,
  MP1 and MP3, are written as the four one-finger instances a layout would draw (MP1A..D, MP3A..D), and the pair as two
  instances of two fingers each (M1A/B, M2A/B: two fingers share a draw here, one more than a drawn cell would give, a
  cost the loop's run time sets: every instance is one more device in every bench that holds the eight buffers).
  Each step's figure on the same deck (rising edge, 120 copies): fingers as instances alone 1.73 ps; tail, mirror and
  RF path scaled to 480 uA alone 1.82 ps; both with MN2 at twice its area and the pair split 1.56 ps, but the falling
  edge at 6.2 ps and a 54 % duty; MN1 at 6/0.13 um (2 fingers) brought the falling edge back (2.99 ps, 50.6 %). A
  pair of twice the gate area gave 1.20 ps, but it loads every ring node with about 14 fF more and slowed the ring by
  about two bands at tt (bench ring_phases' band 2 for band 4 on the same samples), which the range's top end at
  ss_cold does not allow (the range_margin_goal row's 10 % there): the pair keeps its gate area, 3.5/0.2 um.
  What the buffers do not set: with mismatch on the ring alone (the buffers nominal, bench ring_phases' 20 CI seeds)
  the lanes spread 2.0 ps a spacing, the ring's own nodes 1.5 ps; the ring's main NMOS carry most of it, and the PMOS
  pair turns each node's falling edge (the ring NMOS's) into more delay than its rising edge (docs/design.md, the
  spacing row).
Sizes:
  MT  sg13_lv_pmos w=4u l=1u ng=2 m=24: 24 units of vbp (the shared 20 uA unit), 480 uA: a faster d2s and nm edge (the
    rising edge's spread 1.93 to 1.82 ps with the mirror and RF path scaled, +0.12 mW a buffer). MT is in its linear
    region at every corner, so it works as a resistor to vdd, not as a current source: source-drain 0.09 / 0.07 /
    0.13 / 0.07 / 0.13 V with source-gate 0.69 / 0.74 / 0.63 / 0.73 / 0.63 V at tt / ss / ff / ss_cold / ff_hot
    (operating point of the cell alone, inputs at 0.7 and 0 V either way round, vbp from a PMOS diode at 20 uA;
    a scratch deck outside the project).
  M1A/B, M2A/B sg13_lv_pmos w=1.75u l=0.2u ng=2 each (3.5 um, four fingers a side), body at vdd: the gate area (and so
    the ring nodes' load, 8.3 fF an input at tt) of the cut before; L for the dl share.
  M3, M4 sg13_lv_nmos w=6u l=0.8u ng=2: the mirror at twice the width for twice the current (the same overdrive); a
    longer mirror (3/1.6 um, the same area) slowed nm and spread more (1.94 ps).
  MNF sg13_lv_nmos w=6u l=0.13u ng=2: under both mirror devices (their sources on one node, so its drop, a few mV,
    leaves their ratio), off in standby.
  RF  rppd w=0.5u l=3.65u (about 1.9 kOhm) with MRN 4/0.13 um and MRP 8/0.13 um in series: half the resistance of
    the cut before for twice the current, so that the d2s levels stay where they were.
  MPUD sg13_lv_pmos w=0.3u l=0.13u: only holds d2s high in standby. MIP/MIN (0.5 and 0.3/0.13 um): enb for MRP.
  I1  MP1A..D sg13_lv_pmos w=4u l=0.2u ng=1 each (16 um): pulls x1 up on the rising edge (L and four draws for dl);
    MN1 w=6u l=0.13u ng=2 pulls x1 down on the falling edge (at 3.2/0.13 um the falling edge spread 6.2 ps).
  I2  MN2 w=15u l=0.25u ng=3 (pulls x2 down on the rising edge: area for delvto), MP2 w=9.6u l=0.13u ng=2.
  I3  MP3A..D sg13_lv_pmos w=4u l=0.2u ng=1 each (pulls out up into 118 fF on the rising edge), MN3 w=10u l=0.13u ng=2.
  Junction areas: left 0; the kit's sg13_lv_nmos/pmos wrapper computes as/ad/ps/pd from w and ng (for the one-finger
    instances, each finger with its own source and drain: more junction than shared diffusions give, a slower cell;
    the same deck with the shared diffusions' areas a finger gave the same spread, 1.62 ps).
Wire loads (estimates): d2s, x1, x2, rfd, ms 0.5 fF each (short, inside the cell), capacitors of value C*cap_cpara,
  the kit's cparasitic corner factor (signoff takes no cparasitic device in a schematic). The ring's phase nets carry
  their own wire estimate; the 100 fF lane load includes the lane's wire.
Figures (phase_buf_drive, schematic, tt / ss / ff, `signoff sim signoff/urtide.toml phase_buf_drive --corner C`, 0..0.7
  and 0..0.95 V inputs, the ring's swing range): delay 269 / 362 / 203 ps, duty at 600 MHz 50.9 to 51.1 / 51.7 to
  51.9 / 50.8 to 51.1 % (at 1.5 GHz up to 54.9 / 58.4 / 54.0 %), delay change between the two swings 2.4 / 2.3 / 3.1
  ps, 683 / 515 / 925 uW at 600 MHz with 100 fF, input 8.3 / 7.6 / 8.9 fF (inp; inn 8.2 / 7.8 / 8.7 fF). The cut
  before: 281 / 375 / 216 ps, 51.4 to 52.0 %, 500 / 393 / 632 uW, input 8.6 / 7.8 / 9.3 fF.
Bench ring_phases with this cut (extracted ring, eight of these buffers, at tt; make spacing-mc: `signoff sim
  signoff/urtide.toml ring_phases --corner tt --samples 100`, whose seeds 1 to 20 are the row phase_spacing's): the
  row's 20 samples 1.9 to 8.1 ps, largest 8.1 ps (sample 7; 10.8 ps with the cut before); over the 100 samples mean
  5.25 ps, 95th percentile 8.1 ps, largest 10.1 ps (sample 89; one sample over the row's 10 ps), one spacing's sigma
  3.0 ps; the falling edges up to 15.5 ps. Shares on the row's 20 seeds (make spacing-shares): the buffers' mismatch
  alone 2.25 ps a spacing, the ring's alone 1.78 ps (2.75 and 2.0 ps with the cut before).
Eight copies in the loop, one a lane (spice/pll.spice): every ring node is the inp of one and the inn of another, so
  each node carries one input in each role (the D2S's two inputs load differently: M1's drain swings, M2's sits at
  the mirror's diode). Lane 0's output also clocks the divider; every other lane carries the same extra load.
Checked by: benches/phase_buf_drive.sp (bench phase_buf_drive); bench ring_phases (the row phase_spacing); bench
  standby (the parked outputs and the standby power); make spacing-mc (100 samples, docs/design.md).} -1200 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=vbp}
C {ipin.sym} -1200 -460 0 0 {name=p7 lab=en}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MT l=1u w=4u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -570 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -820 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -780 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -600 0 0 {name=M1A l=0.2u w=1.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -570 0 1 {name=l5A lab=d2s}
C {lab_pin.sym} -560 -600 0 0 {name=l6A lab=inp}
C {lab_pin.sym} -520 -630 0 1 {name=l7A lab=tail}
C {lab_pin.sym} -520 -600 0 1 {name=l8A lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 800 0 0 {name=M1B l=0.2u w=1.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 830 0 1 {name=l5B lab=d2s}
C {lab_pin.sym} -1060 800 0 0 {name=l6B lab=inp}
C {lab_pin.sym} -1020 770 0 1 {name=l7B lab=tail}
C {lab_pin.sym} -1020 800 0 1 {name=l8B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=M2A l=0.2u w=1.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -570 0 1 {name=l9A lab=nm}
C {lab_pin.sym} -300 -600 0 0 {name=l10A lab=inn}
C {lab_pin.sym} -260 -630 0 1 {name=l11A lab=tail}
C {lab_pin.sym} -260 -600 0 1 {name=l12A lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 1020 0 0 {name=M2B l=0.2u w=1.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 1050 0 1 {name=l9B lab=nm}
C {lab_pin.sym} -1060 1020 0 0 {name=l10B lab=inn}
C {lab_pin.sym} -1020 990 0 1 {name=l11B lab=tail}
C {lab_pin.sym} -1020 1020 0 1 {name=l12B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -600 0 0 {name=M3 l=0.8u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l13 lab=nm}
C {lab_pin.sym} -40 -600 0 0 {name=l14 lab=nm}
C {lab_pin.sym} 0 -570 0 1 {name=l15 lab=ms}
C {lab_pin.sym} 0 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -600 0 0 {name=M4 l=0.8u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l17 lab=d2s}
C {lab_pin.sym} 220 -600 0 0 {name=l18 lab=nm}
C {lab_pin.sym} 260 -570 0 1 {name=l19 lab=ms}
C {lab_pin.sym} 260 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MP1A l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l21A lab=x1}
C {lab_pin.sym} 480 -600 0 0 {name=l22A lab=d2s}
C {lab_pin.sym} 520 -630 0 1 {name=l23A lab=vdd}
C {lab_pin.sym} 520 -600 0 1 {name=l24A lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 1240 0 0 {name=MP1B l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 1270 0 1 {name=l21B lab=x1}
C {lab_pin.sym} -1060 1240 0 0 {name=l22B lab=d2s}
C {lab_pin.sym} -1020 1210 0 1 {name=l23B lab=vdd}
C {lab_pin.sym} -1020 1240 0 1 {name=l24B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 1240 0 0 {name=MP1C l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -760 1270 0 1 {name=l21C lab=x1}
C {lab_pin.sym} -800 1240 0 0 {name=l22C lab=d2s}
C {lab_pin.sym} -760 1210 0 1 {name=l23C lab=vdd}
C {lab_pin.sym} -760 1240 0 1 {name=l24C lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1240 0 0 {name=MP1D l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 1270 0 1 {name=l21D lab=x1}
C {lab_pin.sym} -540 1240 0 0 {name=l22D lab=d2s}
C {lab_pin.sym} -500 1210 0 1 {name=l23D lab=vdd}
C {lab_pin.sym} -500 1240 0 1 {name=l24D lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -380 0 0 {name=MN1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -820 -380 0 0 {name=l26 lab=d2s}
C {lab_pin.sym} -780 -350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -780 -380 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -380 0 0 {name=MP2 l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -350 0 1 {name=l29 lab=x2}
C {lab_pin.sym} -560 -380 0 0 {name=l30 lab=x1}
C {lab_pin.sym} -520 -410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -520 -380 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -380 0 0 {name=MN2 l=0.25u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -410 0 1 {name=l33 lab=x2}
C {lab_pin.sym} -300 -380 0 0 {name=l34 lab=x1}
C {lab_pin.sym} -260 -350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -260 -380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MP3A l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l37A lab=out}
C {lab_pin.sym} -40 -380 0 0 {name=l38A lab=x2}
C {lab_pin.sym} 0 -410 0 1 {name=l39A lab=vdd}
C {lab_pin.sym} 0 -380 0 1 {name=l40A lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 1460 0 0 {name=MP3B l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 1490 0 1 {name=l37B lab=out}
C {lab_pin.sym} -1060 1460 0 0 {name=l38B lab=x2}
C {lab_pin.sym} -1020 1430 0 1 {name=l39B lab=vdd}
C {lab_pin.sym} -1020 1460 0 1 {name=l40B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 1460 0 0 {name=MP3C l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -760 1490 0 1 {name=l37C lab=out}
C {lab_pin.sym} -800 1460 0 0 {name=l38C lab=x2}
C {lab_pin.sym} -760 1430 0 1 {name=l39C lab=vdd}
C {lab_pin.sym} -760 1460 0 1 {name=l40C lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1460 0 0 {name=MP3D l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 1490 0 1 {name=l37D lab=out}
C {lab_pin.sym} -540 1460 0 0 {name=l38D lab=x2}
C {lab_pin.sym} -500 1430 0 1 {name=l39D lab=vdd}
C {lab_pin.sym} -500 1460 0 1 {name=l40D lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -380 0 0 {name=MN3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l41 lab=out}
C {lab_pin.sym} 220 -380 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 260 -350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 260 -380 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=RF w=0.5u l=3.65u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MRN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l113 lab=rfd}
C {lab_pin.sym} -40 100 0 0 {name=l114 lab=en}
C {lab_pin.sym} 0 130 0 1 {name=l115 lab=d2s}
C {lab_pin.sym} 0 100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 320 0 0 {name=MRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
