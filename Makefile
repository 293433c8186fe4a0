# ------------------------------------------------------------------
# Makefile    build, sign-off and tests of the rungm front end
# ------------------------------------------------------------------
PYTHON  ?= python3
RUNGM    = $(PYTHON) -m rungm.cli
CONFIG   = signoff/frontend.toml

# each stage prints its elapsed time
timed = t0=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - t0 )) s"; exit $$status

.PHONY: all setup netlist layout tables plots check-stack signoff test pytest clean

all: check-stack signoff

setup: build/.setup

build/.setup: pyproject.toml
	@$(call timed,setup,$(PYTHON) -m pip install --quiet --disable-pip-version-check '.[test]')
	@mkdir -p build && touch $@

netlist: setup
	@$(call timed,netlist,$(RUNGM) netlist)

layout: setup
	@$(call timed,layout,$(RUNGM) layout)

# tables are remade when the sweeps or the model headers change
TABLES = build/tables/.done

$(TABLES): build/.setup rungm/tables.py rungm/corners.py rungm/spice.py
	@$(call timed,tables,$(RUNGM) tables)
	@touch $@

tables: $(TABLES)

plots: setup
	@$(call timed,plots,$(RUNGM) tables --plot)

check-stack: $(TABLES)
	@$(call timed,check-stack,$(RUNGM) stack --check)

signoff: netlist layout $(TABLES)
	@$(call timed,signoff,signoff run $(CONFIG))

pytest: setup
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

test: pytest check-stack signoff

clean:
	rm -rf build
