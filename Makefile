CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
TIMING_WORKERS ?= 3
OFFSET_WORKERS ?= 3

DESIGN_BENCHES := preamp gates latch ctrlbuf seq_cosim
LAYOUT_CELLS := preamp ota_a1 ota_a2 hold latch input_gate channel_bias
CHANNEL_PARTS := tgate preamp ota_a1 ota_a2 hold latch channel

.PHONY: all rtl gds layout demo test pytest signoff pending loops blocks timing iterations crossings figures offset clean

all: rtl layout

# SEQUENCER
# The self-checking bench and the reset test are compiled here too, so that a planted fault's
# make rtl builds them from the patched logic.
rtl: build/seq.vvp build/seq_bench.vvp build/seq_reset.vvp

build/seq.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s seq_cosim -o $@ rtl/seq.sv rtl/seq_cosim.sv

build/seq_bench.vvp: rtl/seq.sv benches/seq_model.sv benches/seq_bench.sv
	mkdir -p build
	iverilog -g2012 -Wall -s seq_bench -o $@ $^

build/seq_reset.vvp: rtl/seq.sv benches/seq_reset.sv
	mkdir -p build
	iverilog -g2012 -Wall -s seq_reset -o $@ $^

# LAYOUT
# The channel's script draws its cells again, so the checks need the channel's GDS alone, and
# make layout draws each cell on its own as well. The LVS netlist is the channel's schematic
# without the estimated wire loads, which the extraction replaces.
gds: build/gds/channel.gds build/lvs/channel.spice build/extracted/channel.reduced.spice

build/gds/channel.gds: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/channel.py

build/lvs/channel.spice: $(addprefix cells/,$(addsuffix .spice,$(CHANNEL_PARTS)))
	mkdir -p build/lvs
	grep -hv '^xw' $^ > $@

# The netlist that the benches simulate is Magic's extraction with its fingers joined.
build/extracted/channel.spice: build/gds/channel.gds build/lvs/channel.spice
	signoff extract -D reduced= signoff/channel.toml channel

build/extracted/channel.reduced.spice: build/extracted/channel.spice culflash/extraction.py
	$(PYTHON) -m culflash.extraction $< $@

layout: gds
	@for cell in $(LAYOUT_CELLS); do \
		$(LAYOUT_PYTHON) layout/$$cell.py || exit 1; \
	done
	$(LAYOUT_PYTHON) layout/plot.py

# DEMONSTRATION AT TYPICAL
demo: rtl gds
	signoff sim signoff/culflash.toml ramp --corner tt
	$(PYTHON) -m culflash.plot build/signoff/culflash.sim.ramp/spec/ramp/tt/ramp.txt doc/ramp_codes.png

# TESTS AND SIGN-OFF
test: pytest signoff pending

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# RECORDED RUNS
loops: rtl gds
	signoff sim signoff/culflash.toml loops

blocks: rtl gds
	@for bench in $(DESIGN_BENCHES); do \
		signoff sim signoff/culflash.toml $$bench || exit 1; \
	done

timing: rtl gds
	$(PYTHON) -m culflash.timing signoff/culflash.toml doc/bench_times.md ss_cold $(TIMING_WORKERS)

# Reads the run folders that make test's sign-off leaves, and runs nothing itself.
iterations:
	$(PYTHON) -m culflash.iterations build/signoff/culflash doc/iterations.md

crossings: rtl gds
	$(PYTHON) -m culflash.crossings signoff/crossings/crossings.toml doc/crossings.md

# Reads the run folders that make test's sign-off leaves, and runs nothing itself. Once make
# offset has written build/offset, trips.png shows the trips before calibration too.
figures:
	$(PYTHON) -m culflash.figures build/signoff/culflash doc $(if $(wildcard build/offset),--before build/offset)

# No row reads the offset_before bench, so signoff run leaves it out and only this target runs it.
# The stamp names the commit and date that doc/offset.md cites. A sample whose trip lies outside
# the sweep fails its run, and culflash/offset.py, not signoff's exit status, then decides: it
# records such a trip as outside the sweep and fails on any other failure or a missing figure.
offset: rtl gds
	mkdir -p build/offset
	echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')" > build/offset/run.txt
	echo "date = $$(date -u +%Y-%m-%d)" >> build/offset/run.txt
	-signoff sim signoff/culflash.toml offset_before --corner ss_cold --samples 30 -j $(OFFSET_WORKERS) --out build/offset/ss_cold
	-signoff sim signoff/culflash.toml offset_before --corner ff_hot --samples 30 -j $(OFFSET_WORKERS) --out build/offset/ff_hot
	$(PYTHON) -m culflash.offset build/offset doc/offset.md

clean:
	rm -rf build
