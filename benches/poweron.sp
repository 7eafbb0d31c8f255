Power-on reset: supply ramps of 10 us, 100 us and 1 ms
.options method=gear

* SUPPLIES
vquick vdd_quick 0 pwl(0 0 1u 0 11u {vdd})
vmedium vdd_medium 0 pwl(0 0 1u 0 101u {vdd})
vslow vdd_slow 0 pwl(0 0 1u 0 1001u {vdd})
vmeter vdd_quick supply_quick 0

* RESET DRIVES THE SEQUENCER'S RESET TREE
xquick supply_quick 0 reset_quick taivar_poweron
xload_quick_a load_quick_a reset_quick vdd_quick 0 sg13g2_buf_2
xload_quick_b load_quick_b reset_quick vdd_quick 0 sg13g2_inv_1
xw_reset_quick reset_quick 0 cparasitic c=5f
xw_load_quick load_quick_a 0 cparasitic c=20f
xmedium vdd_medium 0 reset_medium taivar_poweron
xload_medium_a load_medium_a reset_medium vdd_medium 0 sg13g2_buf_2
xload_medium_b load_medium_b reset_medium vdd_medium 0 sg13g2_inv_1
xw_reset_medium reset_medium 0 cparasitic c=5f
xw_load_medium load_medium_a 0 cparasitic c=20f
xslow vdd_slow 0 reset_slow taivar_poweron
xload_slow_a load_slow_a reset_slow vdd_slow 0 sg13g2_buf_2
xload_slow_b load_slow_b reset_slow vdd_slow 0 sg13g2_inv_1
xw_reset_slow reset_slow 0 cparasitic c=5f
xw_load_slow load_slow_a 0 cparasitic c=20f

.control
tran 100n 1200u
* Release is the last time RESET falls through half of the supply it has at that moment.
let margin_quick = v(reset_quick) - 0.5 * v(vdd_quick)
let margin_medium = v(reset_medium) - 0.5 * v(vdd_medium)
let margin_slow = v(reset_slow) - 0.5 * v(vdd_slow)
meas tran release_quick when margin_quick=0 fall=last
meas tran release_medium when margin_medium=0 fall=last
meas tran release_slow when margin_slow=0 fall=last
let full = 0.99 * v(vdd_quick)[length(time) - 1]
meas tran full_quick when v(vdd_quick)=$&full rise=1
let reset_hold_us = 1e6 * (release_quick - full_quick)
echo "reset_hold_us = $&reset_hold_us"
meas tran release_vdd_quick find v(vdd_quick) at=release_quick
meas tran release_vdd_medium find v(vdd_medium) at=release_medium
meas tran release_vdd_slow find v(vdd_slow) at=release_slow
let release_vdd_v = min(release_vdd_quick, min(release_vdd_medium, release_vdd_slow))
echo "release_vdd_v = $&release_vdd_v"
meas tran standby avg i(vmeter) from=1100u to=1200u
let standby_na = 1e9 * standby
echo "standby_na = $&standby_na"
.endc
.end
