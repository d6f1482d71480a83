SHELL := /bin/bash
export TIMEFORMAT := step took %R s
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all install cells views xor extract characterise block corners datasheets test pytest signoff clean

all: characterise block

install:
	$(PYTHON) -m pip install --quiet -e .

# LAYOUT AND VIEWS
cells: install
	time $(PYTHON) -m elkora.build

# Extraction matches build/gds against the committed CDL, so layout views are copied before characterising.
views: cells
	mkdir -p views
	cp -r build/views/. views/
	$(MAKE) characterise
	cp -r build/views/. views/

xor: cells
	time $(PYTHON) -m elkora.xor

# EXTRACTION AND CHARACTERISATION
extract: cells
	time $(SIGNOFF) extract signoff/elkora.toml

characterise: extract
	time $(PYTHON) -m elkora.characterise

# BLOCK
# OpenROAD-flow-scripts runs the comparator on our own platform, with every result in build/block.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_DIR = $(CURDIR)/build/block
MERGED_LEF = build/platform/elkora_hv/elkora_hv_merged.lef

$(MERGED_LEF): $(wildcard views/lef/elkora__*.lef)
	mkdir -p $(@D)
	{ sed -n '1,3p' $<; for lef in $^; do sed '1,/^$$/d; /^END LIBRARY/d' $$lef; done; echo "END LIBRARY"; } > $@

# KLayout and Yosys keep their state in HOME unless told otherwise, so the flow gets its own under build/block.
block: cells $(MERGED_LEF)
	rm -rf $(BLOCK_DIR)
	time KLAYOUT_HOME=$(BLOCK_DIR)/klayout XDG_STATE_HOME=$(BLOCK_DIR)/state \
		$(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/blocks/eq4/config.mk WORK_HOME=$(BLOCK_DIR) FLOW_VARIANT=base RESULTS_DIR=$(BLOCK_DIR)
	test -f $(BLOCK_DIR)/6_final.odb && test -f $(BLOCK_DIR)/6_final.gds

# TESTS AND SIGN-OFF
pytest: characterise
	time $(PYTHON) -m pytest -q

signoff: characterise
	$(SIGNOFF) run signoff/elkora.toml

# The spread rows at all five corners; tt and ss run again in the whole sign-off.
corners: characterise
	time $(SIGNOFF) run signoff/elkora_corners.toml --only spec

# Datasheets read the Liberty in views/lib and the spread figures of the last sign-off and corners runs.
datasheets: install
	$(PYTHON) -m elkora.datasheet

test: pytest block corners
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . | sed 's/^/  /'
	time $(SIGNOFF) run signoff/elkora.toml

clean:
	rm -rf build
