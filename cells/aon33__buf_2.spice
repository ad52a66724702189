* aon33__buf_2: X = A through two inverters, the second of two fingers a side
.subckt aon33__buf_2 A VGND VNB VPB VPWR X
Mfirst_down inner A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Mfirst_up inner A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Msecond_down X inner VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=2
Msecond_up X inner VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=2
.ends
