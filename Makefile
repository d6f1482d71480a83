SHELL := /bin/bash
export TIMEFORMAT := step took %R s
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all install cells views xor test pytest signoff clean

all: cells

install:
	$(PYTHON) -m pip install --quiet -e .

# LAYOUT AND VIEWS
cells: install
	time $(PYTHON) -m elkora.build

views: cells
	mkdir -p views
	cp -r build/views/. views/

xor: cells
	time $(PYTHON) -m elkora.xor

# TESTS AND SIGN-OFF
pytest: cells
	time $(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run signoff/elkora.toml

test: pytest
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . | sed 's/^/  /'
	time $(SIGNOFF) run signoff/elkora.toml

clean:
	rm -rf build
