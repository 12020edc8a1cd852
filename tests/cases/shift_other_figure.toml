# ----------------------------------------------------------------------
# shift_other_figure.toml  A shift row that judges another figure
# ----------------------------------------------------------------------

[[spec]]
name   = "shift"
figure = "shift.hold_ps"
min    = 50
