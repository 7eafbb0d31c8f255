Loop model: PWM duty against the control voltage at a few points
* The control is held at the 50% point for the first 20 us, the ramp servo's
* acquisition from its power-down state, then stepped every two periods, each
* step 200 ns after CLK rise, and the second period of each step is read. The
* points near 0.25 V straddle the change of mode. The control is fed through
* 1 kohm onto a capacitor of the low-pass's size.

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
vdrive drive 0 pwl(0 0.25 20.2u 0.25 20.201u 0.13 22.2u 0.13 22.201u 0.19 24.2u 0.19
+ 24.201u 0.235 26.2u 0.235 26.201u 0.245 28.2u 0.245 28.201u 0.255 30.2u 0.255
+ 30.201u 0.265 32.2u 0.265 32.201u 0.31 34.2u 0.31 34.201u 0.37 36.2u 0.37)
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
tran 10n 36.2u 0 1n
wrdata model_pwm.txt v(pwm) v(control) v(drive)
.endc
.end
