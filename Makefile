# SOKO relaxation-oscillator macro

SHELL := /bin/bash
export TMPDIR := /tmp

CONFIG := signoff/soko.toml
SEQ_NETLIST := build/soko_seq.spice

.PHONY: all seq unit-tests test signoff core-run op-table trim-law review-runs clean

# whole macro at tt: frequency, wake-up, duty, currents
all: seq
	signoff sim $(CONFIG) top --corner tt
	signoff sim $(CONFIG) duty --corner tt --samples 0
	signoff sim $(CONFIG) sleep --corner tt

seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/soko_seq.sv scripts/map_seq.tcl
	@mkdir -p build
	yosys -q -c scripts/map_seq.tcl

unit-tests: seq
	tclsh tests/run_tests.tcl

# CI's check: the whole sign-off, then the project's own tests, whose line closes the output
test: seq
	@start=$$(date +%s); status=0; \
	signoff run $(CONFIG) || status=1; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	tclsh tests/run_tests.tcl || status=1; \
	exit $$status

signoff: seq
	signoff run $(CONFIG)

# review runs, written into doc/
core-run:
	tclsh scripts/core_run.tcl

op-table: seq
	tclsh scripts/op_table.tcl

trim-law:
	tclsh scripts/trim_law.tcl

review-runs: seq
	tclsh scripts/review_runs.tcl

clean:
	rm -rf build
