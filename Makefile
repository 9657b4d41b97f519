VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

BENCHES := function coverage flatness thd thd_floor matching power stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist typical test pytest signoff weights clean

all: typical

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

build/ip/enkir_dac.sp: ip/gen_dac.py ip/enkir_dac_unit.sp $(PYTHON)
	$(PYTHON) ip/gen_dac.py $@

netlist: build/ip/enkir_dac.sp

# every bench at the typical corner, on the schematic
typical: netlist
	for bench in $(BENCHES); do signoff sim signoff/enkir.toml $$bench --corner tt || exit 1; done

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlist
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build spec

# k weights of the loop devices at tt, a run kept for the design review
weights:
	mkdir -p build/weights
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/weights/
	printf '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n' > build/weights/models.inc
	python3 -c "import tomllib; print('.option', tomllib.load(open('signoff/enkir.toml', 'rb'))['spice']['options'])" > build/weights/options.inc
	cd build/weights && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/loop_weights.sp | grep '^weight'
