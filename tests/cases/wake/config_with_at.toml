[[spec]]
name = "header_drop"
figure = "wake.drop_pct"
max = 3
unit = "% of VDD"
at = {temp = [-40, 125]}
