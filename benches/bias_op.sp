bias_op: beta-multiplier bias, supply-ramp start-up and operating points
* measures: ib_cp_ua ib_v2i_ua ivbp_ua vhold_v bias_power_uw startup_us (supply ramp 0 to vdd
*   in 1 us from all nodes at 0, en following the supply; steady state over 3.5 to 4 us);
*   wake_us (en low from 4 to 5 us, then high: time from en's rise at 5 us to ib_cp at 90 %);
*   t90_from_ramp_start_us (the same crossing counted from the ramp's start); with en low, at
*   the DC operating point: ib_cp_off_ua ib_v2i_off_ua ivbp_off_ua bias_off_power_uw; with en
*   high, two DC operating points 1 uA apart drawn from vhold: vhold_rout_kohm; with en high
*   and nothing drawn from vhold, three DC operating points with the supply at its final value
*   - 20 mV, + 0 and + 20 mV (vsup, the vbp test device's vsupl and en's source together; the
*   filter's capacitor on vhold plays no part at DC): each unit current's supply sensitivity
*   (I(+20 mV) - I(-20 mV)) / (40 mV I(+0 mV)) in %/V, ib_cp_pct_per_v ib_v2i_pct_per_v
*   ivbp_pct_per_v, and unit_supply_pct_per_v, the largest magnitude of the three with its
*   sign. An operating point that does not hold its own supply (one that failed leaves the
*   plot before it current) stops the run with exit status 1.
* loads: each output into its consumers' own input devices: ib_cp into the pump's reference
*   diode (cells/cp.sch: MNREF 8 x 1/2 um, fed directly), ib_v2i into the
*   V2I's (cells/v2i.sch: MB 2 x 4/2 um over MSB 2 x 4/0.13 um); vbp into the gates of the
*   eight phase buffers' tails (cells/phase_buf.sch: MT, 24 vbp units each, 192 units, sources
*   and drains at their own supply, so they load vbp by their gates only) and one more unit
*   whose drain current is measured (ivbp_ua); vhold into the filter's C1 + C2 (cells/lpf.sch:
*   51.2 + 1.5 pF at tt, one cap_cmim of the same area), as during the band search.
* Digits: each figure is printed to what its convergence run supports (ngspice on this deck
*   with the header of signoff sim's run folder at tt, ss and ff and the netlist of this tree's
*   cells/bias.sch: the transient's step halved and quartered, 0.5 and 0.25 ns, on a grid of
*   the same step, with reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15). ib_cp_ua and
*   ib_v2i_ua moved by under 1e-7 uA and equal the DC operating point with en high to 4e-7
*   uA; ivbp_ua moved by under 5e-7 uA and lies within 2e-4 uA of that operating point (vbp's
*   trim loop, cells/bias.sch, is still settling by that much at ss): the three are printed to
*   0.001 uA. vhold_v moved by under 2e-7 V: printed to 0.1 mV (vhold itself is still
*   settling on its 52.7 pF there: the DC operating point lies 0.3 / 1.2 / 0.06 mV higher at
*   tt / ss / ff). bias_power_uw moved by under 1e-5 uW: printed to 0.01 uW. The operating
*   points' figures (the off state, vhold_rout_kohm) moved by under 2e-5 of themselves: printed
*   to three significant digits. The supply sensitivities, from operating points at reltol
*   1e-6, abstol 1e-15, vntol 1e-9, did not move (under 1e-5 %/V), nor with reltol 1e-8,
*   abstol 1e-17, vntol 1e-11 on those points or reltol 1e-6, abstol 1e-15, vntol 1e-9 on the
*   whole deck, at all five corners (at the kit's defaults ib_cp_pct_per_v at ss came 4e-4 %/V
*   off): printed to 0.001 %/V. t90_from_ramp_start_us is read on the run's grid, 1 ns (the
*   last sample below 90 % plus one sample): on the 0.5 and 0.25 ns grids it came 0.5 and 0.7
*   ns earlier at tt, 0 and 0.2 ns at ss and 0 at ff, so its third decimal is the grid's and
*   may move by one: it and startup_us are printed to 0.01 us. wake_us was 0.030 us at tt on
*   all three grids (0.046, 0.046 and 0.0457 at ss, 0.022 at ff): good to a few ns, printed to
*   0.1 us; no row reads it.
.options method=trap

* supplies: bias supply and a separate one for the vbp test device, both ramped 0 to vdd in 1 us
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsupl vddl 0 dc {vdd} pwl(0 0 1u {vdd})
* en: the logic's output through 1 kOhm, 10 ns edges: high with the supply, low from 4 to 5 us
* (tran); low at the DC operating point
ven ens 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 5u 0 5.01u {vdd})
ren ens en 1k

xbias en ib_cp ib_v2i vbp vhold vdd 0 bias

* consumers, each current through a 0 V ammeter: the pump's input (its reference diode) and
* the V2I's (its MSB gate at the supply)
vmcp ib_cp ncp 0
xncp ncp ncp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=8
vmv2i ib_v2i nv2i 0
xnv2i nv2i nv2i nv2is 0 sg13_lv_nmos w=4u l=2u ng=2 m=2
xnv2is nv2is vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2
* the eight phase buffers' tails on vbp (gates only), and one unit measured
xpvbl vddl vbp vddl vddl sg13_lv_pmos w=4u l=1u ng=2 m=192
xpvb dvb vbp vddl vddl sg13_lv_pmos w=4u l=1u ng=2
vmvb dvb nvb 0
xnvb nvb nvb 0 0 sg13_lv_nmos w=2u l=1u ng=1
* loop filter load on vhold (C1 + C2, 52.7 pF at 1.5 fF/um2), and a test current (0 but in
* the last operating point)
xcf vhold 0 cap_cmim w=187u l=187u
ivh vhold 0 dc 0

.control
set num_threads=1
* en low, supply on: the power-down operating point
op
let ib_cp_off_ua = i(vmcp)*1e6
let ib_v2i_off_ua = i(vmv2i)*1e6
let ivbp_off_ua = i(vmvb)*1e6
let bias_off_power_uw = -i(vsup)*v(vdd)*1e6
* start-up from all nodes at 0, then steady state; figures from a 1 ns uniform grid
* (vector arithmetic, no meas, so that the log holds the figures only)
tran 1n 7u uic
let pbias = -i(vsup)*v(vdd)
linearize i(vmcp) i(vmv2i) i(vmvb) v(vhold) v(vdd) pbias
* steady state: samples 3500 to 4000 are 3.5 us to 4 us
let ib_cp_ua = mean(i(vmcp)[3500,4000])*1e6
let ib_v2i_ua = mean(i(vmv2i)[3500,4000])*1e6
let ivbp_ua = mean(i(vmvb)[3500,4000])*1e6
let vhold_v = mean(v(vhold)[3500,4000])
let bias_power_uw = mean(pbias[3500,4000])*1e6
* start-up: the last time ib_cp is below 90 % of its final value, counted from the end of
* the ramp (1 us); 0 if ib_cp was already above 90 % when the supply arrived
let below = i(vmcp)[0,3500] lt (0.9e-6*ib_cp_ua)
let t90_from_ramp_start_us = (vecmax(time[0,3500]*below) + 1e-9)*1e6
let startup_us = t90_from_ramp_start_us - 1
if startup_us < 0
  let startup_us = 0
end
* wake: the last time after 5 us (sample 5000) that ib_cp is below 90 % of its steady value
let wbelow = i(vmcp)[5000,7000] lt (0.9e-6*ib_cp_ua)
let wake_us = (vecmax(time[5000,7000]*wbelow) + 1e-9 - 5e-6)*1e6
* vhold's output resistance: en high, DC, then 1 uA drawn from vhold
let vdd_final = v(vdd)[3900]
set sup_v0s = "$&vdd_final"
alter ven dc = $&vdd_final
op
let vh0 = v(vhold)
set vh0s = $&vh0
alter ivh dc = 1e-6
op
let vhold_rout_kohm = ($vh0s - v(vhold))/1e-6/1e3
set vh_plot = $curplot
* supply sensitivity of each unit current: en high, nothing drawn from vhold, three DC
* operating points with the supply (vsup, the vbp test device's vsupl and en's source ven
* together) at its final value - 20 mV, + 0 and + 20 mV; each point's plot is checked to hold
* its own supply (an operating point that fails leaves the plot before it current): the run
* stops with exit status 1 if one does not; tighter tolerances for these three points alone (at
* the kit's defaults ib_cp_pct_per_v at ss came 4e-4 %/V off: the header's Digits)
alter ivh dc = 0
option reltol=1e-6 abstol=1e-15 vntol=1e-9
set sup_pl = ( )
foreach sup_d -0.02 0 0.02
  let sup_v = $sup_v0s + $sup_d
  set sup_vs = "$&sup_v"
  alter vsup dc = $sup_vs
  alter vsupl dc = $sup_vs
  alter ven dc = $sup_vs
  op
  if abs(v(vdd) - $sup_vs) gt 1e-9
    echo "bias_op: the operating point at vdd = $sup_vs V failed"
    quit 1
  end
  let sup_icp = i(vmcp)
  let sup_iv2i = i(vmv2i)
  let sup_ivbp = i(vmvb)
  set sup_pl = ( $sup_pl $curplot )
end
set sup_pm = $sup_pl[1]
set sup_p0 = $sup_pl[2]
set sup_pp = $sup_pl[3]
let ib_cp_pct_per_v = ({$sup_pp}.sup_icp - {$sup_pm}.sup_icp)/0.04/{$sup_p0}.sup_icp*100
let ib_v2i_pct_per_v = ({$sup_pp}.sup_iv2i - {$sup_pm}.sup_iv2i)/0.04/{$sup_p0}.sup_iv2i*100
let ivbp_pct_per_v = ({$sup_pp}.sup_ivbp - {$sup_pm}.sup_ivbp)/0.04/{$sup_p0}.sup_ivbp*100
* the largest magnitude of the three, with its sign
let unit_supply_pct_per_v = ib_cp_pct_per_v
if abs(ib_v2i_pct_per_v) gt abs(unit_supply_pct_per_v)
  let unit_supply_pct_per_v = ib_v2i_pct_per_v
end
if abs(ivbp_pct_per_v) gt abs(unit_supply_pct_per_v)
  let unit_supply_pct_per_v = ivbp_pct_per_v
end
let vhold_rout_kohm = {$vh_plot}.vhold_rout_kohm
* every figure into this plot (the off state's from op1, the transient's from the linearized
* tran2, vhold_rout_kohm from its operating point's plot), then each to its digits (the
* header): a count of decimals, or 10 plus a count of significant digits; trailing zeros kept
* (the printing block: spice/print_figures.spice, after this control block)
foreach fmt_fig ib_cp_off_ua ib_v2i_off_ua ivbp_off_ua bias_off_power_uw
  let $fmt_fig = op1.$fmt_fig
end
foreach fmt_fig ib_cp_ua ib_v2i_ua ivbp_ua vhold_v bias_power_uw startup_us wake_us t90_from_ramp_start_us
  let $fmt_fig = tran2.$fmt_fig
end
compose fmt_nd values 13 13 13 13 3 3 3 4 2 2 1 2 13 3 3 3 3
set fmt_figs = ( ib_cp_off_ua ib_v2i_off_ua ivbp_off_ua bias_off_power_uw ib_cp_ua ib_v2i_ua ivbp_ua vhold_v bias_power_uw startup_us wake_us t90_from_ramp_start_us vhold_rout_kohm ib_cp_pct_per_v ib_v2i_pct_per_v ivbp_pct_per_v unit_supply_pct_per_v )
.endc
.include $ROOT/spice/print_figures.spice
.control
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
