# ============================================================================
# Makefile  rx_row build, sizing, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rx_row.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stab startup wake powerup p1db power echo
CORNER  ?= tt

.PHONY: all rtl sizing layout test unit seq mutants flow model frame records signoff pending docs crossings \
        power-corners $(BENCHES)

all: rtl sizing layout

# ---------------------------------------------------------------- logic
rtl: build/rtl/rx_sequencer_cosim.vvp

build/rtl/rx_sequencer_cosim.vvp: rtl/rx_sequencer_cosim.sv rtl/rx_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s rx_sequencer_cosim -o $@ $^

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

# the sequencer's bench on the product, then on planted bugs in copies
seq:
	sh benches/seq/run.sh

mutants:
	sh tests/seq/mutants.sh

# The configurations run side by side, each into its own log, which is
# printed once all have ended; every run uses all the cores it is given.
signoff: rtl layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: rtl unit mutants
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# datasheet tables and curves from the last whole sign-off run, and the drawn core
docs: layout
	$(PYTHON) scripts/figures.py build/signoff/rx_row/spec doc/figures.rst
	$(PYTHON) scripts/plots.py build/signoff/rx_row/spec doc/plots
	$(PYTHON) model/frame.py build/signoff/rx_row/spec/model/tt/channel.json doc/plots/frame.png \
	    | tee build/frame.txt
	$(PYTHON) scripts/layout_plot.py build/gds doc/plots/layout.png

# ---------------------------------------------------------------- model and flow
# the model fitted at tt, and frames replayed through it
model: rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model

frame: model
	$(PYTHON) model/frame.py build/model/spec/model/tt/channel.json doc/plots/frame.png

# a full compression sweep and a long output spectrum, too long for CI
records: model
	$(PYTHON) model/records.py build/model/spec/model/tt/channel.json

flow:
	sh benches/flow/run.sh

# ---------------------------------------------------------------- crossed corners, outside CI
CROSSINGS := ss_1v98_cold,ss_1v98_hot,ff_1v62_hot,ff_1v62_cold,ss_hot_rc_low,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high,sf_cold,fs_cold,sf_hot,fs_hot

crossings: rtl layout
	signoff sim signoff/crossed/rx_row.toml ac stab startup wake p1db noise \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# active power and standby at every corner, where the rows hold them at tt only
power-corners: rtl layout
	signoff sim $(CONFIG) power --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5 --out build/power

# ---------------------------------------------------------------- one bench at one corner
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)
