KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all build sizing models rtl simulator layout check signoff clean

all: build
	signoff sim signoff/taivar.toml wake --corner tt

build: sizing models rtl simulator layout

# SIZING TABLES
sizing: build/sizing/sg13_lv_nmos.csv

build/sizing/sg13_lv_nmos.csv: sizing/tables.py
	python3 sizing/tables.py build/sizing

# VARACTOR MODEL
models: build/models/varactor.osdi

build/models/varactor.osdi: models/varactor.va
	mkdir -p build/models
	openvaf $< -o $@

# NEWTON LIMITING FOR THE WHOLE-CIRCUIT BENCHES
simulator: build/simulator/osdi_clamp.so

build/simulator/osdi_clamp.so: simulator/osdi_clamp.c
	mkdir -p build/simulator
	gcc -O2 -Wall -Wextra -Werror -shared -fPIC -o $@ $< -ldl

# SENSOR LAYOUT
LAYOUT_SOURCES := layout/sensor.py layout/netlist.py layout/devices.py spice/taivar_sensor.spice spice/taivar_ramp.spice \
  spice/taivar_comparator.spice spice/taivar_refcap.spice

layout: build/layout/taivar_sensor.gds

# The PCells run in KLayout's Python, one at a time, and gdstk draws the rest.
build/layout/taivar_sensor.gds: $(LAYOUT_SOURCES)
	python3 layout/sensor.py --variants
	$(PYTHON_EXE) layout/devices.py build/layout/variants.json build/layout/devices.gds build/layout/devices.json
	python3 layout/sensor.py

doc/sensor_layout.png: build/layout/taivar_sensor.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# SEQUENCER
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_released.vvp build/rtl/sequencer_gates.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/sequencer_released.vvp: benches/sequencer_released.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_released -o $@ $^

build/rtl/sequencer.json: rtl/sequencer.sv
	mkdir -p build/rtl
	yosys -q -p "read_verilog -sv $<; synth -top taivar_sequencer -flatten; dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  tee -q -o build/rtl/sequencer_cells.txt stat; write_json $@"

build/rtl/sequencer_gates.spice: build/rtl/sequencer.json taivar/gates.py
	python3 -m taivar.gates $< $(CELLS) taivar_sequencer $@

# TESTS AND SIGN-OFF
check: build
	python3 -m pytest -q tests

signoff: build
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

clean:
	rm -rf build spec
