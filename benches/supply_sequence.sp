Supply sequencing: VDDH with VDD absent, then VDD, then loss of VDD
.model varactor_model varactor
.options method=gear

* SUPPLIES
* VDDH ramps from 1 to 11 us with VDD at 0, VDD ramps from 30 to 40 us and falls again from 60 to 70 us.
vddh vddh 0 pwl(0 0 1u 0 11u {vddh})
vdd vdd 0 pwl(0 0 30u 0 40u {vdd} 60u {vdd} 70u 0)

* CASE A: POWER-DOWN ASSERTED AS VDD RISES
vpd_a pd_source_a 0 pwl(0 0 30u 0 40u {vdd} 60u {vdd} 70u 0)
rpd_a pd_source_a pd_in_a 1k
xpd_a pd_a pd_in_a vdd 0 sg13g2_buf_1
rin_a in_in_a 0 1k
xin_a in_a in_in_a vdd 0 sg13g2_buf_1
xshift_a vdd 0 vddh in_a pd_a out_a outb_a taivar_levelshift
xdriver_a vddh 0 out_a outb_a drive_a taivar_driver
nvar_a drive_a sense_a 0 varactor_model
rsense_a sense_a 0 1k

* CASE B: POWER-DOWN AND INPUT LOW
rpd_b pd_in_b 0 1k
xpd_b pd_b pd_in_b vdd 0 sg13g2_buf_1
rin_b in_in_b 0 1k
xin_b in_b in_in_b vdd 0 sg13g2_buf_1
xshift_b vdd 0 vddh in_b pd_b out_b outb_b taivar_levelshift
xdriver_b vddh 0 out_b outb_b drive_b taivar_driver
nvar_b drive_b sense_b 0 varactor_model
rsense_b sense_b 0 1k

* CASE C: INPUT HIGH, SO DRIVE IS HIGH UNTIL VDD IS LOST
rpd_c pd_in_c 0 1k
xpd_c pd_c pd_in_c vdd 0 sg13g2_buf_1
rin_c vdd in_in_c 1k
xin_c in_c in_in_c vdd 0 sg13g2_buf_1
xshift_c vdd 0 vddh in_c pd_c out_c outb_c taivar_levelshift
xdriver_c vddh 0 out_c outb_c drive_c taivar_driver
nvar_c drive_c sense_c 0 varactor_model
rsense_c sense_c 0 1k

* WIRING
xw_pd_a pd_a 0 cparasitic c=5f
xw_in_a in_a 0 cparasitic c=5f
xw_out_a out_a 0 cparasitic c=2f
xw_outb_a outb_a 0 cparasitic c=2f
xw_drive_a drive_a 0 cparasitic c=5f
xw_pd_b pd_b 0 cparasitic c=5f
xw_in_b in_b 0 cparasitic c=5f
xw_out_b out_b 0 cparasitic c=2f
xw_outb_b outb_b 0 cparasitic c=2f
xw_drive_b drive_b 0 cparasitic c=5f
xw_pd_c pd_c 0 cparasitic c=5f
xw_in_c in_c 0 cparasitic c=5f
xw_out_c out_c 0 cparasitic c=2f
xw_outb_c outb_c 0 cparasitic c=2f
xw_drive_c drive_c 0 cparasitic c=5f

.control
tran 10n 90u
meas tran peak_a max v(drive_a) from=0 to=90u
meas tran peak_b max v(drive_b) from=0 to=90u
meas tran peak_c max v(drive_c) from=0 to=30u
let drive_peak_v = max(peak_a, max(peak_b, peak_c))
echo "drive_peak_v = $&drive_peak_v"
meas tran high_c avg v(drive_c) from=50u to=55u
let drive_high_v = high_c
echo "drive_high_v = $&drive_high_v"
meas tran loss_c max v(drive_c) from=75u to=90u
let drive_after_loss_v = loss_c
echo "drive_after_loss_v = $&drive_after_loss_v"
.endc
.end
