Ramp current match bench
* Currents of the two ramps out of reset into 0.15 V. With mismatch this is one
* sample of their difference, on the macro's own unit current.

.include "$ROOT/benches/macro_bias.spice"

vdd VDD 0 {vdd}
vss VSS 0 0
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
xbias VDD VSS PD PDB VBP VBN macro_bias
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
