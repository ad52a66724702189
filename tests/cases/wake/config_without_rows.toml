[[spec]]
name = "header_drop_voltage"
figure = "wake.drop_mV"
unit = "mV"
stretch = true

[[spec]]
name = "header_wake_first"
figure = "wake.wake_first_ns"
unit = "ns"
