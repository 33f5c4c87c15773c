v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: header to come} -800 -2600 0 0 0.25 0.25 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=ibias}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=vring}
C {opin.sym} -800 -280 0 0 {name=p4 lab=vreg}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MVP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vring}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vrlow}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MVN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vrlow}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vring}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vrlow}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=run}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=run}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=run}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=vrlow}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 240 220 0 0 {name=l38 sig_type=std_logic lab=run}
C {lab_pin.sym} 280 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MP l=0.13u w=10u ng=1 m=120 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l42 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 250 0 1 {name=l43 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 540 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M6 l=0.13u w=10u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 800 250 0 1 {name=l47 sig_type=std_logic lab=d6}
C {lab_pin.sym} 800 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MCG l=0.2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l49 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1020 220 0 0 {name=l50 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1060 250 0 1 {name=l51 sig_type=std_logic lab=dc6}
C {lab_pin.sym} 1060 220 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MSD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l53 sig_type=std_logic lab=dc6}
C {lab_pin.sym} 1280 220 0 0 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1320 250 0 1 {name=l55 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MDR l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l57 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1540 220 0 0 {name=l58 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1580 250 0 1 {name=l59 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1580 220 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MBR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l61 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 1800 220 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 250 0 1 {name=l63 sig_type=std_logic lab=sbr}
C {lab_pin.sym} 1840 220 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSBR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l65 sig_type=std_logic lab=sbr}
C {lab_pin.sym} -20 440 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MHN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l69 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 440 0 0 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l74 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 470 0 1 {name=l75 sig_type=std_logic lab=o1}
C {lab_pin.sym} 540 440 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RT w=0.5u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 410 0 1 {name=l77 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 780 470 0 1 {name=l78 sig_type=std_logic lab=vfb}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RB w=0.5u l=320u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 1 {name=l79 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1040 470 0 1 {name=l80 sig_type=std_logic lab=nd}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=CFF model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l81 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1300 470 0 1 {name=l82 sig_type=std_logic lab=vfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MDS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l83 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1540 440 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 470 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l87 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1800 440 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 470 0 1 {name=l89 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1840 440 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l91 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -20 660 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 690 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 660 0 0 {name=l96 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 280 690 0 1 {name=l97 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 280 660 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l99 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 660 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 690 0 1 {name=l101 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 540 660 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l103 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 760 660 0 0 {name=l104 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 690 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MPBC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l108 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 690 0 1 {name=l109 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 660 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MT l=2u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 660 0 0 {name=l112 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 690 0 1 {name=l113 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1320 660 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MTS l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l115 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1540 660 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 690 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 660 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l119 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1800 660 0 0 {name=l120 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1840 690 0 1 {name=l121 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1840 660 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l123 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 880 0 0 {name=l124 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 20 910 0 1 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 880 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=MF1 l=1u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 880 0 0 {name=l128 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 280 910 0 1 {name=l129 sig_type=std_logic lab=f1}
C {lab_pin.sym} 280 880 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MF2 l=1u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 880 0 0 {name=l132 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 540 910 0 1 {name=l133 sig_type=std_logic lab=f2}
C {lab_pin.sym} 540 880 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MC1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l135 sig_type=std_logic lab=f1}
C {lab_pin.sym} 760 880 0 0 {name=l136 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 910 0 1 {name=l137 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 880 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MC2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l139 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 880 0 0 {name=l140 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 910 0 1 {name=l141 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1060 880 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 880 0 0 {name=l144 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 910 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 880 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l147 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1540 880 0 0 {name=l148 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 910 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 880 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 880 0 0 {name=RZ w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 850 0 1 {name=l151 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1820 910 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CZ model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l153 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 1130 0 1 {name=l154 sig_type=std_logic lab=nz}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l155 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 1100 0 0 {name=l156 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 1130 0 1 {name=l157 sig_type=std_logic lab=s5}
C {lab_pin.sym} 280 1100 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=ML l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l159 sig_type=std_logic lab=s5}
C {lab_pin.sym} 500 1100 0 0 {name=l160 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 1130 0 1 {name=l161 sig_type=std_logic lab=sl}
C {lab_pin.sym} 540 1100 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MSL l=0.13u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l163 sig_type=std_logic lab=sl}
C {lab_pin.sym} 760 1100 0 0 {name=l164 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 1130 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MCO l=10u w=10u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l167 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1020 1100 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1130 0 1 {name=l169 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1060 1100 0 1 {name=l170 sig_type=std_logic lab=vreg}
C {capa.sym} 1300 1100 0 0 {name=CW_vreg value='20f*cap_cpara' m=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l171 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1300 1130 0 1 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 1560 1100 0 0 {name=CW_ng value='15f*cap_cpara' m=1}
C {lab_pin.sym} 1560 1070 0 1 {name=l173 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1560 1130 0 1 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 1820 1100 0 0 {name=CW_vring value='10f*cap_cpara' m=1}
C {lab_pin.sym} 1820 1070 0 1 {name=l175 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1820 1130 0 1 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 0 1320 0 0 {name=CW_ibias value='10f*cap_cpara' m=1}
C {lab_pin.sym} 0 1290 0 1 {name=l177 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 1350 0 1 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 260 1320 0 0 {name=CW_o1 value='5f*cap_cpara' m=1}
C {lab_pin.sym} 260 1290 0 1 {name=l179 sig_type=std_logic lab=o1}
C {lab_pin.sym} 260 1350 0 1 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 520 1320 0 0 {name=CW_vfb value='5f*cap_cpara' m=1}
C {lab_pin.sym} 520 1290 0 1 {name=l181 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 520 1350 0 1 {name=l182 sig_type=std_logic lab=vss}
