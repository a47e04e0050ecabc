CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

INSTRUMENTS := build/osdi/step_bound.osdi

.PHONY: all netlist sim test signoff unit pending stability-corners clean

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

# phase margin through the handover at the slow and fast corners, both temperatures
stability-corners: netlist $(INSTRUMENTS)
	signoff sim signoff/didcot_rail.toml loop_gain --corner slow,fast --at temp=-20,85 --at range_pin=1 \
	    --at iload=0.25e-3,1e-3,1.5e-3,2e-3,5e-3,10e-3 --at cload=0,30e-12,100e-12 --out build/stability

clean:
	rm -rf build spec
