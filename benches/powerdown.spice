.options method=gear reltol=1e-4

* SUPPLIES
vcore supply_core 0 {vdd}
rcore supply_core vdd_pin 0.5
vhigh supply_high 0 {vddh}
rhigh supply_high vddh_pin 0.5

* INPUTS THROUGH A SOURCE IMPEDANCE
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk_pin 1k
vpd pd_source 0 {vdd}
rpd pd_source pd_pin 1k
vthreshold vth_source 0 0.25
rthreshold vth_source vth_pin 100k
cthreshold vth_pin 0 100p
vtune vtune_source 0 0.25
rtune vtune_source vtune_pin 100k
ctune vtune_pin 0 100p
rtrim0 vdd_pin trim0 1k
rtrim1 0 trim1 1k
rtrim2 vdd_pin trim2 1k
rtrim3 vdd_pin trim3 1k
rtrim4 0 trim4 1k

* MACRO AND ITS LOADS
xdut vdd_pin 0 vddh_pin clk_pin pd_pin vth_pin vtune_pin trim0 trim1 trim2 trim3 trim4 sense drive lock taivar
nvar drive sense 0 varactor_model
.model varactor_model varactor
xlock_load lock_load lock vdd_pin 0 sg13g2_buf_1

* Currents are averaged over 10 us after 10 us, so start-up transients of the gates are gone.
.tran 10n 20u
.control
run
meas tran core_current avg i(vcore) from=10u to=20u
meas tran high_current avg i(vhigh) from=10u to=20u
let total = -1e6 * (core_current + high_current)
let core_ua = -1e6 * core_current
let high_ua = -1e6 * high_current
print core_ua high_ua
echo "current_ua = $&total"
* CLAMPED OUTPUTS AND THE LOGIC RAIL
meas tran lock_v avg v(lock) from=10u to=20u
meas tran integrator_reset_v avg v(xdut.integrator_reset) from=10u to=20u
meas tran ramp_reset_v avg v(xdut.ramp_reset) from=10u to=20u
meas tran pwm_v avg v(xdut.pwm) from=10u to=20u
meas tran drive_v avg v(drive) from=10u to=20u
meas tran logic_supply_v avg v(xdut.logic_supply) from=10u to=20u
.endc
