[[spec]]
name = "header_drop"
figure = "wake.drop_pct"
max = 2.6
unit = "% of VDD"
