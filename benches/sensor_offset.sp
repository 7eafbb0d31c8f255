Comparator offset bench
* Input offset of one comparator, INP swept through INN at 0.25 V. With mismatch
* this is one sample of the offset distribution, on the macro's own bias.

.include "$ROOT/benches/macro_bias.spice"

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
xbias VDD VSS PD PDB VBP VBN macro_bias

vinp INP 0 0.25
vinn threshold 0 0.25
rinn threshold INN 1k
xdut VDD VSS VBP VBN PD PDB INP INN OUT taivar_comparator
xload load OUT VDD VSS sg13g2_inv_1

.control
dc vinp 0.235 0.265 0.02m
let half = v(VDD)[0]/2
meas dc trip when v(OUT)=half rise=1
let offset_mv = (trip - 0.25)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
