[[spec]]
name = "header_drop_voltage"
figure = "wake.drop_mV"
unit = "mV"
stretch = true
