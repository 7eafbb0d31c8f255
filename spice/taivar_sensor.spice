* Sensor front end: sense and reference ramps, their comparators and the trimmed reference

.subckt taivar_sensor VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED

* SENSE PATH
xsense_ramp VDD VSS VBP RAMP_RESET SENSE taivar_ramp
xsense_comparator VDD VSS VBP VBN PD PDB SENSE VTH SENSE_FIRED taivar_comparator
* Copy of the five trim switches that are off on the reference side, so both
* ramps lose the same leakage at 125 C.
xsense_leak0a SENSE VSS leak0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak0b leak0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak1a SENSE VSS leak1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak1b leak1 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak2a SENSE VSS leak2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak2b leak2 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak3a SENSE VSS leak3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak3b leak3 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak4a SENSE VSS leak4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsense_leak4b leak4 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* REFERENCE PATH
xreference_ramp VDD VSS VBP RAMP_RESET reference taivar_ramp
xreference_comparator VDD VSS VBP VBN PD PDB reference VTUNE REFERENCE_FIRED taivar_comparator
xreference_capacitor VDD VSS reference TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 taivar_refcap

.ends taivar_sensor
