# ----------------------------------------------------------------------
# grid.py  Index grids and thresholds of the Liberty tables
# ----------------------------------------------------------------------

# input slews, 20 % to 80 %, in ns
SLEWS = (0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0)

# output loads of a drive-1 cell, in pF
LOADS = (0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25)

# data and clock slews of the setup and hold tables, in ns, a subset of SLEWS
CONSTRAINT_SLEWS = (0.02, 0.3, 3.0)

DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8

# The Verilog models carry the typical delay at this grid point, an input
# slew of a small driver and a load of a few inputs with their wire. The
# load scales with the drive, as the load index does.
SPECIFY_SLEW = 0.12
SPECIFY_LOAD = 0.015


def loads(drive):
    return tuple(round(load * drive, 6) for load in LOADS)


def ramp(slew):
    """Full-swing duration of the straight ramp whose 20 % to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)
