Varactor bench model: capacitance, dynamics, pull-in and PWM drive
.model varactor_model varactor
.model varactor_charging varactor charge_speedup=2e4
.param vbias=0.1

* CAPACITANCE AT REST AND AT FULL DRIVE
vdrive_rest drive_rest 0 0
rdrive_rest drive_rest drive_rest_pin 100
vsense_rest sense_rest 0 dc 0 ac 1
rsense_rest sense_rest sense_rest_pin 1k
nvar_rest drive_rest_pin sense_rest_pin 0 varactor_model

vdrive_full drive_full 0 {vddh}
rdrive_full drive_full drive_full_pin 100
vsense_full sense_full 0 dc 0 ac 1
rsense_full sense_full sense_full_pin 1k
nvar_full drive_full_pin sense_full_pin 0 varactor_model

* ELECTROSTATIC SPRING
* A small drive signal on a DC level moves the membrane, and the sense current
* turns real at the mechanical resonance.
vdrive_low drive_low 0 dc 0.5 ac 0.01
rdrive_low drive_low drive_low_pin 100
vsense_low sense_low 0 {vbias}
rsense_low sense_low sense_low_pin 1k
nvar_low drive_low_pin sense_low_pin 0 varactor_model

vdrive_high drive_high 0 dc {vddh} ac 0.01
rdrive_high drive_high drive_high_pin 100
vsense_high sense_high 0 {vbias}
rsense_high sense_high sense_high_pin 1k
nvar_high drive_high_pin sense_high_pin 0 varactor_model

* DC EQUIVALENTS OF THE PWM DRIVES
vsense_zero sense_zero 0 dc {vbias} ac 1
rsense_zero sense_zero sense_zero_pin 1k
nvar_zero 0 sense_zero_pin 0 varactor_model

vdrive_dc20 drive_dc20 0 {sqrt(0.2)*vddh}
vsense_dc20 sense_dc20 0 dc {vbias} ac 1
rsense_dc20 sense_dc20 sense_dc20_pin 1k
nvar_dc20 drive_dc20 sense_dc20_pin 0 varactor_model

vdrive_dc50 drive_dc50 0 {sqrt(0.5)*vddh}
vsense_dc50 sense_dc50 0 dc {vbias} ac 1
rsense_dc50 sense_dc50 sense_dc50_pin 1k
nvar_dc50 drive_dc50 sense_dc50_pin 0 varactor_model

vdrive_dc80 drive_dc80 0 {sqrt(0.8)*vddh}
vsense_dc80 sense_dc80 0 dc {vbias} ac 1
rsense_dc80 sense_dc80 sense_dc80_pin 1k
nvar_dc80 drive_dc80 sense_dc80_pin 0 varactor_model

* PWM DRIVES AT 1 MHZ
vpwm20 pwm20 0 pulse(0 {vddh} 0 2n 2n 198n 1u)
rpwm20 pwm20 pwm20_pin 100
vsense_pwm20 sense_pwm20 0 {vbias}
rsense_pwm20 sense_pwm20 sense_pwm20_pin 1k
nvar_pwm20 pwm20_pin sense_pwm20_pin 0 varactor_model

vpwm50 pwm50 0 pulse(0 {vddh} 0 2n 2n 498n 1u)
rpwm50 pwm50 pwm50_pin 100
vsense_pwm50 sense_pwm50 0 {vbias}
rsense_pwm50 sense_pwm50 sense_pwm50_pin 1k
nvar_pwm50 pwm50_pin sense_pwm50_pin 0 varactor_model

vpwm80 pwm80 0 pulse(0 {vddh} 0 2n 2n 798n 1u)
rpwm80 pwm80 pwm80_pin 100
vsense_pwm80 sense_pwm80 0 {vbias}
rsense_pwm80 sense_pwm80 sense_pwm80_pin 1k
nvar_pwm80 pwm80_pin sense_pwm80_pin 0 varactor_model

* SMALL STEP
vstep step 0 pwl(0 1 20u 1 20.01u 1.1)
rstep step step_pin 100
vsense_step sense_step 0 {vbias}
rsense_step sense_step sense_step_pin 1k
nvar_step step_pin sense_step_pin 0 varactor_model

* DIELECTRIC CHARGING, SPED UP TO A 100 US TIME CONSTANT
vdrive_charging drive_charging 0 {vddh}
rdrive_charging drive_charging drive_charging_pin 100
vsense_charging sense_charging 0 {vbias}
rsense_charging sense_charging sense_charging_pin 1k
nvar_charging drive_charging_pin sense_charging_pin 0 varactor_charging

.control
ac dec 100 100 1meg
let last = length(frequency) - 1
let omega = 2 * pi * real(frequency[last])
let c_rest_ff = 1e15 / (omega * imag(1 / i(vsense_rest)[last]))
let c_full_ff = 1e15 / (omega * imag(1 / i(vsense_full)[last]))
let c_zero = 1 / (omega * imag(1 / i(vsense_zero)[last]))
let c_dc20 = 1 / (omega * imag(1 / i(vsense_dc20)[last]))
let c_dc50 = 1 / (omega * imag(1 / i(vsense_dc50)[last]))
let c_dc80 = 1 / (omega * imag(1 / i(vsense_dc80)[last]))
let low_imag = imag(i(vsense_low))
let high_imag = imag(i(vsense_high))
meas ac f_low when low_imag=0
meas ac f_high when high_imag=0
let stiffness_left_pct = 100 * (f_high / f_low)^2
echo "c_rest_ff = $&c_rest_ff"
echo "c_full_ff = $&c_full_ff"
echo "stiffness_left_pct = $&stiffness_left_pct"

tran 5n 300u
* Sense charge is the integral of the sense current at a constant sense voltage.
let vsense = v(sense_pwm20_pin)[0]
let c_pwm20 = ac1.c_zero - integ(i(vsense_pwm20)) / vsense
let c_pwm50 = ac1.c_zero - integ(i(vsense_pwm50)) / vsense
let c_pwm80 = ac1.c_zero - integ(i(vsense_pwm80)) / vsense
meas tran c_duty20 avg c_pwm20 from=250u to=300u
meas tran c_duty50 avg c_pwm50 from=250u to=300u
meas tran c_duty80 avg c_pwm80 from=250u to=300u
let c_duty20_ff = 1e15 * c_duty20
let c_duty50_ff = 1e15 * c_duty50
let c_duty80_ff = 1e15 * c_duty80
let pwm_error_ff = 1e15 * max(abs(c_duty20 - ac1.c_dc20), max(abs(c_duty50 - ac1.c_dc50), abs(c_duty80 - ac1.c_dc80)))
echo "c_duty20_ff = $&c_duty20_ff"
echo "c_duty50_ff = $&c_duty50_ff"
echo "c_duty80_ff = $&c_duty80_ff"
echo "pwm_error_ff = $&pwm_error_ff"

* Overshoot and time to peak of a second-order step
let pull = integ(i(vsense_step)) / vsense
meas tran pull_end avg pull from=280u to=300u
meas tran pull_peak max pull from=20u to=200u
meas tran peak_time max_at pull from=20u to=200u
let overshoot = (pull_peak - pull_end) / pull_end
let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
let q = 1 / (2 * zeta)
let f0_khz = 1e-3 / (2 * (peak_time - 20u) * sqrt(1 - zeta^2))
echo "f0_khz = $&f0_khz"
echo "q = $&q"

let charging = -integ(i(vsense_charging)) / vsense
meas tran charging_drift avg charging from=290u to=300u
let charging_drift_ff = 1e15 * charging_drift
echo "charging_drift_ff = $&charging_drift_ff"
.endc
.end
