Taivar wake-up from power-down to lock, whole circuit on transistors at a 320 fF target
.include "$ROOT/spice/taivar.spice"
.include "$ROOT/spice/taivar_sensor.spice"
.include "$ROOT/benches/sequencer_cosim.spice"
.param vdd=1.2 vddh=3.3
.param vtune_target=0.25 pd_start=1 pd_release=2u coupling=0
* TRIM code 13
.param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=1 trim_bit4=0
.options method=gear reltol=1e-3

.include "$ROOT/benches/macro.spice"

.tran 2n 300u 0 20n
.control
save v(lock) v(vdd_pin) @nvar[c_total] i(vcore) i(vhigh)
run
let half = v(vdd_pin)[0] / 2
meas tran lock_s when v(lock)=$&half rise=1
let from_s = lock_s + 1u
let to_s = lock_s + 16u
meas tran c_average avg @nvar[c_total] from=$&from_s to=$&to_s
let error = (c_average - 320e-15) * 1e15
let lock_time = lock_s * 1e6
echo "error_ff = $&error"
echo "lock_us = $&lock_time"
.endc
.end
