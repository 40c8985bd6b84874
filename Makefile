PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
CORE := signoff/lna_core.toml
GDS := build/gds/lna_core.gds
BENCHES := op sp noise p1db tran budget

.PHONY: all sizes gds layout-plot plots pytest signoff signoff-core test table clean

all: build/budget/sizes.spice $(GDS)

# the kit's PCells load in the Python that carries the klayout module
gds: $(GDS)

$(GDS): layout/lna_core.py $(wildcard circuits/*.spice)
	$(PYTHON_EXE) layout/lna_core.py $@

layout-plot: doc/layout.png

plots: layout-plot

doc/layout.png: layout/plot.py $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) $@

# the sign-off compares this rebuilt copy with circuits/sizes.spice
build/budget/sizes.spice: $(wildcard budget/*.py)
	$(PYTHON) -m budget --out $@

sizes:
	$(PYTHON) -m budget --out circuits/sizes.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/budget/sizes.spice $(GDS)
	$(SIGNOFF) run $(CONFIG)

signoff-core: $(GDS)
	$(SIGNOFF) run $(CORE)

test: pytest signoff signoff-core

table: $(GDS)
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > /dev/null || exit 1; done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

clean:
	rm -rf build
