# majlo build and checks

CELLS := $(basename $(notdir $(wildcard design/*.sch)))
TYPED := cap_array ladder
CONFIG := signoff/majlo.toml
CORNER ?= tt
BENCH ?= transfer

.PHONY: results plots flow all schematics netlist check-schematics test sim check clean layout plot-layout crossings mismatch

all: netlist

design/ladder.sch: tools/mkladder.py
	python3 tools/mkladder.py

design/cap_array.sch: tools/mkcaparray.py
	python3 tools/mkcaparray.py

schematics: design/cap_array.sch design/ladder.sch

netlist: schematics
	python3 tools/netlist.py $(CELLS)

# typed arrays must be what their scripts give
check-schematics:
	rm -rf build/schematics && mkdir -p build/schematics
	python3 tools/mkcaparray.py build/schematics
	python3 tools/mkladder.py build/schematics
	for cell in $(TYPED); do \
	  cmp -s build/schematics/$$cell.sch design/$$cell.sch && cmp -s build/schematics/$$cell.sym design/$$cell.sym \
	    || { echo "design/$$cell.sch or .sym is stale: run make schematics"; exit 1; }; \
	done

# drawn cells, one Magic script each; the core is matched against a schematic of its own
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
DRAWN := $(filter-out geometry switch,$(DRAWN))
SWITCHES := $(filter sw_%,$(DRAWN))

layout: $(DRAWN:%=build/layout/%.gds) build/layout/core.spice

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	grep '^$* ' build/layout/$*.log

# the switch cells share one drawing
$(SWITCHES:%=build/layout/%.gds): layout/switch.tcl

# the core places the drawn ota and capacitor array
build/layout/core.gds: build/layout/ota.gds build/layout/cap_array.gds

# the core with its two children, for the match and the extracted runs
build/layout/core.spice: design/core.spice netlist
	mkdir -p build/layout
	{ grep -E '^(\.subckt|x|\.ends)' design/core.spice; \
	  for cell in ota cap_array; do \
	    sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$cell.spice; \
	  done; } > $@

# picture of every drawn cell for the documents, outside CI
plot-layout: layout
	$(PYTHON_EXE) doc/plot_layout.py doc/layout.png "drawn from commit $(shell git rev-parse --short HEAD)" \
	  $(foreach cell,core vcm_gen ladder testcmp clkgen shunts $(SWITCHES),build/layout/$(cell).gds)

test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# one bench at one corner while designing: make sim BENCH=transfer CORNER=tt
sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots from the last signoff run of signoff/majlo.toml, outside CI (needs matplotlib)
RUN ?= $(shell git rev-parse --short HEAD)
plots: plot-layout
	python3 doc/plots.py build/signoff/majlo/spec "run: signoff run signoff/majlo.toml at $(RUN)"

# the datasheet's tables from the last signoff runs of majlo.toml and blocks.toml, outside CI
results:
	python3 tools/results.py "signoff run at $(RUN)" doc/results.rst \
	  signoff/majlo.toml=build/signoff/majlo/spec/values.csv signoff/blocks.toml=build/signoff/blocks/spec/values.csv

# the sequencer's stock flow, also run by signoff as the bench flow
flow:
	python3 flow/flow.py

# runs outside CI, recorded in doc/corners.rst
crossings: netlist layout
	python3 tools/sweep.py crossings

mismatch: netlist layout
	python3 tools/sweep.py mismatch

# the core and block runs take the cores that the whole circuit leaves idle, so they run
# beside it at the lowest priority and their reports follow its own
check: check-schematics netlist layout test
	mkdir -p build/check
	nice -n 19 signoff run signoff/majlo_core.toml > build/check/majlo_core.txt 2>&1 & core=$$!; \
	nice -n 19 signoff run signoff/blocks.toml > build/check/blocks.txt 2>&1 & blocks=$$!; \
	signoff run signoff/majlo.toml; majlo_status=$$?; \
	wait $$core; core_status=$$?; wait $$blocks; blocks_status=$$?; \
	echo "signoff run signoff/majlo_core.toml"; cat build/check/majlo_core.txt; \
	echo "signoff run signoff/blocks.toml"; cat build/check/blocks.txt; \
	test $$majlo_status -eq 0 -a $$core_status -eq 0 -a $$blocks_status -eq 0

clean:
	rm -rf build
