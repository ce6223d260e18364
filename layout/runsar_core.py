"""Places the drawn blocks of the analog core into build/layout/runsar_core.gds, with no wires between them."""

import os

import pya

GAP = 4.0   # between blocks, for the wires that join them later

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("runsar_core")


def block(name):
    source = pya.Layout()
    source.read(os.path.join("build", "layout", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell.dbbox().moved(x, y)


# The array, sampler and drivers share the bottom plates' pitch and axis, so
# their straps meet edge to edge. The comparator sits above the array on the
# axis, and the bottom plates' bootstraps at the sampler row's ends, beside
# the TGs that they drive. The timing block and the top switches' bootstrap
# sit on the axis below the drivers, where DRIVE, TRACKB and GT leave upward.
array = place(block("runsar_cdac"), 0.0, 0.0)
comparator_cell = block("runsar_comparator")
place(comparator_cell, 0.0, array.top + GAP - comparator_cell.dbbox().bottom)
sampler = place(block("runsar_sampler"), 0.0, 0.0)
driver = place(block("runsar_driver"), 0.0, sampler.bottom)

bootstrap = block("runsar_bootstrap")
size = bootstrap.dbbox()
row_top = sampler.top - size.top
place(bootstrap, sampler.left - GAP - size.right, row_top)
place(bootstrap, sampler.right + GAP - size.left, row_top)

timing = block("runsar_timing")
extent = timing.dbbox()
below = driver.bottom - GAP
timing_box = place(timing, -extent.center().x, below - extent.top)
place(bootstrap, timing_box.right + GAP - size.left, below - size.top)

os.makedirs(os.path.join("build", "layout"), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(os.path.join("build", "layout", "runsar_core.gds"), options)
