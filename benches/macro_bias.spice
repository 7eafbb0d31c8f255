* The macro's own bias for block benches: taivar_bias with the gate load that the macro's blocks put on
* VBP and VBN, about 2,170 and 260 um2 besides the bias core's own, counted through the hierarchy of
* taivar.spice. A bench that holds a block keeps this load whole, since one block is a small part of it.
.subckt macro_bias VDD VSS PD PDB VBP VBN
xbias VDD VSS PD PDB VBP VBN taivar_bias
xmp_gates VDD VBP VDD VDD sg13_lv_pmos w=540u l=4u ng=60 as=94.9p ad=91.8p ps=579u pd=560u  $ 2,160 um2
xmn_gates VSS VBN VSS VSS sg13_lv_nmos w=65u l=4u ng=8 as=11p ad=11p ps=85u pd=85u  $ 260 um2
xw_vbp VBP VSS cparasitic c=20f
xw_vbn VBN VSS cparasitic c=20f
.ends macro_bias
