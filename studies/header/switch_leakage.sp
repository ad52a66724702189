header switch leakage in sleep at ss, 3.00 V, 100 C

.include corner.spi
.temp 100

vpwr vpwr 0 3.0

* 19 fingers off, VVPWR held at 0 V as the load resistor holds it
xswitch vvpwr vpwr vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=19
vvvpwr vvpwr 0 0

.control
foreach conductance 1e-12 1e-15
  option gmin=$conductance
  op
  let leakage = 1e12*i(vvvpwr)
  echo result gmin $conductance leakage_pA $&leakage
end
.endc

.end
