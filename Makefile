# majlo build and checks

TYPED := $(basename $(notdir $(wildcard design/*.cell)))
CELLS := $(sort $(TYPED) $(basename $(notdir $(wildcard design/*.sch))))
CONFIG := signoff/majlo.toml
CORNER ?= tt
BENCH ?= transfer

.PHONY: all schematics netlist check-schematics test sim check clean

all: netlist

design/ladder.cell: tools/mkladder.py
	python3 tools/mkladder.py

design/cap_array.sch: tools/mkcaparray.py
	python3 tools/mkcaparray.py

schematics: design/cap_array.sch design/ladder.cell
	python3 tools/mkschem.py design

netlist: schematics
	python3 tools/netlist.py $(CELLS)

# typed schematics must be what their device lists and scripts give
check-schematics:
	rm -rf build/schematics && mkdir -p build/schematics
	cp design/*.cell build/schematics/
	python3 tools/mkschem.py build/schematics
	python3 tools/mkcaparray.py build/schematics
	for cell in $(TYPED) cap_array; do \
	  cmp -s build/schematics/$$cell.sch design/$$cell.sch && cmp -s build/schematics/$$cell.sym design/$$cell.sym \
	    || { echo "design/$$cell.sch or .sym is stale: run make schematics"; exit 1; }; \
	done

test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# one bench at one corner while designing: make sim BENCH=transfer CORNER=tt
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: check-schematics netlist test
	signoff run signoff/majlo.toml
	signoff run signoff/blocks.toml

clean:
	rm -rf build
