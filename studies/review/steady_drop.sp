header switch steady drop at ss, 3.00 V, 100 C

.include corner.spi
.temp 100

vpwr vpwr 0 3.0
vsleep sleep 0 0

* 17 fingers of 1.53 on the 13.2 kohm load
xr17 vr17 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=17
rload vr17 0 13.2k

* finger counts on a 0.25 mA load
xi17 vi17 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=17
ii17 vi17 0 0.25m
xi18 vi18 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=18
ii18 vi18 0 0.25m
xi19 vi19 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=19
ii19 vi19 0 0.25m
xi20 vi20 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=20
ii20 vi20 0 0.25m

* the same 17 fingers as one nf instance
xn17 vn17 sleep vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=26.01 l=0.5 nf=17
in17 vn17 0 0.25m

.control
op
let r17 = 1000*(v(vpwr)-v(vr17))
let iload = 1e6*v(vr17)/13.2k
let s17 = 1000*(v(vpwr)-v(vi17))
let s18 = 1000*(v(vpwr)-v(vi18))
let s19 = 1000*(v(vpwr)-v(vi19))
let s20 = 1000*(v(vpwr)-v(vi20))
let n17 = 1000*(v(vpwr)-v(vn17))
echo result resistor 17x1.53 drop_mV $&r17 load_uA $&iload
echo result source 17x1.53 drop_mV $&s17
echo result source 18x1.53 drop_mV $&s18
echo result source 19x1.53 drop_mV $&s19
echo result source 20x1.53 drop_mV $&s20
echo result source nf17 drop_mV $&n17
.endc

.end
