.subckt taivar_lowpass VSS IN OUT
* 200 kohm, 770 squares of rppd
xr1 IN OUT VSS rppd w=0.5u l=385u
* 4.6 pF, pole 149 to 215 kHz over the corners
xc1 OUT VSS cap_cmim w=55u l=55u
xw1 IN VSS cparasitic c=5f
xw2 OUT VSS cparasitic c=1f
.ends taivar_lowpass
