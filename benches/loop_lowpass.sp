Low-pass pole between the integrator and the PWM

vdd vdd 0 {vdd}
vin source 0 dc 0.25 ac 1
rsource source in 1k
xdut 0 in out taivar_lowpass
* next stage: the PWM's hold capacitor, its far side at the hold node
xhold hold out cap_cmim w=23.4u l=23.4u
xholdwire hold 0 cparasitic c=1f
* the hold node has no DC path in this bench
.options rshunt=1e12

.control
ac dec 50 1k 100meg
let gain = vdb(out) - vdb(in)
meas ac pole_hz when gain=-3.0103
let pole_khz = pole_hz / 1000
print pole_khz
.endc
.end
