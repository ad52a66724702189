delay-element nmos against header switch pmos, on-current per um

.include corner.spi

vdd vdd 0 3.3

* delay-element pull-down, L 4
xn dn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
vn vdd dn 0

* switch finger in saturation
xp dp 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5
vp dp 0 0

* switch finger at 0.15 V drain-source, as near the end of a wake
xl dl 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5
vl vdd dl 0.15

.control
foreach cond 3.3/25 3.0/100 3.6/-40
  if $cond eq '3.3/25'
    alter vdd 3.3
    option temp=25
  end
  if $cond eq '3.0/100'
    alter vdd 3.0
    option temp=100
  end
  if $cond eq '3.6/-40'
    alter vdd 3.6
    option temp=-40
  end
  op
  let in = 1e6*i(vn)/1
  let ip = 1e6*i(vp)/1.53
  let il = -1e6*i(vl)/1.53
  echo result $cond nmos_uA/um $&in pmos_sat_uA/um $&ip pmos_0v15_uA/um $&il
end
.endc

.end
