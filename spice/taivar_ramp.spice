* Ramp, a bias-mirrored current into OUT, reset to VSS while RESET is high

.subckt taivar_ramp VDD VSS VBP RESET OUT

xsource OUT VBP VDD VDD sg13_lv_pmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ one unit of 0.5 uA, 128 um2 for 0.4% match
xreset OUT RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ short channel for low leakage at 125 C

xw1 OUT VSS cparasitic c=1f

.ends taivar_ramp
