* SUPPLIES
vcore supply_core 0 {vdd}
rcore supply_core vdd_pin 0.5
vhigh supply_high 0 {vddh}
rhigh supply_high vddh_pin 0.5

* INPUTS THROUGH A SOURCE IMPEDANCE
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk_pin 1k
* The operating point needs PD high. A 100 ns dip then gives the sequencer's asynchronous reset its edge
* through the macro's 20 ns delay of its release.
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.3u 0 0.301u {vdd} {pd_release} {vdd} {pd_release + 1n} 0 {pd_again} 0 {pd_again + 1n} {vdd})
rpd pd_source pd_pin 1k
* VTH and VTUNE come through 100 kohm, the largest source resistance that the macro is meant to take.
vthreshold vth_source 0 0.25
rthreshold vth_source vth_pin 100k
cthreshold vth_pin 0 100p
vtune vtune_source 0 {vtune_target}
rtune vtune_source vtune_pin 100k
ctune vtune_pin 0 100p
vtrim0 trim0_source 0 {vdd * trim_bit0}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd * trim_bit1}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd * trim_bit2}
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 {vdd * trim_bit3}
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 {vdd * trim_bit4}
rtrim4 trim4_source trim4 1k

* MACRO AND ITS LOADS
xdut vdd_pin 0 vddh_pin clk_pin pd_pin vth_pin vtune_pin trim0 trim1 trim2 trim3 trim4 sense drive lock taivar
nvar drive sense 0 varactor_model
.model varactor_model varactor c_couple={coupling} start_held={start_held} start_position={start_position} start_release={start_release}
xlock_load lock_load lock vdd_pin 0 sg13g2_buf_1
