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

sweep: netlists
	$(PYTHON) scripts/cell_sweep.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: requirements netlists
	$(PYTHON) -m pytest -q
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Own layout rules
# -----------------------------------------------------------------------------
# The column's drawing script is not in this release, so this target has no
# layout to read and fails.

.PHONY: rules

rules: $(BUILD)/layout/alyra_column.gds
	$(PYTHON) -m alyra.rules $< alyra_column
