# =============================================================================
# Makefile    ALYRA netlists, benches and tests
# =============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEM     ?= xschem
BUILD      := build
CONFIG     := signoff/alyra.toml

LEAVES     := $(basename $(notdir $(wildcard xschem/alyra_*.sch)))
NETLISTS   := $(LEAVES:%=$(BUILD)/xschem/%.spice)

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all netlists pattern stimulus test sweep clean requirements

# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------

all: netlists pattern

pattern: requirements netlists
	signoff sim $(CONFIG) pattern --corner tt

# -----------------------------------------------------------------------------
# Leaf netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/alyra_nmos.sym xschem/alyra_pmos.sym xschem/xschemrc
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbols"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

stimulus:
	$(PYTHON) scripts/stimulus.py
	$(PYTHON) -m alyra.kit_inputs --stimulus

sweep: netlists
	$(PYTHON) scripts/cell_sweep.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: requirements netlists rules
	$(PYTHON) -m pytest -q
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Own layout rules
# -----------------------------------------------------------------------------

.PHONY: rules

rules: $(BUILD)/layout/alyra_column.gds $(BUILD)/layout/alyra_decoder_proc.gds $(BUILD)/layout/alyra_decoder_dp.gds $(BUILD)/layout/alyra_replica_row.gds $(BUILD)/layout/alyra_replica_column.gds $(BUILD)/layout/alyra_array.gds
	@for cell in alyra_column alyra_decoder_proc alyra_decoder_dp alyra_replica_row alyra_replica_column alyra_array; do \
	    echo "$$cell:"; $(PYTHON) -m alyra.rules $(BUILD)/layout/$$cell.gds $$cell || exit 1; \
	done

# -----------------------------------------------------------------------------
# Drawn bit cell and column
# -----------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := $(BUILD)/layout/alyra_column.gds

.PHONY: layout

layout: $(LAYOUT)

# Every bench simulates the extracted column, so netlists bring the layout.
netlists: layout

$(LAYOUT): layout/alyra_column.tcl layout/alyra_draw.tcl
	@mkdir -p $(@D) $${HOME:-/tmp}
	rm -f $(@D)/alyra_cell.* $(@D)/alyra_column.*
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@for cell in alyra_cell alyra_column; do \
	    [ -s $(@D)/$$cell.gds ] && [ -s $(@D)/$$cell.mag ] || { echo "$(@D)/$$cell: not written, see $(@D)/magic.log"; exit 1; }; \
	done

$(BUILD)/layout/alyra_cell.gds $(BUILD)/layout/alyra_cell.mag $(BUILD)/layout/alyra_column.mag: $(LAYOUT)

# -----------------------------------------------------------------------------
# Drawn word-line driver stacks
# -----------------------------------------------------------------------------

DECODERS   := $(BUILD)/layout/alyra_decoder_proc.gds

layout: $(DECODERS)

$(DECODERS): layout/alyra_decoder.tcl layout/alyra_draw.tcl
	@mkdir -p $(@D) $${HOME:-/tmp}
	rm -f $(@D)/alyra_decoder_proc.* $(@D)/alyra_decoder_dp.*
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/decoder_magic.log 2>&1
	@for cell in alyra_decoder_proc alyra_decoder_dp; do \
	    [ -s $(@D)/$$cell.gds ] && [ -s $(@D)/$$cell.mag ] || { echo "$(@D)/$$cell: not written, see $(@D)/decoder_magic.log"; exit 1; }; \
	done

$(BUILD)/layout/alyra_decoder_dp.gds: $(DECODERS)

# -----------------------------------------------------------------------------
# Column extraction
# -----------------------------------------------------------------------------

COLUMN_LEAVES := $(patsubst %,$(BUILD)/xschem/%.spice,alyra_cell alyra_precharge alyra_write_driver alyra_sense_proc alyra_sense_dp)
EXTRACTED     := $(BUILD)/extracted/alyra_column.spice

$(EXTRACTED): $(LAYOUT) spice/alyra_column.spice $(COLUMN_LEAVES)
	signoff extract signoff/alyra_column.toml alyra_column

# -----------------------------------------------------------------------------
# Drawn replica row and replica column
# -----------------------------------------------------------------------------

REPLICA_CELLS  := alyra_dummy_row alyra_dummy_column alyra_replica_row alyra_replica_column
REPLICA_LAYOUT := $(BUILD)/layout/alyra_replica_column.gds

layout: $(REPLICA_LAYOUT)

$(REPLICA_LAYOUT): layout/alyra_replica.tcl layout/alyra_draw.tcl
	@mkdir -p $(@D) $${HOME:-/tmp}
	rm -f $(REPLICA_CELLS:%=$(@D)/%.*)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic_replica.log 2>&1
	@for cell in $(REPLICA_CELLS); do \
	    [ -s $(@D)/$$cell.gds ] && [ -s $(@D)/$$cell.mag ] || { echo "$(@D)/$$cell: not written, see $(@D)/magic_replica.log"; exit 1; }; \
	done

$(filter-out $(REPLICA_LAYOUT),$(REPLICA_CELLS:%=$(BUILD)/layout/%.gds)): $(REPLICA_LAYOUT)

# -----------------------------------------------------------------------------
# Array core from the drawn leaves
# -----------------------------------------------------------------------------

ARRAY_LAYOUT := $(BUILD)/layout/alyra_array.gds

layout: $(ARRAY_LAYOUT)

$(ARRAY_LAYOUT): layout/alyra_array.tcl layout/alyra_draw.tcl $(LAYOUT) $(DECODERS) $(REPLICA_LAYOUT)
	@mkdir -p $(@D) $${HOME:-/tmp}
	rm -f $(@D)/alyra_array.*
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic_array.log 2>&1
	@[ -s $(@D)/alyra_array.gds ] && [ -s $(@D)/alyra_array.mag ] || { echo "$(@D)/alyra_array: not written, see $(@D)/magic_array.log"; exit 1; }

# -----------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# -----------------------------------------------------------------------------

.PHONY: crossings

crossings: netlists
	$(PYTHON) scripts/crossings.py

# -----------------------------------------------------------------------------
# Datasheet curves, outside CI
# -----------------------------------------------------------------------------
# The access curves take 18 runs of about 5 CPU minutes, two at a time. The
# butterfly is the nominal cell at the corner of the worst read margin.

BUTTERFLY_RUN := build/curves/butterfly

.PHONY: curves butterfly

curves: netlists
	$(PYTHON) scripts/access_curves.py --corner ss,tt --jobs 2
	$(PYTHON) scripts/plot_access_curves.py doc/access_curves.csv doc/access_curves.png

butterfly: netlists
	signoff sim $(CONFIG) read_margin --corner ff --at vdd=1.08 --at temp=105 --samples 0 -j 1 --out $(BUTTERFLY_RUN)
	$(PYTHON) scripts/plot_butterfly.py $(BUTTERFLY_RUN)/spec/read_margin/* doc/butterfly.png

# -----------------------------------------------------------------------------
# Lumped column loads from the column extraction
# -----------------------------------------------------------------------------
# The decoder and order benches hang these in place of drawn columns.

COLUMN_LOADS := $(BUILD)/loads/column_loads.spice

netlists: $(COLUMN_LOADS)

$(COLUMN_LOADS): $(EXTRACTED) alyra/column_loads.py alyra/capacitance.py
	$(PYTHON) -m alyra.column_loads $(EXTRACTED) $@ || { rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Timed model: the long record in Icarus Verilog
# -----------------------------------------------------------------------------
# 100,000 processor cycles of random dual-port traffic against the bench's
# reference array (tests/model/alyra_record_tb.sv). PARAMS names the parameter
# file, for example a model bench's run folder's alyra_params.svh.

IVERILOG      ?= iverilog
VVP           ?= vvp
PARAMS        ?= tests/cases/alyra_params.svh
RECORD_CYCLES ?= 100000
RECORD        := $(BUILD)/record

.PHONY: record

record: model/alyra.sv tests/model/alyra_record_tb.sv $(PARAMS)
	@mkdir -p $(RECORD)
	cp $(PARAMS) $(RECORD)/alyra_params.svh
	$(IVERILOG) -g2012 -Wall -I $(RECORD) -o $(RECORD)/alyra_record.vvp model/alyra.sv tests/model/alyra_record_tb.sv
	@TIMEFORMAT='cpu_s = %U user + %S system, wall %R s'; \
	time $(VVP) -n $(RECORD)/alyra_record.vvp +cycles=$(RECORD_CYCLES) | tee $(RECORD)/record.log
	@grep -qx 'cycles = $(RECORD_CYCLES)' $(RECORD)/record.log && grep -qx 'errors = 0' $(RECORD)/record.log

# -----------------------------------------------------------------------------
# Self-test controller
# -----------------------------------------------------------------------------
# bist runs the controller bench on the test parameters of tests/cases, and
# bist-flow takes the controller through the kit's OpenROAD flow in build/.

.PHONY: bist bist-flow

bist:
	@mkdir -p $(BUILD)/bist
	cp tests/cases/bist_params.svh $(BUILD)/bist/alyra_params.svh
	$(PYTHON) -m alyra.bist $(BUILD)/bist

bist-flow:
	rm -rf $(BUILD)/bist_flow
	$(PYTHON) -m alyra.bist_flow $(BUILD)/bist_flow
