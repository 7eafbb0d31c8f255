Level shifter and driver: DRIVE edges into the varactor, shoot-through and power-down
.model varactor_model varactor
.options method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vshift_core vdd shift_core 0
vshift_high vddh shift_high 0
vdriver_high vddh driver_high 0
vdriver_low driver_low 0 0

* CORE INPUTS THROUGH KIT BUFFERS
* Three 300 ns pulses, a 30 ns pulse, a 30 ns gap, then power-down with the input still pulsing.
vpwm pwm_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.8u {vdd} 0.801u 0
+ 1.5u 0 1.501u {vdd} 1.8u {vdd} 1.801u 0
+ 2.5u 0 2.501u {vdd} 2.8u {vdd} 2.801u 0
+ 3.5u 0 3.501u {vdd} 3.53u {vdd} 3.531u 0
+ 4.5u 0 4.501u {vdd} 5.47u {vdd} 5.471u 0 5.5u 0 5.501u {vdd} 5.8u {vdd} 5.801u 0
+ 6.5u 0 6.501u {vdd} 6.8u {vdd} 6.801u 0
+ 7.5u 0 7.501u {vdd} 7.8u {vdd} 7.801u 0)
rpwm pwm_source pwm_in 1k
xpwm_buffer pwm pwm_in vdd 0 sg13g2_buf_1
vpd pd_source 0 pwl(0 0 6.2u 0 6.201u {vdd})
rpd pd_source pd_in 1k
xpd_buffer pd pd_in vdd 0 sg13g2_buf_1
xw_pwm pwm 0 cparasitic c=5f
xw_pd pd 0 cparasitic c=5f

* LEVEL SHIFTER AND DRIVER
xshift shift_core 0 shift_high pwm pd out outb taivar_levelshift
xdriver driver_high driver_low out outb drive taivar_driver
xw_out out 0 cparasitic c=2f
xw_outb outb 0 cparasitic c=2f

* VARACTOR BIAS ELECTRODE
xw_drive drive 0 cparasitic c=5f
nvar drive sense 0 varactor_model
rsense sense 0 1k

.control
tran 0.1n 9u
let vh = v(vddh)[0]
let vc = v(vdd)[0]
let low = 0.1 * vh
let high = 0.9 * vh
let half = 0.5 * vh
let core_half = 0.5 * vc

meas tran rise trig v(drive) val=$&low rise=3 targ v(drive) val=$&high rise=3
meas tran fall trig v(drive) val=$&high fall=3 targ v(drive) val=$&low fall=3
let rise_ns = 1e9 * rise
let fall_ns = 1e9 * fall
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

meas tran delay_rise trig v(pwm_source) val=$&core_half rise=3 targ v(drive) val=$&half rise=3
meas tran delay_fall trig v(pwm_source) val=$&core_half fall=3 targ v(drive) val=$&half fall=3
let skew_ns = 1e9 * abs(delay_rise - delay_fall)
echo "skew_ns = $&skew_ns"

* Supply charge while the other device switches: crowbar current plus gate drive
meas tran charge_fall integ i(vdriver_high) from=2.79u to=2.85u
meas tran charge_rise integ i(vdriver_low) from=2.49u to=2.55u
let shoot_through_fc = 1e15 * max(charge_fall, charge_rise)
echo "shoot_through_fc = $&shoot_through_fc"

meas tran short_pulse trig v(drive) val=$&half rise=4 targ v(drive) val=$&half fall=4
meas tran short_gap trig v(drive) val=$&half fall=5 targ v(drive) val=$&half rise=6
let pulse_ns = 1e9 * short_pulse
let gap_ns = 1e9 * short_gap
echo "pulse_ns = $&pulse_ns"
echo "gap_ns = $&gap_ns"

meas tran energy integ i(vddh) from=1.4u to=2.4u
let vddh_power_uw = -1e6 * energy * vh / 1u
echo "vddh_power_uw = $&vddh_power_uw"

meas tran drive_powerdown max v(drive) from=6.3u to=9u
let drive_powerdown_v = drive_powerdown
echo "drive_powerdown_v = $&drive_powerdown_v"
meas tran leak_high avg i(vddh) from=8.5u to=9u
meas tran leak_core avg i(vshift_core) from=8.5u to=9u
let powerdown_na = -1e9 * leak_high + 1e9 * leak_core
echo "powerdown_na = $&powerdown_na"
.endc
.end
