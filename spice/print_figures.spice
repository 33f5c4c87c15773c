* print_figures: a control block that prints a deck's figures to their digits, each as
* "name = value" (the line that signoff judges), with trailing zeros kept. Control code, not a
* circuit: a whole .control ... .endc block, which ngspice runs after the deck's own control
* block when the deck includes this file after it (ngspice runs a deck's control blocks in
* their order; signoff writes this file's lines into its run's deck where the .include stands).
*
* A deck sets, at the end of its own control block:
*   fmt_nd    a vector, one entry a figure: a count of decimals (0 .. 9), or 10 plus a count
*             of significant digits (13: three significant digits; a figure with more integer
*             digits than that keeps them all, with no decimals)
*   fmt_figs  a list of the figures' names, in fmt_nd's order: set fmt_figs = ( a b c ); each
*             a vector of the current plot
* then closes it (.endc), includes this file, and opens a last control block for its usage
* line. The figure is rounded to its digits (nint of |x| scaled), so that the log holds the
* figure at those digits only; a figure that rounds to zero is printed without its sign.
* Included by: benches/bias_op.sp, benches/pfd_pulse.sp.
.control
let fmt_j = 0
foreach fmt_fig $fmt_figs
  let fmt_x = $fmt_fig
  let fmt_d = fmt_nd[fmt_j]
  let fmt_j = fmt_j + 1
  if fmt_d gt 9
    let fmt_g = fmt_d - 10
    let fmt_d = 0
    if fmt_x ne 0
      let fmt_d = fmt_g - 1 - floor(log10(abs(fmt_x)))
    end
    if fmt_d lt 0
      let fmt_d = 0
    end
  end
  let fmt_sc = 1
  let fmt_q = 0
  while fmt_q lt fmt_d
    let fmt_sc = fmt_sc * 10
    let fmt_q = fmt_q + 1
  end
  let fmt_k = nint(abs(fmt_x) * fmt_sc)
  let fmt_ki = floor(fmt_k / fmt_sc)
  let fmt_kf = fmt_k - fmt_sc * fmt_ki
  set fmt_s = ""
  if (fmt_x lt 0) and (fmt_k gt 0)
    set fmt_s = "-"
  end
  set fmt_a = "$&fmt_ki"
  if fmt_d gt 0
    set fmt_p = ""
    let fmt_lim = fmt_sc / 10
    while (fmt_kf lt fmt_lim) and (fmt_lim gt 1)
      set fmt_p = "{$fmt_p}0"
      let fmt_lim = fmt_lim / 10
    end
    set fmt_b = "$&fmt_kf"
    echo "$fmt_fig = {$fmt_s}{$fmt_a}.{$fmt_p}{$fmt_b}"
  else
    echo "$fmt_fig = {$fmt_s}{$fmt_a}"
  end
end
.endc
