"""Block fill with the kit's fillers"""

# The kit's fill macros fill only inside a seal ring (EdgeSeal, 39/0), so a temporary ring is
# drawn just outside the block and removed after filling. The top metals keep the flow's own fill,
# because the kit's TopMetal filler beside it breaks TM2Fil.b.
# pylint: disable=import-error,undefined-variable
import os
import sys
from pathlib import Path

import pya

MACROS = ("ActGatP", "Metal")
EDGE_SEAL = (39, 0)
RING_UM = 2.0
# Activ, GatPoly, Metal1-Metal5, TopMetal1-2: drawn on datatype 0, pins on 2, fill on 22
METALS = (1, 5, 8, 10, 30, 50, 67, 126, 134)

try:
    output_file
except NameError:
    print("fill.py: missing -rd output_file=PATH")
    sys.exit(1)

view = pya.CellView.active()
layout = view.layout()
top = layout.top_cell()
seal = layout.layer(*EDGE_SEAL)
if not top.shapes(seal).is_empty():
    print(f"fill.py: {top.name} already has shapes on EdgeSeal {EDGE_SEAL}")
    sys.exit(1)

extent = top.bbox()
print(f"fill.py: {top.name}, extent {top.dbbox()}, filled inside a temporary EdgeSeal ring")
ring = pya.Region(extent.enlarged(int(RING_UM / layout.dbu))) - pya.Region(extent)
top.shapes(seal).insert(ring)

folder = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "klayout" / "tech" / "macros"
for name in MACROS:
    print(f"fill.py: filling {name}")
    pya.Macro(str(folder / f"sg13g2_filler_{name}.lym")).run()

top.shapes(seal).clear()
if top.bbox() != extent:
    print(f"fill.py: the fill moved the extent from {extent} to {top.bbox()}")
    sys.exit(1)

# Fill is floating metal: a fill shape on a drawn shape (or a pin) of its layer is a short.
for layer in METALS:
    drawn = pya.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
    drawn += pya.Region(top.begin_shapes_rec(layout.layer(layer, 2)))
    fill = pya.Region(top.begin_shapes_rec(layout.layer(layer, 22)))
    shorts = fill & drawn
    if not shorts.is_empty():
        print(f"fill.py: fill on layer {layer}/22 overlaps drawn or pin shapes {shorts.count()} times, "
              f"first at {shorts[0].bbox().to_dtype(layout.dbu)}")
        sys.exit(1)
print("fill.py: no fill touches a drawn or pin shape of its layer")
layout.write(output_file)
print(f"fill.py: wrote {output_file}")
