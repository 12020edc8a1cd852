# ----------------------------------------------------------------------
# cells  Layout generators of the library's cells
# ----------------------------------------------------------------------

from idsel.cells import fill, inv, tap

GENERATORS = {
    "idsel_inv_1":  (inv.draw,  {"wn": 0.54, "wp": 1.78}),
    "idsel_tap_1":  (tap.draw,  {}),
    "idsel_fill_1": (fill.draw, {"sites": 1}),
    "idsel_fill_2": (fill.draw, {"sites": 2}),
}

# LEF class of each cell that is not a plain CORE cell
LEF_CLASS = {
    "idsel_tap_1":  "CORE WELLTAP",
    "idsel_fill_1": "CORE SPACER",
    "idsel_fill_2": "CORE SPACER",
}
