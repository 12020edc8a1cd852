# ----------------------------------------------------------------------
# race_missing_row.toml  Race rows without the D1 case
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
name   = "race_selff_s"
figure = "race.race_selff_s"
max    = 0.10
unit   = "VDD"
