PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
BENCHES := op sp noise p1db tran budget sp_package quiet

.PHONY: all sizes pytest signoff test table clean

all: build/budget/sizes.spice

# the sign-off compares this rebuilt copy with circuits/sizes.spice
build/budget/sizes.spice: $(wildcard budget/*.py)
	$(PYTHON) -m budget --out $@

sizes:
	$(PYTHON) -m budget --out circuits/sizes.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/budget/sizes.spice
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

table:
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > /dev/null || exit 1; done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

clean:
	rm -rf build
