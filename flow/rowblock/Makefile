ROOT := $(abspath $(CURDIR)/../..)
PYTHON ?= python3
NUM_CORES ?= 2
ROUTE_ITERATIONS := 8
BITS := 64

# the project's block, or the same netlist on the nearest kit cells
ifeq ($(KIT),1)
OUT := $(ROOT)/build/kitblock
NETLIST_FLAGS := --bits $(BITS) --kit
else
OUT := $(ROOT)/build/block
NETLIST_FLAGS := --bits $(BITS)
endif

export NUM_CORES ROUTE_ITERATIONS
export ROWBLOCK_NETLIST := $(OUT)/rowblock.v
export ROWBLOCK_OUT := $(OUT)

results := $(OUT)/6_final.odb $(OUT)/6_final.def $(OUT)/6_final.v

.PHONY: all route clean
all: $(OUT)/6_final.gds
route: $(OUT)/6_final.odb

# netlist
$(OUT)/rowblock.v: netlist.py Makefile
	mkdir -p $(OUT)
	$(PYTHON) netlist.py $(NETLIST_FLAGS) > $@

# place and route
# One run writes the database, the DEF and the netlist.
$(results) &: $(OUT)/rowblock.v flow.tcl $(wildcard $(ROOT)/build/lef/osh_*.lef)
	cd $(ROOT) && openroad -exit -no_init -log $(OUT)/flow.log flow/rowblock/flow.tcl > /dev/null || { tail -n 40 $(OUT)/flow.log; exit 1; }

# stream-out
$(OUT)/6_final.gds: $(OUT)/6_final.def stream.py $(ROOT)/osh/block.py $(wildcard $(ROOT)/build/gds/osh_*.gds)
	cd $(ROOT) && $(PYTHON) flow/rowblock/stream.py > $(OUT)/stream.log 2>&1 || { cat $(OUT)/stream.log; exit 1; }

clean:
	rm -rf $(OUT)
