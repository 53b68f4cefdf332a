# jinfirpa

PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIG := signoff/jinfirpa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all carrier stim cosim test pytest smoke signoff clean

all: carrier

# stimuli from the project's own DSM
stim: build/stim/.done

build/stim/.done: benchlib/*.py
	$(PYTHON) -m benchlib.stimulus --out build/stim
	$(PYTHON) -m benchlib.tile stim --out build/stim
	touch $@

# sequencer library for d_cosim
cosim: build/seq_cosim.so build/bench/seq_cosim.so

build/seq_cosim.so: rtl/seq_cosim.v rtl/seq.sv
	mkdir -p build && rm -f $@
	cd build && $(NGSPICE) -b -- $(VLNGGEN) -j 1 --top-module seq_cosim ../rtl/seq_cosim.v ../rtl/seq.sv
	test -f $@

# Build the benches' copy with a short reset hold, because each clk450 edge costs a whole-circuit
# time step. The library keeps its name, so it goes in a folder of its own.
BENCH_HOLD = $(shell $(PYTHON) -c "from benchlib import timebase; print(timebase.BENCH_RESET_HOLD_CYCLES)")

build/bench/seq_cosim.so: rtl/seq_cosim.v rtl/seq.sv benchlib/timebase.py
	mkdir -p build/bench && rm -f $@
	cd build/bench && $(NGSPICE) -b -- $(VLNGGEN) -j 1 --top-module seq_cosim -GRESET_HOLD_CYCLES=$(BENCH_HOLD) ../../rtl/seq_cosim.v ../../rtl/seq.sv
	test -f $@

# full-scale carrier at typical, on the drawn leaves
carrier: stim cosim layout
	signoff sim $(CONFIG) carrier --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# sequencer smoke deck: reset release with en high, wake-up, stopped clocks
smoke: cosim
	$(NGSPICE) -b tb/seq_cosim.sp

# Run every configuration whole and at once, because the drawn leaves' own runs are short beside the
# whole circuit's. Only SIGNOFF PASS is signed off.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS)

signoff: stim cosim layout
	$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) --output-sync=line $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

test: pytest smoke signoff

# pacore layout from the kit's device generators, and its picture
.PHONY: layout layout-plot plots
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

LEAVES := clkbuf tapslice precharge

layout: build/layout/pacore.gds $(foreach leaf,$(LEAVES),build/layout/$(leaf)/$(leaf).gds)

build/layout/pacore.gds: layout/pacore.tcl layout/draw.tcl
	mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pacore.tcl < /dev/null > build/layout/magic.log 2>&1
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# the precharge's rhigh marks, which Magic does not write
LAYOUT_POST_precharge := layout/rhigh_marks.py

# each leaf in a folder of its own, because Magic names the generated devices alike in every script
define leaf_layout
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/draw.tcl $(LAYOUT_POST_$(1))
	mkdir -p $$(@D) && rm -f $$@
	magic -dnull -noconsole -rcfile $$(MAGICRC) layout/$(1).tcl < /dev/null > $$(@D)/magic.log 2>&1
	test -f $$@ || { tail -20 $$(@D)/magic.log; exit 1; }
	$(if $(LAYOUT_POST_$(1)),$$(PYTHON_KLAYOUT) $(LAYOUT_POST_$(1)) $$@ || { rm -f $$@; exit 1; })
endef
$(foreach leaf,$(LEAVES),$(eval $(call leaf_layout,$(leaf))))

layout-plot: doc/pacore_layout.png $(foreach leaf,$(LEAVES),doc/$(leaf)_layout.png)

doc/pacore_layout.png: build/layout/pacore.gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/pacore.gds $@

# one rule for each leaf, because a pattern fills in only its first %
define leaf_plot
doc/$(1)_layout.png: build/layout/$(1)/$(1).gds layout/plot.py
	$$(PYTHON_KLAYOUT) layout/plot.py $$< $$@
endef
$(foreach leaf,$(LEAVES),$(eval $(call leaf_plot,$(leaf))))

clean:
	rm -rf build

# mismatch samples at typical, outside CI: fixed seeds of the carrier and the tone, then their table
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?=
MISMATCH_OUT := build/mismatch
MISMATCH_SIM = signoff sim $(CONFIG) $(1) --corner tt --samples $(MISMATCH_SAMPLES) $(if $(MISMATCH_JOBS),-j $(MISMATCH_JOBS) )--out $(MISMATCH_OUT)/$(1)
MISMATCH_CARRIER = $(call MISMATCH_SIM,carrier)
MISMATCH_TONE = $(call MISMATCH_SIM,tone)

.PHONY: mismatch

# The pipe into tee drops the exit status of signoff sim, so that a sample below a limit still gets
# its row. The table's script fails when any sample left no figures. The logs stay beside the run
# folders, which signoff sim empties first.
mismatch: stim cosim layout
	mkdir -p $(MISMATCH_OUT)
	$(MISMATCH_CARRIER) 2>&1 | tee $(MISMATCH_OUT)/carrier.log
	$(MISMATCH_TONE) 2>&1 | tee $(MISMATCH_OUT)/tone.log
	$(PYTHON) benches/blocks/mismatch.py $(MISMATCH_OUT)/carrier $(MISMATCH_OUT)/tone --samples $(MISMATCH_SAMPLES) \
		--logs $(MISMATCH_OUT)/carrier.log $(MISMATCH_OUT)/tone.log --out doc/mismatch.rst \
		--command "make stim cosim" --command "$(MISMATCH_CARRIER)" --command "$(MISMATCH_TONE)"

# small-tone table outside CI: the tone bench with a tone of 0.1 on a stimulus folder of its own, at
# every corner on the extracted leaves, then its table
SMALL_TONE_AMPLITUDE := 0.1
SMALL_TONE_CORNERS ?= tt ss_cold ss_hot ff_hot
SMALL_TONE_JOBS ?= 2
SMALL_TONE_OUT := build/small_tone
SMALL_TONE_STIM = $(PYTHON) -m benchlib.stimulus --out $(SMALL_TONE_OUT)/stim --amplitude $(SMALL_TONE_AMPLITUDE)
SMALL_TONE_EXTRACT = signoff extract $(CONFIG) --out $(SMALL_TONE_OUT)/extract --to $(SMALL_TONE_OUT)/extracted
SMALL_TONE_RUN = $(PYTHON) benches/blocks/tonerun.py --stim $(SMALL_TONE_OUT)/stim --extracted $(SMALL_TONE_OUT)/extracted \
	--out $(SMALL_TONE_OUT)/runs --corners $(SMALL_TONE_CORNERS) -j $(SMALL_TONE_JOBS)
SMALL_TONE_REVISION = commit $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no),\
	with uncommitted changes)

.PHONY: small-tone

# A corner that stops does not stop make, so that it still gets its row. The table's script fails
# when any corner left no figures. The old runs go first, so that none of their figures is read
# again.
small-tone: layout
	rm -rf $(SMALL_TONE_OUT)/runs
	$(SMALL_TONE_STIM)
	$(SMALL_TONE_EXTRACT)
	-$(SMALL_TONE_RUN)
	$(PYTHON) benches/blocks/small_tone.py $(SMALL_TONE_OUT)/runs --corners $(SMALL_TONE_CORNERS) \
		--amplitude $(SMALL_TONE_AMPLITUDE) --revision "$(SMALL_TONE_REVISION)" --out doc/small_tone.rst \
		--command "$(SMALL_TONE_STIM)" --command "$(SMALL_TONE_EXTRACT)" --command "$(SMALL_TONE_RUN)"

# model's noise reduction against the width error of a lone pulse, outside CI, on the edges of a
# model bench run at tt (signoff sim $(CONFIG) model --corner tt --samples 0 --out DIR)
MODEL_RUN ?= build/signoff/jinfirpa/spec/model/tt

.PHONY: edge-sweep
edge-sweep:
	$(PYTHON) model/edge_sweep.py $(MODEL_RUN)

# datasheet curves from a sign-off run's folders (needs matplotlib)
PLOT_RUNS ?= build/signoff/jinfirpa/spec
PLOT_LABEL ?= sign-off run
plots:
	$(PYTHON) doc/plots.py --values $(PLOT_RUNS)/values.csv --tone $(PLOT_RUNS)/tone/tt \
		--model $(PLOT_RUNS)/model/tt --wake $(PLOT_RUNS)/wake/ss_cold --label "$(PLOT_LABEL)"
