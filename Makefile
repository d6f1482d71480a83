SHELL := /bin/bash
export TIMEFORMAT := step took %R s
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all install cells views xor extract characterise test pytest signoff clean

all: characterise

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

# TESTS AND SIGN-OFF
pytest: characterise
	time $(PYTHON) -m pytest -q

signoff: characterise
	$(SIGNOFF) run signoff/elkora.toml

test: pytest
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . | sed 's/^/  /'
	time $(SIGNOFF) run signoff/elkora.toml

clean:
	rm -rf build
