PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
VVP := build/rtl/iadc_ctrl.vvp
RTL := $(sort $(wildcard rtl/*.sv))
GDS := build/gds/integ1.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup rtl layout png convert flow model agree logic unit signoff crossings sweeps results datasheet test clean

all: rtl layout

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s iadc_ctrl -o $@ $(RTL)

layout: $(GDS)

# magic exits 0 after a script error, so the GDS itself is the proof of a finished run
$(GDS): layout/integ1.tcl
	rm -f $@
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null >build/gds/integ1.log 2>&1; \
	status=$$?; test $$status -eq 0 -a -s $@ \
		|| { grep -i '^layout:\|error' build/gds/integ1.log; rm -f $@; exit 1; }

png: doc/integ1_layout.png

doc/integ1_layout.png: $(GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py $(GDS) $@

# one conversion at +0.3 V, the first after power-down release
convert: rtl layout
	signoff sim signoff/iadc.toml convert --corner $(CORNER)

# the controller through the stock OpenROAD flow: violations, slack and supply current
flow:
	signoff sim signoff/iadc.toml flow

# the controller against the model in Icarus; it compiles its own copy of rtl/
logic:
	signoff sim signoff/iadc.toml logic

# the model at one corner, its parameters from the corner's block runs
model: layout
	rm -rf build/block-runs
	signoff sim signoff/iadc.toml model --corner $(CORNER)

# the conversion bench at the typical corner, with the model's agreement with its codes
agree: rtl layout
	rm -rf build/block-runs
	signoff sim signoff/iadc.toml conv --corner tt

setup:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy

unit: setup rtl
	$(PYTHON) -m pytest -q tests

# The macro's configuration beside the first integrator's and then the phase generator's, those
# two one job at a time, since the macro's conversions and block runs take every core through the
# pool of benches/slots.py. Each one's verdict is printed, and any FAIL fails the target. A block run
# that the model and the conversions' agreement share is kept in build/block-runs for this run alone.
signoff: rtl layout
	mkdir -p build
	rm -rf build/block-runs
	{ signoff run signoff/integ1.toml -j 1 >build/signoff_integ1.log 2>&1; s1=$$?; \
	  signoff run signoff/phases.toml -j 1 >build/signoff_phases.log 2>&1; s2=$$?; \
	  test $$s1 -eq 0 -a $$s2 -eq 0; } & side=$$!; \
	status=0; signoff run signoff/iadc.toml || status=1; \
	wait $$side || status=1; cat build/signoff_integ1.log build/signoff_phases.log; \
	exit $$status

# the short benches at the crossings of the specification's ranges, run outside CI and recorded
crossings: rtl
	signoff run sweeps/crossings.toml

# the conversions too long for CI (ends of the range, long reference leads), run outside it and recorded
sweeps: rtl layout
	signoff run sweeps/conversions.toml

# the README's results table, from the run folders of the last `make signoff`
results:
	$(PYTHON) doc/results.py signoff/iadc.toml signoff/integ1.toml signoff/phases.toml

# the datasheet's curves from the run folders of the last `make test`
datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py build/signoff/iadc

# the figures not met yet and the parts not built yet, printed after the verdicts
test: unit signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
