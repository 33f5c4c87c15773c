cp_match: charge pump UP/DN matching, leakage and net charge over the control window
* measures: icp_up_ua, icp_dn_ua (out = 0.575 V, N = 12), icp8_ua (mean of UP and DN at 0.575 V, N = 8),
*   mismatch_pct (worst |UP - DN| / DN over out = 0.35 .. 0.80 V, N = 12 and N = 8),
*   net_on_na (worst |net| with UP and DN both on, both N), leak_na (worst |net| with both off, both N),
*   leak_en0_na (worst |i(out)| with en = 0), qnet_fc (net charge into out per 50 MHz cycle with UP and DN
*   pulsed together for the PFD's reset width, out = 0.575 V, N = 12).
* Stimulus: ibias from a 20 uA bench current source; up/upb/dn/dnb from kit inverters (up two stages,
*   upb three stages from the same command, as in the PFD); icp3..icp0 and en through 1 kOhm from bench sources;
*   out held by a voltage source (the loop filter's place). UP current = current into that source.
* Pulse width tw: the PFD's up/dn overlap at the typical corner (benches/pfd_reset.sp, reset_pulse_ps).

.param tw=410p
.param tedge=50p

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

* UP and DN commands (dc levels for the sweeps, pulses for the transient)
Vsu su 0 dc 0 pulse(0 {vdd} 2n {tedge} {tedge} {tw} 20n)
Vsd sd 0 dc 0 pulse(0 {vdd} 2n {tedge} {tedge} {tw} 20n)
Rsu su sui 1k
Rsd sd sdi 1k
XU1 sun sui vdd 0 sg13g2_inv_1
XU2 up sun vdd 0 sg13g2_inv_1
XU3 sup sun vdd 0 sg13g2_inv_1
XU4 upb sup vdd 0 sg13g2_inv_1
XD1 sdn sdi vdd 0 sg13g2_inv_1
XD2 dn sdn vdd 0 sg13g2_inv_1
XD3 sdp sdn vdd 0 sg13g2_inv_1
XD4 dnb sdp vdd 0 sg13g2_inv_1
* the pfd's output inverters see a similar second gate load: a kit inverter on each line
XLU1 nc1 up vdd 0 sg13g2_inv_1
XLU2 nc2 upb vdd 0 sg13g2_inv_1
XLD1 nc3 dn vdd 0 sg13g2_inv_1
XLD2 nc4 dnb vdd 0 sg13g2_inv_1

* leg code N = 12 (icp3 icp2 = 1), en = 1
V3 c3 0 {vdd}
V2 c2 0 {vdd}
V1 c1 0 0
V0 c0 0 0
Ven cen 0 {vdd}
R3 c3 icp3 1k
R2 c2 icp2 1k
R1 c1 icp1 1k
R0 c0 icp0 1k
Ren cen en 1k

Vout out 0 dc 0.575

Xdut up upb dn dnb icp3 icp2 icp1 icp0 en ibias out vdd 0 cp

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

* figures (index 9 of the sweep is out = 0.575 V)
let icp_up_ua = dc1.up12[9] * 1e6
let icp_dn_ua = dc2.dn12[9] * 1e6
let icp8_ua = 0.5 * (dc5.up8[9] + dc6.dn8[9]) * 1e6
let mm12 = vecmax(abs(dc1.up12 - dc2.dn12) / dc2.dn12)
let mm8 = vecmax(abs(dc5.up8 - dc6.dn8) / dc6.dn8)
let mismatch_pct = 100 * max(mm12, mm8)
let leak_na = 1e9 * max(vecmax(abs(dc3.off12)), vecmax(abs(dc7.off8)))
let net_on_na = 1e9 * max(vecmax(abs(dc4.on12)), vecmax(abs(dc8.on8)))
let leak_en0_na = 1e9 * vecmax(abs(offen))

* a sweep that did not run leaves a short vector: no figures then
let nok = (length(dc1.up12) eq 19) and (length(dc6.dn8) eq 19) and (length(offen) eq 19)
set sweeps_ok = "$&nok"
set f1 = "$&icp_up_ua"
set f2 = "$&icp_dn_ua"
set f3 = "$&icp8_ua"
set f4 = "$&mismatch_pct"
set f5 = "$&net_on_na"
set f6 = "$&leak_na"
set f7 = "$&leak_en0_na"

* ---- net charge per cycle: UP and DN pulsed together, N = 12, out = 0.575 V ----
alter Ven dc = $vh
alter Vsu dc = 0
alter Vsd dc = 0
* saved from 40 ns: three whole cycles (pulses at 42, 62 and 82 ns) after the start-up cycles
tran 2p 100n 40n
let qrun = integ(i(vout))
let qnet_fc = qrun[length(qrun) - 1] / 3 * 1e15

if $sweeps_ok = 1
  echo "icp_up_ua = $f1"
  echo "icp_dn_ua = $f2"
  echo "icp8_ua = $f3"
  echo "mismatch_pct = $f4"
  echo "net_on_na = $f5"
  echo "leak_na = $f6"
  echo "leak_en0_na = $f7"
  echo "qnet_fc = $&qnet_fc"
else
  echo "cp_match: a dc sweep is incomplete, no figures"
end
.endc
.end
