# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of Gondola-Bias
# ----------------------------------------------------------------------------
CONFIG  := signoff/gondola_bias.toml
BENCHES := gm startup startup_branch line supply noise startup_dead enable range_change
PYTHON  ?= python3
CELLS   := bias_core bias_startup
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all test typical layout rules plots margins crossings signoff clean

all: layout

# drawn cells, never committed
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd out=$@

# the kit's LU.b and wide-metal spacing, measured by the project's own script
rules: layout
	$(PYTHON) layout/rules.py $(CELLS:%=build/gds/%.gds)

# cell pictures for the README and the datasheet
plots: layout
	@mkdir -p doc/plots
	@for cell in $(CELLS); do $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/plots/$$cell.png || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# every bench once at the typical corner, without the mismatch samples
typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
