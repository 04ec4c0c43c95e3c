# ------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd resistors of a Magic GDS
# ------------------------------------------------------------------
# klayout -b -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
# Magic writes rppd without EXTBlock (111/0), so LVS would see no resistor. The block covers the resistor poly
# and its end poly, grown by the 0.18 um of rule Rppd.d.

import pya

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))


resistors = region(POLYRES)
if resistors.is_empty():
    raise SystemExit(f"{source}: no rppd body (128/0) found")
block = (region(POLY).interacting(resistors) + resistors).merged()
block = block.sized(int(round(GROWTH_UM / layout.dbu)))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
print(f"extblock: {resistors.count()} rppd bodies, {block.count()} EXTBlock shapes into {target}")
