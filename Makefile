PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup build rtl tables sizing test lock signoff clean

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

test: build
	$(PY) -m pytest -q tests

signoff: setup
	signoff run signoff/pll.toml

clean:
	rm -rf build
