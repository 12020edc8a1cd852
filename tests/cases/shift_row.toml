# ----------------------------------------------------------------------
# shift_row.toml  A configuration whose shift row asks 50 ps
# ----------------------------------------------------------------------

[[spec]]
name   = "shift"
figure = "shift.shift_ps"
min    = 50
