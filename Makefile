# oraassistram build and verification

# a failed simulation fails its target even when its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2
CONFIG := signoff/oraassistram.toml

.PHONY: setup generate layout extract nbl_load rules pattern pattern_seeds test unit signoff crossings \
	read_mismatch model_tables datasheet datasheet_runs plots characteristics clean

setup: $(VENV)/ready

$(VENV)/ready: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest klayout matplotlib
	touch $@

# type out the regular netlists and benches
generate:
	python3 spice/generate_top.py
	python3 benches/generate.py

# Drawn blocks: one script in layout/ and one analog configuration in signoff/ each, column first
DRAWN := column $(sort $(filter-out column draw rules,$(basename $(notdir $(wildcard layout/*.py)))))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# draw every block into build/layout/BLOCK.gds
layout:
	set -e; for block in $(DRAWN); do $(KLAYOUT) -r layout/$$block.py; done

# extract every drawn block into build/extracted/BLOCK.spice
extract: layout
	set -e; for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block; done

# main job: the 64-access pattern at the typical corner, 0.8 V, code 3, without the mismatch samples.
# signoff extracts the drawn column into the run folder.
pattern: setup layout
	signoff sim $(CONFIG) pattern --corner tt --at vdd=0.8 --at assist=3 --samples 0 --out build/pattern \
		2>&1 | tee build/pattern.log

# outside CI: the pattern at tt and sf, 0.8 V, code 3, nominal and over fixed-seed mismatch samples 1 to
# PATTERN_SAMPLES (each about 25 CPU-minutes, PATTERN_JOBS at a time); every run must complete
PATTERN_SAMPLES := 6
PATTERN_JOBS := 3

pattern_seeds: setup layout
	signoff sim $(CONFIG) pattern --corner tt,sf --at vdd=0.8 --at assist=3 --samples $(PATTERN_SAMPLES) \
		-j $(PATTERN_JOBS) --out build/pattern_seeds 2>&1 | tee build/pattern_seeds.log

unit: setup extract
	python3 -m pytest -q tests

# the extracted column's non-MIM load on NBL: nbl wiring and junctions, and the heavier write bitline's
nbl_load: setup extract
	python3 -m oraassistram.extraction build/extracted/column.spice

# own check of LU.b and the wide-line space rules on every drawn block
rules: setup layout
	set -e; for block in $(DRAWN); do python3 layout/rules.py build/layout/$$block.gds --cell $$block; done

# the drawn blocks' own configurations run side by side after the macro's, each into its own log,
# and the logs are printed in order
signoff: setup layout
	signoff run $(CONFIG)
	for block in $(DRAWN); do \
		{ signoff run signoff/$$block.toml > build/signoff_$$block.log 2>&1; echo $$? > build/signoff_$$block.status; } & \
	done; wait; status=0; \
	for block in $(DRAWN); do \
		cat build/signoff_$$block.log; [ "$$(cat build/signoff_$$block.status)" = 0 ] || status=1; \
	done; exit $$status

# outside CI: the shortest bench of each block at the corner crossings of benches/crossings.toml;
# every figure lands in build/crossings.log and build/crossings/spec/table.md
CROSSING_BENCHES := column_write write_margin read_access wake_up standby

crossings: setup layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 3 --out build/crossings \
		2>&1 | tee build/crossings.log

# outside CI: read_access at ss, 0.8 V, code 3 over 8 fixed-seed mismatch samples; signoff prints
# the lowest and highest access_ns of the samples
read_mismatch: setup layout
	signoff sim $(CONFIG) read_access --corner ss --at vdd=0.8 --at assist=3 --samples 8 -j 3 \
		--out build/read_mismatch 2>&1 | tee build/read_mismatch.log

# the model's default tables, from the model bench at tt, 0.8 V, code 3
model_tables: setup layout
	signoff sim $(CONFIG) model --corner tt --at vdd=0.8 --at assist=3 --out build/model_tables
	cp build/model_tables/spec/model/tt_assist_3.0_vdd_0.8/tables.txt model/tables_tt_0v8.txt

# outside CI: the datasheet's runs into build/datasheet, then its plots in doc/. A run is made
# again when a design file has changed since, and its stamp keeps the command and the commit.
DATASHEET := build/datasheet
DATASHEET_RUNS := column_write read_access_code3 read_access_code2 read_access_tt write_margin standby
DESIGN_FILES := $(wildcard spice/*.spice benches/*.sp benches/*.toml layout/*.py signoff/*.toml) \
	$(filter-out oraassistram/plots.py oraassistram/characteristics.py,$(wildcard oraassistram/*.py))
DESIGN_FOLDERS := spice benches layout oraassistram signoff \
	':!oraassistram/plots.py' ':!oraassistram/characteristics.py'

RUN_column_write := column_write --corner ss --at vdd=0.8 --at assist=3
RUN_read_access_code3 := read_access --corner ss --at vdd=0.8,1.0 --at assist=3 -j 2
RUN_read_access_code2 := read_access --corner ss --at vdd=1.2,1.32 --at assist=2 -j 2
RUN_read_access_tt := read_access --corner tt --at vdd=1.2 --at assist=2
RUN_write_margin := write_margin --corner ss --at vdd=0.8 --at assist=3 --samples 24 -j 2
RUN_standby := standby --corner tt --at vdd=1.2 --at temp=-40,27,85 -j 2

datasheet: datasheet_runs plots

datasheet_runs: $(DATASHEET_RUNS:%=$(DATASHEET)/%.run)

# one run at a time, so at most two simulations share the machine, and the plots after them
.NOTPARALLEL: datasheet datasheet_runs

# signoff sim exits 1 whenever a row of the bench misses at the conditions forced here (the code 1
# degree window judged at code 3, the standby limit at 85 C). Such an exit is let through, and
# the plot script checks every figure and waveform that it takes from the run.
$(DATASHEET_RUNS:%=$(DATASHEET)/%.run): $(DATASHEET)/%.run: $(DESIGN_FILES) | setup extract
	rm -f $@
	signoff sim $(CONFIG) $(RUN_$*) --out $(DATASHEET)/$* || test $$? -eq 1
	{ echo "command signoff sim $(CONFIG) $(RUN_$*)"; echo "commit $$(git log -1 --format=%H)"; \
		git status --porcelain -- $(DESIGN_FOLDERS) | sed 's/^/changed /'; } > $@

# plots of the runs above, and the layout of the drawn column
plots: setup layout
	python3 -m oraassistram.plots $(DATASHEET) doc

# electrical characteristics from the spec folder of a sign-off run; COMMIT names the sources that
# the run simulated, HEAD unless given
SPEC := build/signoff/oraassistram/spec
COMMIT := $(shell git log -1 --format=%h)
characteristics: setup
	python3 -m oraassistram.characteristics $(SPEC) doc/characteristics.rst --commit $(COMMIT)

test: unit rules signoff

clean:
	rm -rf build
