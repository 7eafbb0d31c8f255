Ramp current match bench
* Currents of the two ramps out of reset into 0.15 V. With mismatch this is one
* sample of their difference.

vdd VDD 0 {vdd}
vss VSS 0 0
ibias_p VBP VSS 0.5u
xbias_p VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vhold hold 0 0
xsense VDD VSS VBP hold sense taivar_ramp
xreference VDD VSS VBP hold reference taivar_ramp
vsense sense 0 0.15
vreference reference 0 0.15

.control
op
let ramp_ua = i(vsense)*1e6
let ramp_mismatch_pct = (i(vsense) - i(vreference))/i(vsense)*100
echo "ramp_ua = $&ramp_ua"
echo "ramp_mismatch_pct = $&ramp_mismatch_pct"
.endc
.end
