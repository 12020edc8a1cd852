# ----------------------------------------------------------------------
# vm_without_max.toml  Threshold row with its lower limit only
# ----------------------------------------------------------------------

[[spec]]
name   = "vm"
figure = "vm.vm_ratio"
min    = 0.47
cell   = "idsel_inv_1"
