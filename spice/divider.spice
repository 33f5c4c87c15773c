* divider: Urtide feedback divider, N = 2P + S = 8 + s (P = 4, s = 0..4), so N = 8..12
*
* Ports, in order:
*   clk       in   full-swing VCO clock from the ninth phase_buf (ph0/ph4), 0.3 to 3 GHz
*   s2 s1 s0  in   swallow count s = 0..4 (N - 8), static between register writes; s > 4 acts as 4
*   en        in   1 = count; 0 = counters held in reset, fb low (standby)
*   fb        out  divided clock to the PFD: its rising edge is the timing edge
*   vdd vss        supplies
*
* Topology: pulse-swallow divider.  tspc_presc (cells/tspc_presc.sch) is a TSPC divide-by-2/3
* dual-modulus prescaler: mc = 1 divides by 3, mc = 0 by 2.  swallow (cells/swallow.sch) holds,
* in kit standard cells clocked by the prescaler's output, a program counter of P = 4 prescaler
* cycles (two-flop Johnson counter) and a swallow counter (thermometer shift register loaded with s
* at the program counter's terminal count) whose head is mc: in s of the four cycles the prescaler
* swallows one extra input pulse, so one fb period is 3s + 2(4 - s) = 8 + s input periods.
*
* Reasons:
* - Only the prescaler runs at the input rate, so only it is dynamic (TSPC); the counters run at
*   half the input rate or less and are static kit cells with reset (en).
* - Modulus-control timing: the counters clock on the prescaler output's rising edge (its q1 rising)
*   and the prescaler reads mc two input periods later; mc is a flop output (Q_N, the quicker one),
*   so the path is clk-to-out of the prescaler plus one clock-to-Q: 490 to 500 ps at ss (wcs
*   capacitors), inside the 667 ps window at 3 GHz; the count fails first between 3.1 and 3.2 GHz
*   at ss.  Every other counter path is one gate between flops.
* - fb is the Q of a Johnson-counter flop (clean edge, jitter of one flop), high for two prescaler
*   cycles (4 to 6 input periods), so the PFD's clock pin never sees a sliver.
* - The reset state is the terminal count, so the first clock after en rises loads s and every fb
*   period from the first fb edge on is N input periods.
*
* Wire loads (estimated), capacitors of C times cap_cpara, the kit's cparasitic corner factor (as in
* the cells, where signoff takes no cparasitic device): pout, the prescaler output to the swallow
* clock line, about 20 um: 2 fF; mc back to the prescaler, about 20 um: 2 fF.  The clock line inside swallow and
* the clock inside the prescaler are in their schematics; the fb route to the PFD belongs to the level
* that places both (the bench puts 10 fF on it).
*
* Cells: tspc_presc and swallow come from their netlists (build/cells/NAME.spice, made by
* 'make netlist'); include those, and the kit's standard cells, before this file.
* Transistors: 28 in tspc_presc, 264 in swallow (six sg13g2_dfrbp_1 of 34, three mux2 of 12,
* nand2 4, nor3 6, or2 6, a21o 8): 292.
* en is released asynchronously to clk; a release on a count edge can split the first count, but
* every counter state is legal and the swallow counter reloads each fb period, so it is right again
* within two fb periods.  During reset mc = 1 (the prescaler divides by 3), which is harmless.
* Measured by divider_range (schematic, transient): every N counts right at every tested input
* from 0.3 to 3.0 GHz at tt, ss and ff (scratch runs past the list at N = 9 and 11: tt 4.0 GHz and
* ff 4.5 GHz pass; ss fails first between 3.1 and 3.2 GHz at N = 9); at 600 MHz, N = 12: fb high
* 9.98 ns, first fb edge 9.6 to 9.9 ns after en, divider power 74 uW tt, 67 uW ss, 85 uW ff.
* Checked by: benches/divider_range.sp (count at every N from 0.3 to 3 GHz, first fb edge after en,
* fb high time and power at 600 MHz, N = 12).

.subckt divider clk s2 s1 s0 en fb vdd vss
xpresc clk mc pout vdd vss tspc_presc
xswallow pout s2 s1 s0 en mc fb vdd vss swallow
cw_pout pout vss '2f*cap_cpara'
cw_mc mc vss '2f*cap_cpara'
.ends divider
