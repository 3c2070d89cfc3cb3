PYTHON := .venv/bin/python
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/drawer_sweep/*.toml))))
SOURCES := $(wildcard wurlay/*.py)

.PHONY: all cells check sweep test signoff pending clean

all: cells

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< > /dev/null

check: cells
	$(PYTHON) -m wurlay.checks.gates $(CELLS:%=cells/%.toml)

# the drawer over odd sizes and finger counts, outside the VCO's cells
sweep: $(SWEEP:%=build/sweep/gds/%.gds)
	signoff run tests/cases/drawer_sweep.toml --only drc,lvs

build/sweep/gds/%.gds: tests/cases/drawer_sweep/%.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< --build build/sweep > /dev/null

test: .venv/installed
	$(PYTHON) -m pytest -q

signoff: all check
	signoff run signoff/vco.toml

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
