CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

INSTRUMENTS := build/osdi/step_bound.osdi

.PHONY: all netlist sim test signoff unit pending crossings clean

all: netlist $(INSTRUMENTS)

netlist:
	tclsh scripts/netlist.tcl

build/osdi/%.osdi: benches/instruments/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

sim: netlist $(INSTRUMENTS)
	signoff sim signoff/didcot_rail.toml function --corner typical

signoff: netlist $(INSTRUMENTS)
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

clean:
	rm -rf build spec
