ring_phases: the eight phases' spacing at the lane loads, 600 MHz, one mismatch sample
* measures: (this deck) band, vctrl_v; (its post script, benches/ring_phases.py)
*   spacing_error_ps, f_mhz and each spacing's error at the lane loads and at the ring's nodes
*
* The oscillator as spice/pll.spice builds it, with the loads its ring nodes see there: the
* subcircuits osc_core and osc_lanes of spice/ring_harness.spice. The lines between the two
* marker lines below (the harness, the sources, the two instances, the kick) are
* urtide.ring.deck_head's line for line: a deck can't import Python, so the two must agree,
* and tests/test_ring_phases.py fails when they do not (edit both together).
*
* Steps, in the control block (each a transient from the operating point, the ring kicked by
* .ic; every run's length, step and count are settings below, in periods and counts):
*  1. the band that serves 600 MHz, by urtide.ring.serving_band's rule: the bands' middles
*     (f(0.35 V) + f(0.80 V)) / 2 fall as the code rises; of the two adjacent bands whose
*     middles bracket the target, the one in which the target's vctrl, interpolated linearly
*     between the window's ends, lies nearer the middle of the window (a target above band
*     0's middle takes band 0, below band 31's band 31). The bracket is looked for from band
*     1 on (the 20 samples of `signoff sim signoff/urtide.toml ring_phases --corner tt`,
*     extracted ring, took bands 0 and 1; started at band 4 the search measured bands 4, 1
*     and 0, six runs, where two bands serve), each next band from the period interpolated
*     in the code between the nearest bands measured either side (one side only: the period
*     scaled as code + 19, the extracted ring at tt: band ends of ring_phases samples, bands
*     2, 3, 4, 6 and 15 of a sample of a CI run on an earlier phase buffer; bands 4, 1 and 0
*     of sample 1 gave 20 to 21 and 19.5); with middles that fall with the code only one
*     bracket exists, so it is the one serving_band's bisection finds. (Started at band 15
*     with code + 11, the schematic ring's, the search took five bands, ten runs, about 60 %
*     of a sample's time on the extracted ring.) Two runs a band, at the
*     window's ends, each as urtide.ring.run_block with SEARCH accuracy (4 periods after 2
*     and at least 4 ns, 20 steps a period, the halves within 1 %), with ngspice's trtol at
*     50, so that the step follows the 20 steps a period (scratch runs of an earlier cut of
*     this deck, tt, nominal devices: the band ends moved by 0.04 to 0.4 % against trtol 7,
*     far under the 4 % between bands, and the deck took 17 500 Newton iterations against
*     21 800); at most 8 bands. Each band's ends are echoed ('bandends'), and the post script checks the
*     deck's band against urtide.ring.serving_band on them.
*  2. vctrl for 600 MHz in that band: one run (TABLE accuracy: 30 steps a period, trtol 7) at
*     the straight line's vctrl between the window's ends, then the parabola through the
*     three points (urtide.ring.vctrl_for's estimate) solved for 600 MHz.
*  3. the spacing run at that vctrl: meas_settle periods of 600 MHz, then meas_periods
*     periods written (clk0..clk7 and ph0..ph7, phases.txt), meas_steps steps a period.
* The post script (benches/ring_phases.py, urtide.measure.phase_spacing) reads phases.txt:
* the 50 % crossings of clk0..clk7, the spacings clk(k+1) after clkk and clk0 after clk7,
* each minus T/8 of this run's own period; spacing_error_ps is the largest magnitude.
* Numerics: chgtol 1e-13 in every run (no rejected time points, as in the loop bench).
* Any step that fails echoes an error line and writes no phases.txt, so that the post script
* fails and no spacing figure is printed; the runs are bounded by count (maxruns).
* Accuracy and time: see the bench's entry in signoff/urtide.toml (the runs that made them).
.options method=trap rshunt=1e12
* ---- begin: the circuit of urtide.ring.deck_head (keep the two alike)
.include $ROOT/spice/ring_harness.spice
vdd vdd 0 {vdd}
* the V2I and the ring draw through this ammeter; the bias and the buffers straight from vdd
vsense vdd vdd_ro 0
ven en_src 0 {vdd}
ren en_src en 1k
vereg ereg_src 0 0
rereg ereg_src ereg 1k
vvc vc_src 0 0.35
rvc vc_src vctrl 1k
cvc vctrl 0 1p
vb0 b0_src 0 0
rb0 b0_src b0 1k
vb1 b1_src 0 0
rb1 b1_src b1 1k
vb2 b2_src 0 0
rb2 b2_src b2 1k
vb3 b3_src 0 0
rb3 b3_src b3 1k
vb4 b4_src 0 0
rb4 b4_src b4 1k
xosc vctrl en en ereg b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vring vdd_ro vdd 0 osc_core
xlanes ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vbp en vdd 0 osc_lanes
.ic v(ph0)=0 v(ph4)={0.7*vdd}
* ---- end: the circuit of urtide.ring.deck_head

.control
set num_threads=1
save v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
* ---- settings (counts, not seconds)
let ftgt = 600e6
let vlo = 0.35
let vhi = 0.80
let poff = 19
let maxbands = 8
let maxruns = 2*maxbands + 1
* the search runs' truncation-error factor (ngspice's trtol; the default 7 for the others)
let trtol_search = 50
let meas_settle = 4
let meas_periods = 4
let meas_steps = 120
* each frequency run (urtide.ring.run_block with SEARCH and TABLE accuracy): nper periods
* measured after settle_per (and at least min_settle s), halves within settle_tol; steps a
* period at most: search_steps for the band search, table_steps for the vctrl run
let nper = 4
let settle_per = 2
let min_settle = 4e-9
let settle_tol = 0.01
let search_steps = 20
let table_steps = 30
* ---- state. Every let between a tran and its 'destroy all' goes to that run's plot and
* dies with it; what a run found is carried out in control variables (set), and the state
* below (made in the const plot) is updated only after the destroy.
let fa = vector(32)*0
let fb = vector(32)*0
let seen = vector(32)*0
let lo = -1
let hi = 32
let code = 1
let nband = 0
let band = -1
let stage = 1
let j = 0
let vn = 0
let bad = 0
let nrun = 0
* no rejected time points (as in the loop bench and urtide.blocks' chained ring runs)
option chgtol=1e-13
* the supply level for the band bits, from the operating point
op
let vddx = v(vdd)
set vdd_s = $&vddx
destroy all
let vddv = $vdd_s

* ---- stage 1: band search (j = 0: vctrl 0.35 V, j = 1: 0.80 V); stage 2: vctrl steps
while (stage < 3) & (bad eq 0) & (nrun < maxruns)
  let nrun = nrun + 1
  if stage eq 1
    let cset = code
    if j eq 0
      let vset = vlo
    else
      let vset = vhi
    end
    let steps = search_steps
    * guesses: the first band's low end broad; its high end from its low end; any other
    * band from the nearest band measured, its period scaled as (code + poff)
    if nband eq 0
      let marg = 1.3
      if j eq 0
        let fe = 0.75*ftgt
        let marg = 2.0
      else
        let fe = 1.5*fa[code]
      end
    else
      let dist = 99
      let near = -1
      let k = 0
      while k < 32
        if seen[k] > 0
          if abs(k - code) < dist
            let dist = abs(k - code)
            let near = k
          end
        end
        let k = k + 1
      end
      let marg = 1.3
      if j eq 0
        let fe = fa[near]*(near + poff)/(code + poff)
      else
        let fe = fb[near]*(near + poff)/(code + poff)
      end
    end
  else
    let cset = band
    let vset = vn
    let steps = table_steps
    let fe = ftgt
    let marg = 1.1
  end
  let r = cset
  let bit0 = r - 2*floor(r/2)
  let r = floor(r/2)
  let bit1 = r - 2*floor(r/2)
  let r = floor(r/2)
  let bit2 = r - 2*floor(r/2)
  let r = floor(r/2)
  let bit3 = r - 2*floor(r/2)
  let r = floor(r/2)
  let bit4 = r - 2*floor(r/2)
  alter vb0 dc = bit0*vddv
  alter vb1 dc = bit1*vddv
  alter vb2 dc = bit2*vddv
  alter vb3 dc = bit3*vddv
  alter vb4 dc = bit4*vddv
  alter vvc dc = vset
  if stage eq 1
    set trtol_s = $&trtol_search
  else
    set trtol_s = 7
  end
  option trtol=$trtol_s
  * one frequency run (urtide.ring.run_block): 4 periods after 2 (and at least 4 ns); the
  * rising zero crossings c0..c4 of ph0 - ph4 after the settling time
  let tmax = 1/(steps*fe*marg)
  let tset = settle_per*marg/fe
  if tset < min_settle
    let tset = min_settle
  end
  let tstop = tset + (nper + 1)*marg/fe
  set tmax_s = $&tmax
  set tstop_s = $&tstop
  tran $tmax_s $tstop_s 0 $tmax_s
  let vd = v(ph0) - v(ph4)
  let nv = length(vd)
  let x0 = vd[0,nv-2]
  let x1 = vd[1,nv-1]
  let t0 = time[0,nv-2]
  let t1 = time[1,nv-1]
  let rx = (x0 lt 0)*(x1 ge 0)*(t0 ge tset)
  let tx = t0 + (0 - x0)*(t1 - t0)/(x1 - x0 + 1 - rx)
  let cr = vector(nper + 1)*0
  let prev = 0
  let kk = 0
  while kk < nper + 1
    let sel = rx*(tx gt prev)
    let cr[kk] = vecmin(tx*sel + 1*(1 - sel))
    let prev = cr[kk]
    let kk = kk + 1
  end
  let fr = nper/(cr[nper] - cr[0])
  let f1 = (nper/2)/(cr[nper/2] - cr[0])
  let f2 = (nper/2)/(cr[nper] - cr[nper/2])
  set fr_s = $&fr
  set ok_s = 1
  if cr[nper] >= 1
    set ok_s = 0
  end
  if abs(f1 - f2) > settle_tol*fr
    set ok_s = 0
  end
  destroy all
  if $ok_s eq 0
    echo "Error: ring_phases: band $&cset at $&vset V: too few crossings, or its halves differ"
    let bad = 1
  end
  let fr = $fr_s
  echo "ringrun $&cset $&vset $&fr"

  if (bad eq 0) & (stage eq 1)
    if j eq 0
      let fa[code] = fr
      let j = 1
    else
      let fb[code] = fr
      let j = 0
      let seen[code] = 1
      let nband = nband + 1
      let mid = (fa[code] + fb[code])/2
      let fac = fa[code]
      let fbc = fb[code]
      echo "bandends $&code $&fac $&fbc"
      if (fb[code] <= fa[code]) | (fa[code] <= 0)
        echo "Error: ring_phases: band $&code does not rise with vctrl"
        let bad = 1
      end
      * middles must fall with the code among the bands measured
      if lo >= 0
        if mid >= (fa[lo] + fb[lo])/2
          echo "Error: ring_phases: band middles do not fall with the code ($&lo, $&code)"
          let bad = 1
        end
      end
      if hi <= 31
        if mid <= (fa[hi] + fb[hi])/2
          echo "Error: ring_phases: band middles do not fall with the code ($&code, $&hi)"
          let bad = 1
        end
      end
      if bad eq 0
        if mid >= ftgt
          let lo = code
        else
          let hi = code
        end
        if (hi - lo eq 1) | (lo eq 31) | (hi eq 0)
          * the serving band: of lo and hi (those that exist), the one in which the
          * target's interpolated vctrl lies nearer the window's middle (the lower code
          * on a tie)
          if lo < 0
            let band = hi
          else
            if hi > 31
              let band = lo
            else
              let olo = abs(ftgt - (fa[lo] + fb[lo])/2)/(fb[lo] - fa[lo])
              let ohi = abs(ftgt - (fa[hi] + fb[hi])/2)/(fb[hi] - fa[hi])
              let band = lo
              if ohi < olo
                let band = hi
              end
            end
          end
          if (ftgt < fa[band]) | (ftgt > fb[band])
            echo "Error: ring_phases: band $&band does not hold 600 MHz"
            let bad = 1
          end
          * vctrl: first the straight line between the band's window ends
          let vn = vlo + (ftgt - fa[band])*(vhi - vlo)/(fb[band] - fa[band])
          let stage = 2
          let j = 0
        else
          if nband >= maxbands
            echo "Error: ring_phases: no band found for 600 MHz in $&maxbands bands"
            let bad = 1
          end
          * next band: the period interpolated in the code between the nearest bands
          * measured either side (one side only: scaled as code + poff), inside (lo, hi)
          if (lo >= 0) & (hi <= 31)
            let plo = 2/(fa[lo] + fb[lo])
            let phi = 2/(fa[hi] + fb[hi])
            let cn = lo + (1/ftgt - plo)*(hi - lo)/(phi - plo)
          else
            let cn = (code + poff)*mid/ftgt - poff
          end
          let cn = floor(cn + 0.5)
          if cn < lo + 1
            let cn = lo + 1
          end
          if cn > hi - 1
            let cn = hi - 1
          end
          let code = cn
        end
      end
    end
  else
    if (bad eq 0) & (stage eq 2)
      * the parabola through the window's ends and this run (urtide.ring.vctrl_for's
      * estimate, parabola_v): its vctrl for 600 MHz by Newton steps from this run's
      * vctrl; the parabola must rise over the window, and the root lie inside it
      let vm = vn
      let fm = fr
      let d1 = (fm - fa[band])/(vm - vlo)
      let d2 = ((fb[band] - fm)/(vhi - vm) - d1)/(vhi - vlo)
      let slo = d1 + d2*(vlo - vm)
      let shi = d1 + d2*(vhi - vm) + d2*(vhi - vlo)
      if (slo <= 0) | (shi <= 0)
        echo "Error: ring_phases: band $&band's frequency does not rise over the window"
        let bad = 1
      end
      let kk = 0
      while kk < 6
        let pv = fa[band] + d1*(vn - vlo) + d2*(vn - vlo)*(vn - vm)
        let dp = d1 + d2*((vn - vlo) + (vn - vm))
        let vn = vn - (pv - ftgt)/dp
        let kk = kk + 1
      end
      let pv = fa[band] + d1*(vn - vlo) + d2*(vn - vlo)*(vn - vm)
      if abs(pv - ftgt) > 1e-6*ftgt
        echo "Error: ring_phases: no vctrl for 600 MHz on band $&band's parabola"
        let bad = 1
      end
      if (vn < vlo) | (vn > vhi)
        echo "Error: ring_phases: vctrl $&vn V for 600 MHz is outside the window"
        let bad = 1
      end
      let stage = 3
    end
  end
end

if (bad eq 0) & (stage < 3)
  echo "Error: ring_phases: $&maxruns runs did not reach the spacing run"
  let bad = 1
end

* ---- stage 3: the spacing run: meas_settle periods, then meas_periods periods written
if bad eq 0
  option trtol=7
  alter vvc dc = vn
  let tmax = 1/(meas_steps*ftgt)
  let tstart = meas_settle/ftgt
  let tstop = (meas_settle + meas_periods)/ftgt
  set tmax_s = $&tmax
  set tstart_s = $&tstart
  set tstop_s = $&tstop
  tran $tmax_s $tstop_s $tstart_s $tmax_s
  set wr_singlescale
  set wr_vecnames
  wrdata phases.txt v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  let vctrl_v = vn
  print band vctrl_v
end
* the run's usage, its last control line: CPU and wall time of this ngspice (urtide.usage)
shell python3 $ROOT/urtide/usage.py ngspice
.endc
.end
