v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_presc: TSPC divide-by-2/3 dual-modulus prescaler (Urtide divider, first stage)
Ports: clk (in, full-swing clock: lane 0's phase_buf output), mc (in, modulus control from swallow),
en (in: the divider's en, the logic's en_div; low parks q1 and q2b),
out (out, divided clock for the swallow counters, rising edge = count edge), vdd, vss (supplies).
mc = 1: divide by 3.  mc = 0: divide by 2.
Topology: two true-single-phase-clock flip-flops, each a p-latch (clocked PMOS), a precharged
n-stage and an n-latch, sampling on the rising edge of clk.  FF1 has the gating merged into its
first stage: a1 = NOT(q1 OR (q2 AND mc)), so q1 next = a1.  FF2 samples q1 and gives q2b; a static
inverter makes q2 static (a floating q2 was kicked to 1.6 V and -0.45 V at ff by the FF1 gates it
drives).  States (q1,q2): mc=0: 10, 01, 10 ...; mc=1: 10, 01, 00, 10 ...
out = q1 through two inverters, so out rises with q1; mc is read at the second clk edge after that,
which gives the swallow counters two input periods to settle mc.
Sizes (L = 0.13 um everywhere: speed): FF1 first-stage pull-up is three PMOS in series (q1, q2 or mc,
clk), 2 um each, clk device next to a1, so a1 charges within half a 3 GHz period at ss after a late
fall of mc; pull-down NMOS 0.6 um (q1) and 0.8 um + 0.8 um (mc, q2 in series), enough since they have
a whole period.  Precharged stage 1 um PMOS, 1.5 um + 1.5 um NMOS (fast fall of b1 sets the
clk-to-q1 rise).  n-latch PMOS 2.5 um (ng 2) drives about 8 um of gate on q1; its NMOS 1 um + 1 um.
FF2 is lighter (it drives only the q2 inverter): 1.5 um PMOS pair, 0.5 um NMOS, 1 um stage 2,
1 um / 0.6 um n-latch; q2 inverter 1.5 / 0.75 um drives 2.8 um of FF1 gate.
Output chain q1 - inv 2 / 1 um - inv 5 / 2.5 um (ng 2) drives the swallow clock line: its three flops'
clock gates and its clkb inverter, about 9.6 um of gate, plus 5 fF of wire (sized for the first swallow's
six kit flops, about 11 um plus 7 fF), fanout below 3 a stage: clk to out 215 to 227 ps at ss (scratch run
of the divider_range stimulus with the nodes saved, 3.0 GHz, N = 10).
Speed at ss (scratch runs): alone, with mc held high and 20 fF on out, it divides by 3 up to 3.5 GHz and
by 4 at 3.6 GHz; in the divider it counts right up to 3.45 GHz and fails first at 3.5 GHz (N = 9 to 11), in a
divide-by-2 cycle that follows a divide-by-3 one: a1 starts that cycle at 0.4 V instead of 0 and is 0.53 V
at the edge that reads it, though mc fell 176 ps after out rose.  This stage, not mc, sets the ceiling.
Parking (en low: standby and the power-down, where clk is parked low): with clk low the n-latches' outputs q1 and
q2b have no driver (their PMOS's gate is the precharged b1 or b2, their clocked NMOS is off), so they drifted by
leakage to mid-rail and the q1b, q2 and FF1 gates on them drew crowbar current: 3.9 uW of the 7.9 uW power-down
at ff (-20 C), scratch split of bench standby's power-down deck. MK1 and MK2 (0.15/0.13 um, gate enb from XPINV,
the kit's sg13g2_inv_1) hold q1 and q2b low, a valid state (q1, q2) = (0, 1) from which the count starts; with en
high they are off and add a drain junction each to q1 and q2b.
Junction areas and perimeters are left 0, so the kit wrapper computes them from w and ng.
Wire loads, capacitors of C times cap_cpara (the kit's cparasitic corner factor; signoff takes no
cparasitic device in a schematic): clk 2 fF (clock line across both flip-flops), q1 1 fF (to FF1, FF2 and
the output chain); the out and mc routes to swallow are in spice/divider.spice.
Checked by: benches/divider_range.sp (count at every N at 0.3 GHz, 50 N and 3.3 GHz, power, fb high time).} -900 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 -250 0 0 {name=p2 lab=mc}
C {ipin.sym} -900 -225 0 0 {name=p6 lab=en}
C {opin.sym} -900 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -100 0 0 {name=p5 lab=vss}
T {FF1 stage 1: a1 = NOT(q1 OR q2 AND mc), clk-gated pull-up} -650 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l1 lab=n1a}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=q1}
C {lab_pin.sym} -580 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -170 0 1 {name=l5 lab=n1b}
C {lab_pin.sym} -620 -200 0 0 {name=l6 lab=q2}
C {lab_pin.sym} -580 -230 0 1 {name=l7 lab=n1a}
C {lab_pin.sym} -580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -170 0 1 {name=l9 lab=n1b}
C {lab_pin.sym} -470 -200 0 0 {name=l10 lab=mc}
C {lab_pin.sym} -430 -230 0 1 {name=l11 lab=n1a}
C {lab_pin.sym} -430 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=l13 lab=a1}
C {lab_pin.sym} -620 -100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -580 -130 0 1 {name=l15 lab=n1b}
C {lab_pin.sym} -580 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 20 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -10 0 1 {name=l17 lab=a1}
C {lab_pin.sym} -620 20 0 0 {name=l18 lab=q1}
C {lab_pin.sym} -580 50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -580 20 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 20 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -10 0 1 {name=l21 lab=a1}
C {lab_pin.sym} -470 20 0 0 {name=l22 lab=mc}
C {lab_pin.sym} -430 50 0 1 {name=l23 lab=n1c}
C {lab_pin.sym} -430 20 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 120 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 90 0 1 {name=l25 lab=n1c}
C {lab_pin.sym} -470 120 0 0 {name=l26 lab=q2}
C {lab_pin.sym} -430 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -430 120 0 1 {name=l28 lab=vss}
T {FF1 stage 2: b1 precharged} -300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -270 0 1 {name=l29 lab=b1}
C {lab_pin.sym} -270 -300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -230 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -230 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -230 0 1 {name=l33 lab=b1}
C {lab_pin.sym} -270 -200 0 0 {name=l34 lab=a1}
C {lab_pin.sym} -230 -170 0 1 {name=l35 lab=n2}
C {lab_pin.sym} -230 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -100 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 1 {name=l37 lab=n2}
C {lab_pin.sym} -270 -100 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -230 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -230 -100 0 1 {name=l40 lab=vss}
T {FF1 stage 3: q1} -50 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M11 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l41 lab=q1}
C {lab_pin.sym} -20 -300 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 20 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l45 lab=q1}
C {lab_pin.sym} -20 -200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 -170 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 20 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l49 lab=n3}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 20 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l52 lab=vss}
T {FF2: q2b = NOT q1, sampled; static inverter gives q2} -650 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 330 0 1 {name=l53 lab=n5}
C {lab_pin.sym} -620 300 0 0 {name=l54 lab=clk}
C {lab_pin.sym} -580 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -580 300 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 430 0 1 {name=l57 lab=a2}
C {lab_pin.sym} -620 400 0 0 {name=l58 lab=q1}
C {lab_pin.sym} -580 370 0 1 {name=l59 lab=n5}
C {lab_pin.sym} -580 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l61 lab=a2}
C {lab_pin.sym} -620 500 0 0 {name=l62 lab=q1}
C {lab_pin.sym} -580 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -580 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 330 0 1 {name=l65 lab=b2}
C {lab_pin.sym} -270 300 0 0 {name=l66 lab=clk}
C {lab_pin.sym} -230 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -230 300 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 370 0 1 {name=l69 lab=b2}
C {lab_pin.sym} -270 400 0 0 {name=l70 lab=a2}
C {lab_pin.sym} -230 430 0 1 {name=l71 lab=n6}
C {lab_pin.sym} -230 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 470 0 1 {name=l73 lab=n6}
C {lab_pin.sym} -270 500 0 0 {name=l74 lab=clk}
C {lab_pin.sym} -230 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -230 500 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l77 lab=q2b}
C {lab_pin.sym} -20 300 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 20 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=q2b}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=n7}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l85 lab=n7}
C {lab_pin.sym} -20 500 0 0 {name=l86 lab=b2}
C {lab_pin.sym} 20 530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 1 {name=l89 lab=q2}
C {lab_pin.sym} 230 300 0 0 {name=l90 lab=q2b}
C {lab_pin.sym} 270 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 270 300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M24 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l93 lab=q2}
C {lab_pin.sym} 230 400 0 0 {name=l94 lab=q2b}
C {lab_pin.sym} 270 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 270 400 0 1 {name=l96 lab=vss}
T {output chain: q1 to q1b to out} 200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -270 0 1 {name=l97 lab=q1b}
C {lab_pin.sym} 230 -300 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 270 -330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 270 -300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l101 lab=q1b}
C {lab_pin.sym} 230 -200 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 270 -170 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 270 -200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=M27 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -270 0 1 {name=l105 lab=out}
C {lab_pin.sym} 430 -300 0 0 {name=l106 lab=q1b}
C {lab_pin.sym} 470 -330 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 470 -300 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=M28 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l109 lab=out}
C {lab_pin.sym} 430 -200 0 0 {name=l110 lab=q1b}
C {lab_pin.sym} 470 -170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 470 -200 0 1 {name=l112 lab=vss}
C {capa.sym} 650 -300 0 0 {name=CW_clk value='2f*cap_cpara' m=1}
C {lab_pin.sym} 650 -330 0 1 {name=l113 lab=clk}
C {lab_pin.sym} 650 -270 0 1 {name=l114 lab=vss}
C {capa.sym} 650 -150 0 0 {name=CW_q1 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 650 -180 0 1 {name=l115 lab=q1}
C {lab_pin.sym} 650 -120 0 1 {name=l116 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 830 0 0 {name=XPINV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 830 0 0 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 830 0 1 {name=l118 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 830 0 0 {name=MK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 1 {name=l119 sig_type=std_logic lab=q1}
C {lab_pin.sym} 380 830 0 0 {name=l120 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 860 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 830 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 830 0 0 {name=MK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 800 0 1 {name=l123 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 780 830 0 0 {name=l124 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 860 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 830 0 1 {name=l126 sig_type=std_logic lab=vss}
