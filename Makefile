VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

BENCHES := function coverage flatness thd thd_floor matching power stability startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist typical test pytest signoff weights headroom clean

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

# runs kept for the design notes, on the schematic at tt
build/runs/models.inc: signoff/enkir.toml
	mkdir -p build/runs
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/
	python3 -c "import tomllib; print('.option', tomllib.load(open('signoff/enkir.toml', 'rb'))['spice']['options'])" > build/runs/options.inc
	printf '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n' > $@

weights: build/runs/models.inc
	cd build/runs && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/loop_weights.sp | grep '^weight'

headroom: build/runs/models.inc
	cd build/runs && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/replica_headroom.sp | grep '^code'
