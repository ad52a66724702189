* aon33__inv_4: Y = !A, four fingers a side
.subckt aon33__inv_4 A VGND VNB VPB VPWR Y
Mpull_down Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 m=4
Mpull_up Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 m=4
.ends
