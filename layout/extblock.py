# Add EXTBlock to rppd resistors

# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to see a resistor.
# Every cell that holds the rppd mark (128/0) gets EXTBlock over its pSD, which encloses the
# resistor poly by 0.18 um as Rppd.d asks.
import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    region = pya.Region(cell.shapes(psd)).merged()
    cell.shapes(extblock).insert(region)
    count += 1

if count == 0:
    raise RuntimeError(f"no rppd cell in {gds}")
layout.write(gds)
print(f"extblock: {count} rppd cells in {gds}")
