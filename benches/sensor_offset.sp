Comparator offset bench
* Input offset of one comparator, INP swept through INN at 0.25 V. With mismatch
* this is one sample of the offset distribution.

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
ibias_p VBP VSS 0.5u
xbias_p VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias_n VDD VBN 0.5u
xbias_n VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k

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
