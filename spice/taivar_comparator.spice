* Continuous-time comparator, PMOS input, OUT rises when INP rises above INN

.subckt taivar_comparator VDD VSS VBP VBN PD PDB INP INN OUT

* PREAMPLIFIER
xs1 tail1s PD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xt1 tail1 VBP tail1s VDD sg13_lv_pmos w=80u l=4u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ 40 units, 20 uA sets the first pole
xm1 ca INP tail1 tail1 sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 8 um2, a larger pair loads the ramps with a temperature-dependent charge
xm2 cb INN tail1 tail1 sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xk1 da VSS ca ca sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cascode hides the pair's drain capacitance
xk2 db VSS cb cb sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1 da VSS VSS rppd w=0.5u l=54u  $ 28 kohm, 0.28 V common mode, gain 5
xr2 db VSS VSS rppd w=0.5u l=54u

* TRANSCONDUCTOR
xs2 tail2s PD VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2 tail2 VBP tail2s VDD sg13_lv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ 16 units, 8 uA
xm5 na db tail2 tail2 sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm6 x da tail2 tail2 sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm7 na na VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm8 x na VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* TRANSIMPEDANCE INVERTER
* The three inverters are identical, so the balance point of the feedback
* inverter is the trip point of the two that follow at every corner.
xh1 h1 PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf1 f1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y x h1 VDD sg13_lv_pmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ strong NMOS keeps x near the mirror's diode voltage
xn1 y x f1 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrf y x VSS rhigh w=0.5u l=16u  $ 44 kohm, 8 uA stays inside the inverter's range
xc1 y PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GAIN INVERTERS
xh2 h2 PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf2 f2 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 z y h2 VDD sg13_lv_pmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn2 z y f2 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 z PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh3 h3 PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf3 f3 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 w z h3 VDD sg13_lv_pmos w=0.15u l=0.35u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ half width, the slow corner's delay
xn3 w z f3 VSS sg13_lv_nmos w=0.75u l=0.35u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xc3 w PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT
xo OUT w VDD VSS sg13g2_inv_1

.ends taivar_comparator
