.subckt taivar_driver VDDH VSS IN INB DRIVE

* NON-OVERLAPPING GATES
* The PMOS gate follows IN and waits for the NMOS gate to fall, and the NMOS gate follows INB and waits for the PMOS gate to rise.
* Each edge of DRIVE then rests on the slower, rising output of the level shifter, so both edges see the same delay.
xmn_pull_a pull_bar IN pull_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pull_b pull_stack sink_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pull_a pull_bar IN VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pull_b pull_bar sink_bar VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_pull_buffer pull_buffer pull_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_pull_buffer pull_buffer pull_bar VDDH VDDH sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_pull_gate gate_p pull_buffer VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_pull_gate gate_p pull_buffer VDDH VDDH sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmn_sink_a sink_bar_pre INB sink_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sink_b sink_stack gate_p VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sink_a sink_bar_pre INB VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sink_b sink_bar_pre gate_p VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sink_gate gate_n sink_bar_pre VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_sink_gate gate_n sink_bar_pre VDDH VDDH sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_sink_sense sink_bar gate_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp_sink_sense sink_bar gate_n VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT
* 6 um of PMOS and 3 um of NMOS give edges of about 5 ns into the 2 pF electrode.
xmp_drive DRIVE gate_p VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmn_drive DRIVE gate_n VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRING
xw_pull_bar pull_bar VSS cparasitic c=1f
xw_pull_stack pull_stack VSS cparasitic c=1f
xw_pull_buffer pull_buffer VSS cparasitic c=1f
xw_gate_p gate_p VSS cparasitic c=1f
xw_sink_bar_pre sink_bar_pre VSS cparasitic c=1f
xw_sink_stack sink_stack VSS cparasitic c=1f
xw_gate_n gate_n VSS cparasitic c=1f
xw_sink_bar sink_bar VSS cparasitic c=1f
.ends taivar_driver
