* Reference capacitor, cmim with a 5-bit binary trim, code 13 is nominal

.subckt taivar_refcap VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* FIXED PART
xmain TOP VSS cap_cmim w=13.425u l=13.425u  $ sets 320 fF at code 13 with the parasitics below

* TRIM UNITS
* A unit that is on has its bottom plate at VSS. A unit that is off has its
* bottom plate shorted to TOP, so it holds no charge and nothing floats.
* An off bit still leaves about 1 fF of switch on TOP, so each bit's units
* carry that much more than their binary weight. A step of about 3 fF
* leaves code 13 three codes from the end when the cmim is 10% high.
xunit1 TOP bottom0 cap_cmim w=1.585u l=1.585u  $ 4.02 fF
xunit2 TOP bottom1 cap_cmim w=1.48u l=1.48u  $ 3.52 fF
xunit3 TOP bottom1 cap_cmim w=1.48u l=1.48u
xunit4 TOP bottom2 cap_cmim w=1.42u l=1.42u  $ 3.25 fF
xunit5 TOP bottom2 cap_cmim w=1.42u l=1.42u
xunit6 TOP bottom2 cap_cmim w=1.42u l=1.42u
xunit7 TOP bottom2 cap_cmim w=1.42u l=1.42u
xunit8 TOP bottom3 cap_cmim w=1.395u l=1.395u  $ 3.14 fF
xunit9 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit10 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit11 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit12 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit13 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit14 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit15 TOP bottom3 cap_cmim w=1.395u l=1.395u
xunit16 TOP bottom4 cap_cmim w=1.38u l=1.38u  $ 3.08 fF
xunit17 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit18 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit19 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit20 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit21 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit22 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit23 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit24 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit25 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit26 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit27 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit28 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit29 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit30 TOP bottom4 cap_cmim w=1.38u l=1.38u
xunit31 TOP bottom4 cap_cmim w=1.38u l=1.38u

* SWITCHES
* One stacked minimum switch a bit, whatever its weight, because each off
* switch leaks about 0.5 nA from TOP at 125 C on the fast corner.
xinvert0 trim0_b TRIM0 VDD VSS sg13g2_inv_1
xground0a bottom0 TRIM0 ground0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground0b ground0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort0a TOP trim0_b short0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort0b short0 trim0_b bottom0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvert1 trim1_b TRIM1 VDD VSS sg13g2_inv_1
xground1a bottom1 TRIM1 ground1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground1b ground1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort1a TOP trim1_b short1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort1b short1 trim1_b bottom1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvert2 trim2_b TRIM2 VDD VSS sg13g2_inv_1
xground2a bottom2 TRIM2 ground2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground2b ground2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort2a TOP trim2_b short2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort2b short2 trim2_b bottom2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvert3 trim3_b TRIM3 VDD VSS sg13g2_inv_1
xground3a bottom3 TRIM3 ground3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground3b ground3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort3a TOP trim3_b short3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort3b short3 trim3_b bottom3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvert4 trim4_b TRIM4 VDD VSS sg13g2_inv_1
xground4a bottom4 TRIM4 ground4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground4b ground4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort4a TOP trim4_b short4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xshort4b short4 trim4_b bottom4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends taivar_refcap
