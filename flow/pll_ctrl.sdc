# pll_ctrl: timing constraints for the stock OpenROAD flow and for the figures of
# flow/run.py (read from the project's root). Units: ns, pF, kohm (the kit's Liberty).
# The clock domains and the crossing scheme are those of rtl/pll_ctrl.sv's header
# ("clocks and resets"): the exceptions below sit exactly on its synchronisers.

# Port budgets count from the registers' mean clock arrival once the tree is built
# (at_mean_arrival: '-clock CLK' before the tree, '-clock CLK -reference_pin PIN' after it).
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------ clocks
# clk_ref: the 50 MHz reference (20 ns).
set ref_period 20.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fb: the divider's output at its fastest, the ring's fastest band divided by N = 8. The
# largest ring frequency in the project's records: 2.29 GHz, band 0 at the supply by the
# loop model's straight-line extension past the control window at ff, and 1.68 GHz at the
# window's top, 0.8 V (rtl/pll_ctrl.sv's header, band search: bench model's ring runs on
# the block schematics, before the ring was drawn and extracted). The extracted ring runs
# 1060 MHz in band 0 at the top of the V2I's window at ff (bench ring_core, fmax_b00_mhz =
# 1060.5 at 1.225 mA: `signoff sim signoff/ring.toml ring_core --corner ff`).
# 2.29 GHz / 8 = 286 MHz; with margin, 333 MHz (3.0 ns): 16 % over that, 2.5 times the
# extracted ring's 133 MHz.
set fb_period 3.0
create_clock -name fb -period $fb_period [get_ports fb]

# Reference jitter and the ring's own jitter are picoseconds; the uncertainty leaves room
# for them and for the flow's estimate of the routed tree.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The specification's 5 % derate, early and late, on cells and nets, in the flow's repair
# as in the figures.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- drivers and loads
# clk_ref: the IP's reference input, fed through 50 ohm with 100 ps edges (the loop
# bench's reference source, benches/loop.py), shared with the PFD's ref input. No kit cell
# is as strong as 50 ohm; the strongest kit buffer stands for it.
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk_ref]
# fb: the PLL's fb driver, two sg13g2_buf_1 in parallel next to the PFD (spice/pll.spice's
# xfbdrv, spice/fb_driver.spice): the drive of one sg13g2_buf_2.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports fb]
# rst_n and the register interface: the host's registers outside the IP, clocked by
# clk_ref; a drive-2 kit buffer stands for each bus line's driver.
set reg_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $reg_inputs

# Loads: each analog input that an output drives, as its effective capacitance (the
# charge that a 0 to 1.2 V step of 100 ps puts into it, over 1.2 V), plus 20 fF of wire
# across the PLL's floorplan (about 250 um x 200 um at 0.08 fF/um, spice/pll.spice's
# estimate), rounded up to 1 fF. The charges: a scratch ngspice deck of the blocks'
# schematics (build/cells of make netlist, build/ring/ring.spice), tt, 27 C, the other nets
# of each block held at their operating levels.
#   band4..band0: the eight band banks' switch gates (NMOS 12 / 6 / 3 / 1.5 / 0.75 um by
#     0.13 um in each bank, and a 0.15 um PMOS plate hold; cells/band_bank.sch):
#     155.6 / 89.2 / 45.2 / 23.3 / 12.3 fF
set_load 0.176 [get_ports {band[4]}]
set_load 0.110 [get_ports {band[3]}]
set_load 0.066 [get_ports {band[2]}]
set_load 0.044 [get_ports {band[1]}]
set_load 0.033 [get_ports {band[0]}]
#   icp3..icp0: in the pump, a kit inverter and two 0.5 um leg switches each (cells/cp.sch):
#   5.3 fF
set_load 0.026 [get_ports {icp[*]}]
#   s2..s0: the swallow counters' count inputs (cells/swallow.sch): 2.4 fF at most
set_load 0.023 [get_ports {s[*]}]
#   hold: the filter's hold switch and the kit inverter that makes holdb (cells/lpf.sch,
#   spice/pll.spice): 6.4 fF
set_load 0.027 [get_ports hold]
#   en_cp: the pump's and its two amplifiers' enables (cells/cp.sch, cp_amp.sch): 23.4 fF;
#   en_ring: the V2I's and the ring's (cells/v2i.sch, spice/ring.spice): 35.0 fF, and the
#   eight phase buffers' enables, 0.83 fF each (cells/phase_buf.sch; the same deck on its
#   netlist), with 8 fF more of wire along the buffers' row; en_div: the divider's
#   (spice/divider.spice, cells/swallow.sch): 7.1 fF
set_load 0.044 [get_ports en_cp]
set_load 0.070 [get_ports en_ring]
set_load 0.028 [get_ports en_div]
#   en_reg: the ring's supply regulator's enable, a small enable inverter's gates (a few fF),
#   with 10 fF of wire (an estimate)
set_load 0.020 [get_ports en_reg]
#   en_bias: the bias block's enable (cells/bias.sch: its inverter MI1/MI2 and the pull-ups
#   MPD and MPD2, 3.5 um of gate at 0.13 um: about 5 fF), with 10 fF of wire (an estimate)
set_load 0.015 [get_ports en_bias]
#   locked, search_fail, reg_rdata: the host's register interface, which is outside the
#   IP: a kit flop's D input (a few fF) and 10 fF of wire stand for it.
set_load 0.015 [get_ports {locked search_fail reg_rdata[*]}]
#   ref_ok: the SoC's synchroniser, outside the IP, stood for in the same way.
set_load 0.015 [get_ports ref_ok]

# ---------------------------------------------------------- port delays (clk_ref domain)
set outside [at_mean_arrival clk_ref]
# The register interface: the host's registers on clk_ref, whose clock-to-output, bus
# wiring and buffering at the slow corner take up to a fifth of the period; at least
# 0.1 ns, under a kit flop's least clock-to-output at the fast corner (sg13g2_dfrbpq_1:
# 0.106 ns in the kit's fast Liberty, its smallest slew and load).
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set bus_max 4.0
set_input_delay {*}$outside -max $bus_max $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
# The host reads locked, search_fail and reg_rdata with its own clk_ref registers: its bus
# wiring and setup take up to a fifth of the period, and it needs no hold beyond the edge.
set host_outputs [get_ports {locked search_fail reg_rdata[*]}]
set host_max 4.0
set_output_delay {*}$outside -max $host_max $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
# The analog blocks' controls change at clk_ref's rising edge and must settle within 2 ns
# of it: the release rule switches the pump and the divider on at one rising edge, with
# 9.8 ns or more to the next one (rtl/pll_ctrl.sv's header), and a band change settles
# for SETTLE_CYCLES before a count. No analog input has a hold time.
set analog_outputs [get_ports {band[*] icp[*] s[*] hold en_cp en_ring en_div en_reg en_bias}]
set analog_max [expr {$ref_period - 2.0}]
set_output_delay {*}$outside -max $analog_max $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# -------------------------------------------------------------- port delays (fb domain)
# ref_ok: a flop of the fb domain (the watchdog's) straight to its port, NOT synchronous to
# clk_ref: the SoC reads it through its own synchroniser, so no clock of the reader times it.
# Its path from the flop to the port is held to 2 ns after fb's edge, as the analog
# controls' after clk_ref's (2 ns: the -max output delay is the fb period less 2 ns), and it
# needs no hold beyond the edge.
set fb_outside [at_mean_arrival fb]
set fb_outputs [get_ports ref_ok]
set fb_out_max [expr {$fb_period - 2.0}]
set_output_delay {*}$fb_outside -max $fb_out_max $fb_outputs
set_output_delay {*}$fb_outside -min 0.0 $fb_outputs

# --------------------------------------------------------------------- the crossings
# The synchroniser flops by their names in the netlist; a count that differs (a renamed or
# merged flop) stops the SDC rather than leave a crossing unbounded.
proc sync_d_pins {pattern count} {
  set pins [get_pins -of_objects [get_cells $pattern] -filter "direction == input && name == D"]
  if {[llength $pins] != $count} {
    error "pll_ctrl.sdc: $pattern gives [llength $pins] D pins, not $count"
  }
  return $pins
}
# Every crossing keeps a bound on its data path (set_max_delay -ignore_clock_latency) and
# drops its hold check (set_false_path -hold); the receiving flops are named, so nothing
# else between the two clocks is excepted.
# fb -> clk_ref: the 5-bit Gray count into its first synchroniser flop smp_n (clk_ref's
# falling edge). Within one fb period, so that a sample is the count or the count one edge
# earlier.
set gray_in [sync_d_pins {smp_n[*]*} 5]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $gray_in $fb_period
set_false_path -hold -from [get_clocks fb] -to $gray_in
# fb -> clk_ref: the watchdog's ref_lost flag into its two-flop synchroniser rl_r1, rl_r2.
# Within one reference period.
set flag_in [sync_d_pins {rl_r1*} 1]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $flag_in $ref_period
set_false_path -hold -from [get_clocks fb] -to $flag_in
# clk_ref -> fb: the reference's 2-bit Gray pair into rg_s1, and the flag's acknowledge
# into ack_s1 (two fb flops each). Within one fb period.
set ref_in [concat [sync_d_pins {rg_s1[*]*} 2] [sync_d_pins {ack_s1*} 1]]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $ref_in $fb_period
set_false_path -hold -from [get_clocks clk_ref] -to $ref_in
# fb -> the analog controls and the host: while the flag is up it forces hold = 1 and
# en_cp = locked = 0 through one gate on the flag's flop (locked also in the status
# register's bit 0, reg_rdata[0]). The flag rises when the reference has stopped, so no
# clk_ref edge times it: its data path to these ports is held to the 2 ns in which the
# analog controls settle. OpenSTA counts a port's output delay inside a path delay, so each
# bound is 2 ns plus that port's -max output delay.
set flag_analog [get_ports {hold en_cp}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $flag_analog \
  [expr {2.0 + $analog_max}]
set_false_path -hold -from [get_clocks fb] -to $flag_analog
set flag_host [get_ports {locked reg_rdata[0]}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $flag_host \
  [expr {2.0 + $host_max}]
set_false_path -hold -from [get_clocks fb] -to $flag_host

# rst_n: asynchronous, active low; every flop tolerates its release at any time (the
# clk_ref domain waits for its two-flop release synchroniser, the fb counters' first count
# changes one bit). Its release must reach every flop within half a reference period,
# before the synchroniser's second edge.
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {$ref_period / 2}]
set_false_path -hold -from [get_ports rst_n]
