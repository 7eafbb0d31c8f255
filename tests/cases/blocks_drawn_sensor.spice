* signoff's netlist of the blocks with the sensor's extracted netlist in it
.SUBCKT taivar_sensor VDD VSS VBP VBN PD PDB RAMP_RESET VTH VTUNE SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE_FIRED REFERENCE_FIRED
.ends taivar_sensor
.subckt taivar_race VDD VSS VBN PD CLK SENSE_FIRED REFERENCE_FIRED RAMP_RESET UP DN VALID WINDOW
.ends taivar_race
