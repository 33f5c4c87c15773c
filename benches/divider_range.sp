divider_range: Urtide divider counts right at every N over 300 MHz to 3 GHz, with 10 % margin
* measures: for each N = 8..12, the fb periods from the first fb edge after en rises, each held to N
*   input periods (within a quarter input period: a miscount is a whole one), at three input
*   frequencies: 0.3 GHz (the first period), 50*N, the locked VCO (the first period; the first two at
*   N = 12), and 3.3 GHz, the top of the range with 10 % margin (the first two periods: the second is
*   the steady state, preceded by a whole period).  Prints, in MHz, nNN_fmax_ok_mhz: the highest
*   tested frequency up to which every tested frequency divided right (0 if 300 MHz fails), and
*   fmax_ok_mhz, the least of them (3300: right at all three); at 600 MHz with N = 12: fb_high_ns (fb
*   high time in the second period), fb_first_ns (first fb rising edge after en crosses vdd/2),
*   divider_power_uw (the divider's own supply over the two fb periods).
* Why these points: a miscount from timing (the modulus control, the counters' paths, the
*   prescaler's charging) comes as the input gets faster, where every path has less time, and one
*   from the prescaler's dynamic nodes leaking as it gets slower, where they hold longest; so the low
*   end of the range, the locked VCO and the margin point bound it.  A scratch run of this deck with
*   the list widened to 0.3, 50*N, 1.0, 1.5, 2.0, 2.5, 3.0, 3.3, 3.45 and 3.5 GHz, both periods
*   checked at each: every point counted right at every N up to 3.5 GHz at tt and
*   ff, and up to 3.45 GHz at ss, where 3.5 GHz miscounts at N = 9 to 11 (the prescaler's limit: its
*   header).
*   One period is not enough near the limit: the first version of the counters (six kit flops), run
*   in a scratch copy of this deck at ss, counted its first period right at 3.3 GHz and its second
*   wrong at N = 9 and 10.
* Stimulus: a pulse source with 60 ps edges through 50 ohm into two sg13g2_inv_2 (the phase buffer's
*   rail-to-rail output stage stands in as the driver); en from a kit inverter; s2..s0 through 1 kohm
*   (static register bits).  Load: 10 fF of fb route and the PFD's sg13g2_dfrbp_1 clock pin.
* Cells: tspc_presc and swallow (with its flops dffs and dff), through spice/divider.spice.
* Run: signoff sim signoff/urtide.toml divider_range --corner tt (also ss, ff).
* Limits are counts: tran step at most 1/20 of the input period (1/10 moved the ss limit: N = 11 then
*   passed 3.5 GHz); en rises 0.3 ns + 1.3 input periods
*   in; each run stops 10 input periods plus the checked fb periods after that (the first fb edge
*   came within 7 input periods of en in scratch runs at every corner, N and frequency of this list).

.include $ROOT/spice/divider.spice

.param fin=600e6 sv2=1 sv1=0 sv0=0
.param ten={0.3n + 1.3/fin}
.options method=trap

* supplies: drivers and load apart from the divider, so its power is its own
vdrv vdrv 0 {vdd}
vdiv vdiv 0 {vdd}

* clock: real edges, real source impedance, kit inverters as the phase buffer's output stage
vclk ck0 0 pulse(0 {vdd} {0.5/fin} 60p 60p {0.5/fin-60p} {1/fin})
rclk ck0 ck0r 50
xck1 ck1 ck0r vdrv 0 sg13g2_inv_2
xck2 clk ck1 vdrv 0 sg13g2_inv_2

* enable from a kit inverter (the logic's output), rising at ten
ven enb0 0 pulse({vdd} 0 {ten} 100p 100p 1 2)
ren enb0 enb 1k
xen en enb vdrv 0 sg13g2_inv_1

* swallow count s = N - 8, static
vs2 s2r 0 {sv2*vdd}
vs1 s1r 0 {sv1*vdd}
vs0 s0r 0 {sv0*vdd}
rs2 s2r s2 1k
rs1 s1r s1 1k
rs0 s0r s0 1k

xdut clk s2 s1 s0 en fb vdiv 0 divider

* load: the fb route and the PFD's flip-flop clock pin
cw_fb fb 0 '10f*cap_cpara'
xpfd pfdq pfdqn fb vdrv vdrv vdrv 0 sg13g2_dfrbp_1

.control
set num_threads=1
set fmin_all = 1e12
set fbhighok = 0
set fbfirstok = 0
foreach n 8 9 10 11 12
  let sv = $n - 8
  let b2 = floor(sv/4)
  let b1 = floor(sv/2) - 2*floor(sv/4)
  let b0 = sv - 2*floor(sv/2)
  alterparam sv2 = $&b2
  alterparam sv1 = $&b1
  alterparam sv0 = $&b0
  let fop = 50e6*$n
  set okrun = 1
  set fmaxn = 0
  foreach f 300e6 $&fop 3.3e9
    alterparam fin = $f
    reset
    let tin = 1/$f
    let nn = $n
    * fb periods checked: the first after en; also the second (the steady state, preceded by a
    * whole period) at the margin point, where the timing is close, and in the figures' run
    let fig = (nn eq 12) and (abs($f - 600e6) lt 1e6)
    let kp = 1 + (fig or ($f gt 2.9e9))
    let tstp = tin/20
    let tstop = 0.3e-9 + (1.3 + 10 + kp*nn)*tin
    save v(fb) v(en) v(vdiv) i(vdiv)
    tran $&tstp $&tstop
    * rising and falling crossings of vdd/2, interpolated between samples
    let vth = v(vdiv)[0]/2
    let np = length(time)
    let ta = time[0,np-2]
    let tb = time[1,np-1]
    let fa = v(fb)[0,np-2]
    let fbb = v(fb)[1,np-1]
    let up = (fa lt vth) and (fbb ge vth)
    let dn = (fa ge vth) and (fbb lt vth)
    let idx = vector(length(up)) + 1
    let cup = nint(avg(up)*idx)
    let cdn = nint(avg(dn)*idx)
    let tx = ta + (vth - fa)/((fbb - fa)*(up + dn) + 1 - up - dn)*(tb - ta)
    let nup = vecmax(cup)
    let ok = nup ge kp + 1
    foreach k 1 2 3
      let r$k = mean(tx*up*(cup eq $k))*length(up)
    end
    let ok = ok and (abs(r2 - r1 - nn*tin) lt 0.25*tin)
    if kp eq 2
      let ok = ok and (abs(r3 - r2 - nn*tin) lt 0.25*tin)
    end
    if ok
      if $okrun = 1
        set fmaxn = $f
      end
    else
      set okrun = 0
    end
    if fig
      * fb high time: second rising edge to the second falling edge (fb starts low)
      let f2 = mean(tx*dn*(cdn eq 2))*length(dn)
      let hi = (f2 - r2)*1e9
      let hiok = ok and (f2 gt r2) and (f2 lt r3)
      set fbhigh = $&hi
      set fbhighok = $&hiok
      * first fb edge after en crosses vdd/2
      let ea = v(en)[0,np-2]
      let eb = v(en)[1,np-1]
      let eup = (ea lt vth) and (eb ge vth)
      let ecnt = nint(avg(eup)*idx)
      let tex = ta + (vth - ea)/((eb - ea)*eup + 1 - eup)*(tb - ta)
      let te1 = mean(tex*eup*(ecnt eq 1))*length(eup)
      let lat = (r1 - te1)*1e9
      let latok = ok and (vecmax(ecnt) eq 1) and (te1 gt 0)
      set fbfirst = $&lat
      set fbfirstok = $&latok
      * divider supply power over two whole fb periods (edge 1 to edge 3), trapezoid rule
      let ia = i(vdiv)[0,np-2]
      let ib = i(vdiv)[1,np-1]
      let win = (ta ge r1) and (tb le r3)
      let charge = mean((ia + ib)/2*(tb - ta)*win)*length(win)
      let pw = -charge*2*vth/(r3 - r1)*1e6
      set divpower = $&pw
    end
  end
  let fm = $fmaxn/1e6
  if $n < 10
    echo "n0{$n}_fmax_ok_mhz = $&fm"
  else
    echo "n{$n}_fmax_ok_mhz = $&fm"
  end
  if $fmaxn < $fmin_all
    set fmin_all = $fmaxn
  end
end
let fm = $fmin_all/1e6
echo "fmax_ok_mhz = $&fm"
if $fbhighok = 1
  echo "fb_high_ns = $fbhigh"
end
if $fbfirstok = 1
  echo "fb_first_ns = $fbfirst"
  echo "divider_power_uw = $divpower"
end
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
