* Urtide loop on behavioural stand-ins: a development deck, not the IP
* measures: the loop's phase-error settling from a 400 ps start with the first-cut
*   loop values (I_cp = 2.5 uA * N, R = 12 kOhm, C1 = 25 pF, C2 = 1.5 pF, K_vco = 400 MHz/V);
*   it was the first loop closed, before each block was swapped for its transistors.
* Every block here is an ideal stand-in (XSPICE flip-flops and divider, a behavioural pump
* and a phase-integrating oscillator); the IP's loop is benches/loop.py, transistors throughout.
* Run: ngspice -b benches/loop_behavioural.sp (no kit models needed); writes loopbeh.txt.
.param vdd=1.2 fref=50e6 ndiv=12 icp='2.5u*ndiv' kvco=400e6 f0=600e6 v0=0.575
.param r1=12k c1=25p c2=1.5p tdref=400p
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {tdref} 100p 100p {0.5/fref-100p} {1/fref})
rref refs ref 100
* PFD: two flops with a delayed AND reset
aref [ref fb] [refd fbd] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
aone one_d oneh
.model oneh d_pullup(load=0)
aup one_d refd null rst_d up_d nup_d ffm
adn one_d fbd null rst_d dn_d ndn_d ffm
.model ffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
aand [up_d dn_d] rst_d andm
.model andm d_and(rise_delay=200p fall_delay=30p)
* the AND's 200 ps rise delay is the PFD's reset delay; d_dff resets on a high level
aud [up_d dn_d] [up dn] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
* CP (ideal)
bcp 0 vctrl i='icp*(v(up)-v(dn))/vdd'
* LPF
r1 vctrl vz {r1}
c1 vz 0 {c1}
c2 vctrl 0 {c2}
* VCO as phase integrator (cycles on node ph)
bph 0 ph i='f0+kvco*(v(vctrl)-v0)'
cph ph 0 1
rph ph 0 1e15
bvco vco 0 v='0.6+0.6*tanh(8*sin(2*3.14159265*v(ph)))'
avco [vco] [vco_d] adcb
adiv vco_d fb_d divm
.model divm d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=20p fall_delay=20p)
afb [fb_d] [fb] dacb
.ic v(vctrl)=0.575 v(vz)=0.575 v(ph)=0
.options method=trap
.control
set num_threads=1
tran 20p 2u 0 25p
wrdata loopbeh.txt v(ref) v(fb) v(vctrl)
echo urtide_done
.endc
.end
