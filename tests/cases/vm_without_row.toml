# ----------------------------------------------------------------------
# vm_without_row.toml  Configuration without the threshold row
# ----------------------------------------------------------------------

[[spec]]
name   = "tap_supply"
figure = "rails.tap_idd_na"
max    = 1.0
unit   = "nA"
