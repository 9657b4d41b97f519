VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# longest first, so that the side-by-side run ends soonest
BENCHES := function trim model thd startup coverage flatness stability powerdown thd_floor matching power level logic flow
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := enkir_loop enkir_mirror enkir_replica enkir_input_pair enkir_z enkir_vx enkir_dac

.PHONY: all netlist layout margins pictures typical test pytest signoff weights headroom crossings mismatch clean \
	model records trim-mismatch trim-dac noise plots datasheet window

all: typical

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

build/ip/enkir_dac.sp: ip/gen_dac.py $(PYTHON)
	$(PYTHON) ip/gen_dac.py $@

netlist: build/ip/enkir_dac.sp

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	klayout -zz -r $< -rd output=$@

# the DAC's fingers merged into one device a bit and role for simulation (layout/merge_fingers.py)
build/layout/enkir_dac.spice: build/layout/enkir_dac.gds layout/merge_fingers.py
	signoff extract layout/extract.toml enkir_dac
	python3 layout/merge_fingers.py build/extracted/enkir_dac.spice $@

layout: $(DRAWN:%=build/layout/%.gds) build/layout/enkir_dac.spice

# the layout notes' figures: margins to LU.b and the wide-line spacings, and the cell pictures
margins: layout $(PYTHON)
	$(PYTHON) layout/rule_margins.py $(DRAWN:%=build/layout/%.gds)

pictures: layout $(PYTHON)
	$(PYTHON) layout/render.py

# every bench at the typical corner, side by side, a line as each ends; the function bench
# runs five ngspice of its own, so it starts first
typical: netlist layout
	rm -rf build/typical
	mkdir -p build/typical
	$(MAKE) --no-print-directory -k -j$(JOBS) $(BENCHES:%=typical-%)

typical-%: FORCE
	@start=$$(date +%s); \
	signoff sim signoff/enkir.toml $* --corner tt --out build/typical/$* > build/typical/$*.log 2>&1; \
	code=$$?; \
	echo "$* ended after $$(($$(date +%s) - start)) s, exit $$code: $$(grep -m1 '^$* tt:' build/typical/$*.log | cut -c1-160)"; \
	exit $$code

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each one's output in build/logs/signoff-NAME.log, printed
# in turn once all have ended: the whole circuit's on every core, the drawn cells' small runs
# on two each beside it
signoff: netlist layout
	mkdir -p build/logs
	@status=0; pids=; \
	for config in $(CONFIGS); do \
		cores=$$([ $$config = signoff/enkir.toml ] || echo "-j 2"); \
		signoff run $$cores $$config > build/logs/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; echo; done; \
	exit $$status

test: pytest margins signoff

clean:
	rm -rf build spec

# runs kept for the design notes, on the schematic at tt
build/runs/models.inc: signoff/enkir.toml
	mkdir -p build/runs
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/
	python3 -c "import tomllib; print('.option', tomllib.load(open('signoff/enkir.toml', 'rb'))['spice']['options'])" > build/runs/options.inc
	printf '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n' > $@

weights: build/runs/models.inc
	cd build/runs && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/loop_weights.sp | grep '^weight'

# the four corners of the locked limits, one include file each
CORNERS := tt slow fast cold

build/runs/corner_%.inc: signoff/enkir.limits.toml doc/runs/corner.py build/runs/models.inc
	python3 doc/runs/corner.py $* $(PDK_ROOT) > $@

headroom: $(CORNERS:%=build/runs/corner_%.inc)
	cd build/runs && for corner in $(CORNERS); do \
		cp corner_$$corner.inc corner.inc; echo "corner $$corner"; \
		PDK=ihp-sg13g2 ngspice -b ../../doc/runs/replica_headroom.sp | grep '^code\|_mv code' || exit 1; \
	done

# corners beyond the four, and the mismatch record; both outside ci
crossings: netlist layout
	mkdir -p build/crossings
	$(PYTHON) doc/runs/crossings.py > build/crossings/table.rst
	cp build/crossings/table.rst doc/crossings_table.rst

mismatch: netlist layout
	rm -rf build/mismatch
	signoff sim signoff/enkir.toml matching --corner tt --samples 300 --out build/mismatch
	$(PYTHON) doc/runs/mismatch.py build/mismatch/spec/matching 300 | tee build/mismatch/record.txt

# the input window about v_x at five codes and every corner; outside ci
window: netlist layout $(PYTHON)
	rm -rf build/window
	mkdir -p build/window
	$(PYTHON) doc/runs/window.py > build/window/table.rst
	cp build/window/table.rst doc/window_table.rst

# the model subcircuit, written from a run of the model bench at tt
model: netlist layout $(PYTHON)
	rm -rf build/model/tt
	signoff sim signoff/enkir.toml model --corner tt --out build/model/tt
	$(PYTHON) benches/model.py --write model/enkir_model.sp --parameters build/model/tt/spec/model/tt/model_parameters.json

build/model/enkir.osdi: model/enkir.va
	mkdir -p build/model
	openvaf $< -o $@

# zin records from the model, with the parameters of the last signoff run at each corner
records: build/model/enkir.osdi $(PYTHON)
	$(PYTHON) doc/runs/model_records.py --rst doc/datasheet_records.rst

# the trim at tt over fixed-seed mismatch samples, 100 unless TRIM_SAMPLES says; outside ci
TRIM_SAMPLES ?= 100
trim-mismatch: netlist layout $(PYTHON)
	rm -rf build/trim-mismatch
	signoff sim signoff/enkir.toml trim --corner tt --samples $(TRIM_SAMPLES) --out build/trim-mismatch
	$(PYTHON) doc/runs/trim_mismatch.py build/trim-mismatch/spec/trim $(TRIM_SAMPLES) | tee build/trim-mismatch/record.txt

# the trim dac alone at every code: its half step, its worst step and the main-replica skew, tt
trim-dac: build/runs/models.inc
	cd build/runs && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/trim_dac.sp | grep '^trim_dac'

# current noise at the pin, an estimate from .noise at tt
noise: build/runs/models.inc
	cd build/runs && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/noise.sp | grep '^noise'

# the datasheet's plots and its table of rows, from the last signoff run
plots: $(PYTHON)
	$(PYTHON) doc/runs/plots.py

datasheet: plots
	$(PYTHON) doc/runs/datasheet_table.py build/signoff/enkir/spec/values.csv "$(RUN)" > doc/datasheet_table.rst
	$(PYTHON) doc/runs/code_map.py build/signoff/enkir/spec "$(RUN)" > doc/datasheet_codes.rst
	$(PYTHON) doc/runs/level_table.py build/signoff/enkir/spec "$(RUN)" > doc/datasheet_level.rst

FORCE:
