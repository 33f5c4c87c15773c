v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow: static-CMOS pulse-swallow counters for the Urtide divider, kit standard cells only
Ports: clk (in, the prescaler's out), s2 s1 s0 (in, swallow count s = 0..4, static between writes),
en (in, low = reset), mc (out, to tspc_presc: 1 = divide by 3), fb (out, to the PFD), vdd, vss.
N = 2P + S with P = 4: one fb period is four prescaler cycles, s of them at divide by 3.
Program counter: two-flop Johnson counter j1 j0 = 00, 01, 11, 10 (no decode between its flops);
fb = j1 (Q of XJ1): a flop output, high for two prescaler cycles (at least 4 input periods).
Terminal count registered: XTC samples NAND(j1, NOT j0), so its Q_N tc is 1 in state 00, which is
also the reset state: the first clk edge after en rises loads the swallow counter, and every fb period
from the first fb edge on is right.
Swallow counter: a thermometer shift register t0 t1 t2, loaded at tc with s greater than 0, 1, 2, and
shifting toward t0 otherwise; t2 shifts in s2 (s greater than 3), which is read only in the cycle
before the next load.  mc = t0, cycle k after a load divides by 3 when s is greater than k, so s
cycles out of four swallow one input pulse.  t0 is stored inverted so that mc comes from a Q_N
(one inverter sooner than Q); during reset mc = 1, harmless.  s greater than 4 acts as 4.
Timing: every flop input is one mux (or one NAND) from a flop output, so each path is one clock-to-Q
and one gate within a prescaler cycle (at least 2 input periods); mc changes 256 to 277 ps after the
clk rising edge at ss, 490 to 500 ps after the input edge, inside the 667 ps window at 3 GHz.
Flop choice sg13g2_dfrbp_1 (the kit's flops all have reset); gates at drive 1 (fanout at most 4).
Wire loads, capacitors of C times cap_cpara (the kit's cparasitic corner factor; signoff takes no
cparasitic device in a schematic): clk 5 fF (clock line along six flops, about 60 um), tc 2 fF (to three mux
selects).  Junction areas: kit cells carry their own.
Checked by: benches/divider_range.sp (count at every N from 0.3 to 3 GHz, first fb edge, duty, power).} -900 -1300 0 0 0.25 0.25 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 -250 0 0 {name=p2 lab=s2}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=s1}
C {ipin.sym} -900 -150 0 0 {name=p4 lab=s0}
C {ipin.sym} -900 -100 0 0 {name=p5 lab=en}
C {opin.sym} -900 -50 0 0 {name=p6 lab=mc}
C {opin.sym} -900 0 0 0 {name=p7 lab=fb}
C {iopin.sym} -900 50 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 100 0 0 {name=p9 lab=vss}
T {program counter (Johnson) and registered terminal count} -600 -420 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -500 -300 0 0 {name=XJ0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -590 -320 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -590 -300 0 0 {name=l2 lab=j1n}
C {lab_pin.sym} -590 -280 0 0 {name=l3 lab=en}
C {lab_pin.sym} -410 -320 0 1 {name=l4 lab=j0}
C {lab_pin.sym} -410 -300 0 1 {name=l5 lab=j0n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -200 -300 0 0 {name=XJ1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -290 -320 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -290 -300 0 0 {name=l7 lab=j0}
C {lab_pin.sym} -290 -280 0 0 {name=l8 lab=en}
C {lab_pin.sym} -110 -320 0 1 {name=l9 lab=fb}
C {lab_pin.sym} -110 -300 0 1 {name=l10 lab=j1n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -300 0 0 {name=XTCG VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 -320 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 40 -280 0 0 {name=l12 lab=j0n}
C {lab_pin.sym} 160 -300 0 1 {name=l13 lab=tcnd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -300 0 0 {name=XTC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 -320 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 310 -300 0 0 {name=l15 lab=tcnd}
C {lab_pin.sym} 310 -280 0 0 {name=l16 lab=en}
C {lab_pin.sym} 490 -320 0 1 {name=l17 lab=tcb}
C {lab_pin.sym} 490 -300 0 1 {name=l18 lab=tc}
T {static thermometer decode of s} -600 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -500 0 0 0 {name=XD0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -560 -40 0 0 {name=l19 lab=s2}
C {lab_pin.sym} -560 0 0 0 {name=l20 lab=s1}
C {lab_pin.sym} -560 40 0 0 {name=l21 lab=s0}
C {lab_pin.sym} -440 0 0 1 {name=l22 lab=zs}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -200 0 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -260 -20 0 0 {name=l23 lab=s2}
C {lab_pin.sym} -260 20 0 0 {name=l24 lab=s1}
C {lab_pin.sym} -140 0 0 1 {name=l25 lab=ge2}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 100 0 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 20 -40 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l27 lab=s0}
C {lab_pin.sym} 20 40 0 0 {name=l28 lab=s2}
C {lab_pin.sym} 180 0 0 1 {name=l29 lab=ge3}
T {swallow counter: thermometer shift register, mc = t0} -600 180 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} -550 300 0 0 {name=XM0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -590 280 0 0 {name=l30 lab=t1b}
C {lab_pin.sym} -590 320 0 0 {name=l31 lab=zs}
C {lab_pin.sym} -590 360 0 0 {name=l32 lab=tc}
C {lab_pin.sym} -510 300 0 1 {name=l33 lab=t0bd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -350 300 0 0 {name=XT0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 280 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -440 300 0 0 {name=l35 lab=t0bd}
C {lab_pin.sym} -440 320 0 0 {name=l36 lab=en}
C {lab_pin.sym} -260 280 0 1 {name=l37 lab=t0b}
C {lab_pin.sym} -260 300 0 1 {name=l38 lab=mc}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} -100 300 0 0 {name=XM1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -140 280 0 0 {name=l39 lab=t2}
C {lab_pin.sym} -140 320 0 0 {name=l40 lab=ge2}
C {lab_pin.sym} -140 360 0 0 {name=l41 lab=tc}
C {lab_pin.sym} -60 300 0 1 {name=l42 lab=t1d}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 300 0 0 {name=XT1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 280 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 10 300 0 0 {name=l44 lab=t1d}
C {lab_pin.sym} 10 320 0 0 {name=l45 lab=en}
C {lab_pin.sym} 190 280 0 1 {name=l46 lab=t1}
C {lab_pin.sym} 190 300 0 1 {name=l47 lab=t1b}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 350 300 0 0 {name=XM2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 280 0 0 {name=l48 lab=s2}
C {lab_pin.sym} 310 320 0 0 {name=l49 lab=ge3}
C {lab_pin.sym} 310 360 0 0 {name=l50 lab=tc}
C {lab_pin.sym} 390 300 0 1 {name=l51 lab=t2d}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 550 300 0 0 {name=XT2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 280 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 460 300 0 0 {name=l53 lab=t2d}
C {lab_pin.sym} 460 320 0 0 {name=l54 lab=en}
C {lab_pin.sym} 640 280 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 640 300 0 1 {name=l56 lab=t2b}
C {capa.sym} 750 -300 0 0 {name=CW_clk value='5f*cap_cpara' m=1}
C {lab_pin.sym} 750 -330 0 1 {name=l57 lab=clk}
C {lab_pin.sym} 750 -270 0 1 {name=l58 lab=vss}
C {capa.sym} 750 -150 0 0 {name=CW_tc value='2f*cap_cpara' m=1}
C {lab_pin.sym} 750 -180 0 1 {name=l59 lab=tc}
C {lab_pin.sym} 750 -120 0 1 {name=l60 lab=vss}
