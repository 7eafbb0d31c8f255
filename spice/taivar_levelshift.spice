.subckt taivar_levelshift VDD VSS VDDH IN PD OUT OUTB

* CORE LOGIC
* set is high only for IN high out of power-down, and a core that has no supply holds both set and reset low.
xmn_in_invert in_bar IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_in_invert in_bar IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_set_in set_stack in_bar VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_set_pd set PD set_stack VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_set_in set in_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_set_pd set PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_reset reset set VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_reset reset set VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFT
* The pull-downs see only a core-level gate, so they are four times wider than the cross-coupled pair is strong at slow.
xmn_pull_outb OUTB set VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_pull_out OUT reset VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_out OUT OUTB VDDH VDDH sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_outb OUTB OUT VDDH VDDH sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DEFAULT STATE
* With no core supply the weak pull-up raises OUTB, which pulls OUT low. The pull-up fights only while OUT is high.
xmp_keep OUTB VDD VDDH VDDH sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn_keep OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRING
xw_in_bar in_bar VSS cparasitic c=1f
xw_set_stack set_stack VSS cparasitic c=1f
xw_set set VSS cparasitic c=1f
xw_reset reset VSS cparasitic c=1f
.ends taivar_levelshift
