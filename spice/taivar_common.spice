.subckt taivar_common VDD VSS VBP VBN PD PDB VTH COMMON
* the integrator's amplifier as a follower, whose 77 dB or more keep the
* offset far below a millivolt
xfollower VDD VSS VBP VBN PD PDB VTH COMMON COMMON taivar_ota
xw1 COMMON VSS cparasitic c=5f
.ends taivar_common
