SHELL := /bin/bash
export TIMEFORMAT := step took %R s
SIGNOFF ?= signoff

.PHONY: all install cells views xor extract characterise block dense blocksignoff corners datasheets test pytest signoff clean

all: characterise block registered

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

# Extraction matches build/gds against the CDL just built, and views/ is written only once every step has passed.
views: cells
	time $(SIGNOFF) extract signoff/elkora.toml -D cdl=build/views/cdl
	time $(PYTHON) -m elkora.characterise
	mkdir -p views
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

block: blockinputs cells
	$(MAKE) --no-print-directory flow
	test -f $(BLOCK_DIR)/6_final.odb && test -f $(BLOCK_DIR)/6_final.gds

# The block's config and the kit are checked before the cells are built, so a missing one stops make in one line.
.PHONY: blockinputs
blockinputs:
	$(if $(wildcard $(BLOCK_CONFIG)),,$(error no block $(BLOCK): $(BLOCK_CONFIG) is missing))
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	$(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech),,$(error no sky130A kit under PDK_ROOT ($(PDK_ROOT))))

# KLayout and Yosys keep their state in HOME unless told otherwise, so the flow gets its own under BLOCK_DIR.
flow: blockinputs $(MERGED_LEF)
	rm -rf $(BLOCK_DIR)
	time KLAYOUT_HOME=$(abspath $(BLOCK_DIR))/klayout XDG_STATE_HOME=$(abspath $(BLOCK_DIR))/state \
		$(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		PLATFORM_DIR=$(CURDIR)/platform/elkora_hv DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) \
		WORK_HOME=$(abspath $(BLOCK_DIR)) FLOW_VARIANT=base RESULTS_DIR=$(abspath $(BLOCK_DIR)) $(BLOCK_STAGE)

# BLOCK AT 5 V
# The comparator synthesised at tt_025C_5v00 and repaired and timed at the 5 V corners of signoff/eq4_5v.toml. Its
# results go to build/block/eq4_5v, so the 3.3 V run in build/block/eq4 is kept.
FIVE_VOLT_CORNER = tt_025C_5v00
FIVE_VOLT_CORNERS = tt_025C_5v00 ss_100C_4v50 ff_n40C_5v50

.PHONY: block5v registered

block5v: blockinputs cells
	$(MAKE) --no-print-directory flow BLOCK=eq4_5v BLOCK_CONFIG=$(CURDIR)/blocks/eq4/config.mk \
		CORNER=$(FIVE_VOLT_CORNER) CORNERS="$(FIVE_VOLT_CORNERS)"
	test -f build/block/eq4_5v/6_final.odb && test -f build/block/eq4_5v/6_final.gds

# The registered block pwm8, which holds every cell of the library and is the block of the library's routed check.
registered: blockinputs cells
	$(MAKE) --no-print-directory flow BLOCK=pwm8
	test -f build/block/pwm8/6_final.odb && test -f build/block/pwm8/6_final.gds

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

# LIBRARY
# The platform with every view beside its config.mk, in lef/, lib/, gds/ and so on as the flow's own platforms are
# laid out, for a flow outside the repository to take through PLATFORM_DIR. It is assembled in a folder of its own
# and moved into place, so a failed copy leaves no half library.
LIBRARY_DIR = build/library/elkora_hv

.PHONY: library

library: cells $(MERGED_LEF)
	rm -rf $(LIBRARY_DIR).new
	mkdir -p $(addprefix $(LIBRARY_DIR).new/,lef lib gds mag cdl verilog)
	cp -r platform/elkora_hv/. $(LIBRARY_DIR).new/
	cp views/lef/*.lef views/lef/elkora_hv.tlef $(MERGED_LEF) $(LIBRARY_DIR).new/lef/
	cp views/lib/elkora__*.lib $(LIBRARY_DIR).new/lib/
	for lef in views/lef/elkora__*.lef; do cp build/gds/$$(basename $$lef .lef).gds $(LIBRARY_DIR).new/gds/ || exit 1; done
	cp views/mag/elkora__*.mag $(LIBRARY_DIR).new/mag/
	cp views/cdl/elkora__*.cdl $(LIBRARY_DIR).new/cdl/
	cp views/verilog/elkora__*.v $(LIBRARY_DIR).new/verilog/
	rm -rf $(LIBRARY_DIR)
	mv $(LIBRARY_DIR).new $(LIBRARY_DIR)
	@echo "library: $(LIBRARY_DIR), $$(ls $(LIBRARY_DIR)/gds | wc -l) cells"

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

# The flow's worst path at ss_100C_3v00 against signoff's, on the comparator's last make block.
EQ4_FLOW_REPORT = build/block/eq4/reports/elkora_hv/eq4/base/6_finish.rpt

test: pytest block registered dense corners
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . | sed 's/^/  /'
	time $(SIGNOFF) run signoff/elkora.toml
	time $(SIGNOFF) run signoff/eq4.toml
	$(PYTHON) -m elkora.correlation $(EQ4_FLOW_REPORT) build/signoff/eq4/report.json
	$(MAKE) --no-print-directory block5v && time $(SIGNOFF) run signoff/eq4_5v.toml
	time $(SIGNOFF) run signoff/pwm8.toml

clean:
	rm -rf build
