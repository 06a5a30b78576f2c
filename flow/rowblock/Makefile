ROOT := $(abspath $(CURDIR)/../..)
OUT := $(ROOT)/build/block
NUM_CORES ?= 2
export NUM_CORES

sources := flow.tcl rowblock.v $(wildcard $(ROOT)/build/lef/osh_*.lef)
results := $(OUT)/6_final.odb $(OUT)/6_final.def $(OUT)/6_final.v

.PHONY: all clean
all: $(OUT)/6_final.gds

# place and route
# One run writes the database, the DEF and the netlist.
$(results) &: $(sources)
	mkdir -p $(OUT)
	cd $(ROOT) && openroad -exit -no_init -log build/block/flow.log flow/rowblock/flow.tcl > /dev/null || { tail -n 40 build/block/flow.log; exit 1; }

# stream-out
$(OUT)/6_final.gds: $(OUT)/6_final.def stream.py $(wildcard $(ROOT)/build/gds/osh_*.gds)
	cd $(ROOT) && klayout -zz -r flow/rowblock/stream.py > build/block/stream.log 2>&1 || { cat build/block/stream.log; exit 1; }

clean:
	rm -f $(results) $(OUT)/6_final.gds $(OUT)/flow.log $(OUT)/stream.log $(OUT)/route_drc.rpt $(OUT)/congestion.rpt
