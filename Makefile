# ------------------------------------------------------------------
# Makefile    build, sign-off and tests of the rungm front end
# ------------------------------------------------------------------
BASE_PYTHON ?= python3
VENV         = .venv
PYTHON       = $(CURDIR)/$(VENV)/bin/python
RUNGM        = $(PYTHON) -m rungm.cli
CONFIG       = signoff/frontend.toml
TOOLS        = ngspice magic netgen klayout signoff

# ngspice runs side by side; empty takes the cores this process may use
WORKERS     ?=
WORKERS_ARG  = $(if $(WORKERS),--workers $(WORKERS))

# signoff's benches and faults call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

export PDK ?= sky130A

# each stage prints its elapsed time
timed = t0=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - t0 )) s"; exit $$status

.PHONY: all tools setup netlist layout tables plots check-stack size verify signoff test pytest clean distclean

all: check-stack verify signoff

# ------------------------------------------------------------------
# Tools and the kit
# ------------------------------------------------------------------
tools:
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH"; exit 1; }; \
	done
	@[ -n "$$PDK_ROOT" ] || { echo "make: PDK_ROOT is not set; export it as the folder that holds the $(PDK) kit"; exit 1; }
	@[ -d "$$PDK_ROOT/$(PDK)" ] || { echo "make: no $(PDK) kit under $$PDK_ROOT"; exit 1; }

# ------------------------------------------------------------------
# Python package
# ------------------------------------------------------------------
# The package is installed, editable, into a virtual environment of
# this clone, which reuses the machine's packages and leaves the
# machine's Python as it was.  An install made from another copy of
# the project is made again here.
INSTALLED := $(shell cd / && $(PYTHON) -c 'import os, rungm; print(os.path.realpath(rungm.__path__[0]))' 2>/dev/null)
ifneq ($(INSTALLED),$(realpath rungm))
.PHONY: build/.setup
endif

setup: build/.setup

$(VENV)/bin/python: | tools
	@$(call timed,venv,$(BASE_PYTHON) -m venv --system-site-packages $(VENV))

build/.setup: pyproject.toml | tools $(VENV)/bin/python
	@$(call timed,setup,$(PYTHON) -m pip install --quiet --disable-pip-version-check --editable '.[test]')
	@mkdir -p build && touch $@

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
netlist: setup
	@$(call timed,netlist,$(RUNGM) netlist)

layout: tools setup
	@$(call timed,layout,$(RUNGM) layout)

# Tables are made again when the sweeps or the model headers change,
# and when a table file is missing or cut.
TABLES = build/tables/.done

ifneq ($(shell $(RUNGM) tables --status >/dev/null 2>&1 && echo complete),complete)
.PHONY: $(TABLES)
endif

$(TABLES): build/.setup rungm/tables.py rungm/corners.py rungm/spice.py | tools
	@$(call timed,tables,$(RUNGM) tables $(WORKERS_ARG))
	@touch $@

tables: $(TABLES)

plots: tools setup
	@$(call timed,plots,$(RUNGM) tables --plot $(WORKERS_ARG))

check-stack: $(TABLES)
	@$(call timed,check-stack,$(RUNGM) stack --check $(WORKERS_ARG))

# The OTA's sizing is committed; this makes it again from the tables,
# with the predictions in build/sizing/ota.json.
size: $(TABLES)
	@$(call timed,size,$(RUNGM) size ota)

verify: size netlist
	@$(call timed,verify,$(RUNGM) verify ota $(WORKERS_ARG))

signoff: tools netlist layout $(TABLES)
	@$(call timed,signoff,signoff run $(CONFIG))

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
# The sizing tests read the device tables.
pytest: tools setup $(TABLES)
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

test: pytest check-stack verify signoff

clean:
	rm -rf build

# the virtual environment is kept by clean
distclean: clean
	rm -rf $(VENV)
