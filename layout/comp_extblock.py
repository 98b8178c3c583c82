import pya

# Magic writes rppd without EXTBlock, and reading the GDS back for LVS it then finds no resistor. Draw the
# layer as Magic's own rule would: the resistor poly, heads included, grown by 0.18 um.
path = gds
layout = pya.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    resistors = (pya.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    cell.shapes(extblock).insert(resistors.sized(grow))
    count += resistors.count()

# KLayout's batch mode exits with 0 after sys.exit, so fail by an exception.
if count == 0:
    raise RuntimeError(f"{path}: no rppd found")
layout.write(path)
print(f"{path}: EXTBlock drawn over {count} rppd bodies")
