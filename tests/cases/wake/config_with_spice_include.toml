[[spec]]
name = "header_drop"
figure = "wake.drop_pct"
max = 3
unit = "% of VDD"

[spice]
options = "gmin=1e-15"
include = ["nokit_models.spice"]
