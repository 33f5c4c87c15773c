pfd_cp_offset: net charge per reference cycle of the PFD, pump and filter against the input offset
* measures: offset_zero_ps (the input offset fb - ref, fb late > 0, at which the net charge into the
*   filter per reference cycle is zero: the static phase error that the loop settles to),
*   qzero_fc (net charge per cycle at zero offset, UP > 0), gain_ua (slope of the net charge against
*   the offset: the pump current seen through the PFD), lin_fc (worst distance of a cycle's charge
*   from that line), offset_lo_ps and offset_hi_ps (the offsets swept), edge_ref_ps and edge_fb_ps
*   (10-90 % rise times at the PFD's inputs).
* Circuit: the PFD (cells/pfd.sch) drives the pump (cells/cp.sch, pump code 1100) into the loop
*   filter (cells/lpf.sch, hold off), with the loop deck's wire loads on up/upb/dn/dnb and vctrl;
*   a 0 V ammeter between the pump's out and vctrl gives the charge. The filter starts at 0.575 V,
*   near the loop's vctrl at every corner (the loop's presets at N = 12: 0.553 V tt, 0.569 V ss,
*   0.559 V ff, bench loop); it moves by under 0.3 mV over the run. The pump's 20 uA bias: a bench
*   source; its code lines: spice/pump_code.spice.
* ref: 100 ps edges through 50 ohm, as benches/loop.py.
* fb: the divider's output stage and the fb driver of spice/pll.spice. The program counter's
*   second flop (cells/dffs.sch, swallow's XF1) drives swallow's fb inverter (MPFB/MNFB, the same
*   sizes), whose output is fed back to the flop's d, so it toggles on a 100 MHz clock and fb_div
*   is a 50 MHz clock. The flop's clock and clkb come through swallow's clock inverter (MPCK/MNCK)
*   from a kit buffer on a 100 ps-edge source; its set through swallow's set inverter, released
*   by en at 1 ns (fb_div low until the first clock edge). fb_div is loaded as in the divider:
*   the counter's first flop's d (a second dffs, XF0) and 12 fF of wire to the fb driver (the
*   subcircuit fb_driver of spice/fb_driver.spice, two sg13g2_buf_1 in parallel, as xfbdrv in
*   spice/pll.spice) and its 10 fF of wire.
* Sweep: the fb clock's period is dstep/2 longer than half the reference's, so fb - ref grows by
*   dstep a reference cycle. A first short run measures the delay from the fb clock to fb; the
*   sweep then starts nwarm cycles before the offset off0. Every cycle's offset and charge are
*   measured (50 % crossings of ref and fb at the PFD's inputs; the ammeter's current integrated
*   over the reference cycle centred on the ref edge); offset_zero_ps is where the least-squares
*   line through the swept cycles crosses zero, and must lie inside the sweep.
* Time step: 10 ps at most. The fb edge is 40 ps at ff; with 20 ps the zero moved by 4.5 ps at ff;
*   with 7 ps it moved from the 10 ps figure by 0.7 ps at ff and 0.04 ps at ss (scratch runs at code
*   1100); the least-squares residual stays under 0.05 fC. A 5 ps run at ff stopped with 'timestep too
*   small' at 19.6 ns (node vvh#branch; scratch run), the 10 and 7 ps runs did not.

.param vc0=0.575
* the sweep's timing: set from the control block's constants (alterparam) before each run
.param tref=20n
.param dstep=30p
.param tclk0=7n

Vdd vdd 0 {vdd}

* reference: 100 ps edges through 50 ohm, first rising edge at 10 ns
Vref refs 0 pulse(0 {vdd} 10n 100p 100p {tref/2 - 100p} {tref})
Rref refs ref 50

* divider output stage (cells/swallow.sch): clock inverter, set inverter, the counter's second
* flop toggling through the fb inverter, and the first flop's d as fb_div's load
Vclk clks 0 pulse(0 {vdd} {tclk0} 100p 100p {tref/4 - 100p + dstep/4} {tref/2 + dstep/2})
XCB clkd clks vdd 0 sg13g2_buf_1
XMPCK clkb clkd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNCK clkb clkd 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
cw_clk clkd 0 {3f*cap_cpara}
cw_clkb clkb 0 {3f*cap_cpara}
Vrst rsts 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Rrst rsts en_div 1k
XMPST set en_div vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNST set en_div 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XF1 fbd clkd clkb en_div set q1 vdd 0 dffs
XMPFB fbd q1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNFB fbd q1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XF0 fbd clkd clkb en_div set q0 vdd 0 dffs
cw_fbd fbd 0 {12f*cap_cpara}
* fb driver next to the PFD (spice/fb_driver.spice, as spice/pll.spice's xfbdrv), the fb wire,
* and the start kicker's fb inputs (cells/ring_kick.sch, as spice/pll.spice loads fb with it; its
* timer held empty here: en_div low, vbp at vdd, ren open)
.include $ROOT/spice/fb_driver.spice
XFBD fb fbd vdd 0 fb_driver
cw_fb fb 0 {12f*cap_cpara}
Xkick fb 0 0 ren_open vdd vdd 0 ring_kick

Xpfd ref fb up upb dn dnb vdd 0 pfd
cw_up up 0 {4f*cap_cpara}
cw_upb upb 0 {4f*cap_cpara}
cw_dn dn 0 {4f*cap_cpara}
cw_dnb dnb 0 {4f*cap_cpara}

* pump: 20 uA bias; code 1100 (the code for every N, cells/lpf.sch), enabled, through 1 kohm
* (spice/pump_code.spice)
Iref vdd ibias 20u
.include $ROOT/spice/pump_code.spice
Xcp up upb dn dnb icp3 icp2 icp1 icp0 en ibias out vdd 0 cp

* ammeter, filter (hold off: hold low, holdb high), vhold from a bench source
Vq out vctrl 0
Vhd hold 0 0
Vhb holdb 0 {vdd}
Vvh vhold 0 {0.479*vdd}
Xlpf vctrl hold holdb vhold 0 lpf
cw_vctrl vctrl 0 {30f*cap_cpara}
.ic v(vctrl)={vc0} v(xlpf.nrc)={vc0}

.options method=trap
.control
set num_threads=1
* sweep constants: reference period, offset step a cycle, first swept offset, warm-up cycles,
* swept cycles
let tref = 20e-9
let dstep = 30e-12
let off0 = -90e-12
let nwarm = 1
let nsw = 7
let ncyc = nwarm + nsw
set s_tref = "$&tref"
set s_dstep = "$&dstep"
alterparam tref = $s_tref
alterparam dstep = $s_dstep
alterparam tclk0 = 7e-9
reset
* ---- the delay from the fb clock's edge to fb at the PFD ----
save v(ref) v(fb) v(clkd) v(vdd)
tran 5p 12n
let vh = 0.5 * v(vdd)[0]
let th = $&vh
meas tran tck when v(clkd)=$&th rise=1 td=6n
meas tran tfb0 when v(fb)=$&th rise=1 td=6n
let dfb = tfb0 - tck
* the clock's edge that makes fb's first rising edge is the first after 7 ns: the one
* that clocks the flop from its reset state (Q low)
let tclk_new = 10e-9 + 50e-12 + off0 - nwarm * dstep - dfb - (tck - 7e-9)
if tclk_new < 3e-9
  let tclk_new = tclk_new + tref
end
set tc = "$&tclk_new"
alterparam tclk0 = $tc
reset

* ---- the sweep ----
save v(ref) v(fb) i(vq) v(vdd) v(vctrl)
let tstop = 10e-9 + (ncyc + 0.5) * tref
set ts = "$&tstop"
tran 10p $ts 0 10p
let vh = 0.5 * v(vdd)[0]
let th = $&vh
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]
let off = vector(nsw)
let q = vector(nsw)
let k = 0
while k < nsw
  let tw = 10e-9 + (nwarm + k) * tref - tref / 2
  meas tran tr when v(ref)=$&th rise=1 td=$&tw
  meas tran tf when v(fb)=$&th rise=1 td=$&tw
  let ta = tr - tref / 2
  let tb = tr + tref / 2
  meas tran qc integ i(vq) from=$&ta to=$&tb
  let off[k] = tf - tr
  let q[k] = qc
  let k = k + 1
end
* rise times at the PFD's inputs (last cycle)
let tw = 10e-9 + (ncyc - 1) * tref - tref / 2
meas tran r1 when v(ref)=$&vlo rise=1 td=$&tw
meas tran r2 when v(ref)=$&vhi rise=1 td=$&tw
meas tran f1 when v(fb)=$&vlo rise=1 td=$&tw
meas tran f2 when v(fb)=$&vhi rise=1 td=$&tw
let edge_ref_ps = (r2 - r1) * 1e12
let edge_fb_ps = (f2 - f1) * 1e12
* least-squares line q = a + b * off
let mo = mean(off)
let mq = mean(q)
let b = mean((off - mo) * (q - mq)) / mean((off - mo) * (off - mo))
let a = mq - b * mo
let oz = -a / b
let res = abs(q - (a + b * off))
let offset_zero_ps = oz * 1e12
let qzero_fc = a * 1e15
let gain_ua = b * 1e6
let lin_fc = vecmax(res) * 1e15
let offset_lo_ps = vecmin(off) * 1e12
let offset_hi_ps = vecmax(off) * 1e12
let inside = (oz gt vecmin(off)) and (oz lt vecmax(off)) and (b gt 0)
set ok = "$&inside"
if $ok = 1
  echo "offset_zero_ps = $&offset_zero_ps"
  echo "qzero_fc = $&qzero_fc"
  echo "gain_ua = $&gain_ua"
  echo "lin_fc = $&lin_fc"
  echo "offset_lo_ps = $&offset_lo_ps"
  echo "offset_hi_ps = $&offset_hi_ps"
  echo "edge_ref_ps = $&edge_ref_ps"
  echo "edge_fb_ps = $&edge_fb_ps"
else
  echo "pfd_cp_offset: the zero crossing is outside the sweep, the slope is not positive: no figures"
  echo "offsets (ps):"
  print off
  print q
end
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
