Bias start-up from power-down release and from a supply ramp

* LOAD OF THE BIAS LINES
* Nineteen units on each line with their wire, and one more of each is measured. The macro's blocks hold
* about 2,170 um2 of gate on VBP and 260 um2 on VBN besides the bias core's own, counted through the
* hierarchy of taivar.spice, so the gate area that the units lack stands on each line as a capacitor.
.subckt bias_units VDD VSS VBP VBN UNIT_P UNIT_N
xmp1 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp7 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp8 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp9 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp10 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp11 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp12 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp13 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp14 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp15 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp16 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp17 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp18 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp19 drain_p VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn5 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn6 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn8 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn9 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn10 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn11 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn12 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn13 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn14 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn15 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn16 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn17 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn18 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn19 drain_n VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_measured UNIT_P VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_measured UNIT_N VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gates VDD VBP VDD VDD sg13_lv_pmos w=500u l=4u ng=50 as=88.4p ad=85p ps=538u pd=517u  $ 2,000 um2
xmn_gates VSS VBN VSS VSS sg13_lv_nmos w=45u l=4u ng=6 as=8p ad=8p ps=60u pd=60u  $ 180 um2
* The units drive diodes, as in the blocks' mirrors.
xmn_drain_p drain_p drain_p VSS VSS sg13_lv_nmos w=19u l=1u ng=19 as=3.76p ad=3.76p ps=27.52u pd=27.52u
xmp_drain_n drain_n drain_n VDD VDD sg13_lv_pmos w=38u l=1u ng=19 as=7.52p ad=7.52p ps=47.52u pd=47.52u
xw_drain_p drain_p VSS cparasitic c=20f
xw_drain_n drain_n VSS cparasitic c=20f
xw_vbp1 VBP VSS cparasitic c=5f
xw_vbn1 VBN VSS cparasitic c=5f
xw_vbp2 VBP VSS cparasitic c=5f
xw_vbn2 VBN VSS cparasitic c=5f
xw_vbp3 VBP VSS cparasitic c=5f
xw_vbn3 VBN VSS cparasitic c=5f
xw_vbp4 VBP VSS cparasitic c=5f
xw_vbn4 VBN VSS cparasitic c=5f
.ends bias_units

* RELEASE FROM POWER-DOWN AT 2 US
vdd_release vdd_release 0 {vdd}
vpd_release pd_source_release 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd_release pd_source_release pd_in_release 1k
xbuffer_release pd_release pd_in_release vdd_release 0 sg13g2_buf_1
xinverter_release pdb_release pd_release vdd_release 0 sg13g2_inv_1
xw_pd_release pd_release 0 cparasitic c=5f
xw_pdb_release pdb_release 0 cparasitic c=5f
vbias_release vdd_release bias_supply_release 0
xbias_release bias_supply_release 0 pd_release pdb_release vbp_release vbn_release taivar_bias
xunits_release vdd_release 0 vbp_release vbn_release unit_p_release unit_n_release bias_units
vunit_p_release unit_p_release unit_p_load_release 0
vunit_n_release unit_n_load_release unit_n_release 0
xmn_unit_p_release unit_p_load_release unit_p_load_release 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_unit_n_release unit_n_load_release unit_n_load_release vdd_release vdd_release sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SUPPLY RAMP FROM 1 TO 6 US WITH PD LOW
vdd_ramp vdd_ramp 0 pwl(0 0 1u 0 6u {vdd})
vpd_ramp pd_source_ramp 0 0
rpd_ramp pd_source_ramp pd_in_ramp 1k
xbuffer_ramp pd_ramp pd_in_ramp vdd_ramp 0 sg13g2_buf_1
xinverter_ramp pdb_ramp pd_ramp vdd_ramp 0 sg13g2_inv_1
xw_pd_ramp pd_ramp 0 cparasitic c=5f
xw_pdb_ramp pdb_ramp 0 cparasitic c=5f
vbias_ramp vdd_ramp bias_supply_ramp 0
xbias_ramp bias_supply_ramp 0 pd_ramp pdb_ramp vbp_ramp vbn_ramp taivar_bias
xunits_ramp vdd_ramp 0 vbp_ramp vbn_ramp unit_p_ramp unit_n_ramp bias_units
vunit_p_ramp unit_p_ramp unit_p_load_ramp 0
vunit_n_ramp unit_n_load_ramp unit_n_ramp 0
xmn_unit_p_ramp unit_p_load_ramp unit_p_load_ramp 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_unit_n_ramp unit_n_load_ramp unit_n_load_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=gear
.control
tran 10n 40u
meas tran powerdown avg i(vbias_release) from=1u to=1.9u
let powerdown_na = 1e9 * powerdown
echo "powerdown_na = $&powerdown_na"
meas tran supply avg i(vbias_release) from=36u to=40u
let supply_ua = 1e6 * supply
echo "supply_ua = $&supply_ua"
meas tran final_p_release avg i(vunit_p_release) from=36u to=40u
meas tran final_n_release avg i(vunit_n_release) from=36u to=40u
let error_p_release = abs(i(vunit_p_release) / final_p_release - 1)
let error_n_release = abs(i(vunit_n_release) / final_n_release - 1)
meas tran settled_p_release when error_p_release=0.03 cross=last
meas tran settled_n_release when error_n_release=0.03 cross=last
* A reference that never starts gives no final current, so its start-up is set far past the limit.
let startup_us = 1e6 * (max(settled_p_release, settled_n_release) - 2u)
if min(final_p_release, final_n_release) < 0.1u
  let startup_us = 1000
end
echo "startup_us = $&startup_us"
let unit_ua = 1e6 * final_n_release
let unit_p_ua = 1e6 * final_p_release
echo "unit_ua = $&unit_ua"
echo "unit_p_ua = $&unit_p_ua"

meas tran final_p_ramp avg i(vunit_p_ramp) from=36u to=40u
meas tran final_n_ramp avg i(vunit_n_ramp) from=36u to=40u
let error_p_ramp = abs(i(vunit_p_ramp) / final_p_ramp - 1)
let error_n_ramp = abs(i(vunit_n_ramp) / final_n_ramp - 1)
meas tran settled_p_ramp when error_p_ramp=0.03 cross=last
meas tran settled_n_ramp when error_n_ramp=0.03 cross=last
let startup_us = 1e6 * (max(settled_p_ramp, settled_n_ramp) - 1u)
if min(final_p_ramp, final_n_ramp) < 0.1u
  let startup_us = 1000
end
echo "startup_us = $&startup_us"
let unit_ua = 1e6 * final_n_ramp
let unit_p_ua = 1e6 * final_p_ramp
echo "unit_ua = $&unit_ua"
echo "unit_p_ua = $&unit_p_ua"

.endc
.end
