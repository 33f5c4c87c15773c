v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_kick: the ring's start kicker (Urtide): a missing-edge detector on fb that holds the ring's enable low for
about 10 ns when fb has stopped for a few hundred ns while the divider counts, so that a ring latched in its
common-mode state starts again, differentially.
Why: the ring has a second, static state, every phk equal to ph(k+4) (spice/ring.spice); its start-up holds arm
only while its en is low, so a ring that came up latched with en already high (en high while the supply ramps
or dips, a reset released before the supply is up, a loss of lock with the ring stopped) stays latched. This
cell needs neither the logic nor the reference: whatever stopped fb, the ring is held and released again, from
where it starts in its differential mode (the wake from a 1 ns standby does: spice/ring.spice).
Ports: fb (in: the divider's output after the fb driver, as the PFD and the logic see it), en_div (in: the timer
runs only while the divider counts; while en_div is low, in standby and in the logic's DIV_OFF, RELEASE and WAKE
states, fb stops on purpose and the timer is held empty), en_ring (in: the logic's ring enable), ren (out: the
ring's en, en_ring and not kick), vbp (in: the bias's PMOS gate line, which sets the timer current), vdd, vss.
Topology:
  Timer node x on CT, charged from vdd by MC (gate vbp) through the switch MCE while en_div is high, held at vss
  by MR while en_div is low.
  Two switched capacitors empty x at every edge of fb: CSA is emptied (MSA1) while fb is high and shares x
  (MSA2) while fb is low; CSB the other way round (MSB1, MSB2). x always shares its charge with one of them,
  whichever level fb stops at, and each fb edge swaps that one for an empty one: x falls to CT / (CT + CS),
  about a sixth, of its level. Stopped high or low, x charges CT + CS to the trip point in the same time T_wd;
  running, it rises by I T_half / (CT + CS) at most between two edges.
  Schmitt trigger MP1..MP3, MN1..MN3 on x: s falls when x reaches its upper threshold.
  Stretch: s low sets y at once (MYP); once s is high again, y drains through the long MYN from CY; kb = not y,
  k = not kb. k empties x at once (MXR), so the timer starts again from 0 V after every kick, and a ring that
  does not start is kicked again a whole T_wd later.
  ren = en_ring and kb: NAND (MAP, MBP, MAN, MBN) and the inverter MOP/MON, which drives the ring's own enable
  inverter (1 um / 0.5 um).
Sizes and reasons:
  CSA, CSB cap_cmim 8.1 um x 8.1 um (about 100 fF each), CT 3.6 um x 3.6 um (about 20 fF): CS much larger than CT,
    so that fb's edges divide x by six and a stop at either level charges the same 120 fF.
  MC sg13_lv_pmos w=0.3u l=6u on vbp (the bias's unit, w=4u l=1u ng=2, carries 20 uA there): a current of a
    fraction of a microampere, set by the bias as the unit's. T_wd, from en_div's rise with the bias settled to
    the kick, the same with fb stopped high or low: 274 / 317 / 219 / 390 / 185 ns at tt / ss / ff / ss_cold /
    ff_hot; the kick lasts 8 / 16 / 6 to 7 / 10 to 12 / 11 ns; fb at 8 MHz (10 ns high) takes x to 0.52 V at most (ff_hot),
    under the 0.73 V threshold, and fb at 4 MHz is kicked at ff and ff_hot only (scratch transients of this cell
    with the bias block, the phase buffers' tail units on vbp and fb from a source). In operation fb runs at
    the ring's frequency over N = 8..12: at least 130 MHz / 12 = 11 MHz (band 31 at the window's bottom at
    ss_cold, bench ring_bands; 16 MHz in the search and with a lost reference, which hold vctrl at vhold:
    band 31 at vhold at ss_cold, model/params/ss_cold.txt), and en_div high without an fb edge lasts only the
    divider's first-edge latency (under 11 ns) and one fb period. So T_wd is only 2.0 to 4.3 times the longest
    fb period in operation (91 ns); what keeps a running fb from tripping it is the division by six at every
    edge: the margin in fb's frequency is between 1.4 (8 MHz trips it at no corner) and 2.7 (4 MHz trips it at
    ff and ff_hot only) over the 11 MHz of TRACK's slowest fb, and 2 to 4 over the search's 16 MHz. Bench
    kick_margin holds it at every corner (rows kick_false: no kick with fb at 16, 11 or 8 MHz; kick_stopped: a
    kick with fb stopped high and low). T_wd is short against the logic's waits (its RING wait is 2.56 us).
  Schmitt: MP1, MP2, MN1, MN2 0.3 um, MN3 0.3 um, MP3 1 um (the P-side feedback, which lowers the falling
    threshold): thresholds 0.73 to 0.81 V rising and 0.35 to 0.38 V falling over the five corners (DC sweeps of
    the six devices alone); the hysteresis keeps a slowly rising x from toggling s.
  MYN w=0.15u l=6u, CY cap_cmim 5 um x 5 um (about 38 fF): the kick's length above. The ring's 4 um holds pull
    ph0 and ph7 low within a nanosecond, and its first edge comes 5 to 13 ns after its en rises.
  MOP w=1u, MON w=0.5u: the ring's enable inverter as its load. Every other device is a small logic gate (0.15
    to 0.3 um wide, L = 0.13 um).
Power: the timer's fraction of a microampere and the gates' switching at fb's rate: under 1 uW.
Wire loads: the cell's nets are within about 20 um; their estimated wiring (under 2 fF a net) is small against
  the MIM capacitors and is left out here. The wires between blocks, fb's branch to this cell and ren to the
  ring, are in spice/pll.spice.
Junction areas: left 0, so the kit's wrapper computes as/ad/ps/pd from w and ng.
Checked by: benches/ring_start.py (signoff bench ring_start, every corner: the oscillator path with this cell
  from supply ramps with en high and low, a dip, bands 0, 10 and 31 at both ends of the control window);
  benches/kick_margin.sp (signoff bench kick_margin, every corner: this cell with the bias block, fb from a
  source at the slowest frequencies in operation and stopped).} -600 -1500 0 0 0.25 0.25 {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=fb}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=en_div}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=en_ring}
C {opin.sym} -600 -880 0 0 {name=p4 lab=ren}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=endb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en_div}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MEDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 sig_type=std_logic lab=endb}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=en_div}
C {lab_pin.sym} 270 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 770 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 sig_type=std_logic lab=cza}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MSA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1230 0 0 0 {name=l22 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1270 30 0 1 {name=l23 sig_type=std_logic lab=cza}
C {lab_pin.sym} 1270 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CSA model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l25 sig_type=std_logic lab=cza}
C {lab_pin.sym} 1500 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MSB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l27 sig_type=std_logic lab=czb}
C {lab_pin.sym} 1730 0 0 0 {name=l28 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1770 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=czb}
C {lab_pin.sym} 20 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 300 0 0 {name=CSB model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l35 sig_type=std_logic lab=czb}
C {lab_pin.sym} 250 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MC l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l37 sig_type=std_logic lab=nc}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MCE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 730 300 0 0 {name=l42 sig_type=std_logic lab=endb}
C {lab_pin.sym} 770 270 0 1 {name=l43 sig_type=std_logic lab=nc}
C {lab_pin.sym} 770 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=endb}
C {lab_pin.sym} 1020 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=CT model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1250 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l51 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1480 300 0 0 {name=l52 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 300 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 330 0 1 {name=l55 sig_type=std_logic lab=s}
C {lab_pin.sym} 1730 300 0 0 {name=l56 sig_type=std_logic lab=x}
C {lab_pin.sym} 1770 270 0 1 {name=l57 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1770 300 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l63 sig_type=std_logic lab=nm}
C {lab_pin.sym} 230 600 0 0 {name=l64 sig_type=std_logic lab=x}
C {lab_pin.sym} 270 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 600 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l67 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 600 0 0 {name=l68 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 630 0 1 {name=l69 sig_type=std_logic lab=nm}
C {lab_pin.sym} 520 600 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 600 0 0 {name=l72 sig_type=std_logic lab=s}
C {lab_pin.sym} 770 630 0 1 {name=l73 sig_type=std_logic lab=nm}
C {lab_pin.sym} 770 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MYP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 600 0 0 {name=l76 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MYN l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l79 sig_type=std_logic lab=y}
C {lab_pin.sym} 1230 600 0 0 {name=l80 sig_type=std_logic lab=s}
C {lab_pin.sym} 1270 630 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 600 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CY model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l83 sig_type=std_logic lab=y}
C {lab_pin.sym} 1500 630 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=MKBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 630 0 1 {name=l85 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1730 600 0 0 {name=l86 sig_type=std_logic lab=y}
C {lab_pin.sym} 1770 570 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MKBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l89 sig_type=std_logic lab=kb}
C {lab_pin.sym} -20 900 0 0 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 930 0 1 {name=l93 sig_type=std_logic lab=k}
C {lab_pin.sym} 230 900 0 0 {name=l94 sig_type=std_logic lab=kb}
C {lab_pin.sym} 270 870 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 900 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l97 sig_type=std_logic lab=k}
C {lab_pin.sym} 480 900 0 0 {name=l98 sig_type=std_logic lab=kb}
C {lab_pin.sym} 520 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 730 900 0 0 {name=l102 sig_type=std_logic lab=k}
C {lab_pin.sym} 770 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 900 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l105 sig_type=std_logic lab=renb}
C {lab_pin.sym} 980 900 0 0 {name=l106 sig_type=std_logic lab=en_ring}
C {lab_pin.sym} 1020 870 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 930 0 1 {name=l109 sig_type=std_logic lab=renb}
C {lab_pin.sym} 1230 900 0 0 {name=l110 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1270 870 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 900 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l113 sig_type=std_logic lab=renb}
C {lab_pin.sym} 1480 900 0 0 {name=l114 sig_type=std_logic lab=en_ring}
C {lab_pin.sym} 1520 930 0 1 {name=l115 sig_type=std_logic lab=na}
C {lab_pin.sym} 1520 900 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 900 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 870 0 1 {name=l117 sig_type=std_logic lab=na}
C {lab_pin.sym} 1730 900 0 0 {name=l118 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1770 930 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 900 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l121 sig_type=std_logic lab=ren}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=renb}
C {lab_pin.sym} 20 1170 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l125 sig_type=std_logic lab=ren}
C {lab_pin.sym} 230 1200 0 0 {name=l126 sig_type=std_logic lab=renb}
C {lab_pin.sym} 270 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
