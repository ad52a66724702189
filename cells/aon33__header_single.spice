* aon33__header_single: VVPWR = VPWR while SLEEP is low, one switch of 19 fingers
.subckt aon33__header_single SLEEP VGND VNB VPB VPWR VVPWR
Mswitch VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=21
.ends
