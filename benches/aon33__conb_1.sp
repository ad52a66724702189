aon33__conb_1 at power-up and after a coupled disturbance on each output
xtie hi lo vgnd vnb vpb vpwr aon33__conb_1
vgnd vgnd 0 0
vnb vnb 0 0
vpwr vpwr 0 pwl(0 0 1u {vdd})
vpb vpb 0 pwl(0 0 1u {vdd})

* ten inputs of inv_1 on each output, and an aggressor coupled to both
chi hi 0 50f
clo lo 0 50f
vaggressor aggressor 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0)
chi_couple aggressor hi 50f
clo_couple aggressor lo 50f

.tran 0.1n 4u
.meas tran hi_power_up find v(hi) at=1.5u
.meas tran lo_power_up find v(lo) at=1.5u
.meas tran lo_peak max v(lo) from=2u to=2.5u
.meas tran hi_dip min v(hi) from=3u to=3.5u
.meas tran lo_back when v(lo)='0.01*vdd' fall=1 td=2u
.meas tran hi_back when v(hi)='0.99*vdd' rise=1 td=3u
.meas tran hi_power_up_pct param='hi_power_up / vdd * 100'
.meas tran lo_power_up_pct param='lo_power_up / vdd * 100'
.meas tran lo_peak_pct param='lo_peak / vdd * 100'
.meas tran hi_dip_pct param='hi_dip / vdd * 100'
.meas tran lo_recovery_ns param='(lo_back - 2u) * 1e9'
.meas tran hi_recovery_ns param='(hi_back - 3u) * 1e9'
.end
