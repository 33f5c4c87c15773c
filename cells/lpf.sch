v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter with hold switch
Ports: vctrl inout (pump output, V2I input), hold in (1 = tie vctrl to vhold, during the band search),
  holdb in (complement of hold), vhold in (about 0.575 V from the bias block), vss.
Topology: R1 in series with C1 from vctrl to vss, C2 from vctrl to vss; transmission gate MHN/MHP
  between vctrl and vhold.
Sizes, from the measured oscillator gain (ring_bands at tt: Kvco about 690 MHz/V at 600 MHz) and a pump of
  2.5 uA per unit of N (Icp/N fixed, so the loop does not move with N): K = Icp*Kvco/(2*pi*N) = 1.73e3 A/(V*s)
  per V. Crossover w_c ~ K*R1: 2 MHz for R1 = 7.5 kOhm; zero 1/(R1*C1) = 0.53 MHz; pole 1/(R1*C1*C2/(C1+C2))
  = 11 MHz; damping (R1/2)*sqrt(K*C1) = 0.96; phase margin about 64 deg, kept when Kvco, Icp, R and C move by
  their corner spread.
  R1 = 7.5 kOhm: rppd w=1u l=28.75u (260 ohm/sq plus heads: 70 + 260 * 28.75/1.006 = 7.5 kOhm typical).
  C1 = 40.0 pF: cap_cmim unit w=l=28.8u (1.249 pF at 1.5 fF/um2 plus 40 aF/um edge) times m=32.
  C2 = 2.00 pF: cap_cmim w=l=36.5u (C1/C2 = 20).
  MHN, MHP w=2u l=0.13u: on resistance a few kOhm at vhold, small against R1 (C1 settles through R1 in 0.3 us).
  MHP's n-well is tied to vhold (the cell has no vdd port): with vctrl in 0.35..0.80 V the drain junction
  is forward biased by at most 0.23 V, which leaks well under a pA.
Wire load: CW1 5 fF on vctrl (estimate), a capacitor of value C*cap_cpara (the kit's cparasitic corner factor).
Checked by: the loop benches (no block bench of its own).} -1400 -686 0 0 0.25 0.25 {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=hold}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=holdb}
C {iopin.sym} -800 -80 0 0 {name=p4 lab=vhold}
C {iopin.sym} -800 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=nrc}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1 model=cap_cmim w=28.8u l=28.8u m=32 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l3 lab=nrc}
C {lab_pin.sym} 400 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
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
