include = "tests/cases/wake/config_rows.toml"

[[spec]]
name = "header_reached_first"
figure = "wake.reached_first_pct"
min = 98
unit = "% of VDD"
