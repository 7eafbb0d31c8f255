.subckt taivar_chargepump VDD VSS VBP VBN PD PDB UP DN COMMON INTEGRAL PROPORTIONAL

* SWITCH DRIVE
* each switch pair is driven by a true and a complement of equal depth
xinv1 UP_B UP VDD VSS sg13g2_inv_1
xinv2 DN_B DN VDD VSS sg13g2_inv_1
xinv3 up_late UP_B VDD VSS sg13g2_inv_1
xinv4 down_late DN_B VDD VSS sg13g2_inv_1

* POWER-DOWN SWITCHES
xs1 source_rail PD VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 13 units of sink current in all
xs2 sink_rail PDB VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CURRENT SOURCES
* 3.6 VBP units, so the pump gives 1 uA or more on the slow corner's 0.32 uA unit
xm1 integral_source VBP source_rail VDD sg13_lv_pmos w=7.2u l=4u ng=4 as=1.836p ad=1.224p ps=12.84u pd=8.56u
* 5.4 units, 3.6 times the sensor's 1.5-unit ramp, onto the 0.85 pF hold
* node: Kp near 0.44 at 320 fF typical and 0.89 at 355 fF fast, where the
* cmim corner leaves the hold node at 0.77 pF. Four times the integral
* current put the crossover near the membrane's resonance.
xm2 proportional_source VBP source_rail VDD sg13_lv_pmos w=10.8u l=4u ng=6 as=2.448p ad=1.836p ps=17.12u pd=12.84u
xm3 reference VBP source_rail VDD sg13_lv_pmos w=7.2u l=4u ng=4 as=1.836p ad=1.224p ps=12.84u pd=8.56u
* The sinks copy the pump's own PMOS reference, so up and down match
* whatever the ratio of the VBP and VBN units is.
* l=16u, so the sinks' Early voltage keeps the match within 2.5% when slow
* and cold, where the diode sits 0.2 V above the sink's drain
xm4 reference reference sink_rail VSS sg13_lv_nmos w=10u l=16u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xm5 integral_sink reference sink_rail VSS sg13_lv_nmos w=10u l=16u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
* 1.5 times the sink, for the 5.4 units of the proportional source
xm6 proportional_sink reference sink_rail VSS sg13_lv_nmos w=15u l=16u ng=6 as=3.4p ad=2.55p ps=22.72u pd=17.04u

* INTEGRAL STEERING
* UP takes charge from the virtual ground, so the integrator output rises.
* The PMOS switches set the source's drain near |Vt| and act as cascodes.
xm7 INTEGRAL up_late integral_sink VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 COMMON UP_B integral_sink VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 INTEGRAL DN_B integral_source VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 COMMON down_late integral_source VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PROPORTIONAL STEERING
* UP charges the hold node up. While UP or DN is high the integral and
* proportional idle currents into COMMON change in opposite directions.
xm11 PROPORTIONAL UP_B proportional_source VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 COMMON up_late proportional_source VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 PROPORTIONAL down_late proportional_sink VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 COMMON DN_B proportional_sink VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRES
xw1 integral_source VSS cparasitic c=1f
xw2 proportional_source VSS cparasitic c=1f
xw3 integral_sink VSS cparasitic c=1f
xw4 proportional_sink VSS cparasitic c=1f
xw5 reference VSS cparasitic c=1f
xw6 UP_B VSS cparasitic c=1f
xw7 DN_B VSS cparasitic c=1f
xw8 up_late VSS cparasitic c=1f
xw9 down_late VSS cparasitic c=1f
xw10 INTEGRAL VSS cparasitic c=1f
xw11 PROPORTIONAL VSS cparasitic c=1f
.ends taivar_chargepump
