# SOKO relaxation-oscillator macro

SHELL := /bin/bash
export TMPDIR := /tmp

CONFIG := signoff/soko.toml
CORE_CONFIG := signoff/soko_core.toml
SEQ_NETLIST := build/soko_seq.spice

.PHONY: all seq layout layout-png unit-tests test signoff core-run op-table trim-law review-runs review-runs-por pwell-junction crossings datasheet clean

# whole macro at tt: frequency, wake-up, duty, currents
all: seq layout
	signoff sim $(CONFIG) top --corner tt
	signoff sim $(CONFIG) duty --corner tt --samples 0
	signoff sim $(CONFIG) sleep --corner tt

seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/soko_seq.sv scripts/map_seq.tcl
	@mkdir -p build
	yosys -q -c scripts/map_seq.tcl

unit-tests: seq
	tclsh tests/run_tests.tcl

# CI's check: both sign-off configurations, then the project's own tests, whose line closes the
# output. The drawn core's run is short and goes beside the whole circuit's, its output kept apart.
test: seq layout
	@status=0; mkdir -p build; \
	start=$$(date +%s); \
	( signoff run $(CORE_CONFIG) > build/core_signoff.out 2>&1; echo $$? > build/core_signoff.status; \
	  echo "signoff run $(CORE_CONFIG) took $$(( $$(date +%s) - start )) s" >> build/core_signoff.out ) & \
	core=$$!; \
	signoff run $(CONFIG) || status=1; \
	echo "signoff run $(CONFIG) took $$(( $$(date +%s) - start )) s"; \
	wait $$core; cat build/core_signoff.out; \
	test "$$(cat build/core_signoff.status)" = 0 || status=1; \
	tclsh tests/run_tests.tcl || status=1; \
	exit $$status

signoff: seq layout
	signoff run $(CORE_CONFIG)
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

review-runs-por:
	tclsh scripts/review_runs.tcl por

pwell-junction:
	tclsh scripts/pwell_junction.tcl

# drawn core into build/layout, and its picture in doc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/soko_core.tcl < /dev/null
	test -s build/layout/soko_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/soko_core.gds doc/soko_core_layout.png

# crossing corners outside CI, into doc/crossings.txt
crossings: seq layout
	tclsh scripts/crossings.tcl

# datasheet runs at tt and their plots, outside CI
datasheet: seq layout
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build
