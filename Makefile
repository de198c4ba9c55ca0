# gaibias

SIGNOFF ?= signoff
CONFIG = signoff/gaibias.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all op netlist layout test benches-test signoff signoff-core clean

all: op

op: netlist
	$(SIGNOFF) sim $(CONFIG) op --corner typical
	@grep -h '^iout_ua' build/signoff/gaibias.sim.op/spec/op/typical/run.log

netlist:
	python3 scripts/trim_netlist.py
	git diff --quiet netlist/gaibias_trim.spice && echo "netlist unchanged"

# Magic exits 0 after a script error, so a missing GDS is the failure
layout:
	rm -f build/layout/gaibias_core.gds
	$(MAGIC) scripts/core_layout.tcl </dev/null
	test -f build/layout/gaibias_core.gds
	$(PYTHON_EXE) scripts/layout_png.py

# every part runs, so that one failure hides no other
test:
	@status=0; \
	$(MAKE) --no-print-directory netlist || status=1; \
	$(MAKE) --no-print-directory benches-test || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory signoff-core || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

benches-test:
	mkdir -p build
	cd tests && python3 -m pytest -v --junitxml=../build/tests.xml test_benches.py

signoff:
	$(SIGNOFF) run $(CONFIG)

signoff-core:
	$(SIGNOFF) run signoff/gaibias_core.toml

clean:
	rm -rf build
