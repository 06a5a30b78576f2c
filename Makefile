PYTHON := build/venv/bin/python
LAYOUT_SOURCES := osh/kit.py osh/cdl.py osh/library.py osh/leaf.py osh/lef.py osh/layout.py
BLOCK_SOURCES := osh/placer.py osh/block.py osh/qlat.py flow/qlat/route.tcl
QLAT_LEAVES := build/lef/osh_tlce.lef build/lef/osh_tg.lef
ROUTE_ITERATIONS := 10
CHARACTERISER := osh/kit.py osh/cdl.py osh/library.py osh/spice.py osh/measure.py osh/characterise.py osh/liberty.py
STAGE := .ci/stage
NUM_CORES ?= $(shell nproc)

# the described cells, those that are modelled, and the Liberty name of each corner, from osh/library.py, which
# needs no packages
listed = $(shell python3 -m osh.library $(1))$(if $(filter 0,$(.SHELLSTATUS)),,$(error python3 -m osh.library $(1) failed))
CELLS := $(call listed,cells)
ROW_CELLS := $(call listed,cells --kind row)
MODELLED := $(call listed,cells --modelled)
LIBRARIES := $(call listed,libraries)
TYPICAL := $(call listed,library tt)
DESCRIPTIONS := $(MODELLED:%=cells/%.toml)
SCHEMATICS := $(wildcard cells/*.cdl)

# the project runs from its tree, so only what it imports is installed
define REQUIREMENTS
import tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))
endef
export REQUIREMENTS

.PHONY: help all venv layout parts block kitblock rowblock-report flexcell-trial extract lib verilog logic views datasheets switch switch-ci resolution sizing resolver-strikes close-open test signoff check clean

# the layout, the row-cell block and the views of every cell
all: layout block lib verilog

# this list of targets
help:
	@awk '/^# / { label = substr($$0, 3); next } /^[a-z-]+:/ && label { sub(/:.*/, "", $$1); printf "%-18s %s\n", $$1, label } { label = "" }' Makefile

# the python environment in build/venv
venv: build/venv/.installed

build/venv/.installed: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/python -c "$$REQUIREMENTS" > build/venv/requirements.txt
	build/venv/bin/pip install --quiet --disable-pip-version-check -r build/venv/requirements.txt
	touch $@

# row cells and osh_qlat
layout: $(ROW_CELLS:%=build/gds/%.gds) build/gds/osh_qlat.gds

build/gds/%.gds build/lef/%.lef: $(SCHEMATICS) cells/%.toml $(LAYOUT_SOURCES) | venv
	$(PYTHON) -m osh.layout $*

# leaf parts of osh_qlat, which are checked inside it
parts: build/parts/.built

build/parts/.built: $(SCHEMATICS) $(LAYOUT_SOURCES) | venv
	$(PYTHON) -m osh.layout --parts
	touch $@

# osh_qlat, placed by osh/placer.py, routed by OpenROAD and streamed with its labels by osh/block.py
build/qlat/placed.def: build/parts/.built $(QLAT_LEAVES) osh/placer.py | venv
	$(PYTHON) -m osh.placer --lef build/parts/lef/*.lef $(QLAT_LEAVES) --out $@

build/qlat/routed.def build/qlat/osh_qlat.lef &: build/qlat/placed.def flow/qlat/route.tcl
	BLOCK_DEF=build/qlat/placed.def BLOCK_OUT=build/qlat BLOCK_NAME=osh_qlat NUM_CORES=$(NUM_CORES) \
	ROUTE_ITERATIONS=$(ROUTE_ITERATIONS) BLOCK_LEFS="$$(echo build/parts/lef/*.lef) $(QLAT_LEAVES)" \
	openroad -exit -no_init -log build/qlat/route.log flow/qlat/route.tcl > /dev/null || { tail -n 40 build/qlat/route.log; exit 1; }
	grep -h "osh_qlat: " build/qlat/route.log

build/gds/osh_qlat.gds build/lef/osh_qlat.lef &: build/qlat/routed.def build/qlat/osh_qlat.lef $(BLOCK_SOURCES) $(QLAT_LEAVES:build/lef/%.lef=build/gds/%.gds) | venv
	$(PYTHON) -m osh.block build/qlat/routed.def --abstract build/qlat/osh_qlat.lef \
		--lef build/parts/lef/*.lef $(QLAT_LEAVES) --gds build/parts/gds/*.gds $(QLAT_LEAVES:build/lef/%.lef=build/gds/%.gds)

# netlists with parasitics, as signoff simulates them
extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds $(SCHEMATICS)
	signoff extract signoff/osh.toml $*

# characterisation, one corner at a time on every core
lib: $(LIBRARIES:%=build/lib/%.lib)

build/lib/%.lib: $(MODELLED:%=build/extracted/%.spice) $(MODELLED:%=build/lef/%.lef) $(DESCRIPTIONS) $(CHARACTERISER) signoff/osh.limits.toml | venv
	$(PYTHON) -m osh.characterise $* --lef build/lef --workers $(NUM_CORES)

# simulation models, with the delays of the tt corner
verilog: $(MODELLED:%=build/verilog/%.v)

build/verilog/%.v: build/lib/$(TYPICAL).lib $(SCHEMATICS) cells/%.toml osh/library.py osh/verilog.py osh/liberty.py | venv
	$(PYTHON) -m osh.verilog $*

# the own logic bench of every modelled cell at every corner, on its extracted netlist and its Verilog model
logic: lib verilog
	for corner in $(LIBRARIES); do for cell in $(MODELLED); do \
		$(PYTHON) -m osh.logic $$cell $$corner || exit 1; done; done

# datasheets, from the committed liberty
datasheets: $(MODELLED:%=doc/datasheets/%.rst)

doc/datasheets/%.rst doc/datasheets/%.svg: $(LIBRARIES:%=lib/%.lib) build/gds/%.gds $(SCHEMATICS) cells/%.toml osh/library.py osh/datasheet.py osh/liberty.py | venv
	$(PYTHON) -m osh.datasheet $*

# committed copies of the views that are built
views: layout lib verilog
	cp $(ROW_CELLS:%=build/lef/%.lef) build/lef/osh_qlat.lef lef/
	mkdir -p lib verilog
	cp $(LIBRARIES:%=build/lib/%.lib) lib/
	cp $(MODELLED:%=build/verilog/%.v) verilog/

# row-cell block
block: build/block/6_final.gds

build/block/6_final.gds: $(ROW_CELLS:%=build/gds/%.gds) $(wildcard flow/rowblock/*) | venv
	$(MAKE) -C flow/rowblock NUM_CORES=$(NUM_CORES) PYTHON=$(abspath $(PYTHON))

# the same block on the nearest kit cells, which CI does not build
kitblock: build/kitblock/6_final.odb

build/kitblock/6_final.odb: $(wildcard flow/rowblock/*) | venv
	$(MAKE) -C flow/rowblock KIT=1 route NUM_CORES=$(NUM_CORES) PYTHON=$(abspath $(PYTHON))

# the comparison of the two blocks in reports/rowblock.rst, which CI does not write
rowblock-report: block kitblock
	$(PYTHON) flow/rowblock/report.py --command "make rowblock-report NUM_CORES=$(NUM_CORES)"

# c4m-flexcell's own cells on the rows of doc/fallback.rst and the kit's DRC of them, which CI does not run
flexcell-trial: build/flexcell/venv/.installed
	build/flexcell/venv/bin/python flow/flexcell/trial.py --cores $(NUM_CORES) --command "make flexcell-trial NUM_CORES=$(NUM_CORES)"

build/flexcell/venv/.installed: pyproject.toml
	python3 -m venv build/flexcell/venv
	build/flexcell/venv/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(project["optional-dependencies"]["flexcell"] + [name for name in project["dependencies"] if name.startswith("klayout==")]))' > build/flexcell/venv/requirements.txt
	build/flexcell/venv/bin/pip install --quiet --disable-pip-version-check -r build/flexcell/venv/requirements.txt
	touch $@

# switch-level study of osh_qlat, about half an hour of one core
switch: | venv
	$(PYTHON) -m osh.switch_study --command "make switch"

# the switch-level sweep of up to four nodes and the interlock check, which CI runs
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

# unit tests
test: venv extract
	$(PYTHON) -m pytest -q

# the views and signoff's verdict on them
signoff: all
	signoff run signoff/osh.toml

# what CI runs, stage by stage
check:
	$(STAGE) "layout of every cell and the row-cell block" $(MAKE) layout block
	$(STAGE) "characterisation at tt and ss" $(MAKE) lib verilog
	$(STAGE) "own logic bench" $(MAKE) logic
	$(STAGE) "signoff osh" signoff run signoff/osh.toml
	$(STAGE) "unit tests and switch-level sweep" $(MAKE) test switch-ci

# everything that is built, apart from the python environment
clean:
	rm -rf build/gds build/lef build/parts build/qlat build/block build/kitblock build/extracted build/characterise build/lib build/verilog build/signoff
