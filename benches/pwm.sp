PWM duty against the control voltage, through the 50% point and to both ends

* The control voltage is stepped every two periods, each step 20 ns before
* CLK rise, and the second period of each step is read. The first 30 us are
* the ramp servos' acquisition from their power-down state. The control is
* fed through 1 kohm onto a capacitor of the low-pass's size, standing in
* for its output.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
* PD and PDB are static levels here. The servo gates start where power-down
* leaves them: a PD net driven through a kit buffer stopped ngspice on a too
* small time step at random points of the run, always naming a node of that net.
vpd pd 0 0
vpdb pdb 0 {vdd}
ibp vbp 0 0.5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibn vdd vbn 0.5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
vdrive drive 0 pwl(0 0.25 29.98u 0.25 29.981u 0.106 31.98u 0.106 31.981u 0.125 33.98u 0.125 
+ 33.981u 0.15 35.98u 0.15 35.981u 0.175 37.98u 0.175 37.981u 0.2 39.98u 0.2 39.981u 0.225 
+ 41.98u 0.225 41.981u 0.247 43.98u 0.247 43.981u 0.249 45.98u 0.249 45.981u 0.251 47.98u 0.251 
+ 47.981u 0.253 49.98u 0.253 49.981u 0.275 51.98u 0.275 51.981u 0.3 53.98u 0.3 53.981u 0.325 
+ 55.98u 0.325 55.981u 0.35 57.98u 0.35 57.981u 0.375 59.98u 0.375 59.981u 0.394 61.98u 0.394)
rdrive drive control 1k
xlowpass_cap control 0 cap_cmim w=55u l=55u

* IDLE PUMP ON THE HOLD NODE
vzero zero 0 0
xpump vdd 0 vbp vbn pd pdb zero zero common common hold taivar_chargepump

* DEVICE AND LOAD
xdut vdd 0 vbp vbn pd pdb clk ramp_reset common control hold pwm taivar_pwm
xload pwm_b pwm vdd 0 sg13g2_inv_2

* Every node gets 1 Tohm to ground, because at -40 C the powered-down start
* leaves nodes with too little leakage for the operating point. With reltol
* at 1e-4 the run stopped on a too small time step at some comparator edges.
.options itl4=100 rshunt=1e12
.ic v(xdut.rising_gate)=0 v(xdut.falling_gate)={vdd}
.control
save v(pwm) v(control) v(drive)
tran 10n 62u
wrdata pwm.txt v(pwm) v(control) v(drive)
.endc
.end
