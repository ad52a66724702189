aon33__header_single on-resistance from the drop at a small current
xheader 0 0 0 vpwr vpwr vvpwr aon33__header_single
vpwr vpwr 0 {vdd}
iload vvpwr 0 0

.dc iload 0 10u 10u
.meas dc unloaded find par('v(vpwr) - v(vvpwr)') at=0
.meas dc loaded find par('v(vpwr) - v(vvpwr)') at=10u
.meas dc resistance_ohm param='(loaded - unloaded) / 10u'
.end
