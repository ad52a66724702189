staged header switch with ideal gate ramps, against all fingers at once

.include corner.spi

vpwr vpwr 0 3.6

* groups of 2, 1, 4 and 12 fingers, gate ramps of 1 ns from 1, 4.26, 11.47 and 13.67 ns
vs0 s0 0 pwl(0 1 1n 1 2n 0)
vs1 s1 0 pwl(0 1 4.26n 1 5.26n 0)
vs2 s2 0 pwl(0 1 11.47n 1 12.47n 0)
vs3 s3 0 pwl(0 1 13.67n 1 14.67n 0)
bg0 g0 0 v=v(vpwr)*v(s0)
bg1 g1 0 v=v(vpwr)*v(s1)
bg2 g2 0 v=v(vpwr)*v(s2)
bg3 g3 0 v=v(vpwr)*v(s3)
x0 staged g0 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=2
x1 staged g1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=1
x2 staged g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=4
x3 staged g3 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=12
cstaged staged 0 2p
rstaged staged 0 13.2k

* all 19 fingers on the first ramp, with a supply of its own
vsingle vsingle 0 3.6
bgs gs 0 v=v(vsingle)*v(s0)
xs single gs vsingle vsingle sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=19
csingle single 0 2p
rsingle single 0 13.2k

.control
foreach cond 3.3/25 3.0/100 3.6/-40
  if $cond eq '3.3/25'
    alter vpwr 3.3
    alter vsingle 3.3
    option temp=25
  end
  if $cond eq '3.0/100'
    alter vpwr 3.0
    alter vsingle 3.0
    option temp=100
  end
  if $cond eq '3.6/-40'
    alter vpwr 3.6
    alter vsingle 3.6
    option temp=-40
  end
  tran 1p 80n

  * wake from the first ramp at 50% to VVPWR at 95%, bound at I_max = 1 mA
  let level = 0.95*v(vpwr)[0]
  let supply = -i(vpwr)
  let supplysingle = -i(vsingle)
  meas tran t95 when v(staged)=$&level rise=1
  meas tran peak max supply from=1.5n to=$&t95
  meas tran charge integ supply from=1.5n to=$&t95
  meas tran peaksingle max supplysingle from=1.5n to=80n
  let wake = 1e9*(t95 - 1.5e-9)
  let bound = 1e9*charge/1e-3
  let ratio = wake/bound
  let peakma = 1000*peak
  let peaksinglema = 1000*peaksingle
  echo result $cond staged peak_mA $&peakma wake_ns $&wake bound_ns $&bound ratio_x $&ratio
  echo result $cond single peak_mA $&peaksinglema
  destroy all
end
.endc

.end
