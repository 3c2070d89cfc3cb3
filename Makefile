PYTHON := .venv/bin/python
# this checkout's library ahead of the installed one, which in a copy of the project, such as a planted fault's,
# is still the original's
export PYTHONPATH := $(CURDIR)
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
MIMS := $(sort $(basename $(notdir $(shell grep -l '^\[capacitors\]' cells/*.toml))))
MOS := $(filter-out $(MIMS),$(CELLS))
ARRAYS := $(filter-out $(MIMS),$(sort $(basename $(notdir $(shell grep -l '^pattern' cells/*.toml)))))
# every array is drawn in a ring, and a device cell where its spec asks for one
RINGED := $(sort $(ARRAYS) $(basename $(notdir $(shell grep -l '^ring' cells/*.toml))))
# the VCO's sub-block cells, each drawn from leaves (arrays of one device size, or of MiM units) that
# vco/blocks.py writes beside it
BLOCKS := $(shell python3 vco/blocks.py --list cells)
LEAVES := $(shell python3 vco/blocks.py --list mos)
MATCHED := $(shell python3 vco/blocks.py --list matched)
MIM_LEAVES := $(shell python3 vco/blocks.py --list mim)
# stage 1's and stage 3's pairs, which vco/layout.py draws from input_pair's spec under names of their own
STAGE_PAIRS := crossed_pair output_pair
# signoff simulates these cells from their extraction with equal fingers merged
REDUCED := $(ARRAYS) cd_array $(BLOCKS) ring_vco
SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/drawer_sweep/*.toml))))
MIM_SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/mim_sweep/*.toml)))) two_pairs
RING_SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/ring_sweep/*.toml))))
# a routed cell is a placement script and its net list of the same name
ROUTED := $(sort $(basename $(notdir $(wildcard cells/routed/*.py))))
SOURCES := $(filter-out wurlay/reduce.py wurlay/lef.py,$(wildcard wurlay/*.py))
# every layout cell of ring_vco, which the coverage check reads
VCO_CELLS := $(STAGE_PAIRS) input_pair stage_loads tail_mirror cd_array $(BLOCKS)
# the specs that pair nets, cell specs and net lists alike, each checked against Magic's netlist of its cell
PAIRED := $(shell grep -l '^pairs *=' cells/*.toml cells/routed/*.toml)
# the sub-block leaves that pair nets, as BLOCK/LEAF; each is written with its block
PAIRED_LEAVES := $(shell python3 vco/blocks.py --list paired)

.PHONY: all cells blocks schematic sizing sizing-check lef model fit-model check mim-checks rings routes pair-caps coverage dummies route-benchmark sweep reduced test signoff pending datasheet clean

all: cells schematic reduced lef model

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

cells: $(CELLS:%=build/gds/%.gds) $(ROUTED:%=build/gds/%.gds) blocks build/gds/ring_vco.gds

blocks: $(BLOCKS:%=build/gds/%.gds)

# a block's leaves, its net list and its netlist for LVS are written with it
$(BLOCKS:%=build/gds/%.gds): build/gds/%.gds: vco/blocks.py vco/leaves.py vco/ring_vco.spice vco/sizing.toml vco/schematic.py $(wildcard cells/*.toml) $(SOURCES) | .venv/installed
	$(PYTHON) vco/blocks.py $* > /dev/null

build/gds/%.gds: cells/%.toml $(SOURCES) vco/sizing.toml | .venv/installed
	$(PYTHON) -m wurlay cell $< > /dev/null

build/gds/%.gds: cells/routed/%.py cells/routed/%.toml $(CELLS:%=build/gds/%.gds) $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay route $< > /dev/null

$(STAGE_PAIRS:%=build/gds/%.gds) &: cells/input_pair.toml vco/layout.py vco/blocks.py vco/sizing.toml $(SOURCES) | .venv/installed
	$(PYTHON) vco/layout.py --pairs > /dev/null

# the block from its cells, placed, strapped and routed; its netlist for LVS is written with it
build/gds/ring_vco.gds: vco/layout.py vco/ring_vco.toml vco/ring_vco.spice $(VCO_CELLS:%=build/gds/%.gds) $(SOURCES) | .venv/installed
	$(PYTHON) vco/layout.py > /dev/null

lef: build/lef/ring_vco.lef

# the VCO's Verilog-A model, compiled for ngspice; its parameters are fitted outside CI by make fit-model
# from a sign-off run, and the fitted file is committed
model: build/model/vco.osdi

build/model/vco.osdi: vco/model/vco.va vco/model/params.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > /dev/null

fit-model: | .venv/installed
	$(PYTHON) vco/model/fit.py

# IBIAS takes USE ANALOG, which LEF 5.8 allows beside SIGNAL, because it carries a current that the level above must
# never buffer or read as a logic level
build/lef/ring_vco.lef: build/gds/ring_vco.gds vco/ring_vco.toml wurlay/lef.py | .venv/installed
	$(PYTHON) -m wurlay.lef $< --out $@ --nets vco/ring_vco.toml --pin VDD INOUT POWER --pin VSS INOUT GROUND \
		--pin EN INPUT SIGNAL --pin VC INPUT SIGNAL --pin VREF INPUT SIGNAL --pin IBIAS INPUT ANALOG \
		--pin OUTP OUTPUT SIGNAL --pin OUTN OUTPUT SIGNAL

schematic: build/spice/ring_vco.spice

# the expander takes each array device's diffusion from the cell that draws it
build/spice/ring_vco.spice: vco/ring_vco.spice vco/sizing.toml vco/schematic.py vco/leaves.py $(wildcard cells/*.toml) $(SOURCES) | .venv/installed
	$(PYTHON) vco/schematic.py

reduced: $(REDUCED:%=build/reduced/%.spice)

.PRECIOUS: build/extracted/%.spice

# Magic's netlist of a cell, with the schematic's port order and net names; where the configuration
# names the project's own netlist, signoff extract writes that one back, so the path is emptied here
build/extracted/%.spice: build/gds/%.gds
	signoff extract -D reduced= signoff/vco.toml $*

build/reduced/%.spice: build/extracted/%.spice wurlay/reduce.py | .venv/installed
	$(PYTHON) -m wurlay.reduce $< $@

# the hand analysis runs ngspice at every corner and reads ring_vco's stage nodes from its reduced extraction;
# its output is committed
sizing: build/reduced/ring_vco.spice | .venv/installed
	$(PYTHON) vco/sizing.py

# the committed sizing is what the hand analysis writes from the block drawn with it
sizing-check: build/reduced/ring_vco.spice | .venv/installed
	$(PYTHON) vco/sizing.py --out build/sizing.toml > /dev/null
	cmp build/sizing.toml vco/sizing.toml

check: cells mim-checks rings routes pair-caps coverage dummies sizing-check
	$(PYTHON) -m wurlay.checks.gates $(MOS:%=cells/%.toml) $(STAGE_PAIRS:%=build/blocks/ring_vco/%.toml) \
		$(foreach leaf,$(LEAVES),$(wildcard build/blocks/*/$(leaf).toml))
	$(PYTHON) -m wurlay.checks.centroid $(ARRAYS:%=build/gds/%.gds) $(STAGE_PAIRS:%=build/gds/%.gds) $(MATCHED:%=build/gds/%.gds)
	$(PYTHON) -m wurlay.checks.neighbours $(ARRAYS:%=build/gds/%.gds) $(STAGE_PAIRS:%=build/gds/%.gds) $(LEAVES:%=build/gds/%.gds)
	$(PYTHON) -m wurlay.checks.cuts $(ARRAYS:%=build/gds/%.gds) $(STAGE_PAIRS:%=build/gds/%.gds) $(LEAVES:%=build/gds/%.gds)
	$(PYTHON) bench/loads.py $(wildcard bench/*.sp)

# each MiM check reads the cell's record beside its GDS for the spec's capacitors
mim-checks: $(MIMS:%=build/gds/%.gds) blocks
	$(PYTHON) -m wurlay.checks.mim_centroid $(MIMS:%=build/gds/%.gds) $(MIM_LEAVES:%=build/gds/%.gds)
	$(PYTHON) -m wurlay.checks.mim_neighbours $(MIMS:%=build/gds/%.gds) $(MIM_LEAVES:%=build/gds/%.gds)

# ring_vco flattened, so that every ring of its cells is measured where it is placed
rings: $(RINGED:%=build/gds/%.gds) blocks build/gds/ring_vco.gds
	$(PYTHON) -m wurlay.checks.rings $(RINGED:%=build/gds/%.gds) $(STAGE_PAIRS:%=build/gds/%.gds) \
		$(LEAVES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds) build/gds/ring_vco.gds

$(foreach leaf,$(PAIRED_LEAVES),$(eval build/gds/$(notdir $(leaf)).gds: build/gds/$(patsubst %/,%,$(dir $(leaf))).gds))

pair-caps: $(foreach spec,$(PAIRED),build/extracted/$(basename $(notdir $(spec))).spice) $(foreach leaf,$(PAIRED_LEAVES),build/extracted/$(notdir $(leaf)).spice) \
		$(STAGE_PAIRS:%=build/extracted/%.spice) build/extracted/ring_vco.spice | .venv/installed
	$(PYTHON) -m wurlay.checks.pair_caps $(foreach spec,$(PAIRED),$(spec):build/extracted/$(basename $(notdir $(spec))).spice) \
		$(foreach leaf,$(PAIRED_LEAVES),build/blocks/$(leaf).toml:build/extracted/$(notdir $(leaf)).spice) \
		$(foreach pair,$(STAGE_PAIRS),build/blocks/ring_vco/$(pair).toml:build/extracted/$(pair).spice) vco/ring_vco.toml:build/extracted/ring_vco.spice

# every device of the expanded schematic is drawn in exactly one of ring_vco's cells, counted from
# Magic's netlists of the cells
coverage: $(VCO_CELLS:%=build/extracted/%.spice) build/spice/ring_vco.spice | .venv/installed
	$(PYTHON) vco/coverage.py $(VCO_CELLS:%=build/extracted/%.spice)

# the dummies that Magic's extraction of ring_vco keeps are those that its netlist for LVS lists
dummies: build/extracted/ring_vco.spice | .venv/installed
	$(PYTHON) vco/dummies.py build/extracted/ring_vco.spice build/schematic/ring_vco.spice

routes: $(ROUTED:%=build/gds/%.gds) build/gds/ring_vco.gds
	$(PYTHON) -m wurlay.checks.routes $(ROUTED:%=build/gds/%.gds)
	$(PYTHON) -m wurlay.checks.routes --nets vco build/gds/ring_vco.gds

# times the router on the routed cells and on two larger made-up cases, and counts how it routes a
# three-pin pair at trial placements of the built cells; not part of CI
route-benchmark: cells
	$(PYTHON) bench/route_benchmark.py
	$(PYTHON) bench/pair_trials.py

# the drawers over odd sizes, finger counts, MiM units and ringed groups, and the router over a field of
# made-up nets, outside the VCO's cells
sweep: $(SWEEP:%=build/sweep/gds/%.gds) $(MIM_SWEEP:%=build/sweep/gds/%.gds) $(RING_SWEEP:%=build/sweep/gds/%.gds)
	signoff run tests/cases/drawer_sweep.toml --only drc,lvs
	signoff run tests/cases/mim_sweep.toml --only drc,lvs
	signoff run tests/cases/ring_sweep.toml --only drc,lvs
	$(PYTHON) -m wurlay.checks.mim_centroid $(MIM_SWEEP:%=build/sweep/gds/%.gds)
	$(PYTHON) -m wurlay.checks.mim_neighbours $(MIM_SWEEP:%=build/sweep/gds/%.gds)
	$(PYTHON) -m wurlay.checks.rings $(RING_SWEEP:%=build/sweep/gds/%.gds)
	$(PYTHON) bench/route_benchmark.py --case field --build build/sweep/route > /dev/null
	$(PYTHON) bench/route_benchmark.py --case pairs --build build/sweep/route > /dev/null
	signoff run tests/cases/route_sweep.toml --only drc
	$(PYTHON) -m wurlay.checks.routes build/sweep/route/field/gds/field.gds --nets build/sweep/route/field
	$(PYTHON) -m wurlay.checks.routes build/sweep/route/pairs/gds/pairs.gds --nets build/sweep/route/pairs

build/sweep/gds/%.gds: tests/cases/drawer_sweep/%.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< --build build/sweep > /dev/null

build/sweep/gds/mim_%.gds: tests/cases/mim_sweep/mim_%.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< --build build/sweep > /dev/null

build/sweep/gds/two_pairs.gds: tests/cases/mim/two_pairs.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< --build build/sweep > /dev/null

build/sweep/gds/ring_%.gds: tests/cases/ring_sweep/ring_%.toml $(SOURCES) | .venv/installed
	$(PYTHON) -m wurlay cell $< --build build/sweep > /dev/null

test: .venv/installed
	$(PYTHON) -m pytest -q

signoff: all check
	signoff run signoff/vco.toml

# ring_vco's datasheet in build/datasheet/, from the last sign-off run, which it only reads; outside the default
# build and never committed
datasheet: | .venv/installed
	$(PYTHON) vco/datasheet.py

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
