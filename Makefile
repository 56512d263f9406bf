# sarcom video channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CROSSINGS := slow_hot,fast_cold,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives,high_vdd_low_vddc

.PHONY: all rtl codes layout test signoff check plots datasheet crossings refresh-mc clean

# the line bench runs the drawn amplifier, so the layout comes first
all: rtl codes layout
	@echo "make: one 52 us line at tt on the extracted amplifier, about 15 to 20 minutes on a free core"
	signoff sim signoff/video.toml line --corner tt

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the amplifier's layout: each sub-block alone, then the top that places and wires them
layout: build/layout/amplifier.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	$(KLAYOUT_PYTHON) layout/extblock.py $@

build/layout/amplifier.gds: build/layout/a1.gds build/layout/boost.gds build/layout/a2.gds build/layout/offset_store.gds

codes: benches/channel_bench.py benches/device_voltages.py
	$(PYTHON) benches/channel_bench.py
	$(PYTHON) benches/device_voltages.py benches/codes/settle_saves.sp

test: rtl codes
	$(PYTHON) -m pytest -q tests

# every configuration runs whole; the pending list is printed whatever the verdict
signoff: rtl codes layout
	status=0; for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# reset waveform from the function bench at tt, and the amplifier's layout
plots: rtl codes layout
	signoff sim signoff/video.toml function --corner tt
	$(PYTHON) doc/plot_reset.py
	$(PYTHON) doc/plot_layout.py

# datasheet pictures and tables from the last whole sign-off run; RUN names it (a commit)
RUN ?= $(shell git rev-parse --short HEAD)
datasheet: layout build/signoff/video/report.json
	$(PYTHON) doc/plot_datasheet.py
	$(PYTHON) doc/plot_linearity.py
	$(PYTHON) doc/datasheet_table.py build/signoff/video/spec "$(RUN)"
	$(PYTHON) doc/plot_reset.py build/signoff/video/spec/function/tt/function.dat "extracted amplifier"
	$(PYTHON) doc/plot_layout.py

# a whole sign-off run of the channel, only when none is there yet
build/signoff/video/report.json: | rtl codes layout
	@echo "make: no sign-off run of signoff/video.toml yet, running it whole (about 30 minutes on 8 cores)"
	signoff run signoff/video.toml

# each block's shortest bench at the crossings of the ranges, outside CI; the report keeps failures
crossings: rtl codes layout
	mkdir -p build
	signoff sim crossings/crossings.toml settle loop function startup shifter dc --corner $(CROSSINGS) \
		--samples 2 --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; echo "signoff sim exit status $$status"
	$(PYTHON) crossings/report.py build/crossings.log doc/crossings.rst

# A2's current through S1 during the refresh, lumped against split fingers, outside CI
refresh-mc:
	mkdir -p build
	$(PYTHON) benches/refresh_mc.py > build/refresh_mc.log; \
		status=$$?; cat build/refresh_mc.log; exit $$status

clean:
	rm -rf build
