v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_amp: feedback amplifier of the charge pump (one cell, two uses in cp)
Topology: NMOS-input current-mirror (symmetrical) OTA, one gain stage. M1/M2 pair with tail MT,
PMOS diode loads MP1/MP2, mirrored 1:4 by MP4 (to out) and MP3 -> MN3/MN4 (NMOS 1:1 mirror, sinks from out).
out follows inp (non-inverting input inp, inverting input inn).
Ports: inp in, inn in, out out, ibias in (current into the diode MB), en in (1 = on), vdd, vss.
Sizes and why:
  MB w=4u l=1u, MT 2x MB: tail = 2 * ibias.
  M1/M2 w=20u l=1u ng=4: weak inversion at 0.25..10 uA a side, so vgs is about 0.22..0.26 V and the tail
    keeps 0.1 V at an input of 0.35 V; the pair's drains sit at vdd - vsg(MP1), 0.4 V, which keeps the pair
    saturated up to an input of about 0.85 V at 1.14 V: input range covers the 0.35..0.80 V window.
  MP1..MP4 w=5u l=0.5u: low vsg (wide) for the input range, small gate area so the diode-node pole stays
    above 100 MHz at 10 uA; mirror ratio 1:4 raises the output current to 4x a side current.
  MN3/MN4 w=2u l=2u (x4): long for output resistance; gain 50..65 V/V at every corner.
  en low: MEN pulls the bias gate to vss (no tail current), MEP pulls out to vdd, XINV makes enb, MPNB pulls
    nb to vdd (MP2 and MP3 off) and MNNC pulls nc to vss (MN3 and MN4 off). Without MPNB and MNNC the mirrors
    carried the pair's leakage: nb sat 0.18 V under vdd, MP3 passed 0.85 uA into MN3's diode, nc rose to 0.11 V
    and MN4, with vdd across it, sank 1.5 uA from out held at vdd (XAB in the power-down at ff_hot: bench standby's
    power-down deck, scratch operating point). MPNB and MNNC are 0.3/0.13 um: they only park their nodes; in XAM
    (en at vdd) they are off.
    With en high and no current into ibias the cell draws nothing (MT mirrors MB; every other branch
    carries the tail's current).
Uses in cp: XAM (UP/DN matching, ibias about 0.5 uA, compensated in cp by CC and RZ; en at vdd: it runs
  whenever cp's bias runs, also while cp's en is low, so that vpu is at its level when the legs turn on)
  and XAB (unity-gain buffer for the dummy node, ibias 10 uA: sources or sinks 26..40 uA with 50 mV error;
  en = cp's en: off in standby, its own turn-on 24 to 41 ns, see cells/cp.sch).
Junction areas and perimeters: left 0, computed by the kit's sg13_lv_nmos/pmos wrapper from w and ng.
Wire load: CW1 3 fF on out (estimate: about 30 um of metal to the load), a capacitor of value C*cap_cpara,
  the kit's cparasitic corner factor (signoff takes no cparasitic device in a schematic).
Checked by: benches/cp_match.sp (through cp).} -1400 -920 0 0 0.25 0.25 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=ibias}
C {ipin.sym} -800 -40 0 0 {name=p5 lab=en}
C {iopin.sym} -800 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MT l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=na}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l17 lab=na}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=na}
C {lab_pin.sym} 1620 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2020 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MP3 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l25 lab=nc}
C {lab_pin.sym} 2380 200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 2420 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MP4 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 2780 200 0 0 {name=l30 lab=na}
C {lab_pin.sym} 2820 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN3 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=nc}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=nc}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN4 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l37 lab=out}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=nc}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l40 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 500 0 0 {name=XINV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 500 0 0 {name=l41 lab=en}
C {lab_pin.sym} 840 500 0 1 {name=l42 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 1180 500 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1220 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l47 lab=out}
C {lab_pin.sym} 1580 500 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1620 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=l50 lab=vdd}
C {capa.sym} 2000 500 0 0 {name=CW1 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l51 lab=out}
C {lab_pin.sym} 2000 530 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=MPNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 830 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 860 0 1 {name=l55 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 830 0 0 {name=MNNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 1 {name=l57 sig_type=std_logic lab=nc}
C {lab_pin.sym} 380 830 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 860 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 830 0 1 {name=l60 sig_type=std_logic lab=vss}
