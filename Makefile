PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C_1v80
FAST ?= 1

export TMPDIR ?= /tmp

.PHONY: all sequencer layout flow unit signoff test conv energy offset model records blocks crossings datasheet clean

all: sequencer layout

# SEQUENCER
sequencer: build/sequencer.sp

build/sequencer.sp: rtl/sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh

# LAYOUT
# Magic exits 0 after a failed Tcl command, so the GDS is removed first and must be there at the end.
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/column_core.gds

build/column_core.gds: layout/column_core.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/column_core.tcl < /dev/null > build/layout.log 2>&1
	test -s $@

# SEQUENCER FLOW
# Stock OpenROAD flow of the sequencer into build/flow/, with its violations and slack. Not part of all.
flow:
	bash scripts/flow_sequencer.sh

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: all unit signoff

# ONE TYPICAL CONVERSION
conv: all
	$(SIGNOFF) sim signoff/cim_column.toml conversion --corner $(CORNER) --at fast=$(FAST)

# ENERGY OF A FULL-SCALE CONVERSION BY BLOCK, BOTH RANGES
energy: all
	$(SIGNOFF) sim signoff/cim_column.toml energy --corner $(CORNER) --at fast=0,1

# OFFSET AND GAIN OF ONE CORNER
offset: all
	$(SIGNOFF) sim signoff/cim_column.toml offset keepalive --corner $(CORNER) --at fast=$(FAST)

# MODEL
# model runs the conv bench at one corner: the whole column on transistors, then the model on the block
# decks of the same corner and range. records takes the model's long records (1,000 mismatch draws a
# corner and range, the full transfer and INL, the drift of the trimmed samples) from the block figures of
# the last signoff run into build/model/.
model: all
	$(SIGNOFF) sim signoff/cim_column.toml conv --corner $(CORNER) --at fast=$(FAST)

records:
	$(PYTHON) -m model.records

# BLOCK BENCHES
# They show each block alone at one corner, nominal devices only.
blocks: all
	$(SIGNOFF) sim signoff/cim_column.toml strongarm --corner $(CORNER) --at fast=$(FAST) --samples 0
	$(SIGNOFF) sim signoff/cim_column.toml sequencer_tran --corner $(CORNER)
	$(SIGNOFF) sim signoff/cim_column.toml mirror --corner $(CORNER) --at fast=$(FAST)
	$(SIGNOFF) sim signoff/cim_column.toml integrator --corner $(CORNER) --at fast=$(FAST)

# CORNER CROSSINGS
# Block benches at the crossings of process, temperature, supply and passives. Not part of CI.
CROSSINGS_JOBS ?= 3

crossings: all
	$(SIGNOFF) run crossings/cim_column_crossings.toml -j $(CROSSINGS_JOBS)

# DATASHEET
# Plots and characteristics table from the last sign-off run of the column.
datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
