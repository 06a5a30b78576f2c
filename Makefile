PYTHON := build/venv/bin/python
LEAF_CELLS := osh_ce2 osh_tg
LAYOUT_SOURCES := osh/kit.py osh/cdl.py osh/leaf.py osh/lef.py osh/layout.py
CHARACTERISER := osh/kit.py osh/spice.py osh/measure.py osh/characterise.py osh/liberty.py
CORNERS := tt ss
STAGE := .ci/stage
NUM_CORES ?= $(shell nproc)

# the project runs from its tree, so only what it imports is installed
define REQUIREMENTS
import tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))
endef
export REQUIREMENTS

.PHONY: all venv layout block kitblock rowblock-report extract lib verilog views datasheets switch switch-ci resolution sizing resolver-strikes close-open test signoff check clean

all: layout block lib verilog

venv: build/venv/.installed

build/venv/.installed: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/python -c "$$REQUIREMENTS" > build/venv/requirements.txt
	build/venv/bin/pip install --quiet --disable-pip-version-check -r build/venv/requirements.txt
	touch $@

# leaf cells
layout: $(LEAF_CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: cells/%.cdl $(LAYOUT_SOURCES) | venv
	$(PYTHON) -m osh.layout $*

# netlists with parasitics, as signoff simulates them
extract: $(LEAF_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/osh.toml $*

# characterisation, one corner at a time on every core
lib: $(CORNERS:%=build/lib/osh_%.lib)

build/lib/osh_%.lib: $(LEAF_CELLS:%=build/extracted/%.spice) $(LEAF_CELLS:%=build/lef/%.lef) $(CHARACTERISER) signoff/osh.limits.toml | venv
	$(PYTHON) -m osh.characterise $* --lef build/lef --workers $(NUM_CORES)

# simulation models, with the delays of the tt corner
verilog: $(LEAF_CELLS:%=build/verilog/%.v)

build/verilog/%.v: build/lib/osh_tt.lib cells/%.cdl osh/verilog.py osh/liberty.py | venv
	$(PYTHON) -m osh.verilog $*

# datasheets, from the committed liberty
datasheets: $(LEAF_CELLS:%=doc/datasheets/%.rst)

doc/datasheets/%.rst doc/datasheets/%.svg: lib/osh_tt.lib lib/osh_ss.lib build/gds/%.gds cells/%.cdl osh/datasheet.py osh/liberty.py | venv
	$(PYTHON) -m osh.datasheet $*

# committed copies of the views that are built
views: layout lib verilog
	cp $(LEAF_CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib verilog
	cp $(CORNERS:%=build/lib/osh_%.lib) lib/
	cp $(LEAF_CELLS:%=build/verilog/%.v) verilog/

# row-cell block
block: build/block/6_final.gds

build/block/6_final.gds: $(LEAF_CELLS:%=build/gds/%.gds) $(wildcard flow/rowblock/*) | venv
	$(MAKE) -C flow/rowblock NUM_CORES=$(NUM_CORES) PYTHON=$(abspath $(PYTHON))

# the same block on the nearest kit cells, and the comparison; CI runs neither
kitblock: build/kitblock/6_final.odb

build/kitblock/6_final.odb: $(wildcard flow/rowblock/*) | venv
	$(MAKE) -C flow/rowblock KIT=1 route NUM_CORES=$(NUM_CORES) PYTHON=$(abspath $(PYTHON))

rowblock-report: block kitblock
	$(PYTHON) flow/rowblock/report.py --command "make rowblock-report NUM_CORES=$(NUM_CORES)"

# switch-level study of osh_qlat, about half an hour of one core; CI runs only the sweep of up to four nodes
switch: | venv
	$(PYTHON) -m osh.switch_study --command "make switch"

switch-ci: | venv
	$(PYTHON) -m osh.switch_study --ci

# resolution of the resolver, sg13g2_dfrbp_1 and osh_qdff on the schematic, about two hours on 8 cores
resolution: | venv
	$(PYTHON) -m osh.resolution --workers $(NUM_CORES) --command "make resolution NUM_CORES=$(NUM_CORES)"

# sizing of the hardened latch on the schematic, with its strikes and the switch-level sweep of each candidate
sizing: | venv
	$(PYTHON) -m osh.sizing --workers $(NUM_CORES) --command "make sizing NUM_CORES=$(NUM_CORES)"

# splits and strikes of the resolver stage of osh_sync2 on the schematic
resolver-strikes: | venv
	$(PYTHON) -m osh.resolver_strikes --workers $(NUM_CORES) --command "make resolver-strikes NUM_CORES=$(NUM_CORES)"

# the close, the open and the reset release of osh_qlat with three local clock arrangements, on the schematic
close-open: | venv
	$(PYTHON) -m osh.close_open --workers $(NUM_CORES) --command "make close-open NUM_CORES=$(NUM_CORES)"

test: venv extract
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/osh.toml

check:
	$(STAGE) "layout of every cell and the row-cell block" $(MAKE) layout block
	$(STAGE) "characterisation at tt and ss" $(MAKE) lib verilog
	$(STAGE) "signoff osh" signoff run signoff/osh.toml
	$(STAGE) "unit tests and switch-level sweep" $(MAKE) test switch-ci

clean:
	rm -rf build/gds build/lef build/block build/kitblock build/extracted build/characterise build/lib build/verilog build/signoff
