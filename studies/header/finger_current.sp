one finger of the header switch, saturated at Vgs = Vds = -VDD
xfinger drain 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5
vdd vdd 0 {vdd}
vdrain drain 0 0

.dc vdrain 0 0.01 0.01
.meas dc current find i(vdrain) at=0
.meas dc saturated_uA_per_um param='current * 1e6 / 1.53'
.end
