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
*   ss, 0.735 / 0.539 V at ff).
* Why not the pump itself: this bench's configuration, signoff/pfd.toml, judges the drawn PFD
*   on extracted netlists only, and the pump and the filter are not drawn. Listed there as cells
*   with no layout (layout = ""), cp and lpf make signoff's spec check fail every row that reads
*   this bench ("cp, lpf has no layout yet; met on the schematic") and judge it on the schematics
*   alone, the PFD's too (signoff run --only spec of a scratch copy of the configuration, tree of
*   this change), so the rows would stand open instead of signed off. The switches, written into
*   this deck as kit devices, are the nearest load that the configuration holds. The whole pump
*   instead (cells/cp.sch at code 1100, enabled, from an ideal 20 uA reference as in
*   benches/cp_match.sp, into the loop filter, cells/lpf.sch, hold off, from 0.575 V, with the
*   30 fF vctrl estimate of benches/pfd_cp_offset.sp; the route's 4 fF kept, the 3 fF being in the
*   pump's own schematic) with the same extracted PFD, at tt / ss / ff (signoff sim of that
*   scratch configuration, tree of this change): reset_pulse_ps 420 / 600 / 302 against this
*   deck's 420 / 600 / 301, width_skew_ps -6 / -9 / -8 against -8 / -11 / -9, window_skew_ps
*   -1.3 / -1.9 / -1.0 against -1.4 / -2.0 / -1.1. The switches at fixed levels read the width
*   skew 1.7 / 1.3 / 1.6 ps and the window skew 0.1 ps further from zero than the whole pump
*   (those differences moved by 0.05 ps at most in the convergence runs below, made of both
*   decks), so both rows read the figure nearer their bounds; they read the pulse 0.6 / 0.3 /
*   0.7 ps shorter.
* Widths: from the rising to the falling vdd/2 crossing of up and of dn, in the second cycle.
* Time step: 10 ps at most, as pfd_reset. Convergence (ngspice on a copy of signoff sim's run
*   folder of this bench with the largest step 5 ps and reltol 1e-4, abstol 1e-13, vntol 1e-7,
*   chgtol 1e-15, at tt, ss and ff, tree of this change): reset_pulse_ps moved by 0.5 / 0.3 /
*   0.6 ps, the widths by 0.8 ps at most, width_skew_ps by 0.13 / 0.03 / 0.12 ps and
*   window_skew_ps by 0.01 / 0.05 / 0.00 ps; runs of three and four cycles gave the second
*   cycle's figures in the third and the fourth to 0.01 ps. So the pulse, the widths and the
*   width skew are printed to 1 ps (the width skew's 0.1 ps digit moved by more than one), the
*   window skew to 0.1 ps. The measures write their edge times to /dev/null, so that the log
*   holds the figures at those digits only.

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
* each edge starts at 0, so that a measure that fails leaves a value that the check below refuses
let tur = 0
let tuf = 0
let tdr = 0
let tdf = 0
let tubr = 0
let tdbf = 0
meas tran tur when v(up)=$&th rise=1 td=23n > /dev/null
meas tran tuf when v(up)=$&th fall=1 td=23n > /dev/null
meas tran tdr when v(dn)=$&th rise=1 td=23n > /dev/null
meas tran tdf when v(dn)=$&th fall=1 td=23n > /dev/null
meas tran tubr when v(upb)=$&th rise=1 td=23n > /dev/null
meas tran tdbf when v(dnb)=$&th fall=1 td=23n > /dev/null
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
* each figure to its digits (the header's convergence run): nd decimals, trailing zeros kept (the
* printing block: spice/print_figures.spice, after this control block)
compose fmt_nd values 0 0 1 0 0
set fmt_figs = ( reset_pulse_ps width_skew_ps window_skew_ps up_width_ps dn_width_ps )
.endc
.include $ROOT/spice/print_figures.spice
.control
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
