import glob
import os
import sys

import klayout.db as db

platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
kit_gds = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
def_file = "build/block/6_final.def"
gds_file = "build/block/6_final.gds"
top_name = "rowblock"

# def with the platform's layer map
# The map writes each DEF pin on drawing and pin purposes and its name as a label on
# purpose 25, where the kit's deck and Magic look for it.
technology = db.Technology()
technology.load(os.path.join(platform, "sg13g2.lyt"))
options = technology.load_layout_options
config = options.lefdef_config
config.map_file = os.path.join(platform, "sg13g2.map")
config.read_lef_with_def = False
config.lef_files = [os.path.join(platform, "lef", "sg13g2_tech.lef"), os.path.join(platform, "lef", "sg13g2_stdcell.lef")] \
    + [os.path.abspath(path) for path in sorted(glob.glob("build/lef/osh_*.lef"))]
layout = db.Layout()
layout.read(def_file, options)
top = layout.cell(top_name)

# cell layouts
# Each GDS is read into a layout of its own and copied cell by cell, so that subcells of
# the same name in two files are kept apart.
kit = db.Layout()
kit.read(kit_gds)
errors = 0
for index in top.called_cells():
    cell = layout.cell(index)
    if cell.name.startswith("VIA_"):
        continue
    if cell.name.startswith("osh_"):
        path = f"build/gds/{cell.name}.gds"
        if not os.path.exists(path):
            print(f"error: {path} is missing")
            errors += 1
            continue
        source = db.Layout()
        source.read(path)
    else:
        source = kit
    drawn = source.cell(cell.name)
    if drawn is None:
        print(f"error: no GDS cell {cell.name}")
        errors += 1
        continue
    cell.clear()
    cell.copy_tree(drawn)
if errors:
    sys.exit(1)

# top cell alone
# The LEF views that nothing places are left behind.
result = db.Layout()
result.dbu = layout.dbu
result.create_cell(top_name).copy_tree(top)
for cell in result.each_cell():
    if cell.is_empty() and cell.name != top_name:
        print(f"error: cell {cell.name} is empty")
        errors += 1
if errors:
    sys.exit(1)
save = db.SaveLayoutOptions()
save.gds2_write_timestamps = False
result.write(gds_file, save)
print(f"wrote {gds_file}")
