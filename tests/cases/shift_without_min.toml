# ----------------------------------------------------------------------
# shift_without_min.toml  A shift row with no lower limit
# ----------------------------------------------------------------------

[[spec]]
name   = "shift"
figure = "shift.shift_ps"
max    = 50
