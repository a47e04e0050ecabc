CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim test signoff unit pending clean

all: netlist

netlist:
	tclsh scripts/netlist.tcl

sim: netlist
	signoff sim signoff/didcot_rail.toml function --corner typical

signoff: netlist
	for config in $(RUNS); do signoff run $$config || exit 1; done

unit:
	tclsh tests/run.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlist
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory unit

clean:
	rm -rf build spec
