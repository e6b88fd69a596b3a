PYTHON ?= python3
CORNER ?= tt
VVP := build/rtl/iadc_ctrl.vvp
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup rtl convert unit signoff test clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s iadc_ctrl -o $@ $(RTL)

# one conversion at +0.3 V, the first after power-down release
convert: rtl
	signoff sim signoff/iadc.toml convert --corner $(CORNER)

setup:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest

unit: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/iadc.toml

test: unit signoff

clean:
	rm -rf build
