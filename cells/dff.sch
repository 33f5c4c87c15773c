v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff: static master-slave D flip-flop, no reset, that drives the prescaler's modulus control (Urtide swallow)
Ports: d (in), clk (in, the count clock: q takes d at its rising edge), clkb (in, NOT clk, from the one clock
inverter in swallow), q (out, mc to tspc_presc), vdd, vss.
Topology: transmission-gate master, open while clk is low, closed by an inverter m -> mb and a clocked
inverter mb -> m (on while clk is high); transmission-gate slave, open while clk is high, passing mb to s,
closed by the output inverter s -> q and a clocked inverter q -> s (on while clk is low).  q follows d at the
rising edge; every storage node is driven in both clock phases (static).  No reset: the flop is loaded with
the swallow decision at every prescaler cycle, so any state it holds is legal and is replaced at the next
count edge; 16 MOS.
Sizes (L = 0.13 um): master gate 0.42 um N and P, inverter 0.84 / 0.42 um: the master has a whole prescaler
cycle.  Slave gate 0.8 um NMOS, 1.2 um PMOS: a wide PMOS because s rises through it only once clkb has
fallen, and that edge sets when mc falls; output inverter 2 / 1 um drives mc, about 2.8 um of prescaler gate
plus 2 fF of route (mc must settle two input periods after the count edge, less the prescaler's own setup).
Clocked feedback inverters 0.3 um: they only hold a node that a gate has already driven.
Timing and races (scratch runs of the divider_range stimulus with the nodes saved): mc rises 129 ps and
falls 176 ps after the count edge at ss, 3.0 GHz, N = 10; no storage node moved more than 11 % of vdd from
its rail in the 200 ps after a clock edge (ff 0.3 and 3.0 GHz, tt 0.6 GHz, ss 3.3 GHz).
Checked by: benches/divider_range.sp through swallow and divider (every N counting right from 0.3 to 3.3 GHz
at tt, ss and ff).} -900 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -900 -250 0 0 {name=p2 lab=clk}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=clkb}
C {opin.sym} -900 -150 0 0 {name=p4 lab=q}
C {iopin.sym} -900 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -50 0 0 {name=p6 lab=vss}
T {master: transmission gate, inverter, clocked feedback} -650 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l1 lab=m}
C {lab_pin.sym} -580 -370 0 1 {name=l2 lab=d}
C {lab_pin.sym} -620 -400 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -580 -400 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -400 0 0 {name=MP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -370 0 1 {name=l5 lab=m}
C {lab_pin.sym} -430 -430 0 1 {name=l6 lab=d}
C {lab_pin.sym} -470 -400 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -430 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MP2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l9 lab=mb}
C {lab_pin.sym} -280 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l11 lab=m}
C {lab_pin.sym} -280 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l13 lab=mb}
C {lab_pin.sym} -280 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l15 lab=m}
C {lab_pin.sym} -280 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -170 0 1 {name=l17 lab=nf1}
C {lab_pin.sym} -580 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l19 lab=mb}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=l21 lab=m}
C {lab_pin.sym} -580 -130 0 1 {name=l22 lab=nf1}
C {lab_pin.sym} -620 -100 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} -580 -100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -230 0 1 {name=l25 lab=m}
C {lab_pin.sym} -430 -170 0 1 {name=l26 lab=nf2}
C {lab_pin.sym} -470 -200 0 0 {name=l27 lab=clk}
C {lab_pin.sym} -430 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 1 {name=l29 lab=nf2}
C {lab_pin.sym} -430 -70 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -470 -100 0 0 {name=l31 lab=mb}
C {lab_pin.sym} -430 -100 0 1 {name=l32 lab=vss}
T {slave: transmission gate, output inverter q, clocked feedback} 250 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l33 lab=s}
C {lab_pin.sym} 320 -370 0 1 {name=l34 lab=mb}
C {lab_pin.sym} 280 -400 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 320 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -370 0 1 {name=l37 lab=s}
C {lab_pin.sym} 470 -430 0 1 {name=l38 lab=mb}
C {lab_pin.sym} 430 -400 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 470 -400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l41 lab=q}
C {lab_pin.sym} 620 -430 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l43 lab=s}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l45 lab=q}
C {lab_pin.sym} 620 -270 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 -300 0 0 {name=l47 lab=s}
C {lab_pin.sym} 620 -300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l49 lab=nf3}
C {lab_pin.sym} 320 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l51 lab=q}
C {lab_pin.sym} 320 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l53 lab=s}
C {lab_pin.sym} 320 -130 0 1 {name=l54 lab=nf3}
C {lab_pin.sym} 280 -100 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 320 -100 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l57 lab=s}
C {lab_pin.sym} 470 -170 0 1 {name=l58 lab=nf4}
C {lab_pin.sym} 430 -200 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 470 -200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l61 lab=nf4}
C {lab_pin.sym} 470 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 430 -100 0 0 {name=l63 lab=q}
C {lab_pin.sym} 470 -100 0 1 {name=l64 lab=vss}
