# gaibias

SIGNOFF ?= signoff
CONFIG = signoff/gaibias.toml

.PHONY: all op netlist test benches-test signoff clean

all: op

op: netlist
	$(SIGNOFF) sim $(CONFIG) op --corner typical
	@grep -h '^iout_ua' build/signoff/gaibias.sim.op/spec/op/typical/run.log

netlist:
	python3 scripts/mirror_netlists.py
	git diff --quiet netlist/gaibias_reference.spice netlist/gaibias_trim.spice && echo "netlists unchanged"

# every part runs, so that one failure hides no other
test:
	@status=0; \
	$(MAKE) --no-print-directory netlist || status=1; \
	$(MAKE) --no-print-directory benches-test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

benches-test:
	mkdir -p build
	cd tests && python3 -m pytest -v --junitxml=../build/tests.xml test_benches.py

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
