phase_buf_drive: phase buffer delay, duty cycle, swing sensitivity, power and input capacitance
* measures: delay_ps duty_pct delay_swing_ps buf_power_uw cin_ff, and per case
*   delay_fF_sS_ps, duty_fF_sS_pct (F = 600 or 1500 MHz, S = 07 or 095 for a 0..0.7 V or a
*   0..0.95 V input swing: the ring nodes swing from 0 to vring, 0.74 to 0.92 V over the control
*   window and the corners, bench v2i_window), buf_power_1500_uw, cin_inn_ff.
* Four copies of phase_buf at once, each on its own supply: x1 600 MHz 0.7 V, x2 600 MHz 0.95 V,
*   x3 1.5 GHz 0.7 V, x4 1.5 GHz 0.95 V. Inputs: complementary pulses 0..swing (common mode
*   swing/2, as the ring gives), 80 ps edges, through 1 kOhm each (the ring's stage output).
*   Load: one 100 fF lane load (cap_cmim 8.1 um x 8.1 um) on each out.
*   vbp: a bench PMOS diode (sg13_lv_pmos w=4u l=1u ng=2) at 20 uA, as the bias block's MP7,
*   with a 1 pF cap_cmim to vdd that the block's vbp does not have (its 1 pF C1 sits on the
*   core's own line vbpc; vbp carries MP7 and about 60 fF of wire: cells/bias.sch), so this
*   bench holds vbp steadier than the block does; shared by the four copies; en: tied to vdd
*   (each copy on).
* Definitions (1 ps grid, windows of whole periods after 4.4 ns):
*   delay = mean time from the inp-inn crossing (rising, at the pins) to out's rising 50 % crossing;
*   duty = share of the period out spends above vdd/2; delay_ps and duty_pct are the worst
*   case (largest delay; duty farthest from 50 %); delay_swing_ps = the larger |delay(0.95 V) -
*   delay(0.7 V)| of the two frequencies; buf_power_uw = the larger of the two 600 MHz copies
*   (supply power, 100 fF load included); cin_ff = charge into inp on its rising edges / swing,
*   mean over the window, larger of the two 600 MHz copies.
.options method=trap
.param tr=80p rs=1k
.param per6=1.6667n per15=0.66667n td=0.2n

* vbp generator (bench): 20 uA into a PMOS diode, decoupled to vdd
vddb vddb 0 {vdd}
ibp vbp 0 dc 20u
xpbp vbp vbp vddb vddb sg13_lv_pmos w=4u l=1u ng=2
xcbp vddb vbp cap_cmim w=26u l=26u
* the buffers' enable, on
ven en 0 {vdd}

* copy 1: 600 MHz, 0.7 V
vdd1 vdd1 0 {vdd}
vp1 sp1 0 pulse(0 0.7 {td} {tr} {tr} {per6/2-tr} {per6})
vn1 sn1 0 pulse(0.7 0 {td} {tr} {tr} {per6/2-tr} {per6})
rp1 sp1 inp1 {rs}
rn1 sn1 inn1 {rs}
x1 inp1 inn1 out1 vbp en vdd1 0 phase_buf
xl1 out1 0 cap_cmim w=8.1u l=8.1u
* copy 2: 600 MHz, 0.95 V
vdd2 vdd2 0 {vdd}
vp2 sp2 0 pulse(0 0.95 {td} {tr} {tr} {per6/2-tr} {per6})
vn2 sn2 0 pulse(0.95 0 {td} {tr} {tr} {per6/2-tr} {per6})
rp2 sp2 inp2 {rs}
rn2 sn2 inn2 {rs}
x2 inp2 inn2 out2 vbp en vdd2 0 phase_buf
xl2 out2 0 cap_cmim w=8.1u l=8.1u
* copy 3: 1.5 GHz, 0.7 V
vdd3 vdd3 0 {vdd}
vp3 sp3 0 pulse(0 0.7 {td} {tr} {tr} {per15/2-tr} {per15})
vn3 sn3 0 pulse(0.7 0 {td} {tr} {tr} {per15/2-tr} {per15})
rp3 sp3 inp3 {rs}
rn3 sn3 inn3 {rs}
x3 inp3 inn3 out3 vbp en vdd3 0 phase_buf
xl3 out3 0 cap_cmim w=8.1u l=8.1u
* copy 4: 1.5 GHz, 0.95 V
vdd4 vdd4 0 {vdd}
vp4 sp4 0 pulse(0 0.95 {td} {tr} {tr} {per15/2-tr} {per15})
vn4 sn4 0 pulse(0.95 0 {td} {tr} {tr} {per15/2-tr} {per15})
rp4 sp4 inp4 {rs}
rn4 sn4 inn4 {rs}
x4 inp4 inn4 out4 vbp en vdd4 0 phase_buf
xl4 out4 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
tran 1p 15.4n
let p1 = -i(vdd1)*v(vdd1)
let p2 = -i(vdd2)*v(vdd2)
let p3 = -i(vdd3)*v(vdd3)
let p4 = -i(vdd4)*v(vdd4)
let iinp1 = (v(sp1) - v(inp1))/1e3
let iinp2 = (v(sp2) - v(inp2))/1e3
let iinn1 = (v(sn1) - v(inn1))/1e3
let iinn2 = (v(sn2) - v(inn2))/1e3
let dif1 = v(inp1) - v(inn1)
let dif2 = v(inp2) - v(inn2)
let dif3 = v(inp3) - v(inn3)
let dif4 = v(inp4) - v(inn4)
linearize dif1 dif2 dif3 dif4 v(out1) v(out2) v(out3) v(out4) p1 p2 p3 p4 iinp1 iinp2 iinn1 iinn2 v(vdd1)
let th = v(vdd1)[0]/2
* windows: 6 periods at 600 MHz from 4.407 ns, 15 periods at 1.5 GHz from 4.573 ns, each
* starting half a period before an input rising edge; out's window is the same one moved on by
* half a period, so every out edge pairs with its own input edge for any delay from 0 to one
* period (a delay outside that range is reported as an error)
let ia6 = 4407
let ib6 = 14407
let ia15 = 4573
let ib15 = 14573
let bad = 0
foreach k 1 2 3 4
  if $k < 3
    let ia = ia6
    let ib = ib6
    let hp = 833
  else
    let ia = ia15
    let ib = ib15
    let hp = 333
  end
  let n = ib - ia + 1
  let xall = dif$k
  let pall = p$k
  let xs = xall[ia,ib]
  let ys = v(out$k)[ia+hp,ib+hp]
  let ts = time[ia,ib]
  let us = time[ia+hp,ib+hp]
  let t0 = ts[0,n-2]
  let u0 = us[0,n-2]
  let x0 = xs[0,n-2]
  let x1 = xs[1,n-1]
  let rx = (x0 lt 0)*(x1 ge 0)
  let tx = t0 + (0 - x0)/(x1 - x0 + 1 - rx)*1e-12
  let y0 = ys[0,n-2]
  let y1 = ys[1,n-1]
  let ry = (y0 lt th)*(y1 ge th)
  let ty = u0 + (th - y0)/(y1 - y0 + 1 - ry)*1e-12
  let nx = mean(rx)*length(rx)
  let ny = mean(ry)*length(ry)
  if nx ne ny
    let bad = 1
  end
  if nx < 5
    let bad = 1
  end
  let dl$k = (mean(ry*ty) - mean(rx*tx))*length(rx)/nx*1e12
  if dl$k < 0
    let bad = 1
  end
  let du$k = mean(ys[0,n-2] gt th)*100
  let pw$k = mean(pall[ia,ib])*1e6
end
if bad > 0
  echo "Error: phase_buf_drive: an out edge is missing, or out lags inp by more than a period"
else
  let delay_f600_s07_ps = dl1
  let delay_f600_s095_ps = dl2
  let delay_f1500_s07_ps = dl3
  let delay_f1500_s095_ps = dl4
  let duty_f600_s07_pct = du1
  let duty_f600_s095_pct = du2
  let duty_f1500_s07_pct = du3
  let duty_f1500_s095_pct = du4
  let delay_ps = dl1
  if dl2 > delay_ps
    let delay_ps = dl2
  end
  if dl3 > delay_ps
    let delay_ps = dl3
  end
  if dl4 > delay_ps
    let delay_ps = dl4
  end
  let duty_pct = du1
  if abs(du2 - 50) > abs(duty_pct - 50)
    let duty_pct = du2
  end
  if abs(du3 - 50) > abs(duty_pct - 50)
    let duty_pct = du3
  end
  if abs(du4 - 50) > abs(duty_pct - 50)
    let duty_pct = du4
  end
  let delay_swing_ps = abs(dl2 - dl1)
  if abs(dl4 - dl3) > delay_swing_ps
    let delay_swing_ps = abs(dl4 - dl3)
  end
  let buf_power_uw = pw1
  if pw2 > buf_power_uw
    let buf_power_uw = pw2
  end
  let buf_power_1500_uw = pw3
  if pw4 > buf_power_1500_uw
    let buf_power_1500_uw = pw4
  end
  * input capacitance: charge into the pin while the current is positive, per period, over the swing
  let q1 = mean(iinp1[ia6,ib6]*(iinp1[ia6,ib6] gt 0))*(ib6 - ia6 + 1)*1e-12/6
  let q2 = mean(iinp2[ia6,ib6]*(iinp2[ia6,ib6] gt 0))*(ib6 - ia6 + 1)*1e-12/6
  let qn1 = mean(iinn1[ia6,ib6]*(iinn1[ia6,ib6] gt 0))*(ib6 - ia6 + 1)*1e-12/6
  let qn2 = mean(iinn2[ia6,ib6]*(iinn2[ia6,ib6] gt 0))*(ib6 - ia6 + 1)*1e-12/6
  let cin_ff = q1/0.7*1e15
  if q2/0.95*1e15 > cin_ff
    let cin_ff = q2/0.95*1e15
  end
  let cin_inn_ff = qn1/0.7*1e15
  if qn2/0.95*1e15 > cin_inn_ff
    let cin_inn_ff = qn2/0.95*1e15
  end
  print delay_ps duty_pct delay_swing_ps buf_power_uw cin_ff
  print delay_f600_s07_ps delay_f600_s095_ps delay_f1500_s07_ps delay_f1500_s095_ps
  print duty_f600_s07_pct duty_f600_s095_pct duty_f1500_s07_pct duty_f1500_s095_pct
  print buf_power_1500_uw cin_inn_ff
end
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
