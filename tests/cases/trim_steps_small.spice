* Reference capacitor of a small hand-made sensor for the trim step tests
.subckt taivar_sensor VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X0 reference VSS cap_cmim w=10u l=10u
Cw0 reference xreference_capacitor_bottom0 2f
Cw1 reference xreference_capacitor_bottom1 4f
Cw2 reference xreference_capacitor_bottom2 8f
Cw3 reference xreference_capacitor_bottom3 16f
Cw4 reference xreference_capacitor_bottom4 32f
Cw5 xreference_capacitor_bottom0 VSS 1f
Cw6 xreference_capacitor_bottom1 xreference_capacitor_bottom2 0.5e-15
Cw7 VDD VSS 9f
Cw8 xreference_capacitor_bottom0 xreference_capacitor_bottom4 0.2f
Cw9 xreference_capacitor_bottom0 xreference_capacitor_bottom3 0.1f
Cw10 xreference_capacitor_bottom0 xreference_capacitor_bottom1 0.05f
Cw11 xreference_capacitor_bottom2 xreference_capacitor_bottom0 0.02f
X1 xreference_capacitor_bottom0 TRIM0 xreference_capacitor_ground0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X2 xreference_capacitor_ground0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X3 reference xreference_capacitor_trim0_b xreference_capacitor_short0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X4 xreference_capacitor_short0 xreference_capacitor_trim0_b xreference_capacitor_bottom0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X5 xreference_capacitor_bottom1 TRIM1 xreference_capacitor_ground1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X6 xreference_capacitor_ground1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X7 reference xreference_capacitor_trim1_b xreference_capacitor_short1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X8 xreference_capacitor_short1 xreference_capacitor_trim1_b xreference_capacitor_bottom1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X9 xreference_capacitor_bottom2 TRIM2 xreference_capacitor_ground2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X10 xreference_capacitor_ground2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X11 reference xreference_capacitor_trim2_b xreference_capacitor_short2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X12 xreference_capacitor_short2 xreference_capacitor_trim2_b xreference_capacitor_bottom2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X13 xreference_capacitor_bottom3 TRIM3 xreference_capacitor_ground3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X14 xreference_capacitor_ground3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X15 reference xreference_capacitor_trim3_b xreference_capacitor_short3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X16 xreference_capacitor_short3 xreference_capacitor_trim3_b xreference_capacitor_bottom3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X17 xreference_capacitor_bottom4 TRIM4 xreference_capacitor_ground4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X18 xreference_capacitor_ground4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X19 reference xreference_capacitor_trim4_b xreference_capacitor_short4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
X20 xreference_capacitor_short4 xreference_capacitor_trim4_b xreference_capacitor_bottom4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0
.ends taivar_sensor
