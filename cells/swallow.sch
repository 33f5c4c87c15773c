v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow: static-CMOS pulse-swallow counters for the Urtide divider, P = 4, S = 0..4
Ports: clk (in, the prescaler's out: its rising edge is the count edge), s2 s1 s0 (in, swallow count
s = 0..4, static between register writes; s > 4 acts as 4), en (in, low = reset: counter state 11, fb low),
mc (out, to tspc_presc: 1 = divide by 3), fb (out, to the PFD), vdd, vss.
N = 2P + S with P = 4: one fb period is four prescaler cycles, s of them at divide by 3: 3s + 2(4 - s) = 8 + s.
Program counter: a two-flop Johnson counter of dffs flops, q0 takes fb = NOT q1 and q1 takes q0, so the
state q1 q0 runs 11, 10, 00, 01; all four states are in this cycle, so there is no illegal state.
fb = NOT q1 through a driver: high in 00 and 01, two of the four cycles (4 input periods at N = 8, 6 at N = 12).
Swallow counter: each state stands for a threshold k (11: 0, 10: 2, 00: 3, 01: 1), and at every count edge the
decision flop (dff) loads s > k of the state that ends, which sets the modulus of the next cycle; over one
fb period the four thresholds come once each, so s of the four cycles divide by 3.  The comparison is one
complex gate, dmb = NOT(s2 + s1 q0 + s0 q1 (s1 + q0)), and an inverter gives the flop's d.  This is the
swallow counter merged into the program counter: its count of swallowed cycles in a period is the number
of thresholds below s, read from the program counter's own state, not from a second counter.
mc is the decision flop's q, a flop output with no gate after it, so it changes once a cycle, glitch-free.
Reset: en low sets both counter flops (state 11, fb = 0).  The decision flop has no reset: it is loaded at
every count edge (with the clock running, s > 0 during reset).  The first count edge after en rises gives
state 10 with its modulus, the second gives 00 and fb rises: every fb period from the first fb edge on is N
input periods, with nothing to load first.  A release of en close to a count edge can change only q0 at that
edge (q1 takes q0, which is 1 in the reset state), so the counter counts either that edge or the next one,
and the decision flop follows the state at every edge: the periods are right from the first fb edge either way.
Timing (every path from one count edge to the next): the counter flops' d are fb and q0; the decision
path is q0 or q1, the gate, the inverter, into the decision flop's master; mc is the decision flop's
clock-to-output.  Measured in a scratch run of the divider_range stimulus at ss with the nodes saved
(3.0 GHz, N = 10): after the count edge (pout crossing vdd/2) clkb falls in 48 to 51 ps, q0 and q1 change
at 146 to 195 ps, the decision flop's master settles at 449 to 515 ps (the next count edge comes at 667 ps
or later), mc rises at 129 ps and falls at 176 ps, which with the prescaler's clk to out (215 to 227 ps)
puts mc 344 to 403 ps after the input edge, inside the 667 ps that the prescaler gives it.  The first
version of these counters (six kit flops) put mc 490 to 500 ps after the input edge.
Sizes (L = 0.13 um, for speed): clock inverter 3 / 1.5 um drives clkb, 5.5 um of flop gate and 3 fF of wire,
so that clkb falls within about 50 ps at ss: the slave gates' PMOS wait for it.  Set inverter 0.84 / 0.42 um:
en moves only at standby.  fb driver 1.12 / 0.74 um, the drive of the kit flop's Q that drove fb before, so
the PFD's clock pin sees the same edge (fb 10 to 90 % rise 133 ps against 137 ps, fall 106 against 109 ps,
tt, 600 MHz, N = 12, scratch run of the divider_range stimulus).  Decision gate NMOS 0.42 um, PMOS 0.84 um
(at most four in series): it has a whole prescaler cycle; its inverter 0.84 / 0.42 um.
Wire loads, capacitors of C times cap_cpara (the kit's cparasitic corner factor; signoff takes no
cparasitic device in a schematic): clk 3 fF and clkb 3 fF (each line along the three flops, about 35 um).
Transistors: 78 (two dffs of 20, one dff of 16, 22 here), against 264 in the first version.
Checked by: benches/divider_range.sp (every N counting right at 0.3 GHz, at 50 N and at 3.3 GHz, first
fb edge after en, fb high time and power at 600 MHz, N = 12).} -900 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 -250 0 0 {name=p2 lab=s2}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=s1}
C {ipin.sym} -900 -150 0 0 {name=p4 lab=s0}
C {ipin.sym} -900 -100 0 0 {name=p5 lab=en}
C {opin.sym} -900 -50 0 0 {name=p6 lab=mc}
C {opin.sym} -900 0 0 0 {name=p7 lab=fb}
C {iopin.sym} -900 50 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 100 0 0 {name=p9 lab=vss}
T {clock and set lines} -600 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=MPCK l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -370 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -580 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -620 -400 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -580 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MNCK l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -580 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -620 -300 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -580 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -400 0 0 {name=MPST l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -370 0 1 {name=l9 lab=set}
C {lab_pin.sym} -430 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -470 -400 0 0 {name=l11 lab=en}
C {lab_pin.sym} -430 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -300 0 0 {name=MNST l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -330 0 1 {name=l13 lab=set}
C {lab_pin.sym} -430 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -470 -300 0 0 {name=l15 lab=en}
C {lab_pin.sym} -430 -300 0 1 {name=l16 lab=vss}
T {program counter (two-flop Johnson) and fb driver} -200 -520 0 0 0.25 0.25 {}
C {dffs.sym} -100 -350 0 0 {name=XF0}
C {lab_pin.sym} -180 -390 0 0 {name=l17 lab=fb}
C {lab_pin.sym} -180 -370 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -180 -350 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} -180 -330 0 0 {name=l20 lab=en}
C {lab_pin.sym} -180 -310 0 0 {name=l21 lab=set}
C {lab_pin.sym} -20 -390 0 1 {name=l22 lab=q0}
C {lab_pin.sym} -100 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -100 -270 0 1 {name=l24 lab=vss}
C {dffs.sym} 150 -350 0 0 {name=XF1}
C {lab_pin.sym} 70 -390 0 0 {name=l25 lab=q0}
C {lab_pin.sym} 70 -370 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 70 -350 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 70 -330 0 0 {name=l28 lab=en}
C {lab_pin.sym} 70 -310 0 0 {name=l29 lab=set}
C {lab_pin.sym} 230 -390 0 1 {name=l30 lab=q1}
C {lab_pin.sym} 150 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 150 -270 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPFB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 420 -430 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l35 lab=q1}
C {lab_pin.sym} 420 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNFB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l37 lab=fb}
C {lab_pin.sym} 420 -270 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l39 lab=q1}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=vss}
T {swallow decision: dmb = NOT(s2 + s1 q0 + s0 q1 (s1 + q0)), inverted, registered as mc} -600 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MNA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l41 lab=dmb}
C {lab_pin.sym} -580 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -620 0 0 0 {name=l43 lab=s2}
C {lab_pin.sym} -580 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=MNB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -30 0 1 {name=l45 lab=dmb}
C {lab_pin.sym} -430 30 0 1 {name=l46 lab=x1}
C {lab_pin.sym} -470 0 0 0 {name=l47 lab=s1}
C {lab_pin.sym} -430 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 100 0 0 {name=MNC l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 70 0 1 {name=l49 lab=x1}
C {lab_pin.sym} -430 130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -470 100 0 0 {name=l51 lab=q0}
C {lab_pin.sym} -430 100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MND l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l53 lab=dmb}
C {lab_pin.sym} -280 30 0 1 {name=l54 lab=x2}
C {lab_pin.sym} -320 0 0 0 {name=l55 lab=s0}
C {lab_pin.sym} -280 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MNE l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l57 lab=x2}
C {lab_pin.sym} -280 130 0 1 {name=l58 lab=x3}
C {lab_pin.sym} -320 100 0 0 {name=l59 lab=q1}
C {lab_pin.sym} -280 100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MNF l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l61 lab=x3}
C {lab_pin.sym} -280 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l63 lab=s1}
C {lab_pin.sym} -280 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=MNG l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 1 {name=l65 lab=x3}
C {lab_pin.sym} -130 230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -170 200 0 0 {name=l67 lab=q0}
C {lab_pin.sym} -130 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l69 lab=y1}
C {lab_pin.sym} 20 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 20 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPB l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l73 lab=y2}
C {lab_pin.sym} 20 70 0 1 {name=l74 lab=y1}
C {lab_pin.sym} -20 100 0 0 {name=l75 lab=s1}
C {lab_pin.sym} 20 100 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=MPC l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 130 0 1 {name=l77 lab=y2}
C {lab_pin.sym} 170 70 0 1 {name=l78 lab=y1}
C {lab_pin.sym} 130 100 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 170 100 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l81 lab=dmb}
C {lab_pin.sym} 20 170 0 1 {name=l82 lab=y2}
C {lab_pin.sym} -20 200 0 0 {name=l83 lab=s0}
C {lab_pin.sym} 20 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MPE l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 230 0 1 {name=l85 lab=dmb}
C {lab_pin.sym} 170 170 0 1 {name=l86 lab=y2}
C {lab_pin.sym} 130 200 0 0 {name=l87 lab=q1}
C {lab_pin.sym} 170 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPF l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l89 lab=y3}
C {lab_pin.sym} 320 170 0 1 {name=l90 lab=y2}
C {lab_pin.sym} 280 200 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 320 200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPG l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l93 lab=dmb}
C {lab_pin.sym} 320 270 0 1 {name=l94 lab=y3}
C {lab_pin.sym} 280 300 0 0 {name=l95 lab=q0}
C {lab_pin.sym} 320 300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MPDM l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l97 lab=dm}
C {lab_pin.sym} 470 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l99 lab=dmb}
C {lab_pin.sym} 470 0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MNDM l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l101 lab=dm}
C {lab_pin.sym} 470 130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 430 100 0 0 {name=l103 lab=dmb}
C {lab_pin.sym} 470 100 0 1 {name=l104 lab=vss}
C {dff.sym} 700 50 0 0 {name=XFM}
C {lab_pin.sym} 620 10 0 0 {name=l105 lab=dm}
C {lab_pin.sym} 620 30 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 620 50 0 0 {name=l107 lab=clkb}
C {lab_pin.sym} 780 10 0 1 {name=l108 lab=mc}
C {lab_pin.sym} 700 -30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 700 130 0 1 {name=l110 lab=vss}
C {capa.sym} 900 -400 0 0 {name=CW_clk value='3f*cap_cpara' m=1}
C {lab_pin.sym} 900 -430 0 1 {name=l111 lab=clk}
C {lab_pin.sym} 900 -370 0 1 {name=l112 lab=vss}
C {capa.sym} 900 -250 0 0 {name=CW_clkb value='3f*cap_cpara' m=1}
C {lab_pin.sym} 900 -280 0 1 {name=l113 lab=clkb}
C {lab_pin.sym} 900 -220 0 1 {name=l114 lab=vss}
