.subckt taivar_integrator VDD VSS VBP VBN PD PDB RESET COMMON INPUT OUT

xamplifier VDD VSS VBP VBN PD PDB COMMON INPUT OUT taivar_ota

* INTEGRATING CAPACITOR
* 13.1 pF, top plate on the virtual ground: 12 pF times 3.6 / 2.2 pump units
* over the 1.5-unit ramp keeps Ki. A 5 ns race difference at 1.84 uA moves
* the output by 0.7 mV.
xcint INPUT OUT cap_cmim w=93.4u l=93.4u
* bottom plate to substrate
xw1 OUT VSS cparasitic c=65f

* RESET
* The middle node sits at COMMON while the switch is open, so the switch
* on the virtual ground never has a voltage across it.
xinv RESET_B RESET VDD VSS sg13g2_inv_1
xs1 INPUT RESET middle VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 middle RESET OUT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 middle RESET_B COMMON VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRES
xw2 INPUT VSS cparasitic c=2f
xw3 middle VSS cparasitic c=1f
xw4 RESET_B VSS cparasitic c=1f
.ends taivar_integrator
