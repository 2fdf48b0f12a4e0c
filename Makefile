PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27C_1v80
FAST ?= 1

export TMPDIR ?= /tmp

.PHONY: all sequencer unit signoff test conv offset blocks clean

all: sequencer

# SEQUENCER
sequencer: build/sequencer.sp

build/sequencer.sp: rtl/sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh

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
	$(SIGNOFF) sim signoff/cim_column.toml conv --corner $(CORNER) --at fast=$(FAST)

# OFFSET AND GAIN OF ONE CORNER
offset: all
	$(SIGNOFF) sim signoff/cim_column.toml offset keepalive --corner $(CORNER) --at fast=$(FAST)

# BLOCK BENCHES
# No row reads these, so signoff run leaves them out. They show each block alone at one corner.
blocks: all
	$(SIGNOFF) sim signoff/cim_column.toml strongarm --corner $(CORNER)
	$(SIGNOFF) sim signoff/cim_column.toml sequencer_tran --corner $(CORNER)
	$(SIGNOFF) sim signoff/cim_column.toml mirror --corner $(CORNER) --at fast=$(FAST)
	$(SIGNOFF) sim signoff/cim_column.toml integrator --corner $(CORNER) --at fast=$(FAST)

clean:
	rm -rf build
