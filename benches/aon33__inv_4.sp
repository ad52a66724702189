aon33__inv_4 peak supply currents into the largest load of the tables
xinv a vgnd vnb vpb vpwr y aon33__inv_4
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 1.033n {vdd} 6n {vdd} 6.033n 0)
cload y 0 0.15p
.tran 1p 11n
.meas tran power_peak max par('-i(vpwr)') from=5.9n to=11n
.meas tran ground_peak max i(vgnd) from=0.9n to=5.9n
.meas tran power_peak_ma param='power_peak * 1e3'
.meas tran ground_peak_ma param='ground_peak * 1e3'
.end
