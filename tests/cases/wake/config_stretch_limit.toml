[[spec]]
name = "header_drop"
figure = "wake.drop_pct"
max = 3
unit = "% of VDD"

[[spec]]
name = "header_drop_voltage"
figure = "wake.drop_mV"
max = 1
unit = "mV"
stretch = true
