# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of Gondola-Bias
# ----------------------------------------------------------------------------
CONFIG  := signoff/gondola_bias.toml
BENCHES := gm startup startup_branch line supply noise startup_dead enable range_change
PYTHON  ?= python3

.PHONY: all test typical signoff clean

all:
	@echo "Gondola-Bias is hand-written SPICE: nothing to build"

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
