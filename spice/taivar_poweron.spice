.subckt taivar_poweron VDD VSS RESET

* SUPPLY DETECTOR
* The divider and the pull-up draw current only until release, when both are cut.
* A resistor pull-up grows only linearly with VDD, so the detector cannot fire on subthreshold current
* at a few hundred millivolts. 0.6 of VDD against a short-channel threshold fires near 0.75 V at typical.
xmp_divider_cut divider_top released VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr_divider_top divider_top sample VSS rhigh w=0.5u l=73.5u
xr_divider_bottom sample VSS VSS rhigh w=0.5u l=110u
xmp_low_cut low_top released VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr_low_pull low_top low_supply VSS rhigh w=0.5u l=368u
xmn_detect low_supply sample VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_low_hold low_supply released VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DELAY
* A starved PMOS chain charges 1.5 pF once the detector lets go. Below that the chain is off and the
* clearing device holds the delay low, so no state of the trigger can latch at a supply of a few hundred millivolts.
xmn_delay_clear delay low_supply VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_charge_a charge_a low_supply VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_charge_b charge_b low_supply charge_a VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_charge_c charge_c low_supply charge_b VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp_charge_d delay low_supply charge_c VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_delay delay VSS cap_cmim w=32u l=32u
xmp_hold delay RESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The delay node follows a falling supply down to a threshold above it, so a new ramp starts from reset.
* It is a short-channel device because a long one leaks enough at 125 C to charge the delay during a slow ramp.
xmn_discharge delay delay VDD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SCHMITT TRIGGER
xmp_trigger_a trigger_p delay VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_trigger_b waiting delay trigger_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_trigger_feedback VSS waiting trigger_p VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_trigger_a trigger_n delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_trigger_b waiting delay trigger_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_trigger_feedback VDD waiting trigger_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT
* The release inverter's pull-down is the wider side, so that leakage at a supply of some tens of
* millivolts leans the loop towards reset.
xmn_released released waiting VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_released released waiting VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_reset RESET released VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_reset RESET released VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRING
xw_divider_top divider_top VSS cparasitic c=1f
xw_sample sample VSS cparasitic c=1f
xw_low_top low_top VSS cparasitic c=1f
xw_low_supply low_supply VSS cparasitic c=1f
xw_charge_a charge_a VSS cparasitic c=1f
xw_charge_b charge_b VSS cparasitic c=1f
xw_charge_c charge_c VSS cparasitic c=1f
xw_delay delay VSS cparasitic c=1f
xw_trigger_p trigger_p VSS cparasitic c=1f
xw_trigger_n trigger_n VSS cparasitic c=1f
xw_waiting waiting VSS cparasitic c=1f
xw_released released VSS cparasitic c=1f
.ends taivar_poweron
