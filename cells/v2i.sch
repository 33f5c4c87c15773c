v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i: control voltage to ring current (Fahim, Clock Generators for SOC Processors, section 3.5.2:
a V2I feeding a current-controlled ring; a source-degenerated NMOS for linearity)
Topology: ibias (20 uA from the bias block) into diode MB (two units); MF, seven units, = 3.5 x MB gives a
fixed floor of 70 uA, so the ring never stops. MB's source goes through MSB, always-on copies of the floor leg's
switch (gate at vdd), two units as MB has two, and MSF is seven as MF is seven: both sources sit at the same
drop, so the floor is 3.5 x ibias. MV with rppd RV in its source adds (vctrl - Vgs(MV))/RV, growing over the window 0.35 .. 0.80 V.
Both sink from the PMOS diode MPD (node pd), mirrored 1:6 by MPO into iout.
Bias filter: MF's gate (ibf) is MB's gate (ibias) through RF with CF to vss, a low-pass at about
160 kHz, so the bias block's current noise and MB's own, multiplied by 21 into the ring, are cut
above it, where the loop no longer suppresses the ring's noise (bench budget, schematic ring: the
bias through the V2I was 75 % of the jitter estimate, 18.4 ps at tt, before any filter; bench model
on the extraction with a 0.4 MHz filter: 34 % of 10.9 ps at tt, 12.0 ps at ss).
RF rppd 0.5 x 192 um (about 100 kohm); CF a cap_cmim of 8 x 28.8 x 28.8 um (10.0 pF, 6600 um2 of MIM plate, a
fifth of the loop filter's). A MIM, not a MOS gate capacitor of eight times the density: the thin oxide of an NMOS
gate of 8 x 10/10 um leaks 8 nA at ff_hot, which through RF would hold ibf 0.8 mV under ibias in operation and move
it there over RF CF after every release of the short below (the ring 0.11 % fast 500 ns after a wake at ff_hot);
the MIM plate leaks nothing, so ibf sits at ibias at every corner.
MRS (NMOS 4/0.13 um, 2 fingers; a PMOS with its gate at 0 V stayed off at ibias's 0.46 V) shorts RF while en is
low and for a few hundred ns after it rises: at start-up (the logic's BIAS wait, ring off), in standby and through
a wake's first hundreds of ns ibf follows ibias, so the 1 us time constant holds back neither a start nor a wake.
The wake: at en's rise MSF closes and MF's channel forms from its gate's charge, so ibf and ibias step down
together by 5 to 7 mV and come back with the bias diode MB's time constant on CF, about 45 ns at tt and 75 ns at
ss_cold: the ring runs 1.1 / 1.2 / 0.9 / 1.6 / 1.0 % slow 20 ns after en, 0.49 / 0.65 / 0.34 / 0.67 / 0.42 % at
TRACK (60 ns) and 0.06 / 0.15 / 0.03 / 0.12 / 0.04 % at 200 ns at tt / ss / ff / ss_cold / ff_hot (bench osc_wake
in the clean-clone CI of a378526: the search's band for 600 MHz at vhold, vctrl held); the loop model follows that wake as measured
(urtide.blocks.ring_wake). Released at en, MRS would leave ibf to come back through RF CF instead (the ring 2.1 %
slow 20 ns after en at tt and still 0.7 % at 1 us), a creep that the loop tracks with a standing error for
microseconds. MRS's gate enr is an inverter of eni: its pull-up MRP (PMOS 0.5/0.13 um) closes
MRS at once when en falls; its pull-down, the switch MRE (NMOS 0.5/0.13 um) over MRD (NMOS 0.15/2 um, gate ibias: a
copy of MB at 1/53 of its current, 0.4 uA at tt), ramps the gate capacitor MCR (NMOS 7/7 um, about 0.6 pF) down,
0.76 mV/ns at tt, 0.32 at ss_cold, 1.5 at ff_hot, so MRS opens as enr passes ibias + Vt: enr is at ibias + 0.4 V
about 0.52 / 0.46 / 0.92 / 0.33 us after en at tt / ss / ss_cold / ff_hot (scratch runs of bench osc_wake with MRS at
8 um; the ramp follows the bias current, as MB's time constant does). MRS's width weighs what the release leaves: the ibf that MRS has not yet brought to ibias
(at 2 um its on-resistance at ss, with 1.14 V on its gate and 0.43 V and the body effect on its source, is about
13 kohm, which leaves ibf 0.4 mV low at the release) against its gate's fall after it has opened, coupled onto CF
through its overlap (at 8 um ibf ends 0.15 mV low, the ring 0.066 % slow 2.9 us after en at ss_cold; scratch runs
of bench osc_wake); at 4 um the ring stays within 0.037 / 0.048 / 0.052 / 0.031 / 0.027 % of its settled frequency
from 500 ns to 2 us after en at tt / ss / ff / ss_cold / ff_hot (bench osc_wake's osc_wake_creep_pct, row
wake_creep, in that CI). No static current: in standby MRE is
off, in operation enr sits at 0 V.
en low: MSF and MSV open the two legs at their sources and MPEN pulls pd to vdd, so iout is off
(ibias keeps flowing in MB through MSB: the bias block stays on in standby).
eni: MSF, MSV and MPEN take the enable through a second inverter (MIP2/MIN2, 2 and 1/0.13 um, after
MIP/MIN) on this block's own supply pin, so their gates sit at the level of MSB's gate (that supply)
and not at the logic's: with the V2I on the ring's supply regulator (cells/ldo.sch, vreg 0.05 to 0.16 V
under vdd) MSF's gate at en's vdd and MSB's at vreg unmatched the two drops, and their difference
followed vdd: en alone moved by +-20 mV moved the ring 35 MHz/V at ss_cold (6 %/V, the regulated
mode's 600 MHz point; the regulated mode's whole DC pushing was 3.4 %/V there, bench supply_push).
With eni, en alone moves it 4.6 MHz/V, the whole -1.7 %/V (scratch decks of the ring deck at
ss_cold, band 0, vctrl 0.655 V). In the direct mode the supply pin is vdd less the regulator's
pass drop (2 to 4 mV), so eni is en's level there.
Ports: vctrl (in), en (in), ibias (inout: current in), iout (out: current into the ring's vring), vdd, vss.
Sizes: MB two and MF seven units of 4/2 um (2 fingers each), L = 2 um for mirror accuracy. MV 80/1 um (16 fingers):
wide so it runs near weak inversion, which keeps its 1/gm down; it is not small against RV: the
measured gain, 1.35 mA/V at iout, is 0.65 of the 6/RV = 2.1 mA/V that RV alone would give (MV's 1/gm
and MSV's on-resistance take the rest); it conducts a little at
0.35 V (a smooth start of the gain). RV rppd 1 x 11 um, about 2.9 kohm, body at vss: with MV it gives
1.35 mA/V at iout (tt, mean over the window, vring 0.85 V) and an in-band current ratio of 1.84 to 1.95
(ss, ff), 2.38 at ss_cold and 1.65 at ff_hot (v2i_window, vring 0.80 V).
Why 3.5 x ibias and 11 um (the crossings of process, supply and temperature): ibias comes from the constant-gm
bias, so it falls at slow and cold and rises at fast and hot (about 14 to 31 uA from ss_cold to ff_hot with the
cut before, from its floor of 254 and 564 uA). With a floor of 3 x ibias and RV 13 um, ring_bands at ss_cold
put 600 MHz in no band (band 0 320 .. 620, band 1 300 .. 590 MHz: 4 targets, margin -2 %; ff_hot: 5, 14 %).
The floor's share of the current decides the bottom of the window at ff_hot, where 400 MHz lies in bands 30
and 31, and the gain's share its top at ss_cold, where 600 MHz lies in bands 0 and 1. Trials, band_margin_pct at
ss_cold / ff_hot (`signoff sim signoff/pvt.toml ring_bands --corner C` on scratch copies of the tree):
3.5 x ibias and 12 um 5 / 10 %; 3 x and 11 um 4 / 15 %; 3.5 x and 11 um 8 / 8 % (taken); 4 x and 12 um
7 / 6 %. More current at the same frequency costs power: the ring and V2I at 600 MHz drew 1.62 mW at ff_hot
before and 1.88 mW now (ring_bands). MPD 12 and MPO 72 devices of 8/0.7 um (4 fingers): ratio 6,
2.1 uA/um at the top current at tt (iout_hi_ma 1.22 mA into the ring at the window's top over MPO's 576 um:
bench v2i_window, `signoff sim signoff/urtide.toml v2i_window --corner tt`, the tree after 7bc02d3); at ss (vdd 1.14 V) the output leaves saturation near the top of the window:
iout at vctrl 0.80 V falls by 1.7 % from vring 0.85 to 0.90 V and by 3.4 % from 0.90 to 0.95 V, and the ring
sits at 0.958 V there (v2i_window at ss). At ss_cold (1.14 V, -20 C) the ring sits at 0.933 V at the window's
top, 0.207 V under vdd, and iout falls by 2.2 % from vring 0.90 to 0.95 V (v2i_window, signoff/pvt.toml). The
noise budget with this mirror: rj 7.4 / 7.7 / 7.2 / 8.6 / 6.3 ps at tt / ss / ff / ss_cold / ff_hot (bench
budget, the clean-clone CI of a378526, with CF a MIM), under the stretch row's 10 ps at all five, so the mirror
was not lengthened again.
L = 0.7 um, twice the 0.35 um of the cut before at the same W/L (the same current density and headroom): four
times the gate area, a quarter of the mirror's flicker noise, which was about 78 % of the jitter estimate (bench
model's noise budget); the pd pole lands at iout/vctrl's 3 dB bandwidth of 70 MHz (tt) and 60 MHz (ss), 18
times the loop's bandwidth and more (301 MHz with 0.35 um; scratch AC runs of the bias block and the V2I,
vring held at 0.82 V, vctrl 0.58 V, on the cut with a floor of 3 x ibias and RV 13 um: not rerun since; the pd
node now carries up to 15 % more current, which raises gm(MPD) and that pole).
Switches at the sources (no headroom lost): MSB two units of 4/0.13 um (2 fingers) and MSF seven, the same
current density, so the same drop: 1.65 and 1.80 mV at tt, 2.10 and 2.24 mV at ss (v2i_window). An earlier cut had
MSF 4/0.13 um and no MSB: its unmatched 9.6 mV drop (tt) took 8 to 9 % off the floor (iout at vctrl 0,
vring 0.80 V: 343 / 320 / 396 uA then, 373 / 347 / 432 uA with matched drops and a floor of 3 x ibias, 455 /
424 / 526 uA now at tt / ss / ff, 306 uA at ss_cold and 685 uA at ff_hot; v2i_window on each cut).
MSV 4/0.13 um in series with RV: no mirror compares this leg with another, so it costs gain, not
matching: its on-resistance adds 5.8 / 7.0 / 5.6 % to RV's (tt / ss / ff, msv_share_pct of v2i_window), so
the V2I's gain is lower by up to that share than RV alone would set, and that part follows the MOS corner,
not the resistor's. The loop is designed from the measured gain, with it (ring_bands). MPEN 1/0.13 um.
Measured (v2i_window, vring held at 0.80 V): iout 0.648 .. 1.258 mA (tt), 0.611 .. 1.123 (ss),
0.755 .. 1.470 mA (ff), 0.398 .. 0.946 mA (ss_cold), 1.018 .. 1.677 mA (ff_hot) over the window; iout falls
by 0.10 (0.35 V) to 0.19 mA/V (0.80 V) of vring from 0.75 to 0.85 V (tt), the mirror's output conductance
(0.13 to 0.26 mA/V with the 0.35 um mirror).
Checked by: benches/ring_bands.py (every band's range, Kvco at 600 MHz, every corner); its output current
window by benches/v2i_window.py (bench v2i_window); the wake by benches/osc_wake.py (bench osc_wake).} -600 -1400 0 0 0.25 0.25 {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=en}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 -880 0 0 {name=p4 lab=iout}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MF l=2u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=sf}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSF l=0.13u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=sf}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=eni}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MV l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=sv}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RV w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 sig_type=std_logic lab=sv}
C {lab_pin.sym} 800 30 0 1 {name=l18 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSV l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=rb}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=eni}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD l=0.7u w=8u ng=4 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPO l=0.7u w=8u ng=4 m=72 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=iout}
C {lab_pin.sym} 180 200 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=eni}
C {lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSB l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RF w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 30 0 1 {name=l40 sig_type=std_logic lab=ibf}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CF model=cap_cmim w=28.8u l=28.8u m=8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l41 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1400 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MRS l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 0 0 0 {name=l46 sig_type=std_logic lab=enr}
C {lab_pin.sym} 1620 30 0 1 {name=l47 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1620 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 30 0 1 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1980 0 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 30 0 1 {name=l59 sig_type=std_logic lab=eni}
C {lab_pin.sym} 2220 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 sig_type=std_logic lab=eni}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l66 sig_type=std_logic lab=eni}
C {lab_pin.sym} 2620 30 0 1 {name=l67 sig_type=std_logic lab=enr}
C {lab_pin.sym} 2620 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l69 sig_type=std_logic lab=enr}
C {lab_pin.sym} 2780 0 0 0 {name=l70 sig_type=std_logic lab=eni}
C {lab_pin.sym} 2820 30 0 1 {name=l71 sig_type=std_logic lab=rx}
C {lab_pin.sym} 2820 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MRD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l73 sig_type=std_logic lab=rx}
C {lab_pin.sym} 2980 0 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MCR l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l78 sig_type=std_logic lab=enr}
C {lab_pin.sym} 3220 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l80 sig_type=std_logic lab=vss}
