aon33__tap_1 at rest: current and charge between the rails
xtap vgnd vnb vpb vpwr aon33__tap_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}
vpwr vpwr 0 pwl(0 0 1n 0 2n {vdd})
.tran 10p 20n
.meas tran rail_charge integ i(vpwr) from=0 to=20n
.meas tran rest_current find i(vpwr) at=20n
.meas tran rail_capacitance_fF param='-rail_charge / vdd * 1e15'
.meas tran rail_current_nA param='abs(rest_current) * 1e9'
.end
