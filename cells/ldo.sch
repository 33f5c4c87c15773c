v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: the ring's supply regulator (Urtide). With en high (the regulated mode) it holds vreg = 1.2 x vring, so the
V2I's output mirror (cells/v2i.sch: MPO from vreg into vring) keeps a source-drain voltage of 0.2 x vring, 0.17 to
0.18 V at the corners' 600 MHz points, that no longer follows vdd; with en low (the direct mode, and the logic's
standby) the pass device is fully on and the V2I and the ring sit on vdd less a few mV, as before the regulator.
Ports: en (in: the logic's en_reg, high = regulate), bias_on (in: the logic's en_bias, low = the power-down), ibias (in: the V2I's input-diode gate line ib_v2i; the NMOS
  units below copy it, 10 uA a unit of 4/2 um with 2 fingers, 5 uA a 2/2 um device), vring (in: the ring's supply
  node, sensed only: gate loads), vreg (out: the V2I's and the ring's supply), vdd, vss.
Topology: PMOS pass device MP from vdd to vreg. A folded-cascode error amplifier (NMOS pair M1/M2 on the tail MT,
  PMOS fold sources MF1/MF2, cascodes MC1/MC2, NMOS mirror MN1/MN2) compares vfb = vreg / 1.2 (divider RT/RB) with
  vring; its output o1 drives the NMOS M5, which sinks I5 from M6, a 1:40 copy of the pass device (same unit), so the
  pass carries about 40 x I5. MCG, a common-gate PMOS whose gate comes from the PMOS diode MDR on vreg, holds M6's
  drain near vreg, so M6 sees the pass's source-drain voltage and the ratio holds when the pass leaves saturation
  (ss: about 60 mV across it at the 600 MHz point with vdd 20 mV low). Why a folded cascode and this
  driver: the inputs sit at 0.85 to 0.96 V on a supply of 1.14 V; an NMOS pair into a PMOS mirror leaves its drains
  about 50 mV at ss, and a PMOS pair cannot take 0.9 V inputs; the fold keeps the pair's drains at vdd - 0.3 V. M5
  drives the pass's large gate (about 2 pF by its area) through M6's diode (1/gm of M6) rather than from the amplifier's
  high-impedance output.
Why vreg = 1.2 vring and not vring plus a fixed drop: the headroom comes from a resistor ratio, so it does not
  depend on vdd or on ibias. 0.2 is what the supply allows: at ss the direct mode's 600 MHz point has vring 0.884 V
  and vreg 1.059 V, 81 mV under the 1.14 V supply (bench ldo_loop's points); above vring of about 0.94 V (at ss the
  window's top, vring 0.965 V) the pass runs out of headroom, vreg rides at vdd less the pass's drop and the ring is
  in the direct mode's state (dropout).
Start-up: hold = NOT (en AND NOT vrlow), vrlow from the skewed inverter MVP/MVN on vring (sized as spice/ring.spice's,
  high while vring is below about 0.55 V; this one on vdd, the ring's on vreg, the ring's vdd pin), the gate MR1..MR4 and the inverter MH1/MH2. While hold is high MHN pulls
  the pass's gate to vss (vreg = vdd, the V2I starts as in the direct mode), MSD opens M6's path to the gate and
  MPU pulls o1 to vdd; when hold falls, M5 starts at its current limit (ML) with the pass fully on and the loop
  brings vreg down to 1.2 vring from above, so vring does not fall back through the trip.
Standby and power-down: en low opens every bias leg (MSB1, MSB2, MSBR, MTS, MSL at their sources) and the divider
  (MDS), so the regulator draws only leakage; in standby (bias_on high) the pass stays fully on. In the power-down
  (bias_on low) MHNS opens MHN's path and MPOFF pulls ng to vdd, so the pass is off: fully on, it held MCO's 10,000
  um2 of thin gate oxide at the full supply, whose gate current (3.7 uA at ff_hot, 2.0 uA at ff) was most of the
  power-down's leakage. Off, the pass still leaks about 2.8 uA at ff_hot (its 1,200 um at L = 0.13 um, vgs 0) into
  MCO's gate current, and vreg settles at 1.14 V there, so the regulator's power-down leakage falls from 5.44 to
  3.75 uW at ff_hot and from 2.59 to 0.04 uW at ff (scratch split of bench standby's power-down deck, each block on a
  supply of its own). When bias_on rises, MHN pulls ng to vss as in any start (hold is high while en is low or vring
  is low), so the V2I starts from vreg at vdd as before.
Compensation: CZ and RZ in series from o1 to vss (CZ on o1, so the resistor always sees vss) make the amplifier an integrator with a zero at 1 / (2 pi RZ CZ) = 2.1 MHz;
  the output capacitor MCO then sets the loop's second pole, and CFF across RT adds a zero at 3.9 MHz (with the
  pole of RT || RB at 4.6 MHz). The load is the V2I's output, a current source (0.35 to 1.5 mA over the window and
  the corners), and the ring's vdd pin (its enable and vring-sense inverters and the n-well of the band banks' plate
  holds, spice/ring.spice: no DC current); the
  ring's band changes its frequency, not the current that vreg supplies. Loop gain: bench ldo_loop.
Sizes (values at tt from a scratch DC/AC deck of the kit's devices):
  MP 120 x 10/0.13 um: the V2I's current (up to 1.5 mA at the window's top at ff_hot) with a drop of some 60 mV at
    ss; L at the minimum for the least gate capacitance at that width (L = 0.2 um with 185 units moved the 10 MHz
    pushing from 40 to 61 MHz/V, and 240 units raised the 10 MHz error: docs/failures.md). M6 3 units (1:40): about
    27 uA at the 600 MHz point; a larger replica share lowered the 10 MHz error at ff and raised it at ss.
  MCG 16/0.2 um (a small drop), MDR 2/0.2 um on MBR (5 uA), MSD 4/0.13 um, MHN 4/0.13 um, MPU 2/0.13 um: switches;
    MHNS 8/0.13 um (2 fingers, twice MHN: little added to the start's pull-down), MPOFF 1/0.13 um (ng's 2 pF to vdd
    in tens of ns, a power-down lasts microseconds or more).
  RT 0.5 x 64 um and RB 0.5 x 320 um rppd (32.6 and 162.6 kohm, ratio 1.2007), about 5 uA; CFF cap_cmim 29 x 29 um
    (1.27 pF); MDS 4/0.13 um opens the divider in the direct mode.
  Bias lines: MB1, MB2 2/2 um (5 uA each) into the PMOS diodes MPB 2/1 um (vbpf, the fold sources' gate) and MPBC
    1/2 um (vbpc, the cascodes' gate: a long diode for a larger Vsg).
  MT two units of 4/2 um (20 uA tail); M1, M2 16/1 um (4 fingers): wide, in weak inversion at 10 uA, for gm and
    offset; MF1, MF2 3 x 2/1 um (15 uA each: 5 uA left through each cascode); MC1, MC2 4/0.5 um; MN1, MN2 2/2 um.
  RZ rppd 1 x 77 um (19.9 kohm), CZ cap_cmim 50 x 50 um (3.76 pF); RZ twice as long took the phase margin to 34 to 38 deg.
  M5 2/0.13 um; ML 4 x 4/0.5 um (2 fingers) from ibias: the driver's current limit, which sets the pass's
    current when hold falls at a start.
  MCO 100 x 10/10 um PMOS gate capacitor (gate at vss, channel at vreg, in inversion): 122 pF at vreg 1.05 V
    (tt). A MOS gate holds about eight times a cap_cmim's capacitance an area.
Wire loads (estimates, C = estimate x cap_cpara): vreg 20 fF (the pass array to the capacitor array and the V2I,
  about 100 um), ng 15 fF (along the 120 pass units), vring 10 fF, ibias 10 fF, o1 5 fF, vfb 5 fF.
Figures: bench ldo_loop (Tian's probe at the pass device's gate; bands 0 and 31 at the control
  window's ends and the 600 MHz point, the ring as its measured linear load; `signoff sim signoff/urtide.toml
  ldo_loop --corner C`, signoff/pvt.toml for the crossings, tree of 889ea73): phase margin at least 58.1 / 62.6 /
  56.5 / 59.1 / 63.2 deg at tt / ss / ff / ss_cold / ff_hot, gain margin at least 14.7 / 16.1 / 15.5 / 15.5 / 17.5
  dB, unity-gain frequency 17 to 20 / 14 / 20 to 23 / 1.3 to 14 / 16 to 18 MHz (1.3 MHz at ss_cold's window top,
  20 mV above dropout); at ss the window's top (vctrl 0.80 V) is in dropout. The regulator's error |vreg - 1.2
  vring| per volt of vdd at 10 MHz: 0.094 / 0.145 / 0.085 / 0.73 (ss_cold's top) / 0.083. Bench supply_push (the regulated mode at the direct mode's
  600 MHz point, the same commands): see its header and the datasheet; the start from supply ramps in the
  regulated mode: bench ring_start's regulated cases (row regulator_start).} -800 -1620 0 0 0.25 0.25 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -800 -380 0 0 {name=p7 lab=bias_on}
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
C {lab_pin.sym} 280 470 0 1 {name=l71 sig_type=std_logic lab=shn}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MHNS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l183 sig_type=std_logic lab=shn}
C {lab_pin.sym} -20 1650 0 0 {name=l184 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 20 1680 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1650 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1650 0 0 {name=l188 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 420 1680 0 1 {name=l189 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 1650 0 1 {name=l190 sig_type=std_logic lab=vdd}
