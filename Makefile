SHELL := /bin/bash
export TIMEFORMAT := step took %R s
SIGNOFF ?= signoff

.PHONY: all install cells views xor extract characterise block dense blocksignoff corners datasheets test pytest signoff clean

all: characterise block

# PYTHON
# Every Python step, signoff's fault commands too, runs in build/venv. The venv is made over the site packages of
# the first Python 3.11 that imports klayout, from $PYTHON_EXE, python3.11 and python3 in that order, because the
# system's python3 may be another version whose packages pip must not touch.
VENV = $(CURDIR)/build/venv
PYTHON = $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
BASE_PYTHON_FOUND = $(shell for candidate in "$$PYTHON_EXE" python3.11 python3; do \
	[ -n "$$candidate" ] && "$$candidate" -c 'import sys, klayout; sys.exit(sys.version_info[:2] != (3, 11))' \
	2>/dev/null && { command -v "$$candidate"; break; }; done)
BASE_PYTHON ?= $(BASE_PYTHON_FOUND)

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@[ -n "$(BASE_PYTHON)" ] || { echo "make: no Python 3.11 that imports klayout (tried \$$PYTHON_EXE, python3.11 and python3)"; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(BASE_PYTHON) -c 'import site; print(*site.getsitepackages(), sep="\n")' \
		> $$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_path("purelib"))')/base_python.pth
	$(PYTHON) -m pip install --quiet -e .
	touch $@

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

# WORKERS caps the ngspice processes run at once; unset, the pool is as wide as the cores this process may use.
WORKERS =

characterise: extract
	time $(PYTHON) -m elkora.characterise $(if $(WORKERS),--workers $(WORKERS))

# BLOCK
# OpenROAD-flow-scripts runs blocks/$(BLOCK) on our own platform, with every result in build/block/$(BLOCK).
# BLOCK_STAGE stops the flow after one of its own targets (synth, floorplan, place, cts, route), and CORNER on the
# command line synthesises the block at another corner of views/lib; it is repaired and timed at all three.
FLOW_HOME ?= /opt/orfs/flow
BLOCK = eq4
BLOCK_CONFIG = $(CURDIR)/blocks/$(BLOCK)/config.mk
BLOCK_DIR = $(CURDIR)/build/block/$(BLOCK)
BLOCK_STAGE = all
MERGED_LEF = build/platform/elkora_hv/elkora_hv_merged.lef

.PHONY: flow

$(MERGED_LEF): $(wildcard views/lef/elkora__*.lef)
	mkdir -p $(@D)
	{ sed -n '1,3p' $<; for lef in $^; do sed '1,/^$$/d; /^END LIBRARY/d' $$lef; done; echo "END LIBRARY"; } > $@

block: cells
	$(MAKE) --no-print-directory flow
	test -f $(BLOCK_DIR)/6_final.odb && test -f $(BLOCK_DIR)/6_final.gds

# KLayout and Yosys keep their state in HOME unless told otherwise, so the flow gets its own under BLOCK_DIR.
flow: $(MERGED_LEF)
	test -f $(BLOCK_CONFIG)
	rm -rf $(BLOCK_DIR)
	time KLAYOUT_HOME=$(abspath $(BLOCK_DIR))/klayout XDG_STATE_HOME=$(abspath $(BLOCK_DIR))/state \
		$(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		PLATFORM_DIR=$(CURDIR)/platform/elkora_hv DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) \
		WORK_HOME=$(abspath $(BLOCK_DIR)) FLOW_VARIANT=base RESULTS_DIR=$(abspath $(BLOCK_DIR)) $(BLOCK_STAGE)

# DENSE BLOCKS
# The comparator placed at a density of 0.65, and in a core 91 percent full, each routed with a diode on every input
# port and held to signoff's block checks of its layout.
DENSE = eq4_density eq4_util91

dense: cells $(MERGED_LEF)
	for run in $(DENSE); do \
		$(MAKE) --no-print-directory flow BLOCK=$$run BLOCK_CONFIG=$(CURDIR)/tests/cases/$$run/config.mk || exit 1; \
		! grep -rh "rowcells: no free run" build/block/$$run/logs || { echo "dense: $$run left a port without its diode"; exit 1; }; \
		$(SIGNOFF) run signoff/eq4.toml -D run=$$run --only placement,routing,antenna,grid,drc,lvs || exit 1; \
	done

# TESTS AND SIGN-OFF
pytest: characterise
	time $(PYTHON) -m pytest -q

signoff: characterise
	$(SIGNOFF) run signoff/elkora.toml

# The comparator signed off as a block on our platform, whole: function, logic, timing at three corners, layout.
blocksignoff: block
	time $(SIGNOFF) run signoff/eq4.toml

# The spread rows at all five corners; tt, ss and ff run again in the whole sign-off.
corners: characterise
	time $(SIGNOFF) run signoff/elkora_corners.toml --only spec

# Datasheets read the Liberty in views/lib and the spread figures of the last sign-off and corners runs.
datasheets: install
	$(PYTHON) -m elkora.datasheet

test: pytest block dense corners
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . | sed 's/^/  /'
	time $(SIGNOFF) run signoff/elkora.toml
	time $(SIGNOFF) run signoff/eq4.toml

clean:
	rm -rf build
