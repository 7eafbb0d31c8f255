.subckt taivar_bias VDD VSS PD PDB VBP VBN

* CONSTANT-GM CORE
* Each mirror is 20 units, so a unit carries one twentieth of the 10 uA branch.
* PMOS at gm/ID 12 and l=4u, NMOS diode at gm/ID 15 and l=4u, wide NMOS at gm/ID 23 (sizing table)
xmp_mirror core_left VBP VDD VDD sg13_lv_pmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xmp_diode VBP VBP VDD VDD sg13_lv_pmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xmn_diode VBN VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
xmn_wide VBP VBN degeneration VSS sg13_lv_nmos w=80u l=4u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
* 27 um of rppd, about 7 kohm, sets 10 uA at typical
xr_degeneration degeneration cut VSS rppd w=1u l=27u

* POWER-DOWN
* The left switch sits between the mirror and the diode, so that VBN stays a plain diode voltage.
xmp_cut_left VBN PD core_left VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_cut_right cut PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_release VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_release VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* The pull-up is far weaker than the two-unit sense device, so kick drops once the core carries a few microamps.
xmp_start_cut start_supply PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_start_pull kick VBN start_supply VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_start_sense kick VBN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_start_reset kick PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_start VBP kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DECOUPLING
* 1 pF on each line holds it against the gate charge of switched unit devices in the blocks.
xc_vbp VBP VDD cap_cmim w=26u l=26u
xc_vbn VBN VSS cap_cmim w=26u l=26u

* WIRING
xw_core_left core_left VSS cparasitic c=1f
xw_degeneration degeneration VSS cparasitic c=1f
xw_cut cut VSS cparasitic c=1f
xw_kick kick VSS cparasitic c=1f
xw_start_supply start_supply VSS cparasitic c=1f
.ends taivar_bias
