aon33__header_single waking twice into 2 pF and 13.2 kohm, and its steady drop at 0.25 mA
xheader sleep vgnd vnb vpwr vpwr vvpwr aon33__header_single
vgnd vgnd 0 0
vnb vnb 0 0
vpwr vpwr 0 {vdd}
cload vvpwr 0 2p
rload vvpwr 0 13.2k

* awake from 1.5 ns, asleep from 40.5 ns, awake again from 191.5 ns
vsleep sleep 0 pwl(0 {vdd} 1n {vdd} 2n 0 40n 0 41n {vdd} 191n {vdd} 192n 0)

* a second header, always awake, with its own supply
xsteady vgnd vgnd vnb vsteady vsteady vvsteady aon33__header_single
vsteady vsteady 0 {vdd}
isteady vvsteady 0 0.25m

.tran 10p 231n

.meas tran reached_first max v(vvpwr) from=1.5n to=40n
.meas tran reached_second max v(vvpwr) from=191.5n to=231n
.meas tran asleep find v(vvpwr) at=191n
.meas tran drop find par('v(vsteady) - v(vvsteady)') at=231n
.meas tran reached_first_pct param='reached_first / vdd * 100'
.meas tran reached_second_pct param='reached_second / vdd * 100'
.meas tran asleep_pct param='asleep / vdd * 100'
.meas tran drop_mV param='drop * 1e3'
.meas tran drop_pct param='drop / vdd * 100'

* the windows below end at measured crossings, which a .meas line cannot take, so they are measured here; quit
* keeps batch mode from running the transient a second time
.control
run
let supply = -i(vpwr)
let gate = i(vsleep)
let resistor = v(vvpwr) / 13.2k
let half = 0.5 * v(vpwr)[0]
let level = 0.95 * v(vpwr)[0]

* wake time and peak
meas tran edge_first when v(sleep)=half fall=1
meas tran up_first when v(vvpwr)=level rise=1
meas tran edge_second when v(sleep)=half fall=2
meas tran up_second when v(vvpwr)=level rise=1 td=191.5n
meas tran peak_first max supply from=edge_first to=up_first
meas tran peak_second max supply from=edge_second to=up_second
let wake_first_ns = (up_first - edge_first) * 1e9
let wake_second_ns = (up_second - edge_second) * 1e9
let peak_first_mA = peak_first * 1e3
let peak_second_mA = peak_second * 1e3

* charge, to a crossing of its own
meas tran charged_first when v(vvpwr)=level rise=1
meas tran charged_second when v(vvpwr)=level rise=1 td=191.5n
meas tran supply_first integ supply from=edge_first to=charged_first
meas tran supply_second integ supply from=edge_second to=charged_second
meas tran resistor_first integ resistor from=edge_first to=charged_first
meas tran gate_first integ gate from=edge_first to=charged_first
let charge_first_pC = supply_first * 1e12
let charge_second_pC = supply_second * 1e12
let resistor_charge_first_pC = resistor_first * 1e12
let gate_charge_first_pC = gate_first * 1e12

print wake_first_ns wake_second_ns peak_first_mA peak_second_mA
print charge_first_pC charge_second_pC resistor_charge_first_pC gate_charge_first_pC
quit
.endc
.end
