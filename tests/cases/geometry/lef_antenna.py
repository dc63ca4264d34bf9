# ------------------------------------------------------------------------------
# lef_antenna.py   antenna areas of each pin as OpenROAD reads them
# ------------------------------------------------------------------------------

import os
import sys

import odb

database = odb.dbDatabase.create()
for name in ("TECH_LEF", "SITE_LEF", "MACRO_LEF"):
    if odb.read_lef(database, os.environ[name]) is None:
        sys.exit(f"lef_antenna.py: OpenROAD could not read {os.environ[name]}")


# One area for the whole pin, or none
def area(pairs):
    if len(pairs) > 1 or any(layer is not None for _, layer in pairs):
        sys.exit(f"lef_antenna.py: areas by layer {pairs}")
    return f"{pairs[0][0]:.6f}" if pairs else "none"


for library in database.getLibs():
    for master in library.getMasters():
        for term in master.getMTerms():
            model = term.getDefaultAntennaModel() if term.hasDefaultAntennaModel() else None
            gate = area(model.getGateArea()) if model else "none"
            print(f"antenna {master.getName()} {term.getName()} {gate} {area(term.getDiffArea())}")
