# sarcom video channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl codes test signoff check plots clean

all: rtl codes
	signoff sim signoff/video.toml line --corner tt

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

codes: benches/channel_bench.py
	$(PYTHON) benches/channel_bench.py

test: rtl codes
	$(PYTHON) -m pytest -q tests

# every configuration runs whole; the pending list is printed whatever the verdict
signoff: rtl codes
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# reset waveform for the documentation, from the function bench at tt
plots: rtl codes
	signoff sim signoff/video.toml function --corner tt
	$(PYTHON) doc/plot_reset.py

clean:
	rm -rf build
