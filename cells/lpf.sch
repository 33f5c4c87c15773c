v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter with hold switch
Ports: vctrl inout (pump output, V2I input), hold in (1 = tie vctrl to vhold, during the band search),
  holdb in (complement of hold), vhold in (about 0.479 vdd from the bias block), vss.
Topology: R1 in series with C1 from vctrl to vss, C2 from vctrl to vss; transmission gate MHN/MHP
  between vctrl and vhold.
Sizes, from the third-order charge-pump loop (Fahim, Clock Generators for SOC Processors, section 2.3)
  with the measured oscillator gain and a pump code of 1100 at every N (cells/cp.sch: 31 uA at tt):
  the ring's gain at the operating point grows in proportion to its frequency (ring_bands, band nearest
  each target: Kvco/N = 54 MHz/V within 1 % over N = 8..12 at tt, 48 to 49 at ss, 54 to 55 at ff), so
  Icp*Kvco/N is held by a constant pump current. Over the corners (Icp, Kvco and the rppd and cap_cmim
  corners, res/cap wcs at ss, bcs at ff) and a band either side of the nearest (Kvco -9 % .. +9 %), the
  equations gave a closed-loop peaking of 1.06 dB at most (ff) and a -3 dB bandwidth of 2.6 to 3.5 MHz with
  C1 = 48 units; with 41 units bench model gives peaking of 1.00 to 1.34 dB and bandwidths of 2.36 to 3.28 MHz
  over the five corners (tt, ss, ff, ss_cold, ff_hot; the cut of the crossings' V2I).
  Zero 1/(2*pi*R1*C1) = 0.36 MHz; pole 1/(2*pi*R1*C1*C2/(C1+C2)) = 12.5 MHz; C1/C2 = 34.
  Why not more damping: the loop's slowest pole sits near the zero, and the time constant R1*C1
  (0.45 us at tt, 0.55 us at ss, 0.54 us at ss_cold) is how fast a preset or standby error on C1
  settles. After a wake the phase error, once the frequency is caught, decays with it from up to half a
  reference period: the relock time is about 5.3 R1*C1 plus the catch. With C1 = 48 units (0.53 / 0.64 /
  0.63 us) bench model gave relock_us 3.04 at ss_cold against the row's 3 us (the wake from vhold, 0.544 V,
  to band 0's 600 MHz point at 0.672 V); the model's equations and relock run on that corner's fresh set
  with C1 scaled gave 2.54 us with 0.85 of C1 and 2.36 us with 0.80, for a peaking at ff of 1.35 and
  1.42 dB (limit 1.5): 41 units (0.854) taken; bench model on the filter then gave relock 1.74 / 0.40 /
  1.36 / 2.56 / 1.28 us at tt / ss / ff / ss_cold / ff_hot. A filter with 0.90 dB of peaking at most
  (R1 11 kOhm, C1 70 pF, C2 1.75 pF, for code 1000) had 0.77 / 0.95 us: the transistor loop at ss (run
  at code 1100) was still -88 ps off 60 reference cycles after its start (bench loop, `signoff sim
  signoff/urtide.toml loop --corner ss --at ndiv=12`).
  R1 = 8.75 kOhm: rppd w=1u l=33.8u (8.75 kOhm at tt, 9.77 at ss, 7.83 at ff: DC operating point of the
    kit model, scratch run).
  C1 = 51.2 pF: cap_cmim unit w=l=28.8u (1.249 pF at 1.5 fF/um2 plus 40 aF/um edge) times m=41.
  C2 = 1.50 pF: cap_cmim w=l=31.6u. MIM plate area of the filter 35000 um2 (41 squares of 28.8 um, one of
    31.6 um).
  MHN, MHP w=2u l=0.13u: while held, C1 follows vhold through R1, the switch and vhold's source. The hold
    path that the model measures (rhold, model/params: the switch and the source) is 9.9 / 12.3 / 8.2 / 16.7
    / 8.1 kOhm at tt / ss / ff / ss_cold / ff_hot, of which vhold's own output resistance is 7.9 / 8.8 / 7.0 /
    8.6 / 7.2 kOhm (bench bias_op's vhold_rout_kohm, the clean-clone CI of 5da1724), so the switch's share is
    about 2.1 / 3.5 / 1.2 / 8.1 / 1.0 kOhm: small against R1 (8.75 kOhm at tt) except at ss_cold, where its
    gates have the least overdrive at vhold. The hold's time constant, (R1 + rhold)(C1 + C2), is 0.97 us at
    tt and 1.52 us at ss_cold (rtl/README's RING wait).
  MHP's n-well is tied to vhold (the cell has no vdd port): with vctrl above vhold its drain junction
  is forward biased. Leakage with the hold off (cp_match, lpf_leak_pa, the worst over 0.35 .. 0.80 V):
  0.8 pA at tt, 2.3 pA at ff, 0.2 nA at ss, where it is 2 pA at 0.575 V, 39 pA at 0.70 V and 0.2 nA
  at 0.80 V (the same sweep printed, scratch run). 0.2 nA for a 20 ns reference cycle is 4 aC,
  0.13 ps of static phase error at 31 uA: negligible against the pump's net charge.
Wire load: CW1 5 fF on vctrl (estimate), a capacitor of value C*cap_cpara (the kit's cparasitic corner factor).
Checked by: benches/cp_match.sp (leakage with the hold off), benches/pfd_cp_offset.sp (the filter as the pump's
  load), the loop benches.} -1400 -686 0 0 0.25 0.25 {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=hold}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=holdb}
C {iopin.sym} -800 -80 0 0 {name=p4 lab=vhold}
C {iopin.sym} -800 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1u l=33.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=nrc}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1 model=cap_cmim w=28.8u l=28.8u m=41 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l3 lab=nrc}
C {lab_pin.sym} 400 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 230 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 1180 200 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 1220 230 0 1 {name=l9 lab=vhold}
C {lab_pin.sym} 1220 200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l11 lab=vctrl}
C {lab_pin.sym} 1580 200 0 0 {name=l12 lab=holdb}
C {lab_pin.sym} 1620 170 0 1 {name=l13 lab=vhold}
C {lab_pin.sym} 1620 200 0 1 {name=l14 lab=vhold}
C {capa.sym} 2000 200 0 0 {name=CW1 value='5f*cap_cpara' m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 2000 230 0 0 {name=l16 lab=vss}
