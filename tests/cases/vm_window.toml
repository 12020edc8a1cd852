# ----------------------------------------------------------------------
# vm_window.toml  Configuration with the threshold row among others
# ----------------------------------------------------------------------

[[spec]]
name   = "tap_supply"
figure = "rails.tap_idd_na"
max    = 1.0
unit   = "nA"

[[spec]]
name   = "vm"
figure = "vm.vm_ratio"
min    = 0.47
max    = 0.53
cell   = "idsel_inv_1"
