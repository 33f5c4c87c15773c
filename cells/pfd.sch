v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector
Ports: ref in (50 MHz reference), fb in (from the fb driver next to the PFD), up out, upb out, dn out,
  dnb out (to the pump's steering switches), vdd, vss.
Topology: two kit flip-flops sg13g2_dfrbp_1 (XFU on ref, XFD on fb), D tied high by a kit tie cell
  (sg13g2_tiehi, placed as a netlist line: the kit's xschem library has no tiehi symbol).
  Reset: XRST nand2 of qu and qd, then XRD (kit buffer sg13g2_buf_1) drives RESET_B of both flops. The
  buffer is the reset path's delay: the kit flops clear at different speeds (RESET_B-to-Q about 250 ps at tt),
  and without it the first flop to clear ends the reset pulse while the other is still clearing. With it the
  pulse outlasts the slower flop's clearing, and the up/dn overlap (about 0.4 ns at tt) is long enough for the
  steering pump to turn fully on, so the gain is linear through zero (no dead zone).
Outputs, and why: the pump's net charge follows the time between the two edges that turn each pair's
  conducting switch off: up rising (set) and upb rising (reset) for UP, dnb falling (set) and dn falling
  (reset) for DN. In the kit flop Q is one inverter after Q_N, so a pair taken from Q and Q_N is skewed
  by that inverter (53 to 65 ps at ss), and with the old assignment (up, dn from Q_N; upb, dnb from Q) the
  skew lengthened UP and shortened DN: the zero of the net charge sat at -64 ps at ss (pfd_cp_offset on
  the former PFD and pump, scratch run).
  Now: up = inv(Q_N), upb = inv(Q) of XFU; dn = inv(inv(Q)), dnb = inv(inv(Q_N)) of XFD (XDN1/XDN,
  XDNB1/XDNB). Each pump's window is then made of like edges through like gates in both flops (Q_N falling
  at set, Q falling at reset, then one inverter's rising edge for UP, two inverters for DN), and each output
  switch (upb, dn) sits on the Q side of its pair: the two windows match by construction.
  Delay matching: two dummy kit inverters on each Q_N (XLU1/XLU2, XLD1/XLD2, outputs open) slow Q_N
  by about the inverter that Q comes through, so each pair's two edges cross together: pair skews within
  11 ps at tt, ss and ff (scratch skew run, 50 % crossings, loaded by the pump), against 52 to 65 ps at ss
  with the former outputs.
Sizes: kit cells, drive 1 (the pump's switch gates are about 8 fF a line).
Wire loads (estimates): rst0 1 fF, rstb 3 fF and dhi 2 fF (each to both flops), qu, qd 2 fF, qun, qdn,
  dnx, dnbx 1 fF; capacitors of value C*cap_cpara, the kit's cparasitic corner factor (signoff takes no
  cparasitic device in a schematic).
Checked by: benches/pfd_cp_offset.sp (net charge against input offset with the pump and filter, zero
  crossing), benches/pfd_reset.sp (reset pulse, up/dn widths, linearity through zero, loaded by cp),
  benches/cp_match.sp (the pump's net charge driven by this PFD).} -1400 -664 0 0 0.25 0.25 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=fb}
C {opin.sym} -800 -120 0 0 {name=p3 lab=up}
C {opin.sym} -800 -80 0 0 {name=p4 lab=upb}
C {opin.sym} -800 -40 0 0 {name=p5 lab=dn}
C {opin.sym} -800 0 0 0 {name=p6 lab=dnb}
C {iopin.sym} -800 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 80 0 0 {name=p8 lab=vss}
C {code_shown.sym} -1200 -1000 0 0 {name=TIE only_toplevel=false value="xtie dhi vdd vss sg13g2_tiehi"}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 200 0 0 {name=l2 lab=dhi}
C {lab_pin.sym} -90 220 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 180 0 1 {name=l4 lab=qu}
C {lab_pin.sym} 90 200 0 1 {name=l5 lab=qun}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 200 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 310 200 0 0 {name=l7 lab=dhi}
C {lab_pin.sym} 310 220 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 490 180 0 1 {name=l9 lab=qd}
C {lab_pin.sym} 490 200 0 1 {name=l10 lab=qdn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 200 0 0 {name=XRST VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 180 0 0 {name=l11 lab=qu}
C {lab_pin.sym} 740 220 0 0 {name=l12 lab=qd}
C {lab_pin.sym} 860 200 0 1 {name=l13 lab=rst0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 200 0 0 {name=XUP VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 200 0 0 {name=l14 lab=qun}
C {lab_pin.sym} 1240 200 0 1 {name=l15 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 200 0 0 {name=XUPB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 200 0 0 {name=l16 lab=qu}
C {lab_pin.sym} 1640 200 0 1 {name=l17 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 200 0 0 {name=XDN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 200 0 0 {name=l18 lab=qd}
C {lab_pin.sym} 2040 200 0 1 {name=l19 lab=dnx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 200 0 0 {name=XDN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 200 0 0 {name=l20 lab=dnx}
C {lab_pin.sym} 2440 200 0 1 {name=l21 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 900 0 0 {name=XDNB1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 900 0 0 {name=l44 lab=qdn}
C {lab_pin.sym} 2040 900 0 1 {name=l45 lab=dnbx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 900 0 0 {name=XDNB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 900 0 0 {name=l46 lab=dnbx}
C {lab_pin.sym} 2440 900 0 1 {name=l47 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=XLU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l48 lab=qun}
C {lab_pin.sym} 40 900 0 1 {name=l49 lab=lu1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 900 0 0 {name=XLU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 900 0 0 {name=l50 lab=qun}
C {lab_pin.sym} 440 900 0 1 {name=l51 lab=lu2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=XLD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 900 0 0 {name=l52 lab=qdn}
C {lab_pin.sym} 1240 900 0 1 {name=l53 lab=ld1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=XLD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 900 0 0 {name=l54 lab=qdn}
C {lab_pin.sym} 1640 900 0 1 {name=l55 lab=ld2}
C {capa.sym} 2800 200 0 0 {name=CW1 value='3f*cap_cpara' m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 2800 230 0 0 {name=l23 lab=vss}
C {capa.sym} 0 500 0 0 {name=CW2 value='2f*cap_cpara' m=1}
C {lab_pin.sym} 0 470 0 0 {name=l24 lab=qu}
C {lab_pin.sym} 0 530 0 0 {name=l25 lab=vss}
C {capa.sym} 400 500 0 0 {name=CW3 value='2f*cap_cpara' m=1}
C {lab_pin.sym} 400 470 0 0 {name=l26 lab=qd}
C {lab_pin.sym} 400 530 0 0 {name=l27 lab=vss}
C {capa.sym} 800 500 0 0 {name=CW4 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 800 470 0 0 {name=l28 lab=qun}
C {lab_pin.sym} 800 530 0 0 {name=l29 lab=vss}
C {capa.sym} 1200 500 0 0 {name=CW5 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l30 lab=qdn}
C {lab_pin.sym} 1200 530 0 0 {name=l31 lab=vss}
C {capa.sym} 1600 500 0 0 {name=CW6 value='2f*cap_cpara' m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l32 lab=dhi}
C {lab_pin.sym} 1600 530 0 0 {name=l33 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 700 0 0 {name=XRD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 700 0 0 {name=l40 lab=rst0}
C {lab_pin.sym} 840 700 0 1 {name=l41 lab=rstb}
C {capa.sym} 2400 500 0 0 {name=CW9 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l42 lab=rst0}
C {lab_pin.sym} 2400 530 0 0 {name=l43 lab=vss}
C {capa.sym} 2800 900 0 0 {name=CW10 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l56 lab=dnx}
C {lab_pin.sym} 2800 930 0 0 {name=l57 lab=vss}
C {capa.sym} 3200 900 0 0 {name=CW11 value='1f*cap_cpara' m=1}
C {lab_pin.sym} 3200 870 0 0 {name=l58 lab=dnbx}
C {lab_pin.sym} 3200 930 0 0 {name=l59 lab=vss}
