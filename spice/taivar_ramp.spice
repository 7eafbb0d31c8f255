* Ramp, a bias-mirrored current into OUT, reset to VSS while RESET is high

.subckt taivar_ramp VDD VSS VBP RESET OUT

xsource OUT VBP VDD VDD sg13_lv_pmos w=18u l=24u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u  $ 1.5 units, the race within 300 ns on the slow corner's 0.32 uA unit
xreset OUT RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ short channel for low leakage at 125 C

.ends taivar_ramp
