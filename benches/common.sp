Common-mode buffer, VTH pin current, offset and stability with its load

* The follower is taivar_common's amplifier, instantiated here so that its
* loop can be broken at the inverting input for AC only (1 GH and 1 F,
* bench parts only). Its load is every block that takes COMMON, with the PWM
* held in its reset phase, where its ramps hang on COMMON.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd_in 1k
xpd pd pd_in vdd 0 sg13g2_buf_1
xpdb pdb pd vdd 0 sg13g2_inv_1
.include "$ROOT/benches/macro_bias.spice"
xbias vdd 0 pd pdb vbp vbn macro_bias

* BUFFER, DC
vvth vth_source 0 0.25
vvthmeter vth_source vth_meter 0
rvth vth_meter vth 1k
xdut vdd 0 vbp vbn pd pdb vth common taivar_common

* BUFFER, LOOP BROKEN
xfollower vdd 0 vbp vbn pd pdb vth follower_input loop_common taivar_ota
xwire loop_common 0 cparasitic c=5f
lbreak loop_common follower_input 1e9
cbreak follower_input test 1
vtest test 0 dc 0 ac 1

* LOADS ON BOTH COPIES
vclk clk_source 0 {vdd}
rclk clk_source clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_1
vzero zero 0 0
xpump1 vdd 0 vbp vbn pd pdb zero zero common integral1 hold1 taivar_chargepump
xintegrator1 vdd 0 vbp vbn pd pdb zero common integral1 out1 taivar_integrator
xlowpass1 0 out1 control1 taivar_lowpass
xpwm1 vdd 0 vbp vbn pd pdb clk zero common control1 hold1 pwm1 taivar_pwm
xpump2 vdd 0 vbp vbn pd pdb zero zero loop_common integral2 hold2 taivar_chargepump
xintegrator2 vdd 0 vbp vbn pd pdb zero loop_common integral2 out2 taivar_integrator
xlowpass2 0 out2 control2 taivar_lowpass
xpwm2 vdd 0 vbp vbn pd pdb clk zero loop_common control2 hold2 pwm2 taivar_pwm
* integrators without charge settle at the common mode
ldc1 out1 integral1 1e9
ldc2 out2 integral2 1e9
* floating capacitor nodes of the idle blocks
.options rshunt=1e12

.control
op
let vth_current_na = 1e9 * abs(i(vvthmeter))
let offset_mv = 1000 * (v(common) - v(vth))
let offset_abs_mv = abs(offset_mv)
print vth_current_na offset_mv offset_abs_mv
ac dec 50 1 100meg
let loop = -v(loop_common)/v(follower_input)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let phase_margin_deg = 180 + crossover_phase
let crossover_mhz = crossover_hz / 1e6
print crossover_mhz phase_margin_deg
.endc
.end
