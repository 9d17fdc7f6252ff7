# oraassistram build and verification

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2
CONFIG := signoff/oraassistram.toml

.PHONY: setup generate layout pattern test unit signoff clean

setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

# type out the regular netlists and benches
generate:
	python3 spice/generate_top.py
	python3 benches/generate.py

# draw the column into build/layout/column.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py

# main job: the 64-access pattern at the typical corner, 0.8 V, code 3
pattern: setup
	signoff sim $(CONFIG) pattern --corner tt --at vdd=0.8 --at assist=3

unit: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
