PYTHON := build/venv/bin/python
LEAF_CELLS := osh_ce2 osh_tg
LAYOUT_SOURCES := osh/kit.py osh/cdl.py osh/leaf.py osh/lef.py osh/layout.py
STAGE := .ci/stage
NUM_CORES ?= $(shell nproc)

# the project runs from its tree, so only what it imports is installed
define REQUIREMENTS
import tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))
endef
export REQUIREMENTS

.PHONY: all venv layout block views test signoff check clean

all: layout block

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

# committed copies of the views that are built
views: layout
	cp $(LEAF_CELLS:%=build/lef/%.lef) lef/

# row-cell block
block: build/block/6_final.gds

build/block/6_final.gds: $(LEAF_CELLS:%=build/gds/%.gds) $(wildcard flow/rowblock/*)
	$(MAKE) -C flow/rowblock NUM_CORES=$(NUM_CORES)

test: venv
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/osh.toml

check:
	$(STAGE) "layout of every cell and the row-cell block" $(MAKE) all
	$(STAGE) "signoff osh" signoff run signoff/osh.toml
	$(STAGE) "unit tests" $(MAKE) test

clean:
	rm -rf build/gds build/lef build/block build/signoff
