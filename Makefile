PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout layout-plot poly-contacts build rtl logic tables sizing test lock lock-plot lock-whole crossings loop-params plots signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: setup rtl

rtl: build/rtl/mash11_cosim.vvp build/rtl/settle_divider.vvp build/rtl/pll_ctrl_cosim.vvp build/rtl/pll_ctrl_switch_cosim.vvp

build/rtl/mash11_cosim.vvp: rtl/mash11_cosim.sv rtl/mash11.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash11_cosim.sv rtl/mash11.sv

PLL_CTRL_RTL := rtl/pll_ctrl.sv rtl/pll_ctrl_edges.sv rtl/mash11.sv

build/rtl/pll_ctrl_cosim.vvp: rtl/pll_ctrl_cosim.sv $(PLL_CTRL_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/pll_ctrl_cosim.sv $(PLL_CTRL_RTL)

build/rtl/pll_ctrl_switch_cosim.vvp: rtl/pll_ctrl_switch_cosim.sv $(PLL_CTRL_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/pll_ctrl_switch_cosim.sv $(PLL_CTRL_RTL)

build/rtl/settle_divider.vvp: benches/lock/settle_divider.sv rtl/pll_ctrl_cosim.sv $(PLL_CTRL_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/lock/settle_divider.sv rtl/pll_ctrl_cosim.sv $(PLL_CTRL_RTL)

logic: build
	$(PY) benches/logic.py

tables: setup
	$(PY) tools/tables.py

sizing: tables
	$(PY) tools/cml_sizing.py

test: build
	$(PY) -m pytest -q tests

# signoff sim needs the drawn CML cell's GDS for every bench that holds the cell,
# so each target that runs such a bench depends on layout.
LOCK_RUN := build/signoff/pll.sim.lock/spec/lock/tt
LOCK_PLOT := build/plots/lock_transient.png

define lock-bench
	signoff sim signoff/pll.toml lock --corner tt
	$(PY) tools/plot_lock.py $(LOCK_RUN) $(LOCK_PLOT)
endef

lock: build layout
	$(lock-bench)

$(LOCK_PLOT): | build layout
	$(lock-bench)

lock-plot: $(LOCK_PLOT)
	cp $< doc/plots/lock_transient.png

# The whole closed loop on transistors for 3 us takes about two hours of CPU,
# so it stays out of CI and its result is recorded in doc/runs.
lock-whole: build layout
	mkdir -p build/cfg doc/runs
	sed -e 's#benches/lock.py"#benches/lock.py --whole"#' -e 's#^minutes = 60#minutes = 400#' signoff/pll.toml > build/cfg/lock_whole.toml
	signoff sim build/cfg/lock_whole.toml lock --corner tt | tee build/cfg/lock_whole.log
	{ echo "Written by make lock-whole: the lock bench with --whole at tt, schematic, commit $$(git rev-parse --short HEAD)."; \
	  grep -E '^(lock tt|row )' build/cfg/lock_whole.log; } > doc/runs/lock-whole-tt.txt

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# About 2.5 hours of CPU, on two processes, recorded in doc/runs/crossings.txt.
crossings: build layout
	$(PY) tools/crossings.py --jobs 2

# The model bench at tt writes the loop parameters that the logic bench reads.
MODEL_CONFIG ?= signoff/pll.toml
MODEL_RUN = build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model/spec/model/tt

loop-params: build layout
	-signoff sim $(MODEL_CONFIG) model --corner tt
	$(PY) -c 'import json, subprocess, sys; \
	data = json.load(open("$(MODEL_RUN)/params.json")); \
	commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip(); \
	data["generated_by"] = f"make loop-params: signoff sim $(MODEL_CONFIG) model --corner tt, commit {commit}"; \
	json.dump(data, open("tests/cases/loop_params_tt.json", "w"), indent=1)'

plots: loop-params
	$(PY) tools/plot_tuning.py $(MODEL_RUN)/params.json doc/plots/tuning_curves.png

# Run every configuration to its verdict, and fail if any of them failed.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: build layout
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

layout: build/gds/cml_div23.gds

build/gds/cml_div23.gds: layout/cml_div23.py $(VENV)/.done
	mkdir -p build/gds
	$(PY) layout/cml_div23.py $@

# The poly-contact and NPC rules of the kit's sky130A.lydrc, front-end rules on; make test runs the same check.
poly-contacts: layout
	$(PY) tools/poly_contacts.py build/gds/cml_div23.gds build/poly_contacts

layout-plot: layout
	$(PY) tools/plot_layout.py build/gds/cml_div23.gds doc/plots/cml_div23_layout.png \
	  --title "cml_div23 drawn layout (make layout, commit $$(git describe --always --dirty))"
