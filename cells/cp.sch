v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump with replica-feedback UP/DN matching (Fahim, section 3.4, Fig. 3-13 and 3-14)
Ports: up upb dn dnb (in, from the PFD), icp3..icp0 (in, leg code from the register block: 1100 at every N,
  see cells/lpf.sch), en (in, 1 = on), ibias (in, 20 uA from the bias block straight into diode MNREF: this
  node is the DN sources' gate line), out (inout, loop filter node vctrl), vdd, vss.
Topology: I_unit = 2.5 uA = ibias / 8. DN: NMOS sources MND3..0 (8:4:2:1 units) off ibias; UP: PMOS sources
  MPU3..0 (8:4:2:1) off vpu. Legs are switched at the gate (MNG/MNO, MPG/MPO), so no switch sits in the
  current path. Leg k is on when icp_k and en are both 1: XN_k (NAND of icp_k and en) gives icpb_k, XE_k
  (inverter) gives icpe_k; icpe_k high: MNG_k ties gn_k to ibias, MPG_k ties gp_k to vpu; icpb_k high: MNO_k
  ties gn_k to vss, MPO_k ties gp_k to vdd. Each leg steers its current with its own switches, sized per unit:
  MS2 (upb) to out, MS1 (up) to dummy; MS4 (dn) from out, MS3 (dnb) from dummy. Both off: UP flows through
  dummy into DN. XAB holds dummy at v(out) (unity-gain buffer, CD 2 pF on dummy for the switching transients).
  Replica (Fig. 3-14): MPR (4 units), always-on switches MPRS/MNRS of the same per-unit size, MNR (4 units);
  XAM drives vpu so that v(fr) follows v(out), within its systematic offset (9.5 to 10.2 mV at tt, ss and ff,
  cp_match fr_offset_mv): the replica's PMOS and NMOS carry the same current at nearly the same drain
  voltages as the main legs, so UP = DN over the window. CC 2 pF with RZ 10 kOhm (rppd) from fr to vpu:
  Miller compensation of that loop; RZ moves the right-half-plane zero.
en: it deselects the legs and turns XAB off, nothing else. The bias (MNREF, MNA/MPA, MPA1), XAM (its en pin
  at vdd) and the replica run whenever ibias flows, so ibias, vbpa, vpu and fr sit at their operating levels
  while en is low and only the legs' gates move when it rises (a wake from standby needs UP at once).
  en low: every leg deselected, no source conducts, out is high impedance (cp_match leak_en0_na, UP on:
  0.12 / 1.66 / 0.13 nA at tt / ss / ff, against 0.12 / 1.67 / 0.14 nA before); XAB off (its MEN and MEP:
  dummy parked at vdd), and MNAS open, so MPA2's 10 uA does not flow into XAB's MEN. Standby current of
  the pump (vdd pin and ibias, en low, bias on): 54.0 / 57.2 / 55.8 uA at tt / ss / ff (38.9 uA ss_cold,
  80.0 uA ff_hot), about 65 to 70 uW.
  Bias off (ibias = 0): MNREF, MNA and MPA1/MPA2 carry nothing, so XAM, XAB and the replica stop; with en low
  the pump draws 0.06 / 0.41 / 0.03 uA at tt / ss / ff (3.9 uA leakage at ff_hot; 1.4 uA with cp_amp's parking devices, MPNB and MNNC, in
  XAB: bench standby's power-down deck, a scratch split with each block on a supply of its own).
  Why: with en in the bias path (an NMOS switch in ibias, a pull-down on the DN gate line, a pull-up on vbpa
  and XAM's enable) XAM's 0.5 uA bias came up 40 to 60 ns after en, vpu then slewed down from vdd at about
  3 V/us and passed its level while fr was still near 0 V: UP reached half its current 169 / 185 / 252 ns after
  en and overshot by 61 / 56 / 48 % (tt / ss / ss_cold), while DN reached half in 7 / 9 / 15 ns (deck below).
  XAB keeps en: its own turn-on (dummy from vdd to within 10 mV of its level in 24 to 41 ns at tt, ss and
  ss_cold) does not reach out while UP or DN is static; kept on in standby (its en at vdd) the pump would
  draw 171 instead of 54 uA at tt, for DN within 2 % in 17 instead of 25 ns.
Turn-on after en (scratch deck outside the project: the bias block into ibias, code 1100, UP or DN static
  from kit inverters as in the model bench's pump deck, out held at 0.55 V by a source, en low at the
  operating point and rising at 20 ns from a 100 ps edge through 1 kOhm; i(out); times from en's vdd/2
  crossing; steady = the mean over the last 50 ns of 1.2 us; gear, 1 ns largest step):
  | | corner | steady | t10 | t50 | t90 | within 2 % | peak |
  | UP | tt | 30.77 uA | 3.3 ns | 11.3 ns | 20.3 ns | 77 ns | +20.7 % at 37 ns |
  | UP | ss | 32.23 uA | 3.6 ns | 12.2 ns | 25.2 ns | 101 ns | +13.5 % at 51 ns |
  | UP | ss_cold | 22.44 uA | 6.8 ns | 20.6 ns | 41.6 ns | 130 ns | +4.9 % at 82 ns |
  | DN | tt | 30.71 uA | 0.6 ns | 0.8 ns | 7.9 ns | 25 ns | +3.4 % at 23 ns |
  | DN | ss | 32.19 uA | 0.7 ns | 1.4 ns | 9.9 ns | 18 ns | +1.7 % at 23 ns |
  | DN | ss_cold | 22.42 uA | 0.8 ns | 1.5 ns | 10.4 ns | 34 ns | +3.8 % at 32 ns |
  What is left in UP: the selected UP gates (12 units at code 1100) are pulled from vdd to vpu through MPG_k,
  which kicks vpu up by about 175 mV; XAM's loop restores it and overshoots (the peaks above). A 1 to 4 pF
  capacitor from vpu to vdd cut the kick but also the loop's phase margin, 67 deg to 51 / 41 / 32 deg at tt,
  and settled slower (within 2 % at 136 to 234 ns); MPG of 0.15/1 um (slower gate charge) removed the
  overshoot but moved t50 to 29 ns (scratch runs).
Sizes and why:
  NMOS unit w=1u l=2u: L=2u (not 1u) because the kit NMOS has low output resistance in weak inversion:
    I(0.8 V)/I(0.35 V) is 1.11 at L=2u against 1.17 at L=1u; saturated from 0.25 V.
  PMOS unit w=2u l=1u: saturated down to vsd = 0.2 V (out up to 0.94 V at 1.14 V), current within 2 % from
    vsd 0.2 to 0.8 V.
  Steering switches per unit: PMOS w=0.15u l=0.26u, NMOS w=0.15u l=0.3u, and the replica's always-on MPRS/MNRS
    alike. Why: a pair steers on its gates' crossing only where each switch has overdrive to spare; with
    minimum switches (PMOS 0.3u/0.13u, NMOS 0.2u/0.13u) it was 0.16 V (PMOS, out = 0.35 V) and 0.14 V (NMOS,
    out = 0.80 V) at ss, so a pair steered to whichever gate moved first and any skew in the PFD's pairs became
    net charge. The longer devices have a lower threshold in this kit (0.48 V PMOS, 0.36 to 0.39 V NMOS at ss,
    against 0.52 to 0.54 V at L = 0.13u) and a smaller W/L: overdrive at least 0.31 V (PMOS) and 0.24 V
    (NMOS) over the window at ss (operating point, scratch run). The PMOS's W/L is bounded by the
    compliance: at out = 0.80 V the source node sits at 0.92 V at ss, under the 0.94 V that keeps the PMOS
    source saturated (vsd 0.2 V at 1.14 V). Per-unit switches keep the current density in every switch
    equal to the replica's, so matching does not move with the code.
  MNREF 8 units (20 uA); MNA 6 units (15 uA) into MPA (6 PMOS units); MPA2 4 units = 10 uA for XAB
    (through MNAS); MPA1 w=2u l=5u, about 0.5 uA for XAM (low gm: loop unity gain 2..5 MHz, phase margin
    above 60 deg at every corner, as found with the minimum steering switches; a scratch loop-gain run of
    this tree, injection at XAM's input, UP and DN off: 6.8 MHz 67 deg, 5.0 MHz 70 deg, 9.7 MHz 62 deg at
    tt, ss, ff).
  XN3..0, XE3..0: the kit's sg13g2_nand2_1 and sg13g2_inv_1, the smallest; each drives two 0.5 um gates.
  MNAS w=1u l=0.13u (gate en) between MPA2's drain and XAB's ibias: an NMOS, whose gate has 0.76 to 0.92 V
    over its source there (a PMOS in its place, gate at vss, had 0.62 V and dropped 0.26 V at tt); it drops
    20 / 40 / 13 mV at tt / ss / ff, and XAB's bias node sits within 0.1 mV of its level without the switch
    (operating point, tt).
  CVBN 0.6 pF holds the DN gate line (ibias) against switching kicks.
Compliance window held: UP/DN matched within 0.4 % from 0.35 to 0.80 V at tt, ss and ff (benches/cp_match.sp,
  codes 1100 and 1000).
Junction areas and perimeters: left 0, computed by the kit's sg13_lv_nmos/pmos wrapper from w and ng.
Wire loads (estimates): vpu, ibias 8 fF (about 80 um along the legs), out, dummy 6 fF, up/upb/dn/dnb 3 fF
  (fan-out to 16 switches), ccz 20 fF (bottom plate of CC), fr 3 fF; capacitors of value C*cap_cpara, the kit's
  cparasitic corner factor (signoff takes no cparasitic device in a schematic).
Checked by: benches/cp_match.sp (matching, leakage, net charge driven by the PFD), benches/pfd_cp_offset.sp
  (net charge against input offset with the PFD and the filter).} -1400 -2002 0 0 0.25 0.25 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=up}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=upb}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=dn}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=dnb}
C {ipin.sym} -800 -40 0 0 {name=p5 lab=icp3}
C {ipin.sym} -800 0 0 0 {name=p6 lab=icp2}
C {ipin.sym} -800 40 0 0 {name=p7 lab=icp1}
C {ipin.sym} -800 80 0 0 {name=p8 lab=icp0}
C {ipin.sym} -800 120 0 0 {name=p9 lab=en}
C {ipin.sym} -800 160 0 0 {name=p10 lab=ibias}
C {iopin.sym} -800 200 0 0 {name=p11 lab=out}
C {iopin.sym} -800 240 0 0 {name=p12 lab=vdd}
C {iopin.sym} -800 280 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNREF l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 780 200 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 820 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CVBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1600 230 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNA l=2u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l17 lab=vbpa}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 2020 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPA l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l21 lab=vbpa}
C {lab_pin.sym} 2380 200 0 0 {name=l22 lab=vbpa}
C {lab_pin.sym} 2420 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA1 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=ibm}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=vbpa}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPA2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l33 lab=ibs}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=vbpa}
C {lab_pin.sym} 420 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l36 lab=vdd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 500 0 0 {name=XN3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 480 0 0 {name=l37 lab=icp3}
C {lab_pin.sym} 740 520 0 0 {name=l261 lab=en}
C {lab_pin.sym} 860 500 0 1 {name=l38 lab=icpb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MND3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l39 lab=pd3}
C {lab_pin.sym} 1180 500 0 0 {name=l40 lab=gn3}
C {lab_pin.sym} 1220 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MNG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 1580 500 0 0 {name=l44 lab=icpe3}
C {lab_pin.sym} 1620 530 0 1 {name=l45 lab=gn3}
C {lab_pin.sym} 1620 500 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MNO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l47 lab=gn3}
C {lab_pin.sym} 1980 500 0 0 {name=l48 lab=icpb3}
C {lab_pin.sym} 2020 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPU3 l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l51 lab=pu3}
C {lab_pin.sym} 2380 500 0 0 {name=l52 lab=gp3}
C {lab_pin.sym} 2420 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 500 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MPG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l55 lab=vpu}
C {lab_pin.sym} 2780 500 0 0 {name=l56 lab=icpb3}
C {lab_pin.sym} 2820 470 0 1 {name=l57 lab=gp3}
C {lab_pin.sym} 2820 500 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=gp3}
C {lab_pin.sym} -20 800 0 0 {name=l60 lab=icpe3}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MS1_3 l=0.26u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l63 lab=pu3}
C {lab_pin.sym} 380 800 0 0 {name=l64 lab=up}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=dummy}
C {lab_pin.sym} 420 800 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MS2_3 l=0.26u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l67 lab=pu3}
C {lab_pin.sym} 780 800 0 0 {name=l68 lab=upb}
C {lab_pin.sym} 820 770 0 1 {name=l69 lab=out}
C {lab_pin.sym} 820 800 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS3_3 l=0.3u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l71 lab=pd3}
C {lab_pin.sym} 1180 800 0 0 {name=l72 lab=dnb}
C {lab_pin.sym} 1220 830 0 1 {name=l73 lab=dummy}
C {lab_pin.sym} 1220 800 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MS4_3 l=0.3u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l75 lab=pd3}
C {lab_pin.sym} 1580 800 0 0 {name=l76 lab=dn}
C {lab_pin.sym} 1620 830 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1620 800 0 1 {name=l78 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 800 0 0 {name=XN2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 780 0 0 {name=l79 lab=icp2}
C {lab_pin.sym} 1940 820 0 0 {name=l262 lab=en}
C {lab_pin.sym} 2060 800 0 1 {name=l80 lab=icpb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MND2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l81 lab=pd2}
C {lab_pin.sym} 2380 800 0 0 {name=l82 lab=gn2}
C {lab_pin.sym} 2420 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l85 lab=ibias}
C {lab_pin.sym} 2780 800 0 0 {name=l86 lab=icpe2}
C {lab_pin.sym} 2820 830 0 1 {name=l87 lab=gn2}
C {lab_pin.sym} 2820 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l89 lab=gn2}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=icpb2}
C {lab_pin.sym} 20 1130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPU2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l93 lab=pu2}
C {lab_pin.sym} 380 1100 0 0 {name=l94 lab=gp2}
C {lab_pin.sym} 420 1070 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 420 1100 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l97 lab=vpu}
C {lab_pin.sym} 780 1100 0 0 {name=l98 lab=icpb2}
C {lab_pin.sym} 820 1070 0 1 {name=l99 lab=gp2}
C {lab_pin.sym} 820 1100 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l101 lab=gp2}
C {lab_pin.sym} 1180 1100 0 0 {name=l102 lab=icpe2}
C {lab_pin.sym} 1220 1070 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 1100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MS1_2 l=0.26u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l105 lab=pu2}
C {lab_pin.sym} 1580 1100 0 0 {name=l106 lab=up}
C {lab_pin.sym} 1620 1070 0 1 {name=l107 lab=dummy}
C {lab_pin.sym} 1620 1100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MS2_2 l=0.26u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l109 lab=pu2}
C {lab_pin.sym} 1980 1100 0 0 {name=l110 lab=upb}
C {lab_pin.sym} 2020 1070 0 1 {name=l111 lab=out}
C {lab_pin.sym} 2020 1100 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MS3_2 l=0.3u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l113 lab=pd2}
C {lab_pin.sym} 2380 1100 0 0 {name=l114 lab=dnb}
C {lab_pin.sym} 2420 1130 0 1 {name=l115 lab=dummy}
C {lab_pin.sym} 2420 1100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MS4_2 l=0.3u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l117 lab=pd2}
C {lab_pin.sym} 2780 1100 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 2820 1130 0 1 {name=l119 lab=out}
C {lab_pin.sym} 2820 1100 0 1 {name=l120 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1400 0 0 {name=XN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1380 0 0 {name=l121 lab=icp1}
C {lab_pin.sym} -60 1420 0 0 {name=l263 lab=en}
C {lab_pin.sym} 60 1400 0 1 {name=l122 lab=icpb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MND1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l123 lab=pd1}
C {lab_pin.sym} 380 1400 0 0 {name=l124 lab=gn1}
C {lab_pin.sym} 420 1430 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l127 lab=ibias}
C {lab_pin.sym} 780 1400 0 0 {name=l128 lab=icpe1}
C {lab_pin.sym} 820 1430 0 1 {name=l129 lab=gn1}
C {lab_pin.sym} 820 1400 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l131 lab=gn1}
C {lab_pin.sym} 1180 1400 0 0 {name=l132 lab=icpb1}
C {lab_pin.sym} 1220 1430 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPU1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l135 lab=pu1}
C {lab_pin.sym} 1580 1400 0 0 {name=l136 lab=gp1}
C {lab_pin.sym} 1620 1370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 1400 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l139 lab=vpu}
C {lab_pin.sym} 1980 1400 0 0 {name=l140 lab=icpb1}
C {lab_pin.sym} 2020 1370 0 1 {name=l141 lab=gp1}
C {lab_pin.sym} 2020 1400 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MPO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 1 {name=l143 lab=gp1}
C {lab_pin.sym} 2380 1400 0 0 {name=l144 lab=icpe1}
C {lab_pin.sym} 2420 1370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2420 1400 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MS1_1 l=0.26u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 1 {name=l147 lab=pu1}
C {lab_pin.sym} 2780 1400 0 0 {name=l148 lab=up}
C {lab_pin.sym} 2820 1370 0 1 {name=l149 lab=dummy}
C {lab_pin.sym} 2820 1400 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MS2_1 l=0.26u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l151 lab=pu1}
C {lab_pin.sym} -20 1700 0 0 {name=l152 lab=upb}
C {lab_pin.sym} 20 1670 0 1 {name=l153 lab=out}
C {lab_pin.sym} 20 1700 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MS3_1 l=0.3u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l155 lab=pd1}
C {lab_pin.sym} 380 1700 0 0 {name=l156 lab=dnb}
C {lab_pin.sym} 420 1730 0 1 {name=l157 lab=dummy}
C {lab_pin.sym} 420 1700 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MS4_1 l=0.3u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l159 lab=pd1}
C {lab_pin.sym} 780 1700 0 0 {name=l160 lab=dn}
C {lab_pin.sym} 820 1730 0 1 {name=l161 lab=out}
C {lab_pin.sym} 820 1700 0 1 {name=l162 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1700 0 0 {name=XN0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1680 0 0 {name=l163 lab=icp0}
C {lab_pin.sym} 1140 1720 0 0 {name=l264 lab=en}
C {lab_pin.sym} 1260 1700 0 1 {name=l164 lab=icpb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MND0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l165 lab=pd0}
C {lab_pin.sym} 1580 1700 0 0 {name=l166 lab=gn0}
C {lab_pin.sym} 1620 1730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1620 1700 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1700 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l169 lab=ibias}
C {lab_pin.sym} 1980 1700 0 0 {name=l170 lab=icpe0}
C {lab_pin.sym} 2020 1730 0 1 {name=l171 lab=gn0}
C {lab_pin.sym} 2020 1700 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MNO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l173 lab=gn0}
C {lab_pin.sym} 2380 1700 0 0 {name=l174 lab=icpb0}
C {lab_pin.sym} 2420 1730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2420 1700 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=MPU0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l177 lab=pu0}
C {lab_pin.sym} 2780 1700 0 0 {name=l178 lab=gp0}
C {lab_pin.sym} 2820 1670 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2820 1700 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l181 lab=vpu}
C {lab_pin.sym} -20 2000 0 0 {name=l182 lab=icpb0}
C {lab_pin.sym} 20 1970 0 1 {name=l183 lab=gp0}
C {lab_pin.sym} 20 2000 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l185 lab=gp0}
C {lab_pin.sym} 380 2000 0 0 {name=l186 lab=icpe0}
C {lab_pin.sym} 420 1970 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 420 2000 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MS1_0 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l189 lab=pu0}
C {lab_pin.sym} 780 2000 0 0 {name=l190 lab=up}
C {lab_pin.sym} 820 1970 0 1 {name=l191 lab=dummy}
C {lab_pin.sym} 820 2000 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MS2_0 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l193 lab=pu0}
C {lab_pin.sym} 1180 2000 0 0 {name=l194 lab=upb}
C {lab_pin.sym} 1220 1970 0 1 {name=l195 lab=out}
C {lab_pin.sym} 1220 2000 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MS3_0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l197 lab=pd0}
C {lab_pin.sym} 1580 2000 0 0 {name=l198 lab=dnb}
C {lab_pin.sym} 1620 2030 0 1 {name=l199 lab=dummy}
C {lab_pin.sym} 1620 2000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MS4_0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l201 lab=pd0}
C {lab_pin.sym} 1980 2000 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 2020 2030 0 1 {name=l203 lab=out}
C {lab_pin.sym} 2020 2000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MPR l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2030 0 1 {name=l205 lab=rp}
C {lab_pin.sym} 2380 2000 0 0 {name=l206 lab=vpu}
C {lab_pin.sym} 2420 1970 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2420 2000 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MPRS l=0.26u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2030 0 1 {name=l209 lab=rp}
C {lab_pin.sym} 2780 2000 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 2820 1970 0 1 {name=l211 lab=fr}
C {lab_pin.sym} 2820 2000 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MNRS l=0.3u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l213 lab=rn}
C {lab_pin.sym} -20 2300 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 20 2330 0 1 {name=l215 lab=fr}
C {lab_pin.sym} 20 2300 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=MNR l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l217 lab=rn}
C {lab_pin.sym} 380 2300 0 0 {name=l218 lab=ibias}
C {lab_pin.sym} 420 2330 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 420 2300 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 2300 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l221 lab=fr}
C {lab_pin.sym} 800 2330 0 0 {name=l222 lab=ccz}
C {sg13g2_pr/rppd.sym} 1200 2300 0 0 {name=RZ w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2270 0 0 {name=l223 lab=ccz}
C {lab_pin.sym} 1200 2330 0 0 {name=l224 lab=vpu}
C {cp_amp.sym} 1600 2300 0 0 {name=XAM}
C {lab_pin.sym} 1520 2260 0 0 {name=l225 lab=fr}
C {lab_pin.sym} 1520 2280 0 0 {name=l226 lab=out}
C {lab_pin.sym} 1680 2300 0 1 {name=l227 lab=vpu}
C {lab_pin.sym} 1520 2320 0 0 {name=l228 lab=ibm}
C {lab_pin.sym} 1520 2340 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1600 2220 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1600 2380 0 0 {name=l231 lab=vss}
C {cp_amp.sym} 2000 2300 0 0 {name=XAB}
C {lab_pin.sym} 1920 2260 0 0 {name=l232 lab=out}
C {lab_pin.sym} 1920 2280 0 0 {name=l233 lab=dummy}
C {lab_pin.sym} 2080 2300 0 1 {name=l234 lab=dummy}
C {lab_pin.sym} 1920 2320 0 0 {name=l235 lab=ibb}
C {lab_pin.sym} 1920 2340 0 0 {name=l236 lab=en}
C {lab_pin.sym} 2000 2220 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2000 2380 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 2300 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2270 0 0 {name=l239 lab=dummy}
C {lab_pin.sym} 2400 2330 0 0 {name=l240 lab=vss}
C {capa.sym} 2800 2300 0 0 {name=CW1 value='8f*cap_cpara' m=1}
C {lab_pin.sym} 2800 2270 0 0 {name=l241 lab=vpu}
C {lab_pin.sym} 2800 2330 0 0 {name=l242 lab=vss}
C {capa.sym} 0 2600 0 0 {name=CW2 value='8f*cap_cpara' m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l243 lab=ibias}
C {lab_pin.sym} 0 2630 0 0 {name=l244 lab=vss}
C {capa.sym} 400 2600 0 0 {name=CW3 value='6f*cap_cpara' m=1}
C {lab_pin.sym} 400 2570 0 0 {name=l245 lab=out}
C {lab_pin.sym} 400 2630 0 0 {name=l246 lab=vss}
C {capa.sym} 800 2600 0 0 {name=CW4 value='6f*cap_cpara' m=1}
C {lab_pin.sym} 800 2570 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 800 2630 0 0 {name=l248 lab=vss}
C {capa.sym} 1200 2600 0 0 {name=CW5 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l249 lab=up}
C {lab_pin.sym} 1200 2630 0 0 {name=l250 lab=vss}
C {capa.sym} 1600 2600 0 0 {name=CW6 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l251 lab=upb}
C {lab_pin.sym} 1600 2630 0 0 {name=l252 lab=vss}
C {capa.sym} 2000 2600 0 0 {name=CW7 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 2000 2570 0 0 {name=l253 lab=dn}
C {lab_pin.sym} 2000 2630 0 0 {name=l254 lab=vss}
C {capa.sym} 2400 2600 0 0 {name=CW8 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 2400 2570 0 0 {name=l255 lab=dnb}
C {lab_pin.sym} 2400 2630 0 0 {name=l256 lab=vss}
C {capa.sym} 2800 2600 0 0 {name=CW9 value='20f*cap_cpara' m=1}
C {lab_pin.sym} 2800 2570 0 0 {name=l257 lab=ccz}
C {lab_pin.sym} 2800 2630 0 0 {name=l258 lab=vss}
C {capa.sym} 0 2900 0 0 {name=CW10 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 0 2870 0 0 {name=l259 lab=fr}
C {lab_pin.sym} 0 2930 0 0 {name=l260 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 2900 0 0 {name=XE3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2900 0 0 {name=l265 lab=icpb3}
C {lab_pin.sym} 440 2900 0 1 {name=l266 lab=icpe3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 2900 0 0 {name=XE2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 2900 0 0 {name=l267 lab=icpb2}
C {lab_pin.sym} 840 2900 0 1 {name=l268 lab=icpe2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 2900 0 0 {name=XE1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 2900 0 0 {name=l269 lab=icpb1}
C {lab_pin.sym} 1240 2900 0 1 {name=l270 lab=icpe1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2900 0 0 {name=XE0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2900 0 0 {name=l271 lab=icpb0}
C {lab_pin.sym} 1640 2900 0 1 {name=l272 lab=icpe0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2900 0 0 {name=MNAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2870 0 1 {name=l273 lab=ibs}
C {lab_pin.sym} 1980 2900 0 0 {name=l274 lab=en}
C {lab_pin.sym} 2020 2930 0 1 {name=l275 lab=ibb}
C {lab_pin.sym} 2020 2900 0 1 {name=l276 lab=vss}
