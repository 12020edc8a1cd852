# ----------------------------------------------------------------------
# read_lef.py  LEF macros as OpenROAD's reader sees them
# ----------------------------------------------------------------------

# Run as: openroad -python -no_splash -exit read_lef.py TECH.lef LEF ...

import json
import sys

import odb

# read_lef gives no library for a LEF of technology or sites alone, so a
# file that it cannot read shows only as a macro missing below
database = odb.dbDatabase.create()
for path in sys.argv[1:]:
    odb.read_lef(database, path)

macros = {}
for library in database.getLibs():
    for master in library.getMasters():
        macros[master.getName()] = {
            "class": master.getType(),
            "size":  [master.getWidth(), master.getHeight()],
            "pins":  [[term.getName(), term.getIoType(), term.getSigType()] for term in master.getMTerms()],
        }
print("MACROS " + json.dumps(macros))
