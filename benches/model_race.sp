Loop model: race times against the sense capacitance and the tuning voltage
* One race a point, each with its own sense capacitance and tuning voltage, at one trim code.
* Each run prints the times from the ramps' release to each comparator's input crossing and to its
* edge, and the sense electrode's rms voltage over the period.

.include "$ROOT/benches/macro_bias.spice"

* A 1 Tohm shunt on every node lets the operating point converge at -40 C.
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS PD PDB VBP VBN macro_bias

* PINS
vpd pd_source 0 0
rpd pd_source PD 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source PDB 1k
vclock clock_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 479.8n 1u)
rclock clock_source CLK 1k
vth threshold_source 0 0.25
rth threshold_source VTH 1k
vtune tune_source 0 0.25
rtune tune_source VTUNE 1k
* The trim code's bits, code 13 unless the script sets them
.param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=1 trim_bit4=0
vtrim0 trim0_source 0 {vdd * trim_bit0}
rtrim0 trim0_source TRIM0 1k
vtrim1 trim1_source 0 {vdd * trim_bit1}
rtrim1 trim1_source TRIM1 1k
vtrim2 trim2_source 0 {vdd * trim_bit2}
rtrim2 trim2_source TRIM2 1k
vtrim3 trim3_source 0 {vdd * trim_bit3}
rtrim3 trim3_source TRIM3 1k
vtrim4 trim4_source 0 {vdd * trim_bit4}
rtrim4 trim4_source TRIM4 1k

* The varactor at a fixed position, pad included
cmems SENSE VSS 320f

xsensor VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED taivar_sensor
xrace VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW taivar_race
xload_up up_load UP VDD VSS sg13g2_inv_1
xload_dn dn_load DN VDD VSS sg13g2_inv_1
xload_valid valid_load VALID VDD VSS sg13g2_inv_1
xload_window window_load WINDOW VDD VSS sg13g2_inv_1

* The operating point at -40 C needs the reset state as a start.
.nodeset v(RAMP_RESET)=1.1 v(SENSE)=0 v(xsensor.reference)=0 v(SENSE_FIRED)=0 v(REFERENCE_FIRED)=0

.control
save v(VDD) v(CLK) v(RAMP_RESET) v(SENSE) v(VTH) v(VTUNE) v(xsensor.reference) v(SENSE_FIRED) v(REFERENCE_FIRED)
compose capacitances values 270f 292.5f 315f 340f 365f
compose tunings values 0.21 0.23 0.25 0.27 0.29
foreach point 0 1 2 3 4
  let capacitance = capacitances[$point]
  let tuning = tunings[$point]
  alter cmems = $&capacitance
  alter vtune = $&tuning
  tran 0.1n 1020n 0 0.5n
  let half = v(VDD)[0]/2
  meas tran release when v(RAMP_RESET)=half fall=1
  meas tran sense_cross when v(SENSE)=v(VTH) rise=1
  meas tran sense_edge when v(SENSE_FIRED)=half rise=1
  meas tran reference_cross when v(xsensor.reference)=v(VTUNE) rise=1
  meas tran reference_edge when v(REFERENCE_FIRED)=half rise=1
  meas tran clock_fall when v(CLK)=half fall=1
  meas tran sense_rms rms v(SENSE) from=20n to=1020n
  let race_capacitance_ff = capacitance*1e15
  let race_tuning_v = tuning
  let release_ns = (release - 20n)*1e9
  let window_end_ns = (clock_fall - release)*1e9
  let sense_cross_ns = (sense_cross - release)*1e9
  let sense_edge_ns = (sense_edge - release)*1e9
  let reference_cross_ns = (reference_cross - release)*1e9
  let reference_edge_ns = (reference_edge - release)*1e9
  let sense_rms_v = sense_rms
  echo "race_capacitance_ff = $&race_capacitance_ff"
  echo "race_tuning_v = $&race_tuning_v"
  echo "release_ns = $&release_ns"
  echo "window_end_ns = $&window_end_ns"
  echo "sense_cross_ns = $&sense_cross_ns"
  echo "sense_edge_ns = $&sense_edge_ns"
  echo "reference_cross_ns = $&reference_cross_ns"
  echo "reference_edge_ns = $&reference_edge_ns"
  echo "sense_rms_v = $&sense_rms_v"
  destroy all
end
.endc
.end
