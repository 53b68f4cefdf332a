# jinfirpa

PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIG := signoff/jinfirpa.toml

.PHONY: all carrier stim cosim test pytest signoff clean

all: carrier

# stimuli from the project's own DSM
stim: build/stim/.done

build/stim/.done: model/*.py
	$(PYTHON) -m model.stimulus --out build/stim
	touch $@

# sequencer library for d_cosim
cosim: build/seq_cosim.so

build/seq_cosim.so: rtl/seq_cosim.v rtl/seq.sv
	mkdir -p build && rm -f $@
	cd build && $(NGSPICE) -b -- $(VLNGGEN) -j 1 --top-module seq_cosim ../rtl/seq_cosim.v ../rtl/seq.sv
	test -f $@

# full-scale carrier at typical
carrier: stim cosim
	signoff sim $(CONFIG) carrier --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stim cosim
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
