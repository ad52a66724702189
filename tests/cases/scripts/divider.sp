resistive divider, for the study runner's own tests

v1 a 0 3.3
r1 a b 1k
r2 b 0 2k

.control
op
let vb = v(b)
let ia = -1000*i(v1)
echo result divider 1k/2k vb_V $&vb i_mA $&ia
.endc

.end
