PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG := signoff/lna.toml
CORE := signoff/lna_core.toml
GDS := build/gds/lna_core.gds
OSDI := build/model/lna.osdi
BENCHES := op sp noise p1db tran budget enable model sp_package quiet collapse sp_lg off_input off_impedance off_edges sp_low p1db_low strong gain_edges ramp detector detector_mc
LONGEST := ramp detector gain_edges strong quiet off_edges p1db p1db_low op enable

.PHONY: all sizes gds rules layout-plot plots figures pytest signoff signoff-core test table crossings model-runs sparams iip3 clean

all: build/budget/sizes.spice $(GDS) $(OSDI)

# the kit's PCells load in the Python that carries the klayout module
gds: $(GDS)

$(GDS): layout/lna_core.py $(wildcard circuits/*.spice)
	$(PYTHON_EXE) layout/lna_core.py $@

# the model, compiled from source; the sign-off loads it into every ngspice run
$(OSDI): model/lna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

layout-plot: doc/layout.png

# The datasheet's curves simulate the extracted core at every corner, two runs at a time, for about 15 minutes.
plots: layout-plot $(GDS) $(OSDI)
	$(PYTHON) -m doc.plots --signoff $(SIGNOFF)

# the datasheet's table of figures, from the values that a whole `make signoff` leaves
figures:
	$(PYTHON) -m doc.figures --config $(CONFIG) --values build/signoff/lna/spec/values.csv --out doc/figures.rst

doc/layout.png: layout/plot.py $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) $@

# the sign-off compares this rebuilt copy with circuits/sizes.spice
build/budget/sizes.spice: $(wildcard budget/*.py)
	$(PYTHON) -m budget --out $@

sizes:
	$(PYTHON) -m budget --out circuits/sizes.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/budget/sizes.spice $(GDS) $(OSDI)
	$(SIGNOFF) run $(CONFIG)

signoff-core: $(GDS)
	$(SIGNOFF) run $(CORE)

test: pytest rules signoff signoff-core

# Every bench once at the typical corner, up to JOBS side by side with one ngspice run each, the longest first.
table: $(GDS) $(OSDI)
	@rm -rf build/table
	@mkdir -p build/table
	@$(MAKE) --no-print-directory -j $(JOBS) $(patsubst %,table-%,$(filter $(BENCHES),$(LONGEST)) $(filter-out $(LONGEST),$(BENCHES)))
	@for bench in $(BENCHES); do [ ! -e build/table/$$bench/spec/table.md ] || tail -n +3 build/table/$$bench/spec/table.md; done
	@failed=$$(for bench in $(BENCHES); do [ -e build/table/$$bench.passed ] || echo $$bench; done); \
	  [ -z "$$failed" ] || { echo "failed:" $$failed; exit 1; }

# A bench passes when signoff sim exits 0, which takes every run to end and every row that gates to be met,
# its log holds the figures of its run at tt, and none of its rows is left not measured. off_impedance has no row.
table-%:
	@echo "$* started"
	@start=$$(date +%s); \
	  if $(SIGNOFF) sim $(CONFIG) $* -j 1 --corner tt --samples 0 --out build/table/$* > build/table/$*.log 2>&1 \
	    && grep -q "^$* tt" build/table/$*.log && [ -e build/table/$*/spec/table.md ] \
	    && ! grep -q "not measured" build/table/$*/spec/table.md; then \
	    touch build/table/$*.passed; echo "$* passed in $$(( $$(date +%s) - start )) s"; \
	  else echo "$* failed in $$(( $$(date +%s) - start )) s, see build/table/$*.log"; fi

# Each block's shortest benches at the crossings of the specification's ranges, outside CI.
# Two runs at a time, each in its own folder; the figures go into doc/crossings.rst by hand.
CROSSINGS := cross_slow_cold cross_fast_hot_low cross_slow_bcs_cold cross_slow_bcs_hot cross_fast_wcs_cold cross_fast_wcs_hot
CROSSING_BENCHES := op enable sp noise
CROSSING_FLAGS ?=

crossings: $(GDS) $(OSDI)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim crossings/lna.toml $$0 --corner $$1 --samples 0 $(CROSSING_FLAGS) --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; grep -h "^row" build/crossings/$$0.$$1.log'

# The model's make targets fit it at each corner through the model bench, beside the transistors' sp bench,
# two runs at a time; their figures go into doc/model.rst by hand.
CORNERS := tt slow_hot slow_cold fast_hot fast_cold

model-runs: $(GDS) $(OSDI)
	@mkdir -p build/model
	@for corner in $(CORNERS); do for bench in model sp; do echo "$$bench $$corner"; done; done | \
	  xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim $(CONFIG) $$0 --corner $$1 --samples 0 --out build/model/$$0.$$1 \
	    > build/model/$$0.$$1.log 2>&1 || { echo "$$0 at $$1 failed, see build/model/$$0.$$1.log"; exit 255; }'

sparams: model-runs
	@for corner in $(CORNERS); do echo "$$corner"; \
	  $(PYTHON) -m model.wide sparams --card build/model/model.$$corner/spec/model/$$corner/lna_model.card \
	    --transistors build/model/sp.$$corner/spec/sp/$$corner/wide.s2p \
	    --folder build/model/wide.$$corner --out build/model/$$corner.s2p || exit 1; done

iip3: model-runs
	@for corner in $(CORNERS); do echo "$$corner"; \
	  $(PYTHON) -m model.wide iip3 --card build/model/model.$$corner/spec/model/$$corner/lna_model.card \
	    --folder build/model/two_tone.$$corner || exit 1; done

clean:
	rm -rf build
