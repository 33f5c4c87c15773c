bias_op: beta-multiplier bias, supply-ramp start-up and operating points
* measures: ib_cp_ua ib_v2i_ua ivbp_ua vhold_v bias_power_uw startup_us (supply ramp 0 to vdd
*   in 1 us from all nodes at 0, en following the supply; steady state over 3.5 to 4 us);
*   wake_us (en low from 4 to 5 us, then high: time from en's rise at 5 us to ib_cp at 90 %);
*   t90_from_ramp_start_us (the same crossing counted from the ramp's start); with en low, at
*   the DC operating point: ib_cp_off_ua ib_v2i_off_ua ivbp_off_ua bias_off_power_uw; with en
*   high, two DC operating points 1 uA apart drawn from vhold: vhold_rout_kohm
* loads: each output into its consumers' own input devices: ib_cp into the pump's enable
*   switch and reference diode (cells/cp.sch: MNS 2/0.13 um, MNREF 8 x 1/2 um), ib_v2i into the
*   V2I's (cells/v2i.sch: MB 2 x 4/2 um over MSB 2 x 4/0.13 um); vbp into the gates of the
*   eight phase buffers' tails (cells/phase_buf.sch: MT, 12 vbp units each, 96 units, sources
*   and drains at their own supply, so they load vbp by their gates only) and one more unit
*   whose drain current is measured (ivbp_ua); vhold into the filter's C1 + C2 (cells/lpf.sch:
*   51.2 + 1.5 pF at tt, one cap_cmim of the same area), as during the band search.
* Convergence (a scratch copy of this deck as the clean-clone CI of dbbc5d3 ran it, with a
*   largest step of 0.25 ns and reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15, at tt,
*   ss and ff): ib_cp_ua moved by under 1e-8 of itself and t90_from_ramp_start_us not at all
*   (it lies on the 1 ns grid of the figures, so its third decimal is that grid); wake_us
*   moved from 0.051 to 0.028 us at tt (0.132 to 0.130 at ss, 0.019 at ff both times): it is
*   good to a few tens of ns only, and no row reads it.
.options method=trap

* supplies: bias supply and a separate one for the vbp test device, both ramped 0 to vdd in 1 us
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsupl vddl 0 dc {vdd} pwl(0 0 1u {vdd})
* en: the logic's output through 1 kOhm, 10 ns edges: high with the supply, low from 4 to 5 us
* (tran); low at the DC operating point
ven ens 0 dc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 5u 0 5.01u {vdd})
ren ens en 1k

xbias en ib_cp ib_v2i vbp vhold vdd 0 bias

* consumers, each current through a 0 V ammeter: the pump's input (switch on: gate at the
* supply) and the V2I's (its MSB gate at the supply)
vmcp ib_cp ncp 0
xncps ncp vdd ncpd 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xncp ncpd ncpd 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=8
vmv2i ib_v2i nv2i 0
xnv2i nv2i nv2i nv2is 0 sg13_lv_nmos w=4u l=2u ng=2 m=2
xnv2is nv2is vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2
* the eight phase buffers' tails on vbp (gates only), and one unit measured
xpvbl vddl vbp vddl vddl sg13_lv_pmos w=4u l=1u ng=2 m=96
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
print ib_cp_off_ua ib_v2i_off_ua ivbp_off_ua bias_off_power_uw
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
print ib_cp_ua ib_v2i_ua ivbp_ua vhold_v bias_power_uw startup_us wake_us t90_from_ramp_start_us
* vhold's output resistance: en high, DC, then 1 uA drawn from vhold
let vdd_final = v(vdd)[3900]
alter ven dc = $&vdd_final
op
let vh0 = v(vhold)
set vh0s = $&vh0
alter ivh dc = 1e-6
op
let vhold_rout_kohm = ($vh0s - v(vhold))/1e-6/1e3
print vhold_rout_kohm
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
