# ----------------------------------------------------------------------
# race_without_max.toml  Race rows of which one has no upper limit
# ----------------------------------------------------------------------

[[spec]]
name   = "race_dff"
figure = "race.race_dff"
max    = 0.10
unit   = "VDD"

[[spec]]
name   = "race_selff_d0"
figure = "race.race_selff_d0"
max    = 0.10
unit   = "VDD"

[[spec]]
name   = "race_selff_d1"
figure = "race.race_selff_d1"
max    = 0.10
unit   = "VDD"

[[spec]]
name   = "race_selff_s"
figure = "race.race_selff_s"
min    = 0.10
unit   = "VDD"
