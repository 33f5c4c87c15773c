cp_match: charge pump UP/DN matching, leakage and net charge over the control window
* measures: icp_up_ua, icp_dn_ua (out = 0.575 V, code 1100), icp8_ua (mean of UP and DN at 0.575 V, code
*   1000), mismatch_pct (worst |UP - DN| / DN over out = 0.35 .. 0.80 V, codes 1100 and 1000),
*   net_on_na (worst |net| with UP and DN both on, both codes), leak_na (worst |net| with both off, both
*   codes), leak_en0_na (worst |i(out)| with en = 0), fr_offset_mv (worst v(fr) - v(out) of the replica
*   loop over the window, code 1100, UP and DN on), qnet_fc (net charge into out per 50 MHz cycle of a
*   second pump driven by the PFD itself, ref and fb with equal edges at the same time, out = 0.575 V,
*   code 1100, the loop's: the pump's and the PFD's own share of the static phase error, without the
*   divider's edge);
*   lpf_leak_pa (worst |current| into the loop filter, cells/lpf.sch, with its hold off, vctrl swept over
*   0.35 .. 0.80 V by its own source, vhold at 0.479 vdd as the bias block gives it).
* Stimulus of the dc sweeps: ibias from a 20 uA bench current source; up/upb/dn/dnb static, from kit
*   inverters driven by bench sources through 1 kOhm (spice/pump_commands.spice); icp3..icp0 and en
*   through 1 kOhm from bench sources (spice/pump_code.spice); out held by a voltage source (the loop
*   filter's place). UP current = current into that source.
* Stimulus of qnet_fc: the PFD (cells/pfd.sch) with ref and fb each a 100 ps-edge source through 50 ohm
*   (the loop bench's reference), both rising at the same time, driving its own pump (Xdut2, same codes, its
*   own 20 uA) with the loop deck's 4 fF line loads; Xdut2's out held at 0.575 V by its own source.

Vdd vdd 0 {vdd}
* An ideal 20 uA reference, not the bias block: this bench measures the pump's own matching
* and leakage, and the bias block's corner spread (19.2 to 22.1 uA, bench bias_op; about 14
* to 31 uA at the crossings) would move every current with it. The loop benches and bench
* model feed the pump from the bias block.
Iref vdd ibias 20u

* UP and DN commands for the dc sweeps (static levels): the sources, then their resistors and
* kit inverters (spice/pump_commands.spice)
Vsu su 0 dc 0
Vsd sd 0 dc 0
.include $ROOT/spice/pump_commands.spice

* leg code N = 12 (icp3 icp2 = 1), en = 1: V3 .. V0 and Ven through 1 kohm (spice/pump_code.spice)
.include $ROOT/spice/pump_code.spice

Vout out 0 dc 0.575

Xdut up upb dn dnb icp3 icp2 icp1 icp0 en ibias out vdd 0 cp

* the PFD and a second pump for qnet_fc: ref and fb with equal edges, rising together at 10 ns
Vref refs 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vfb fbs 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref refs ref 50
Rfb fbs fb 50
Xpfd ref fb pup pupb pdn pdnb vdd 0 pfd
cw_up pup 0 {4f*cap_cpara}
cw_upb pupb 0 {4f*cap_cpara}
cw_dn pdn 0 {4f*cap_cpara}
cw_dnb pdnb 0 {4f*cap_cpara}
Iref2 vdd ibias2 20u
Vout2 out2 0 dc 0.575
Xdut2 pup pupb pdn pdnb icp3 icp2 icp1 icp0 en ibias2 out2 vdd 0 cp

* the loop filter with its hold off (hold low, holdb high), for its leakage
Vlk vlk 0 dc 0.575
Vhd hold 0 0
Vhb holdb 0 {vdd}
Vvh vhold 0 {0.479*vdd}
Xlpf vlk hold holdb vhold 0 lpf

.options method=trap
.control
set num_threads=1
op
let vdd_op = v(vdd)
set vh = "$&vdd_op"

* ---- N = 12 ----
alter Vsu dc = $vh
alter Vsd dc = 0
dc Vout 0.35 0.80 0.025
let up12 = i(vout)
alter Vsu dc = 0
alter Vsd dc = $vh
dc Vout 0.35 0.80 0.025
let dn12 = -i(vout)
alter Vsu dc = 0
alter Vsd dc = 0
dc Vout 0.35 0.80 0.025
let off12 = i(vout)
alter Vsu dc = $vh
alter Vsd dc = $vh
dc Vout 0.35 0.80 0.025
let on12 = i(vout)
let fro = v(xdut.fr) - v(out)

* ---- N = 8 ----
alter V2 dc = 0
alter Vsu dc = $vh
alter Vsd dc = 0
dc Vout 0.35 0.80 0.025
let up8 = i(vout)
alter Vsu dc = 0
alter Vsd dc = $vh
dc Vout 0.35 0.80 0.025
let dn8 = -i(vout)
alter Vsu dc = 0
alter Vsd dc = 0
dc Vout 0.35 0.80 0.025
let off8 = i(vout)
alter Vsu dc = $vh
alter Vsd dc = $vh
dc Vout 0.35 0.80 0.025
let on8 = i(vout)

* ---- en = 0 (N = 12, UP on: the worst case for a leaking UP source) ----
alter V2 dc = $vh
alter Ven dc = 0
alter Vsu dc = $vh
alter Vsd dc = 0
dc Vout 0.35 0.80 0.025
let offen = i(vout)

* ---- the filter's leakage ----
dc Vlk 0.35 0.80 0.025
let lkf = i(vlk)

* figures (index 9 of the sweep is out = 0.575 V)
let icp_up_ua = dc1.up12[9] * 1e6
let icp_dn_ua = dc2.dn12[9] * 1e6
let icp8_ua = 0.5 * (dc5.up8[9] + dc6.dn8[9]) * 1e6
let mm12 = vecmax(abs(dc1.up12 - dc2.dn12) / dc2.dn12)
let mm8 = vecmax(abs(dc5.up8 - dc6.dn8) / dc6.dn8)
let mismatch_pct = 100 * max(mm12, mm8)
let leak_na = 1e9 * max(vecmax(abs(dc3.off12)), vecmax(abs(dc7.off8)))
let net_on_na = 1e9 * max(vecmax(abs(dc4.on12)), vecmax(abs(dc8.on8)))
let leak_en0_na = 1e9 * vecmax(abs(dc9.offen))
let fr_offset_mv = 1e3 * vecmax(abs(dc4.fro))
let lpf_leak_pa = 1e12 * vecmax(abs(dc10.lkf))

* a sweep that did not run leaves a short vector: no figures then
let nok = (length(dc1.up12) eq 19) and (length(dc6.dn8) eq 19) and (length(dc9.offen) eq 19) and (length(dc10.lkf) eq 19)
set sweeps_ok = "$&nok"
set f1 = "$&icp_up_ua"
set f2 = "$&icp_dn_ua"
set f3 = "$&icp8_ua"
set f4 = "$&mismatch_pct"
set f5 = "$&net_on_na"
set f6 = "$&leak_na"
set f7 = "$&leak_en0_na"
set f8 = "$&fr_offset_mv"
set f9 = "$&lpf_leak_pa"

* ---- net charge per cycle of the PFD-driven pump, code 1100, out = 0.575 V ----
alter Ven dc = $vh
alter Vsu dc = 0
alter Vsd dc = 0
* edges at 10, 30, 50 and 70 ns: the first cycle warms up, three whole cycles from 20 to 80 ns
tran 10p 80n 0 10p
meas tran qsum integ i(vout2) from=20n to=80n
let qnet_fc = qsum / 3 * 1e15

if $sweeps_ok = 1
  echo "icp_up_ua = $f1"
  echo "icp_dn_ua = $f2"
  echo "icp8_ua = $f3"
  echo "mismatch_pct = $f4"
  echo "net_on_na = $f5"
  echo "leak_na = $f6"
  echo "leak_en0_na = $f7"
  echo "fr_offset_mv = $f8"
  echo "lpf_leak_pa = $f9"
  echo "qnet_fc = $&qnet_fc"
else
  echo "cp_match: a dc sweep is incomplete, no figures"
end
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
