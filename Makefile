# oraassistram build and verification

# a failed simulation fails its target even when its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2
CONFIG := signoff/oraassistram.toml

.PHONY: setup generate layout extract rules pattern test unit signoff crossings read_mismatch model_tables clean

setup: $(VENV)/ready

$(VENV)/ready: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest klayout
	touch $@

# type out the regular netlists and benches
generate:
	python3 spice/generate_top.py
	python3 benches/generate.py

# draw the column into build/layout/column.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py

# extract the drawn column into build/extracted/column.spice
extract: layout
	signoff extract signoff/column.toml column

# main job: the 64-access pattern at the typical corner, 0.8 V, code 3
pattern: setup
	signoff sim $(CONFIG) pattern --corner tt --at vdd=0.8 --at assist=3

unit: setup extract
	python3 -m pytest -q tests

# own check of LU.b and the wide-line space rules on the drawn column
rules: setup layout
	python3 layout/rules.py build/layout/column.gds --cell column

signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/column.toml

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

test: unit rules signoff

clean:
	rm -rf build
