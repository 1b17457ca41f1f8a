# ============================================================================
# Makefile  rx_row build, sizing, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rx_row.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stab startup wake p1db power echo
CORNER  ?= tt

.PHONY: all rtl sizing layout test unit seq signoff pending docs crossings $(BENCHES)

all: rtl sizing layout

# ---------------------------------------------------------------- logic
rtl: build/rtl/rx_sequencer_cosim.vvp

build/rtl/rx_sequencer_cosim.vvp: rtl/rx_sequencer_cosim.sv rtl/rx_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s rx_sequencer_cosim -o $@ $^

build/rtl/restart_tb.vvp: tests/seq/restart_tb.sv rtl/rx_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s restart_tb -o $@ $^

# ---------------------------------------------------------------- layout
layout:
	$(PYTHON) layout/lna.py build/gds

# ---------------------------------------------------------------- sizing
sizing:
	$(PYTHON) sizing/sweep.py build/sizing
	$(PYTHON) sizing/size.py build/sizing

# ---------------------------------------------------------------- tests
unit:
	$(PYTHON) -m pytest -q tests

seq: build/rtl/restart_tb.vvp
	vvp -n build/rtl/restart_tb.vvp

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: rtl unit seq
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# datasheet tables and curves from the last whole sign-off run, and the drawn core
docs: layout
	$(PYTHON) scripts/figures.py build/signoff/rx_row/spec doc/figures.rst
	$(PYTHON) scripts/plots.py build/signoff/rx_row/spec doc/plots
	$(PYTHON) scripts/layout_plot.py build/gds doc/plots/layout.png

# ---------------------------------------------------------------- crossed corners, outside CI
CROSSINGS := ss_1v98_cold,ss_1v98_hot,ff_1v62_hot,ff_1v62_cold,ss_hot_rc_low,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high,sf_cold,fs_cold,sf_hot,fs_hot

crossings: rtl layout
	signoff sim signoff/crossed/rx_row.toml ac stab startup wake p1db noise \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# ---------------------------------------------------------------- one bench at one corner
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)
