PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup build rtl tables sizing test lock lock-whole signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: setup rtl

rtl: build/rtl/mash11_cosim.vvp build/rtl/settle_divider.vvp

build/rtl/mash11_cosim.vvp: rtl/mash11_cosim.sv rtl/mash11.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash11_cosim.sv rtl/mash11.sv

build/rtl/settle_divider.vvp: benches/lock/settle_divider.sv rtl/mash11.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/lock/settle_divider.sv rtl/mash11.sv

tables: setup
	$(PY) tools/tables.py

sizing: tables
	$(PY) tools/cml_sizing.py

test: build
	$(PY) -m pytest -q tests

LOCK_RUN := build/signoff/pll.sim.lock/spec/lock/tt

lock: build
	-signoff sim signoff/pll.toml lock --corner tt
	$(PY) tools/plot_lock.py $(LOCK_RUN) doc/plots/lock_transient.png --label "(tt, settling run)"

# The whole closed loop on transistors for 3 us takes about two hours of CPU,
# so it stays out of CI and its result is recorded in doc/runs.
lock-whole: build
	mkdir -p build/cfg doc/runs
	sed -e 's#benches/lock.py"#benches/lock.py --whole"#' -e 's#^minutes = 60#minutes = 400#' signoff/pll.toml > build/cfg/lock_whole.toml
	signoff sim build/cfg/lock_whole.toml lock --corner tt | tee build/cfg/lock_whole.log
	{ echo "Written by make lock-whole: the lock bench with --whole at tt, schematic, commit $$(git rev-parse --short HEAD)."; \
	  grep -E '^(lock tt|row )' build/cfg/lock_whole.log; } > doc/runs/lock-whole-tt.txt

signoff: setup
	signoff run signoff/pll.toml

clean:
	rm -rf build
