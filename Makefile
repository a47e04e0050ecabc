CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

INSTRUMENTS := build/osdi/step_bound.osdi
MODEL := build/osdi/didcot_rail.osdi

.PHONY: all netlist layout layout-png model model-parameters model-records plots sim test signoff unit pending crossings characteristics clean

all: netlist layout $(INSTRUMENTS) $(MODEL)

netlist:
	tclsh scripts/netlist.tcl

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -f build/layout/didcot_core.gds
	$(MAGIC) layout/didcot_core.tcl </dev/null
	test -s build/layout/didcot_core.gds

# the README's picture of the core, committed; outside CI
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/didcot_core.gds doc/didcot_core_layout.png

# the datasheet's plots, committed, outside CI
PLOTS_PYTHON := build/venv/bin/python

plots: all $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) scripts/plots.py

# matplotlib for this target only
$(PLOTS_PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages build/venv
	build/venv/bin/pip install matplotlib

vpath %.va benches/instruments model

build/osdi/%.osdi: %.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(MODEL)

sim: netlist layout $(INSTRUMENTS)
	signoff sim signoff/didcot_rail.toml function --corner typical

signoff: netlist layout $(INSTRUMENTS) $(MODEL)
	for config in $(RUNS); do signoff run $$config || exit 1; done

unit: $(INSTRUMENTS)
	tclsh tests/run.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory unit

# once per release, outside CI
crossings: netlist $(INSTRUMENTS)
	tclsh scripts/crossings.tcl

# the model's cards at each corner, committed, from the model bench; outside CI
model-parameters: netlist layout $(INSTRUMENTS) $(MODEL)
	signoff sim signoff/didcot_rail.toml model
	tclsh scripts/model_parameters.tcl build/signoff/didcot_rail.sim.model/spec/model

# long records on the model, written to doc/model_records.rst; outside CI
model-records: $(MODEL)
	tclsh scripts/model_records.tcl

# the datasheet's table from a whole signoff run of the regulator, committed; outside CI
VALUES := build/signoff/didcot_rail/spec/values.csv

characteristics:
	tclsh scripts/characteristics.tcl --values $(VALUES) $(CHARACTERISTICS_OPTIONS)

clean:
	rm -rf build spec
