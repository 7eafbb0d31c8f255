Taivar capacitance noise, an estimate from .noise of one ramp and one comparator
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* settled capacitance noise is estimated from the stationary noise of the parts at the crossing,
* two comparators and two ramps. This is an estimate from .noise, not a noise simulation of the loop.
.options method=gear reltol=1e-4

* BIAS
vcore vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
.include "$ROOT/benches/macro_bias.spice"
xbias vdd 0 pd pdb vbp vbn macro_bias

* COMPARATOR AT ITS TRIP POINT
vthreshold vth 0 0.25
vinput input 0 dc 0.25 ac 1
rinput input inp 1k
xcomparator vdd 0 vbp vbn pd pdb inp vth out taivar_comparator
xload load out vdd 0 sg13g2_inv_1

* RAMP CURRENT INTO A HELD NODE
vhold held 0 dc 0.25 ac 1
vprobe ramp_out held 0
xramp vdd 0 vbp pd ramp_out taivar_ramp
hmeter meter 0 vprobe 1

.control
* Trip point, then the noise there. ngspice gives the totals in volts rms. The comparator's input noise is its output noise over
* its own bandwidth divided by its low-frequency gain.
dc vinput 0.2 0.3 0.05m
let half = v(vdd)[0] / 2
meas dc trip when v(out)=$&half cross=1
alter vinput dc = $&trip
noise v(out) vinput dec 20 1k 1g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let comparator = noise2.onoise_total / gain
set comparator_value = "$&comparator"
* BANDWIDTH_HZ is the loop's noise bandwidth, which benches/noise.py takes from the loop model at the
* corner. The ramp current's noise inside it moves the balance as a current ratio does. Above it the loop
* averages.
noise v(meter) vhold dec 20 10 BANDWIDTH_HZ
let current = noise4.onoise_total
* 320 fF and 160 fF of node parasitics charged at 0.5 uA, so 0.5 ns a fF and 1.04 mV/ns.
let slope = 0.5e-6 / 480e-15
let comparator_ff = sqrt(2) * $comparator_value / slope / 0.5e-9
let comparator_loop_ff = comparator_ff * sqrt(2 * BANDWIDTH_HZ / 1e6)
let ramp_ff = sqrt(2) * 480 * current / 0.5e-6
let c_rms = sqrt(comparator_loop_ff ^ 2 + ramp_ff ^ 2)
let comparator_uv = 1e6 * $comparator_value
let current_pa = 1e12 * current
echo "comparator_noise_uv = $&comparator_uv"
echo "ramp_noise_pa = $&current_pa"
echo "comparator_part_ff = $&comparator_loop_ff"
echo "ramp_part_ff = $&ramp_ff"
echo "c_rms_ff = $&c_rms"
.endc
.end
