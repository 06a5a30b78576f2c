import os

from openroad import Design, Tech

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
cells = os.environ["ACCESS_CELLS"].split()
offset = int(os.environ["ACCESS_OFFSET"])
orientation = os.environ["ACCESS_ORIENTATION"]

tech = Tech()
tech.readLef(os.path.join(platform, "lef", "sg13g2_tech.lef"))
tech.readLef(os.path.join(platform, "lef", "sg13g2_stdcell.lef"))
folder = os.environ.get("ACCESS_LEF", "build/lef")
for lef in sorted(name for name in os.listdir(folder) if name.endswith(".lef")):
    tech.readLef(os.path.join(folder, lef))
design = Design(tech)

# one instance of each cell, every pin on a net of its own
# The instance at site n of a core that starts on a track sits n times 0.06 um off the 0.42 um
# Metal2 grid, so offsets 0 to 6 cover every placement in x.
lines = ["module probe ();"]
for number, cell in enumerate(cells):
    master = tech.getDB().findMaster(cell)
    if master is None:
        raise SystemExit(f"access.py: no LEF macro {cell}")
    pins = [term.getName() for term in master.getMTerms() if term.getSigType() == "SIGNAL"]
    lines += [f"  wire {', '.join(f'n{number}_{pin}' for pin in pins)};",
              f"  {cell} u{number} ({', '.join(f'.{pin}(n{number}_{pin})' for pin in pins)});"]
lines.append("endmodule")
netlist = os.path.join(os.environ["ACCESS_FOLDER"], "probe.v")
with open(netlist, "w") as file:
    file.write("\n".join(lines) + "\n")
design.readVerilog(netlist)
design.link("probe")
design.evalTclString("initialize_floorplan -site CoreSite -die_area {0 0 200 20} -core_area {3.36 3.78 196.8 15.12}")
design.evalTclString(f"source {platform}/make_tracks.tcl")

block = design.getBlock()
site = 480
x = 3360
for inst in block.getInsts():
    start = x + offset * site
    inst.setOrient(orientation)
    width = inst.getMaster().getWidth()
    inst.setLocation(start, 3780)
    inst.setPlacementStatus("PLACED")
    if inst.getBBox().xMin() != start:
        raise SystemExit(f"access.py: {inst.getName()} is not at {start}")
    x = start + width + 8 * site
    x += -x % (7 * site)
design.evalTclString("set_routing_layers -signal Metal2-Metal5")
design.evalTclString("pin_access -verbose 0")

# access points of each pin
# Each master has one pattern here, so the block's points belong to the one instance.
counts = {}
for point in block.getAccessPoints():
    term = point.getMPin().getMTerm()
    key = (term.getMaster().getName(), term.getName())
    counts[key] = counts.get(key, 0) + 1
for inst in block.getInsts():
    master = inst.getMaster()
    for term in master.getMTerms():
        if term.getSigType() == "SIGNAL":
            print(f"access {master.getName()} {term.getName()} {counts.get((master.getName(), term.getName()), 0)}")
