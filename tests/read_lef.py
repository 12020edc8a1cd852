# ----------------------------------------------------------------------
# read_lef.py  LEF macros as OpenROAD's reader sees them
# ----------------------------------------------------------------------

import json
import sys

import odb

# Read the files in order and check for the macros afterwards. read_lef
# gives no library for a file of technology or sites alone, so a file that
# it cannot read shows only as a missing macro.
database = odb.dbDatabase.create()
for path in sys.argv[1:]:
    odb.read_lef(database, path)

macros = {}
for library in database.getLibs():
    for master in library.getMasters():
        macros[master.getName()] = {
            "class":  master.getType(),
            "size":   [master.getWidth(), master.getHeight()],
            "dbu":    library.getDbUnitsPerMicron(),
            "pins":   [[term.getName(), term.getIoType(), term.getSigType()] for term in master.getMTerms()],
            "shapes": {term.getName(): [[box.getTechLayer().getName(), box.xMin(), box.yMin(), box.xMax(), box.yMax()]
                                        for pin in term.getMPins() for box in pin.getGeometry()]
                       for term in master.getMTerms()},
        }
print("MACROS " + json.dumps(macros))
