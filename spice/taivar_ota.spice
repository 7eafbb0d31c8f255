.subckt taivar_ota VDD VSS VBP VBN PD PDB INP INN OUT

* POWER-DOWN SWITCHES
xs1 tail_source PD VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2 bias_source PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 first PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 sink_source PDB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5 fold_source PDB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs6 cascode_bias PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
* Folded, because NMOS in this kit has an Early voltage near 2.5 V at low
* drain voltage, so a plain NMOS mirror load held the gain near 55 dB when
* fast and hot. Current sources repeat the unit's 2 um finger, because a
* single wide finger carries far less than its share of a unit.
* 10 units, 5 uA
xm0 tail VBP tail_source VDD sg13_lv_pmos w=20u l=4u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u
* gm/ID 23 at 0.12 uA/um and l=1u, sizing table
xm1 fold_a INN tail tail sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xm2 fold_b INP tail tail sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* 8 units, 4 uA, 1.5 uA left for each cascode branch
xm3 fold_a VBN fold_source VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
xm4 fold_b VBN fold_source VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
* gm/ID 23 at l=1u, sizing table
xm5 mirror cascode_bias fold_a VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 first cascode_bias fold_b VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long enough for a PMOS Early voltage far above the NMOS one
xm7 mirror mirror VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8 first mirror VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODE BIAS
xm10 cascode_bias VBP bias_source VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* strong inversion, so the fold nodes sit near 0.2 V
xm11 cascode_bias cascode_bias VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
* five fingers of the mirror device, 7.5 uA, gm/ID 13 at l=2u, sizing table
xm9 OUT first VDD VDD sg13_lv_pmos w=20u l=2u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
* 16 units, 8 uA, the output's pull-down from 0.1 to 0.4 V
xm12 OUT VBN sink_source VSS sg13_lv_nmos w=16u l=4u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u

* COMPENSATION
* 8 kohm of rsil, a zero near the output pole for 60 deg in the integrator
xrz first zero VSS rsil w=0.5u l=570u
* 1.0 pF: with 1.15 pF the slow corner's 3.2 uA tail gave 4.999 MHz
xcc zero OUT cap_cmim w=25.8u l=25.8u

* WIRES
xw1 tail VSS cparasitic c=1f
xw2 fold_a VSS cparasitic c=1f
xw3 fold_b VSS cparasitic c=1f
xw4 mirror VSS cparasitic c=1f
xw5 first VSS cparasitic c=1f
xw6 zero VSS cparasitic c=1f
xw7 cascode_bias VSS cparasitic c=1f
xw8 OUT VSS cparasitic c=1f
.ends taivar_ota
