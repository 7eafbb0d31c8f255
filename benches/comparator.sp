Comparator delay bench
* Delay at 1 mV/ns and 0.25 V, and the change of delay in the other comparator's
* situation at balance: slope ratios 0.88 and 1.15 with thresholds 0.21 and 0.29 V.
* The tails run on the macro's own unit current at each corner.

.include "$ROOT/benches/macro_bias.spice"

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
* Own supply, so that i(vdd) holds the comparators alone
vdd_bias bias_supply 0 {vdd}
xbias bias_supply VSS PD PDB VBP VBN macro_bias

* COMPARATORS
* Each ramp starts at 0 V and crosses its threshold at 260 ns.
* Each output drives the race logic's input cells.
vramp_base ramp_base 0 pwl(0 0 10.000n 0 410.000n 0.4)
rramp_base ramp_base in_base 1k
vthreshold_base threshold_base 0 0.25
rthreshold_base threshold_base ref_base 1k
xbase VDD VSS VBP VBN PD PDB in_base ref_base out_base taivar_comparator
xload1_base load1_base out_base VDD VSS sg13g2_inv_1
xload2_base load2_base VDD out_base VDD VDD VSS sg13g2_and3_1
xload3_base load3_base out_base VDD VDD VSS sg13g2_and2_1
xload4_base load4_base VSS out_base VDD VSS sg13g2_or2_1
vramp_a ramp_a 0 pwl(0 0 21.364n 0 475.909n 0.4)
rramp_a ramp_a in_a 1k
vthreshold_a threshold_a 0 0.21
rthreshold_a threshold_a ref_a 1k
xa VDD VSS VBP VBN PD PDB in_a ref_a out_a taivar_comparator
xload1_a load1_a out_a VDD VSS sg13g2_inv_1
xload2_a load2_a VDD out_a VDD VDD VSS sg13g2_and3_1
xload3_a load3_a out_a VDD VDD VSS sg13g2_and2_1
xload4_a load4_a VSS out_a VDD VSS sg13g2_or2_1
vramp_b ramp_b 0 pwl(0 0 -69.545n 0 385.000n 0.4)
rramp_b ramp_b in_b 1k
vthreshold_b threshold_b 0 0.29
rthreshold_b threshold_b ref_b 1k
xb VDD VSS VBP VBN PD PDB in_b ref_b out_b taivar_comparator
xload1_b load1_b out_b VDD VSS sg13g2_inv_1
xload2_b load2_b VDD out_b VDD VDD VSS sg13g2_and3_1
xload3_b load3_b out_b VDD VDD VSS sg13g2_and2_1
xload4_b load4_b VSS out_b VDD VSS sg13g2_or2_1
vramp_c ramp_c 0 pwl(0 0 77.391n 0 425.217n 0.4)
rramp_c ramp_c in_c 1k
vthreshold_c threshold_c 0 0.21
rthreshold_c threshold_c ref_c 1k
xc VDD VSS VBP VBN PD PDB in_c ref_c out_c taivar_comparator
xload1_c load1_c out_c VDD VSS sg13g2_inv_1
xload2_c load2_c VDD out_c VDD VDD VSS sg13g2_and3_1
xload3_c load3_c out_c VDD VDD VSS sg13g2_and2_1
xload4_c load4_c VSS out_c VDD VSS sg13g2_or2_1
vramp_d ramp_d 0 pwl(0 0 7.826n 0 355.652n 0.4)
rramp_d ramp_d in_d 1k
vthreshold_d threshold_d 0 0.29
rthreshold_d threshold_d ref_d 1k
xd VDD VSS VBP VBN PD PDB in_d ref_d out_d taivar_comparator
xload1_d load1_d out_d VDD VSS sg13g2_inv_1
xload2_d load2_d VDD out_d VDD VDD VSS sg13g2_and3_1
xload3_d load3_d out_d VDD VDD VSS sg13g2_and2_1
xload4_d load4_d VSS out_d VDD VSS sg13g2_or2_1

.control
save v(VDD) i(vdd) v(in_base) v(ref_base) v(out_base) v(in_a) v(ref_a) v(out_a) v(in_b) v(ref_b) v(out_b) v(in_c) v(ref_c) v(out_c) v(in_d) v(ref_d) v(out_d)
tran 20p 330n 0 0.5n
let half = v(VDD)[0]/2
meas tran cross_base when v(in_base)=v(ref_base)
meas tran fire_base when v(out_base)=half rise=1
let delay_base = fire_base - cross_base
meas tran cross_a when v(in_a)=v(ref_a)
meas tran fire_a when v(out_a)=half rise=1
let delay_a = fire_a - cross_a
meas tran cross_b when v(in_b)=v(ref_b)
meas tran fire_b when v(out_b)=half rise=1
let delay_b = fire_b - cross_b
meas tran cross_c when v(in_c)=v(ref_c)
meas tran fire_c when v(out_c)=half rise=1
let delay_c = fire_c - cross_c
meas tran cross_d when v(in_d)=v(ref_d)
meas tran fire_d when v(out_d)=half rise=1
let delay_d = fire_d - cross_d
let delay_ns = delay_base*1e9
echo "delay_ns = $&delay_ns"
let difference_a = abs(delay_a - delay_base)*1e9
echo "delay_difference_ns = $&difference_a"
let difference_b = abs(delay_b - delay_base)*1e9
echo "delay_difference_ns = $&difference_b"
let difference_c = abs(delay_c - delay_base)*1e9
echo "delay_difference_ns = $&difference_c"
let difference_d = abs(delay_d - delay_base)*1e9
echo "delay_difference_ns = $&difference_d"
meas tran supply_current avg i(vdd) from=100n to=200n
let current_ua = -supply_current/5*1e6
echo "current_ua = $&current_ua"
.endc
.end
