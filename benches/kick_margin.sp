kick_margin: the start kicker's timer against the slowest fb that the loop runs at
* measures: kick_false (runs in which the kicker fired while fb ran at the slowest frequency of
*   the search or of a lost reference: 16 MHz and 11 MHz, see below), kick_stopped (runs in
*   which it fired with fb stopped, high and low: the answer this bench must see, 2), and per
*   run ren_min_F_v, the lowest level of the kicker's ren output over the window (F = 16, 11, 8,
*   stopped high 0h, stopped low 0l); kick_8mhz (1 when it fired at 8 MHz: the margin, no row).
* Why these frequencies (N = 12, the slowest fb; model/params, the committed ring curves):
*   - the search holds vctrl at vhold, where band 31, the slowest, runs at 16.0 MHz x 12 at
*     ss_cold (24.5 / 20.1 / 31.5 / 36.2 MHz x 12 at tt / ss / ff / ff_hot);
*   - a lost reference: the watchdog holds vctrl at vhold too, the band kept: the same 16 MHz;
*   - in TRACK vctrl moves over the control window: band 31 at its bottom, 0.35 V, runs at about
*     130 MHz at ss_cold (bench ring_bands), fb 11 MHz; the search never leaves the loop there
*     (no target lies in band 31), so 11 MHz bounds fb from below in operation.
*   8 MHz is printed as the margin; fb stopped is the kicker's purpose.
* Circuit: the kicker (cells/ring_kick.sch) with the bias block (cells/bias.sch) from its own
*   start, which sets its timer current through vbp; vbp carries the eight phase buffers' tails
*   (8 x 24 units, gates only, as in the loop); ren drives the ring's enable inverter (1 um /
*   0.5 um, as the ring's) ; en_div rises at 1.5 us, the bias settled; fb from a source
*   through 100 ohm (the fb driver's output, spice/fb_driver.spice), 100 ps edges, its first
*   rising edge at 1.55 us; en_ring high. Window: 1.6 to 4.6 us, three microseconds, ten times
*   the slowest corner's timer (390 ns at ss_cold, cells/ring_kick.sch).
* Each run keeps the sample's mismatch (alterparam and reset).
.options method=trap rshunt=1e12
.param tfb=62.5n tfirst=1.55u

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_v2i vbp vhold vdd 0 bias
* the bias's loads: the pump's and the V2I's input diodes, the buffers' tails on vbp, the
* filter on vhold
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=8
xmv2i ib_v2i ib_v2i 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=2
xpvbl vdd vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=192
xcf vhold 0 cap_cmim w=187u l=187u

vendiv endiv 0 pwl(0 0 1.5u 0 1.5001u {vdd})
vring enring 0 {vdd}
vfb fbs 0 pulse(0 {vdd} {tfirst} 100p 100p {tfb/2-100p} {tfb})
rfb fbs fb 100
xk fb endiv enring ren vbp vdd 0 ring_kick
* the ring's enable inverter as ren's load
xlp renb ren vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln renb ren 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
let kick_false = 0
let kick_stopped = 0
let kick_8mhz = 0
let ren_min_16_v = 0
let ren_min_11_v = 0
let ren_min_8_v = 0
let ren_min_0h_v = 0
let ren_min_0l_v = 0
* runs 1 to 5: fb at 16, 11 and 8 MHz, then stopped high (one edge, a period far past the
* window) and stopped low (its first edge past the window)
foreach run 1 2 3 4 5
  if $run eq 1
    alterparam tfb = 62.5n
  end
  if $run eq 2
    alterparam tfb = 90.91n
  end
  if $run eq 3
    alterparam tfb = 125n
  end
  if $run eq 4
    alterparam tfb = 100u
  end
  if $run eq 5
    alterparam tfirst = 50u
  end
  reset
  tran 0.5n 4.6u 0 1n
  meas tran rmin min v(ren) from=1.6u to=4.6u > /dev/null
  meas tran vsup avg v(vdd) from=1.6u to=4.6u > /dev/null
  let fired = rmin lt 0.5 * vsup
  if $run eq 1
    let ren_min_16_v = rmin
    let kick_false = kick_false + fired
  end
  if $run eq 2
    let ren_min_11_v = rmin
    let kick_false = kick_false + fired
  end
  if $run eq 3
    let ren_min_8_v = rmin
    let kick_8mhz = fired
  end
  if $run eq 4
    let ren_min_0h_v = rmin
    let kick_stopped = kick_stopped + fired
  end
  if $run eq 5
    let ren_min_0l_v = rmin
    let kick_stopped = kick_stopped + fired
  end
end
compose fmt_nd values 0 0 0 2 2 2 2 2
set fmt_figs = ( kick_false kick_stopped kick_8mhz ren_min_16_v ren_min_11_v ren_min_8_v ren_min_0h_v ren_min_0l_v )
.endc
.include $ROOT/spice/print_figures.spice
.control
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
