Urtide cosim_smoke: pll_ctrl co-simulated in ngspice through d_cosim (Icarus)
* measures: band_code icp_code s_code en_code hold_code search_fail_code (codes read
*   from the dac_bridge outputs at the end of the run; en_code = {en_bias en_reg en_div
*   en_ring en_cp}),
*   codes_valid_ns (first time en_ring is high: when the logic's values reach the
*   analog side), codes_steady (1 = no code moves after that), locked_at_us (when
*   locked rises; the deck stops with an error if it never rises or falls again),
*   ref_ok_at_ns (when ref_ok, the fb-domain watchdog's flop, rises: 0 out of reset, up
*   at the 3rd fb edge after the reference's Gray pair first moves; the deck stops with
*   an error if it never rises or falls again)
* For the logic built with -DSTART_TRACKING, the start that the transistor loop uses:
* pll_ctrl starts in TRACK (hold 0, en_cp, en_ring, en_div 1, the preset codes) and its
* lock detector raises locked at the 27th reference rising edge after its reset is
* released, with fb at the reference's frequency. Without -DSTART_TRACKING the logic
* runs its start-up from BIAS (ring off), which this deck does not follow.
* Run from the folder that holds pll_ctrl_cosim.vvp (ngspice opens it relative to its
* working folder, not the deck's), built from rtl/ with the presets to check, e.g.
* from the project root:
*   mkdir -p build/rtl
*   iverilog -g2012 -DBAND=13 -DNDIV=12 -DSTART_TRACKING -o build/rtl/pll_ctrl_cosim.vvp \
*     rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
*   cd build/rtl && ngspice -b ../../benches/cosim_smoke.sp
* With -DOP_PRESET, write `~` before the d_cosim output nodes whose bit is 1 in the line
* that `vvp pll_ctrl_cosim.vvp +print_preset` prints (tests/test_rtl.py does).
* Not a sign-off bench (not in signoff/urtide.toml): it sets vdd itself.
* No transistors: a 50 MHz ref and an fb at the same frequency, 3 ns later, each
* through a 50 ohm source into the adc_bridge's input node (100 fF), 100 ps edges.
* Every logic output goes through a dac_bridge into a 10 fF load.

.param vdd=1.2
.param tper=20n

vsup vdd 0 {vdd}

* Stimulus: real source impedance, real edges
vref ref_src 0 PULSE(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
rref ref_src ref 50
cref ref 0 100f
vfb fb_src 0 PULSE(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
rfb fb_src fb 50
cfb fb 0 100f
* reset request held low (the logic resets itself at power-on)
vrst rst_src 0 0
rrst rst_src rst 1k
crst rst 0 10f

* Into the logic: a single threshold at vdd/2, so an edge never passes through U
ain [ref fb rst] [ref_d fb_d rst_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The logic: din = {clk_ref, fb, rst}, dout = {band[4:0], icp[3:0], s[2:0], hold,
* en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias}; first node = most
* significant bit
actrl [ref_d fb_d rst_d]
+ [band4_d band3_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d s2_d s1_d s0_d
+  hold_d en_cp_d en_ring_d en_div_d en_reg_d locked_d search_fail_d ref_ok_d en_bias_d] pll_ctrl_cosim
.model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p

* Out of the logic
aout [band4_d band3_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d s2_d s1_d s0_d
+  hold_d en_cp_d en_ring_d en_div_d en_reg_d locked_d search_fail_d ref_ok_d en_bias_d]
+ [band4 band3 band2 band1 band0 icp3 icp2 icp1 icp0 s2 s1 s0
+  hold en_cp en_ring en_div en_reg locked search_fail ref_ok en_bias] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
cl4 band4 0 10f
cl3 band3 0 10f
cl2 band2 0 10f
cl1 band1 0 10f
cl0 band0 0 10f
ci3 icp3 0 10f
ci2 icp2 0 10f
ci1 icp1 0 10f
ci0 icp0 0 10f
cs2 s2 0 10f
cs1 s1 0 10f
cs0 s0 0 10f
ch hold 0 10f
cec en_cp 0 10f
cer en_ring 0 10f
ced en_div 0 10f
cerg en_reg 0 10f
clk locked 0 10f
csf search_fail 0 10f
cro ref_ok 0 10f
ceb en_bias 0 10f

.options method=trap

.control
set num_threads=1
* d_cosim may hang when its simulation file is missing: stop first
set silent_fileio
fopen sim_fh pll_ctrl_cosim.vvp
if $sim_fh lt 0
  echo cosim_smoke: error: the logic's simulation file is not in the folder ngspice runs from
  quit 1
end
fclose $sim_fh
unset silent_fileio
tran 100p 2.5u
let vth = v(vdd)[0] / 2
* code words over time, read from the analog outputs
let band_w = (v(band4) gt vth)*16 + (v(band3) gt vth)*8 + (v(band2) gt vth)*4 + (v(band1) gt vth)*2 + (v(band0) gt vth)
let icp_w = (v(icp3) gt vth)*8 + (v(icp2) gt vth)*4 + (v(icp1) gt vth)*2 + (v(icp0) gt vth)
let s_w = (v(s2) gt vth)*4 + (v(s1) gt vth)*2 + (v(s0) gt vth)
let en_w = (v(en_bias) gt vth)*16 + (v(en_reg) gt vth)*8 + (v(en_div) gt vth)*4 + (v(en_ring) gt vth)*2 + (v(en_cp) gt vth)
let hold_w = v(hold) gt vth
let sf_w = v(search_fail) gt vth
let lk_w = v(locked) gt vth
let rk_w = v(ref_ok) gt vth
let last = length(time) - 1
let band_code = band_w[last]
let icp_code = icp_w[last]
let s_code = s_w[last]
let en_code = en_w[last]
let hold_code = hold_w[last]
let search_fail_code = sf_w[last]
* first sample with en_ring high (START_TRACKING: the enables are on out of reset):
* the moment the logic's values reach the analog side
let t_valid = vecmin(time + (1 - (v(en_ring) gt vth)))
* from 50 ps after that on, no code may differ from its final value
let moved = (band_w ne band_code) + (icp_w ne icp_code) + (s_w ne s_code) + (en_w ne en_code) + (hold_w ne hold_code) + (sf_w ne search_fail_code)
let codes_moved = vecmax(moved * (time gt t_valid + 50p))
* first sample with locked high, and no fall after it
let t_lock = vecmin(time + (1 - lk_w))
let lock_drops = vecmax((1 - lk_w) * (time gt t_lock))
* first sample with ref_ok high, and no fall after it
let t_refok = vecmin(time + (1 - rk_w))
let refok_drops = vecmax((1 - rk_w) * (time gt t_refok))
if t_valid ge 1
  echo cosim_smoke: error: the enables never came on
  quit 1
end
if t_lock ge 1
  echo cosim_smoke: error: locked never rose
  quit 1
end
if lock_drops gt 0
  echo cosim_smoke: error: locked fell after it rose
  quit 1
end
if t_refok ge 1
  echo cosim_smoke: error: ref_ok never rose
  quit 1
end
if refok_drops gt 0
  echo cosim_smoke: error: ref_ok fell after it rose
  quit 1
end
let codes_valid_ns = t_valid * 1e9
let locked_at_us = t_lock * 1e6
let codes_steady = 1 - (codes_moved gt 0)
let ref_ok_at_ns = t_refok * 1e9
echo "band_code = $&band_code"
echo "icp_code = $&icp_code"
echo "s_code = $&s_code"
echo "en_code = $&en_code"
echo "hold_code = $&hold_code"
echo "search_fail_code = $&search_fail_code"
echo "codes_valid_ns = $&codes_valid_ns"
echo "codes_steady = $&codes_steady"
echo "locked_at_us = $&locked_at_us"
echo "ref_ok_at_ns = $&ref_ok_at_ns"
.endc
.end
