# Run from the project root after layout/lo_mixer.tcl: klayout -zz -r layout/lo_mixer_extblock.py
# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD: both are drawn over each
# resistor's poly grown by 0.18 um (Rsil.e), which keeps the guard ring's contacts outside.
import pya

path = "build/layout/lo_mixer.gds"
layout = pya.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        region = (pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(polyres))).merged().sized(round(0.18 / layout.dbu))
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
layout.write(path)
