pfd_reset: PFD reset pulse, up/dn widths and linearity through zero, loaded by the charge pump
* measures: reset_pulse_ps (up/dn overlap at zero phase error: the narrower of the two pulses),
*   width_skew_ps (up width minus dn width at zero phase error),
*   pfd_gain (slope of up width minus dn width against the phase error fb - ref, least squares over
*   -150 .. +150 ps in 50 ps steps; 1 is ideal), linearity_ps (worst distance of up minus dn width from
*   that line),
*   up_width_p1000_ps (up width with fb 1 ns late), dn_width_m1000_ps (dn width with fb 1 ns early).
* Stimulus: ref and fb from 100 ps-edge sources through kit buffers (real edges into the PFD).
*   ref has a 20 ns period; fb's period is 50 ps longer, so fb - ref steps by 50 ps a cycle:
*   cycle 1 (-200 ps) warms up, cycles 2 .. 8 give -150 .. +150 ps. Two more short runs (fb moved)
*   give the +-1 ns cases.
* Load: the pump itself (cells/cp.sch) at pump code 1100 (the code for every N) with its output held at
*   0.575 V, the middle of the control window, and its 20 uA bias from a bench source; the loop deck's
*   4 fF wire load on each line.
* Time step: 10 ps at most; a 5 ps run at tt moved reset_pulse_ps by 0.5 ps, pfd_gain by 0.0001 and
*   linearity_ps by 0.01 ps (scratch run).
* Widths: from the rising to the falling vdd/2 crossing of up and of dn, inside each cycle.

.param tref=20n
.param tdfb={5n - 200p}
.param tperfb={tref + 50p}

Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} 5n 100p 100p 9.9n {tref})
Vfb fbs 0 pulse(0 {vdd} {tdfb} 100p 100p 9.9n {tperfb})
XBR ref refs vdd 0 sg13g2_buf_1
XBF fb fbs vdd 0 sg13g2_buf_1

Xdut ref fb up upb dn dnb vdd 0 pfd
cw_up up 0 {4f*cap_cpara}
cw_upb upb 0 {4f*cap_cpara}
cw_dn dn 0 {4f*cap_cpara}
cw_dnb dnb 0 {4f*cap_cpara}

* the pump as the load: its 20 uA reference; code 1100 (icp3 icp2 = 1), en = 1, through 1 kohm
* (spice/pump_code.spice)
Iref vdd ibias 20u
.include $ROOT/spice/pump_code.spice
Vout out 0 dc 0.575
Xcp up upb dn dnb icp3 icp2 icp1 icp0 en ibias out vdd 0 cp

.options method=trap
.control
set num_threads=1
save v(up) v(dn) v(ref) v(fb) v(vdd)
tran 10p 170n 0 10p
let vh = 0.5 * v(vdd)[0]
let npt = 7
let off = vector(npt)
let wu = vector(npt)
let wd = vector(npt)
let k = 0
while k < npt
  * cycle k + 2: ref's edge at 5 ns + (k + 1) * 20 ns; widths looked for from 2 ns before it
  let t0 = 3e-9 + (k + 1) * 20e-9
  let th = $&vh
  meas tran tur when v(up)=$&th rise=1 td=$&t0
  meas tran tuf when v(up)=$&th fall=1 td=$&t0
  meas tran tdr when v(dn)=$&th rise=1 td=$&t0
  meas tran tdf when v(dn)=$&th fall=1 td=$&t0
  let off[k] = -150e-12 + k * 50e-12
  let wu[k] = tuf - tur
  let wd[k] = tdf - tdr
  let k = k + 1
end
let net = wu - wd
let mo = mean(off)
let mn = mean(net)
let pfd_gain = mean((off - mo) * (net - mn)) / mean((off - mo) * (off - mo))
let lin = abs(net - (mn + pfd_gain * (off - mo)))
let linearity_ps = vecmax(lin) * 1e12
let reset_pulse_ps = min(wu[3], wd[3]) * 1e12
let width_skew_ps = (wu[3] - wd[3]) * 1e12
set g1 = "$&pfd_gain"
set g2 = "$&linearity_ps"
set g3 = "$&reset_pulse_ps"
set g4 = "$&width_skew_ps"

* +-1 ns: fb 1 ns late in the first cycles, then 1 ns early
alterparam tdfb = 6n
alterparam tperfb = 20n
reset
tran 10p 30n 0 10p
let vh = 0.5 * v(vdd)[0]
let th = $&vh
meas tran tur when v(up)=$&th rise=1 td=22n
meas tran tuf when v(up)=$&th fall=1 td=22n
let up_width_p1000_ps = (tuf - tur) * 1e12
set g5 = "$&up_width_p1000_ps"
alterparam tdfb = 4n
reset
tran 10p 30n 0 10p
let vh = 0.5 * v(vdd)[0]
let th = $&vh
meas tran tdr when v(dn)=$&th rise=1 td=21n
meas tran tdf when v(dn)=$&th fall=1 td=21n
let dn_width_m1000_ps = (tdf - tdr) * 1e12
set g6 = "$&dn_width_m1000_ps"

echo pfd_gain = $g1
echo linearity_ps = $g2
echo reset_pulse_ps = $g3
echo width_skew_ps = $g4
echo up_width_p1000_ps = $g5
echo dn_width_m1000_ps = $g6
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
