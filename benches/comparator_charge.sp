Comparator input charge bench
* The slope of the charge that the sense node absorbs by the time it crosses the threshold,
* dQ/dV, at thresholds of 0.21, 0.25 and 0.29 V. Each copy of the sense node takes 0.5 uA into
* 300 fF as the ramp gives it, with the sense ramp held off, and crosses a threshold 10 mV
* below or above the one that it stands for. Constant charges cancel in the race, so the
* post script reads dQ/dV from the difference of the two crossing times less 300 fF.

.include "$ROOT/benches/macro_bias.spice"

.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
vdd_bias bias_supply 0 {vdd}
xbias bias_supply VSS PD PDB VBP VBN macro_bias
* The reset is released at 20 ns, as RAMP_RESET does in the sensor.
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rreset reset_source RESET 1k

* SENSE NODES
* Each is the sense node of taivar_sensor: the ramp with its source off, the comparator,
* the five leakage copies and the wire, with two of the race logic's input cells on the output.
isource_210_low VDD sense_210_low dc 0.5u
ccharge_210_low sense_210_low VSS 300f
vthreshold_210_low threshold_210_low 0 0.200
rthreshold_210_low threshold_210_low inn_210_low 1k
xramp_210_low VDD VSS VDD RESET sense_210_low taivar_ramp
xcomparator_210_low VDD VSS VBP VBN PD PDB sense_210_low inn_210_low out_210_low taivar_comparator
xleak0a_210_low sense_210_low VSS leak0_210_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_210_low leak0_210_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_210_low sense_210_low VSS leak1_210_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_210_low leak1_210_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_210_low sense_210_low VSS leak2_210_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_210_low leak2_210_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_210_low sense_210_low VSS leak3_210_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_210_low leak3_210_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_210_low sense_210_low VSS leak4_210_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_210_low leak4_210_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_210_low sense_210_low VSS cparasitic c=5f
xload1_210_low load1_210_low out_210_low VDD VSS sg13g2_inv_1
xload2_210_low load2_210_low VDD out_210_low VDD VDD VSS sg13g2_and3_1

isource_210_high VDD sense_210_high dc 0.5u
ccharge_210_high sense_210_high VSS 300f
vthreshold_210_high threshold_210_high 0 0.220
rthreshold_210_high threshold_210_high inn_210_high 1k
xramp_210_high VDD VSS VDD RESET sense_210_high taivar_ramp
xcomparator_210_high VDD VSS VBP VBN PD PDB sense_210_high inn_210_high out_210_high taivar_comparator
xleak0a_210_high sense_210_high VSS leak0_210_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_210_high leak0_210_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_210_high sense_210_high VSS leak1_210_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_210_high leak1_210_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_210_high sense_210_high VSS leak2_210_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_210_high leak2_210_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_210_high sense_210_high VSS leak3_210_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_210_high leak3_210_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_210_high sense_210_high VSS leak4_210_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_210_high leak4_210_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_210_high sense_210_high VSS cparasitic c=5f
xload1_210_high load1_210_high out_210_high VDD VSS sg13g2_inv_1
xload2_210_high load2_210_high VDD out_210_high VDD VDD VSS sg13g2_and3_1

isource_250_low VDD sense_250_low dc 0.5u
ccharge_250_low sense_250_low VSS 300f
vthreshold_250_low threshold_250_low 0 0.240
rthreshold_250_low threshold_250_low inn_250_low 1k
xramp_250_low VDD VSS VDD RESET sense_250_low taivar_ramp
xcomparator_250_low VDD VSS VBP VBN PD PDB sense_250_low inn_250_low out_250_low taivar_comparator
xleak0a_250_low sense_250_low VSS leak0_250_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_250_low leak0_250_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_250_low sense_250_low VSS leak1_250_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_250_low leak1_250_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_250_low sense_250_low VSS leak2_250_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_250_low leak2_250_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_250_low sense_250_low VSS leak3_250_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_250_low leak3_250_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_250_low sense_250_low VSS leak4_250_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_250_low leak4_250_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_250_low sense_250_low VSS cparasitic c=5f
xload1_250_low load1_250_low out_250_low VDD VSS sg13g2_inv_1
xload2_250_low load2_250_low VDD out_250_low VDD VDD VSS sg13g2_and3_1

isource_250_high VDD sense_250_high dc 0.5u
ccharge_250_high sense_250_high VSS 300f
vthreshold_250_high threshold_250_high 0 0.260
rthreshold_250_high threshold_250_high inn_250_high 1k
xramp_250_high VDD VSS VDD RESET sense_250_high taivar_ramp
xcomparator_250_high VDD VSS VBP VBN PD PDB sense_250_high inn_250_high out_250_high taivar_comparator
xleak0a_250_high sense_250_high VSS leak0_250_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_250_high leak0_250_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_250_high sense_250_high VSS leak1_250_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_250_high leak1_250_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_250_high sense_250_high VSS leak2_250_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_250_high leak2_250_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_250_high sense_250_high VSS leak3_250_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_250_high leak3_250_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_250_high sense_250_high VSS leak4_250_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_250_high leak4_250_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_250_high sense_250_high VSS cparasitic c=5f
xload1_250_high load1_250_high out_250_high VDD VSS sg13g2_inv_1
xload2_250_high load2_250_high VDD out_250_high VDD VDD VSS sg13g2_and3_1

isource_290_low VDD sense_290_low dc 0.5u
ccharge_290_low sense_290_low VSS 300f
vthreshold_290_low threshold_290_low 0 0.280
rthreshold_290_low threshold_290_low inn_290_low 1k
xramp_290_low VDD VSS VDD RESET sense_290_low taivar_ramp
xcomparator_290_low VDD VSS VBP VBN PD PDB sense_290_low inn_290_low out_290_low taivar_comparator
xleak0a_290_low sense_290_low VSS leak0_290_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_290_low leak0_290_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_290_low sense_290_low VSS leak1_290_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_290_low leak1_290_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_290_low sense_290_low VSS leak2_290_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_290_low leak2_290_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_290_low sense_290_low VSS leak3_290_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_290_low leak3_290_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_290_low sense_290_low VSS leak4_290_low VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_290_low leak4_290_low VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_290_low sense_290_low VSS cparasitic c=5f
xload1_290_low load1_290_low out_290_low VDD VSS sg13g2_inv_1
xload2_290_low load2_290_low VDD out_290_low VDD VDD VSS sg13g2_and3_1

isource_290_high VDD sense_290_high dc 0.5u
ccharge_290_high sense_290_high VSS 300f
vthreshold_290_high threshold_290_high 0 0.300
rthreshold_290_high threshold_290_high inn_290_high 1k
xramp_290_high VDD VSS VDD RESET sense_290_high taivar_ramp
xcomparator_290_high VDD VSS VBP VBN PD PDB sense_290_high inn_290_high out_290_high taivar_comparator
xleak0a_290_high sense_290_high VSS leak0_290_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak0b_290_high leak0_290_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1a_290_high sense_290_high VSS leak1_290_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak1b_290_high leak1_290_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2a_290_high sense_290_high VSS leak2_290_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak2b_290_high leak2_290_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3a_290_high sense_290_high VSS leak3_290_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak3b_290_high leak3_290_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4a_290_high sense_290_high VSS leak4_290_high VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleak4b_290_high leak4_290_high VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_290_high sense_290_high VSS cparasitic c=5f
xload1_290_high load1_290_high out_290_high VDD VSS sg13g2_inv_1
xload2_290_high load2_290_high VDD out_290_high VDD VDD VSS sg13g2_and3_1

* The operating point at -40 C needs the reset state as a start.
.nodeset v(sense_210_low)=0 v(sense_210_high)=0 v(sense_250_low)=0 v(sense_250_high)=0 v(sense_290_low)=0 v(sense_290_high)=0

.control
save v(sense_210_low) v(inn_210_low) v(sense_210_high) v(inn_210_high) v(sense_250_low) v(inn_250_low) v(sense_250_high) v(inn_250_high) v(sense_290_low) v(inn_290_low) v(sense_290_high) v(inn_290_high)
tran 20p 300n 0 0.1n
echo "charge_current_ua = 0.5"
echo "charge_capacitor_ff = 300"
meas tran crossing_210_low when v(sense_210_low)=v(inn_210_low)
meas tran level_210_low find v(inn_210_low) at=1n
let crossing_ns = crossing_210_low*1e9
echo "threshold_v = $&level_210_low"
echo "crossing_ns = $&crossing_ns"
meas tran crossing_210_high when v(sense_210_high)=v(inn_210_high)
meas tran level_210_high find v(inn_210_high) at=1n
let crossing_ns = crossing_210_high*1e9
echo "threshold_v = $&level_210_high"
echo "crossing_ns = $&crossing_ns"
meas tran crossing_250_low when v(sense_250_low)=v(inn_250_low)
meas tran level_250_low find v(inn_250_low) at=1n
let crossing_ns = crossing_250_low*1e9
echo "threshold_v = $&level_250_low"
echo "crossing_ns = $&crossing_ns"
meas tran crossing_250_high when v(sense_250_high)=v(inn_250_high)
meas tran level_250_high find v(inn_250_high) at=1n
let crossing_ns = crossing_250_high*1e9
echo "threshold_v = $&level_250_high"
echo "crossing_ns = $&crossing_ns"
meas tran crossing_290_low when v(sense_290_low)=v(inn_290_low)
meas tran level_290_low find v(inn_290_low) at=1n
let crossing_ns = crossing_290_low*1e9
echo "threshold_v = $&level_290_low"
echo "crossing_ns = $&crossing_ns"
meas tran crossing_290_high when v(sense_290_high)=v(inn_290_high)
meas tran level_290_high find v(inn_290_high) at=1n
let crossing_ns = crossing_290_high*1e9
echo "threshold_v = $&level_290_high"
echo "crossing_ns = $&crossing_ns"
.endc
.end
