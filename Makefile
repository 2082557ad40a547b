# ----------------------------------------------------------------------------
# Makefile : benches, tests and sign-off of Gondola-Bias
# ----------------------------------------------------------------------------
CONFIG  := signoff/gondola_bias.toml
BENCHES := gm bandwidth startup startup_branch line supply noise startup_dead enable range_change kick_release
PYTHON  ?= python3
CELLS   := bias_core bias_startup bias_cascode bias_range bias_tail
CROSSING_CORNERS := slow_hot,slow_cold_high,fast_cold_low,sf_hot,sf_cold,fs_hot,fs_cold,mos_slow_res_fast,mos_fast_res_slow
CROSSING_BENCHES := gm startup startup_branch line range_change kick_release
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# IHP's PCell library writes its modules under fixed names in the temporary
# folder, so KLayout runs that start together (the fault builds) overwrite each
# other's files. Every KLayout run therefore gets a folder of its own.
OWN_TMPDIR = mkdir -p $(CURDIR)/build/tmp && TMPDIR=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX)

.PHONY: all test typical layout rules plots margins probes crossings startup_mismatch kick_margin kickless plot-modules ramps curves signoff clean

all: layout

# drawn cells, never committed
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(OWN_TMPDIR) $(KLAYOUT) -r $< -rd out=$@

# the kit's LU.b and wide-metal spacing, measured by the project's own script
rules: layout
	$(OWN_TMPDIR) $(PYTHON) layout/rules.py $(CELLS:%=build/gds/%.gds)

# cell pictures for the README and the datasheet
plots: layout
	@mkdir -p doc/plots
	@for cell in $(CELLS); do \
		$(OWN_TMPDIR) $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/plots/$$cell.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# every bench with rows once at tt, 1.2 V and 27 C, without the mismatch samples
# The model bench runs three decks of its own, so the call can hold two
# simulations more than TYPICAL_JOBS.
TYPICAL_BENCHES := model $(BENCHES)
TYPICAL_JOBS    ?= 8
TYPICAL_OUT     ?= build/typical

typical: layout
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --at temp=27 --at vdd=1.2 --samples 0 \
		-j $(TYPICAL_JOBS) --out $(TYPICAL_OUT)

# saturation margins of the core and tail, schematic only, judges no row
margins:
	signoff sim $(CONFIG) margins --schematic --corner tt,mos_slow,mos_fast,slow,fast --at temp=-40,105 --at vdd=1.08,1.32

# the model's pin probes of bias_tail against its devices' operating points,
# schematic only, at the model's five temperatures, judges no row
probes:
	signoff sim $(CONFIG) tail_probes --schematic --corner tt,slow,fast --at temp=-40,0,27,65,105 --samples 0

# each block's shortest bench at the corner crossings, outside CI
crossings: layout
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
			> build/crossings/$$bench.txt 2>&1 || status=1; \
		grep '^row' build/crossings/$$bench.txt; \
	done; \
	signoff sim crossings/crossings.toml margins --schematic --corner $(CROSSING_CORNERS) \
		> build/crossings/margins.txt 2>&1 || status=1; \
	exit $$status

# the rows of crossings/startup_crossing.toml, the start-up and the kick
# release under 40 fixed-seed samples at ss, -40 C, 1.32 V in quarter-rate,
# outside CI; it prints every row, missed ones too
startup_mismatch: layout
	@rm -rf build/startup_mismatch
	signoff sim crossings/startup_crossing.toml startup_branch startup kick_release -j 8 \
		--out build/startup_mismatch

# the mirror share at which the kick lets go, at every crossing of supply and
# temperature with typical, slow and fast transistors, outside CI: every range
# on nominal devices, quarter-rate under 20 fixed-seed samples at every
# crossing, and full-rate and low-power under 20 samples where the share is
# largest. It lists the largest share of each range and run, and fails on a
# share of 0.5 or more or on a run that gave none. Each point of a mismatch
# run is also run on nominal devices, so the summary should count 20 runs a
# range in the nominal run, 420 in the quarter-rate run and 42 a range in the
# upper run.
KICK_CORNERS := tt,slow,fast,mos_slow,mos_fast
KICK_RUNS := \
	"nominal --corner $(KICK_CORNERS) --at temp=-40,105 --at vdd=1.08,1.32 --at full_rate=1,0 --at quarter=0,1 --samples 0" \
	"quarter --corner $(KICK_CORNERS) --at temp=-40,105 --at vdd=1.08,1.32 --at full_rate=0 --at quarter=1 --samples 20" \
	"upper --corner slow,mos_slow --at temp=-40 --at vdd=1.32 --at full_rate=1,0 --at quarter=0 --samples 20"

kick_margin: layout
	@rm -rf build/kick_margin && mkdir -p build/kick_margin
	@for run in $(KICK_RUNS); do \
		set -- $$run; out=$$1; shift; \
		echo "signoff sim $(CONFIG) kick_release $$* -j 8 --out build/kick_margin/$$out"; \
		signoff sim $(CONFIG) kick_release $$* -j 8 --out build/kick_margin/$$out \
			> build/kick_margin/$$out.txt 2>&1 || echo "  exit $$?, see build/kick_margin/$$out.txt"; \
	done
	@for folder in build/kick_margin/*/spec/kick_release/*/; do \
		run=$$(echo $$folder | cut -d / -f 3); point=$$(basename $$folder); \
		share=$$(awk '$$1 == "release_share" && $$2 == "=" { print $$3 }' $$folder/run.log | tail -n 1); \
		echo "$$run $$point $${share:-none}"; \
	done | sort -k 3 -g > build/kick_margin/shares.txt
	@awk '{ match($$2, /full_rate_[0-9.]+_quarter_[0-9.]+/); key = $$1 " " substr($$2, RSTART, RLENGTH); \
		count[key]++; if ($$3 == "none") none[key]++; else if ($$3 > most[key]) { most[key] = $$3; at[key] = $$2 } } \
		END { for (key in count) printf "%-42s %4d runs, %d without a share, largest %.4f at %s\n", \
			key, count[key], none[key], most[key], at[key] }' build/kick_margin/shares.txt | sort
	@awk '$$3 == "none" || $$3 >= 0.5 { bad++ } END { if (bad) { print bad " runs gave no share or one of 0.5 or more"; exit 1 } }' \
		build/kick_margin/shares.txt

# benches on a copy with the kick removed must print errors, not figures
kickless:
	@rm -rf build/kickless && mkdir -p build/kickless
	@git ls-files | tar -cf - -T - | tar -xf - -C build/kickless
	@cd build/kickless && patch -s -p1 < tests/cases/kick_removed.patch
	@cd build/kickless && for bench in line noise startup_dead; do \
		signoff sim $(CONFIG) $$bench --schematic --corner tt,mos_slow --samples 0 2>&1 | grep -E '^(row|$$bench )'; \
	done; true

# plot modules, checked before the curves and ramps simulate
# numpy is checked first, because matplotlib fails to import without it.
PLOT_MODULES := numpy matplotlib

plot-modules:
	@for module in $(PLOT_MODULES); do \
		$(PYTHON) -c "import $$module" 2>/dev/null || { \
			echo "$(PYTHON) cannot import $$module, so nothing was simulated."; \
			echo "Install the pip package $$module ($(PYTHON) -m pip install $$module) and run make again."; \
			exit 1; }; \
	done

# the datasheet's curves: simulations in build/curves (never committed), then
# doc/curves.py checks every input, writes doc/plots/*.png and prints the numbers
CURVES      := build/curves
CURVES_JOBS ?= 2
CURVE_RUNS  := \
	"gm_temperature gm --corner tt,mos_slow,mos_fast --at temp=-40,0,27,65,105 --at vdd=1.2 --samples 0" \
	"line line --corner tt,mos_slow,mos_fast --samples 0" \
	"noise noise_spectrum --corner tt --samples 0" \
	"gm_mismatch gm --corner tt --at temp=27 --at vdd=1.2"

curves: plot-modules layout
	@mkdir -p $(CURVES)
	@for run in $(CURVE_RUNS); do \
		set -- $$run; out=$$1; shift; \
		echo "signoff sim $(CONFIG) $$* -j $(CURVES_JOBS) --out $(CURVES)/$$out"; \
		signoff sim $(CONFIG) $$* -j $(CURVES_JOBS) --out $(CURVES)/$$out > $(CURVES)/$$out.txt 2>&1 \
			|| echo "  exit $$?, see $(CURVES)/$$out.txt; doc/curves.py judges its data"; \
	done
	@$(PYTHON) doc/curves.py --runs $(CURVES) --out doc/plots > $(CURVES)/curves.txt; \
		status=$$?; cat $(CURVES)/curves.txt; exit $$status

# 10 ms supply ramps at the extremes and the ramp waveforms at tt, outside CI; the
# quarter-rate rows keep quarter high, so full_rate = 0 covers quarter-rate too
ramps: plot-modules layout
	@rm -rf build/ramps && mkdir -p build/ramps
	@status=0; \
	signoff sim $(CONFIG) startup --corner slow,fast --at ramp=10m --at full_rate=1,0 --at further=0 \
		--samples 0 -j 2 --out build/ramps/startup > build/ramps/startup.txt 2>&1 || status=1; \
	signoff sim $(CONFIG) startup_branch --corner slow,fast --at ramp=10m --at full_rate=1,0 \
		--samples 0 -j 2 --out build/ramps/startup_branch > build/ramps/startup_branch.txt 2>&1 || status=1; \
	signoff sim $(CONFIG) startup --corner tt --at ramp=1u,1m,10m --at full_rate=1 --at quarter=0 --at further=0 --at wave=1 \
		--samples 0 -j 2 --out build/ramps/startup_tt > build/ramps/startup_tt.txt 2>&1 || status=1; \
	signoff sim $(CONFIG) startup_branch --corner tt --at ramp=1u,1m,10m --at full_rate=1 --at quarter=0 \
		--samples 0 -j 2 --out build/ramps/startup_branch_tt > build/ramps/startup_branch_tt.txt 2>&1 || status=1; \
	for ramp in 1u 1m 10m; do \
		cp build/ramps/startup_tt/spec/startup/tt_*_ramp_$${ramp}_*/startup_wave.txt build/ramps/wave_$$ramp.txt || status=1; \
	done; \
	$(PYTHON) doc/startup_ramps.py --title "make ramps, $$(date +%F)" --out doc/plots/startup_ramps.png \
		1u=build/ramps/wave_1u.txt 1m=build/ramps/wave_1m.txt 10m=build/ramps/wave_10m.txt || status=1; \
	tail -q -n +2 build/ramps/*/spec/values.csv | awk -F, '$$1 != "startup_loaded" { \
		value = ($$3 ~ /^[-+0-9.eE]+$$/) ? sprintf("%.4g", $$3) : $$3; \
		printf "%-16s %-52s %10s %s\n", $$1, $$2, value, $$4 }'; \
	grep -h -E '^row startup_(settle|current)' build/ramps/*.txt; \
	exit $$status

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
