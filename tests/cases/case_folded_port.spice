.subckt folded VDD VSS PD LOCK
xbuffer pd PD VDD VSS sg13g2_buf_2
xinverter pdb pd VDD VSS sg13g2_inv_2
xlock LOCK lock VDD VSS sg13g2_buf_2
+ $ continued line
.ends folded
