PWM duty against the control voltage, through the 50% point and to both ends

* The control voltage is stepped every two periods, each step 200 ns after
* CLK rise, inside the race, where the integrator moves it in the macro, and
* the second period of each step is read. Steps 20 ns before CLK rise put
* 20 ns of the first period's low half into the read window, which near 50%
* belongs to the other mode, and moved the control while the PWM measured
* its ramp. The first 30 us are the ramp servo's acquisition from its
* power-down state. The last 22 us hold the control at the 50% point, and
* the last 20 of them must give one duty, or the mode flips between cycles.
* The control is fed through 1 kohm onto a capacitor of the low-pass's size,
* standing in for its output.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
* PD and PDB are static levels here. The servo gate starts where power-down
* leaves it: a PD net driven through a kit buffer stopped ngspice on a too
* small time step at random points of the run, always naming a node of that net.
vpd pd 0 0
vpdb pdb 0 {vdd}
.include "$ROOT/benches/macro_bias.spice"
xbias vdd 0 pd pdb vbp vbn macro_bias

* CLOCK AND RAMP RESET
* RAMP_RESET is high from CLK fall to 50 ns after CLK rise
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_source clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_1
xwclk clk_in 0 cparasitic c=20f
vramp ramp_source 0 pulse(0 {vdd} 500n 1n 1n 549n 1u)
rramp ramp_source ramp_in 1k
xramp ramp_reset ramp_in vdd 0 sg13g2_buf_1
xwramp ramp_in 0 cparasitic c=20f

* COMMON MODE
vvth vth_source 0 0.25
rvth vth_source vth 1k
xcommon vdd 0 vbp vbn pd pdb vth common taivar_common

* CONTROL
vdrive drive 0 pwl(0 0.25 30.2u 0.25 30.201u 0.106 32.2u 0.106 32.201u 0.125 34.2u 0.125
+ 34.201u 0.15 36.2u 0.15 36.201u 0.175 38.2u 0.175 38.201u 0.2 40.2u 0.2 40.201u 0.225
+ 42.2u 0.225 42.201u 0.247 44.2u 0.247 44.201u 0.249 46.2u 0.249 46.201u 0.251 48.2u 0.251
+ 48.201u 0.253 50.2u 0.253 50.201u 0.275 52.2u 0.275 52.201u 0.3 54.2u 0.3 54.201u 0.325
+ 56.2u 0.325 56.201u 0.35 58.2u 0.35 58.201u 0.375 60.2u 0.375 60.201u 0.394 62.2u 0.394
+ 62.201u 0.25 84.2u 0.25)
rdrive drive control 1k
xlowpass_cap control 0 cap_cmim w=55u l=55u

* IDLE PUMP ON THE HOLD NODE
vzero zero 0 0
xpump vdd 0 vbp vbn pd pdb zero zero common common hold taivar_chargepump

* DEVICE AND LOAD
xdut vdd 0 vbp vbn pd pdb clk ramp_reset common control hold pwm taivar_pwm
xload pwm_b pwm vdd 0 sg13g2_inv_2
xwload pwm_b 0 cparasitic c=5f

* Every node gets 1 Tohm to ground, because at -40 C the powered-down start
* leaves nodes with too little leakage for the operating point. With reltol
* at 1e-4 the run stopped on a too small time step at some comparator edges.
* Steps of at most 1 ns keep the comparators' floating nodes within 0.1 mV:
* with the default 10 ns and reltol 1e-3 the duty at 2% came out 1% low.
.options itl4=100 rshunt=1e12
.ic v(xdut.ramp_gate)=0
.control
save v(pwm) v(control) v(drive)
tran 10n 84.2u 0 1n
wrdata pwm.txt v(pwm) v(control) v(drive)
.endc
.end
