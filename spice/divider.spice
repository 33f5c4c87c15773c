* divider: Urtide feedback divider, N = 2P + S = 8 + s (P = 4, s = 0..4), so N = 8..12
*
* Ports, in order:
*   clk       in   full-swing VCO clock: lane 0's phase_buf output clk0, 0.3 to 3 GHz
*   s2 s1 s0  in   swallow count s = 0..4 (N - 8), static between register writes; s > 4 acts as 4
*   en        in   1 = count; 0 = counters held in reset, fb low, the prescaler's dynamic nodes
*                  parked (standby and the power-down)
*   fb        out  divided clock to the PFD: its rising edge is the timing edge
*   vdd vss        supplies
*
* Topology: pulse-swallow divider.  tspc_presc (cells/tspc_presc.sch) is a TSPC divide-by-2/3
* dual-modulus prescaler: mc = 1 divides by 3, mc = 0 by 2.  swallow (cells/swallow.sch) holds, in
* static CMOS clocked by the prescaler's output, a program counter of P = 4 prescaler cycles (a
* two-flop Johnson counter) and the swallow count: at every count edge a decision flop loads whether
* s is above the threshold that the program counter's state stands for (0, 2, 3, 1 over the four
* states), and its output is mc, so s of the four cycles swallow one extra input pulse and one fb
* period is 3s + 2(4 - s) = 8 + s input periods.  The flops are the project's own leaf cells
* (cells/dffs.sch with set, cells/dff.sch without), sharing one clock inverter and one set inverter.
*
* Reasons:
* - Only the prescaler runs at the input rate, so only it is dynamic (TSPC); the counters run at
*   half the input rate or less and are static CMOS with reset (en).
* - Simulation cost: the loop is simulated whole on transistors, and its cost per Newton iteration
*   follows its MOS count.  The counters are 78 MOS (the first version, of six kit flops, three
*   mux2 and four gates: 264): the divider is 110 MOS with the prescaler's parking devices.
* - Modulus-control timing: the counters clock on the prescaler output's rising edge and the
*   prescaler reads mc two input periods later.  mc is a flop output; the decision it loads was
*   made during the previous cycle.  mc settles 344 to 403 ps after the input edge at ss (scratch
*   run of the divider_range stimulus, 3.0 GHz, N = 10), inside the 667 ps window at 3 GHz; the
*   first version took 490 to 500 ps and failed first between 3.1 and 3.2 GHz.  Now the count is
*   right up to 3.45 GHz at ss and fails first at 3.5 GHz, in the prescaler itself (its header).
* - fb is a flop output through a driver of the kit flop's Q strength (clean edge, the PFD's clock
*   pin sees the edge it saw before), high for two prescaler cycles (4 to 6 input periods).
* - The reset state is part of the counting cycle and the swallow decision is made afresh every
*   cycle, so there is nothing to load: every fb period from the first fb edge after en is N input
*   periods.  en is released asynchronously to clk; a release close to a count edge can change
*   only one counter flop at that edge (the other holds its reset value), so the counter counts
*   either that edge or the next and the periods from the first fb edge are right either way.
*   During reset the decision flop keeps loading s > 0 (mc = 1 for s > 0), which is harmless.
*
* Wire loads (estimated), capacitors of C times cap_cpara, the kit's cparasitic corner factor (as in
* the cells, where signoff takes no cparasitic device): pout, the prescaler output to the swallow
* clock line, about 20 um: 2 fF; mc back to the prescaler, about 20 um: 2 fF.  The clock lines inside
* swallow and the clock inside the prescaler are in their schematics; the fb route to the PFD belongs
* to the level that places both (the bench puts 10 fF on it).
*
* Cells: tspc_presc and swallow come from their netlists (build/cells/NAME.spice, made by
* 'make netlist'; swallow's holds dffs and dff); include those, and the kit's standard cells for
* the bench's parts, before this file.
* Transistors: 32 in tspc_presc (28, its enable inverter and two parking devices), 78 in swallow (two dffs of 20, one dff of 16, 22 in the clock,
* set and fb inverters, the decision gate and its inverter): 110.
* Measured by divider_range (schematic, transient; signoff sim signoff/urtide.toml divider_range
* --corner C): every N counts right at 0.3 GHz, at 50 N and at 3.3 GHz at tt, ss and ff; at
* 600 MHz, N = 12: fb high 9.96 ns (tt), 9.95 (ss), 9.97 (ff); first fb edge 7.1 ns (tt), 7.3 (ss),
* 7.0 (ff) after en; divider power 43 uW tt, 40 uW ss, 50 uW ff (the first version: 74 uW at tt).
* Checked by: benches/divider_range.sp (count at every N at 0.3 GHz, 50 N and 3.3 GHz, first fb edge
* after en, fb high time and power at 600 MHz, N = 12).

.subckt divider clk s2 s1 s0 en fb vdd vss
xpresc clk mc en pout vdd vss tspc_presc
xswallow pout s2 s1 s0 en mc fb vdd vss swallow
cw_pout pout vss '2f*cap_cpara'
cw_mc mc vss '2f*cap_cpara'
.ends divider
