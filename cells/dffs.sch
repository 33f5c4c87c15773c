v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffs: static master-slave D flip-flop with asynchronous set, for the Urtide swallow counters
Ports: d (in), clk (in, the count clock: q takes d at its rising edge), clkb (in, NOT clk, from the one clock
inverter in swallow), setb (in, low = set: q = 1), set (in, NOT setb, from the one set inverter in swallow),
q (out), vdd, vss.
Topology: transmission-gate master, open while clk is low, closed by its loop NOR(m, set) = mb and a clocked
inverter mb -> m (on while clk is high); transmission-gate slave, open while clk is high, passing mb to s,
closed by its loop NAND(s, setb) = q and a clocked inverter q -> s (on while clk is low).  q follows d at the
rising edge; every storage node is driven in both clock phases, so the flop holds with the clock stopped.
Set: set = 1 forces mb = 0 (and m = 1 through the master loop); setb = 0 forces q = 1 (and s = 0 through the
slave loop).  Each latch is set by its own loop while it holds and is fed a set-consistent value while it is
open, so the set holds with the clock stopped high or low, and its release (setb rising, set falling) leaves
q at 1 with no glitch.  The reset that the counters need (en low: counter state 11, fb low) is this set.
20 MOS against 34 in the kit's sg13g2_dfrbp_1: the clock and set phases are made once in swallow for all
three flops, not in each flop.
Sizes (L = 0.13 um everywhere, for speed): master gate 0.42 um N and P, NOR 0.84 um PMOS in series and
0.42 um NMOS: the master has a whole prescaler cycle to take d.  Slave gate 0.6 um N and P, NAND PMOS 0.6 um,
NMOS 0.84 um in series: q drives at most about 4 um of gate (the next flop's master, the swallow decision gate,
the fb driver) and starts the next cycle's decision, so it must change early in the cycle: 146 to 195 ps after
the count edge at ss, 3.0 GHz (swallow's header).
Clocked feedback inverters 0.3 um: they only hold a node that a gate has already driven, and the small
devices let the open gate overdrive them in the clock edges' overlap.
Races: clkb lags clk by one inverter (about 50 ps at ss), so at each edge both gates conduct for a moment.
In scratch runs of the divider_range stimulus with the nodes saved (ff 0.3 and 3.0 GHz, N = 10; tt 0.6 GHz,
N = 12; ss 3.3 GHz, N = 9), no storage node (m at the rising edge, s at the falling edge) moved more than
11 % of vdd from its rail in the 200 ps after the edge.
Checked by: benches/divider_range.sp through swallow and divider (every N counting right from 0.3 to 3.3 GHz
at tt, ss and ff; first fb edge after en).} -900 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -900 -250 0 0 {name=p2 lab=clk}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=clkb}
C {ipin.sym} -900 -150 0 0 {name=p4 lab=setb}
C {ipin.sym} -900 -100 0 0 {name=p5 lab=set}
C {opin.sym} -900 -50 0 0 {name=p6 lab=q}
C {iopin.sym} -900 0 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 50 0 0 {name=p8 lab=vss}
T {master: transmission gate, NOR(m, set), clocked feedback} -650 -520 0 0 0.25 0.25 {}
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
C {lab_pin.sym} -280 -370 0 1 {name=l9 lab=nnor}
C {lab_pin.sym} -280 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l11 lab=set}
C {lab_pin.sym} -280 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l13 lab=mb}
C {lab_pin.sym} -280 -330 0 1 {name=l14 lab=nnor}
C {lab_pin.sym} -320 -300 0 0 {name=l15 lab=m}
C {lab_pin.sym} -280 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -400 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -430 0 1 {name=l17 lab=mb}
C {lab_pin.sym} -130 -370 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -170 -400 0 0 {name=l19 lab=m}
C {lab_pin.sym} -130 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -300 0 0 {name=MN3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -330 0 1 {name=l21 lab=mb}
C {lab_pin.sym} -130 -270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -170 -300 0 0 {name=l23 lab=set}
C {lab_pin.sym} -130 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -170 0 1 {name=l25 lab=nf1}
C {lab_pin.sym} -580 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l27 lab=mb}
C {lab_pin.sym} -580 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=l29 lab=m}
C {lab_pin.sym} -580 -130 0 1 {name=l30 lab=nf1}
C {lab_pin.sym} -620 -100 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} -580 -100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -230 0 1 {name=l33 lab=m}
C {lab_pin.sym} -430 -170 0 1 {name=l34 lab=nf2}
C {lab_pin.sym} -470 -200 0 0 {name=l35 lab=clk}
C {lab_pin.sym} -430 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 1 {name=l37 lab=nf2}
C {lab_pin.sym} -430 -70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -470 -100 0 0 {name=l39 lab=mb}
C {lab_pin.sym} -430 -100 0 1 {name=l40 lab=vss}
T {slave: transmission gate, NAND(s, setb) = q, clocked feedback} 250 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l41 lab=s}
C {lab_pin.sym} 320 -370 0 1 {name=l42 lab=mb}
C {lab_pin.sym} 280 -400 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 320 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -370 0 1 {name=l45 lab=s}
C {lab_pin.sym} 470 -430 0 1 {name=l46 lab=mb}
C {lab_pin.sym} 430 -400 0 0 {name=l47 lab=clkb}
C {lab_pin.sym} 470 -400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l49 lab=q}
C {lab_pin.sym} 620 -430 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l51 lab=s}
C {lab_pin.sym} 620 -400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -370 0 1 {name=l53 lab=q}
C {lab_pin.sym} 770 -430 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l55 lab=setb}
C {lab_pin.sym} 770 -400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l57 lab=q}
C {lab_pin.sym} 620 -270 0 1 {name=l58 lab=nnand}
C {lab_pin.sym} 580 -300 0 0 {name=l59 lab=s}
C {lab_pin.sym} 620 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MN8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=nnand}
C {lab_pin.sym} 620 -170 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l63 lab=setb}
C {lab_pin.sym} 620 -200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l65 lab=nf3}
C {lab_pin.sym} 320 -230 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l67 lab=q}
C {lab_pin.sym} 320 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l69 lab=s}
C {lab_pin.sym} 320 -130 0 1 {name=l70 lab=nf3}
C {lab_pin.sym} 280 -100 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 320 -100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l73 lab=s}
C {lab_pin.sym} 470 -170 0 1 {name=l74 lab=nf4}
C {lab_pin.sym} 430 -200 0 0 {name=l75 lab=clkb}
C {lab_pin.sym} 470 -200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l77 lab=nf4}
C {lab_pin.sym} 470 -70 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 430 -100 0 0 {name=l79 lab=q}
C {lab_pin.sym} 470 -100 0 1 {name=l80 lab=vss}
