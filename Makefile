# ------------------------------------------------------------------
# Makefile    build, sign-off and tests of the rungm front end
# ------------------------------------------------------------------
PYTHON  ?= python3
RUNGM    = $(PYTHON) -m rungm.cli
CONFIG   = signoff/frontend.toml

# each stage prints its elapsed time
timed = t0=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - t0 )) s"; exit $$status

.PHONY: all setup netlist layout signoff test pytest clean

all: signoff

setup: build/.setup

build/.setup: pyproject.toml
	@$(call timed,setup,$(PYTHON) -m pip install --quiet --disable-pip-version-check '.[test]')
	@mkdir -p build && touch $@

netlist: setup
	@$(call timed,netlist,$(RUNGM) netlist)

layout: setup
	@$(call timed,layout,$(RUNGM) layout)

signoff: netlist layout
	@$(call timed,signoff,signoff run $(CONFIG))

pytest: setup
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

test: pytest signoff

clean:
	rm -rf build
