pfd_pulse: the drawn PFD's reset pulse and UP/DN skews at zero phase error, loaded by the pump's inputs
* measures: reset_pulse_ps (up/dn overlap at zero phase error: the narrower of the two pulses),
*   width_skew_ps (up width minus dn width at zero phase error, as pfd_reset on the schematic),
*   window_skew_ps (the pump's UP window minus its DN window at zero phase error: UP's from up
*   rising to upb rising, DN's from dnb falling to dn falling, the edges that turn each
*   steering pair's conducting switch off, cells/pfd.sch's header), and the widths
*   up_width_ps, dn_width_ps.
* The PFD (signoff/pfd.toml's cell pfd: its extraction, capacitance only) alone, at zero phase
*   error: ref and fb edges at the same time, each from a 100 ps-edge source through a kit
*   sg13g2_buf_1 (the same driver on both, so zero at the sources is zero at the PFD's inputs).
*   Two reference cycles of 20 ns (the loop's 50 MHz): the first (edges at 5 ns) takes the flops
*   from their DC state, the second (edges at 25 ns) is measured.
* Load: the pump's input devices, cells/cp.sch's steering switches, on each line as in the pump:
*   every leg has its own pair (8:4:2:1 units, whatever the code), so each line drives 15 unit
*   switches (PMOS 0.15/0.26 um for up and upb, NMOS 0.15/0.3 um for dn and dnb), with the
*   pump's own 3 fF wire estimate of that fan-out and the loop deck's 4 fF estimate of the route
*   from the PFD to the pump (spice/pll.spice: PFD next to pump, about 20 um), which lies
*   outside the drawn block (the wiring inside it is the extraction's). Their other terminals sit
*   at the pump's nodes at code 1100 with out at 0.575 V, the middle of the control window: the
*   enabled legs' (icp3, icp2: 12 units) sources at 0.778 V (PMOS) and 0.515 V (NMOS), the
*   disabled legs' (3 units) and the dummy node at 0.574 V, from an operating point of the pump's
*   schematic at tt with the PFD's idle levels (scratch run of cells/cp.sch; 0.818 / 0.465 V at
*   ss, 0.735 / 0.539 V at ff). The pump itself is not drawn, and a row's bench holds only drawn
*   cells; pfd_reset has the whole pump as the load on the schematic.
* Widths: from the rising to the falling vdd/2 crossing of up and of dn, in the second cycle.
* Time step: 10 ps at most, as pfd_reset; a 5 ps run at tt moved reset_pulse_ps by 0.5 ps,
*   width_skew_ps by 0.1 ps and window_skew_ps by 0.05 ps, and a run of four cycles gave the
*   second cycle's figures in the third and fourth to the printed digits (scratch runs with the
*   whole pump as the load, layout of cd38ae9): the pulse holds to 1 ps, the skews to 0.1 ps.

.param tref=20n

Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n {tref})
Vfb fbs 0 pulse(0 {vdd} 5n 100p 100p 9.9n {tref})
XBR ref refs vdd 0 sg13g2_buf_1
XBF fb fbs vdd 0 sg13g2_buf_1

Xdut ref fb up upb dn dnb vdd 0 pfd
* wire estimates on each line: the route to the pump (4 fF) and the pump's fan-out (3 fF)
cw_up up 0 {4f*cap_cpara}
cw_upb upb 0 {4f*cap_cpara}
cw_dn dn 0 {4f*cap_cpara}
cw_dnb dnb 0 {4f*cap_cpara}
cf_up up 0 {3f*cap_cpara}
cf_upb upb 0 {3f*cap_cpara}
cf_dn dn 0 {3f*cap_cpara}
cf_dnb dnb 0 {3f*cap_cpara}

* the pump's steering switches (cells/cp.sch's MS1 .. MS4 of every leg), enabled and disabled legs
Vpu pu 0 0.778
Vpd pd 0 0.515
Vlo lo 0 0.574
Vdum dummy 0 0.574
Vout out 0 0.575
XMS1on pu up dummy vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 m=12
XMS2on pu upb out vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 m=12
XMS3on pd dnb dummy 0 sg13_lv_nmos w=0.15u l=0.3u ng=1 m=12
XMS4on pd dn out 0 sg13_lv_nmos w=0.15u l=0.3u ng=1 m=12
XMS1off lo up dummy vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 m=3
XMS2off lo upb out vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 m=3
XMS3off lo dnb dummy 0 sg13_lv_nmos w=0.15u l=0.3u ng=1 m=3
XMS4off lo dn out 0 sg13_lv_nmos w=0.15u l=0.3u ng=1 m=3

.options method=trap
.control
set num_threads=1
save v(up) v(dn) v(upb) v(dnb) v(vdd)
tran 10p 27n 0 10p
let vh = 0.5 * v(vdd)[0]
let th = $&vh
meas tran tur when v(up)=$&th rise=1 td=23n
meas tran tuf when v(up)=$&th fall=1 td=23n
meas tran tdr when v(dn)=$&th rise=1 td=23n
meas tran tdf when v(dn)=$&th fall=1 td=23n
meas tran tubr when v(upb)=$&th rise=1 td=23n
meas tran tdbf when v(dnb)=$&th fall=1 td=23n
* a measure that failed keeps an old value: each edge must lie in the measured cycle
let ok = (tur gt 23e-9) and (tuf gt tur) and (tdr gt 23e-9) and (tdf gt tdr) and (tuf lt 27e-9) and (tdf lt 27e-9)
let ok = ok and (tubr gt tur) and (tubr lt 27e-9) and (tdbf gt 23e-9) and (tdbf lt tdf)
if ok eq 0
  echo pfd_pulse: the up or dn pulse of the second cycle was not found
  quit 1
end
let up_width_ps = (tuf - tur) * 1e12
let dn_width_ps = (tdf - tdr) * 1e12
let reset_pulse_ps = min(up_width_ps, dn_width_ps)
let width_skew_ps = up_width_ps - dn_width_ps
let window_skew_ps = ((tubr - tur) - (tdf - tdbf)) * 1e12
print reset_pulse_ps width_skew_ps window_skew_ps up_width_ps dn_width_ps
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
