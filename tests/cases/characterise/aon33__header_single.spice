* aon33__header_single for simulation: the schematic switch called as the kit's subcircuit
.subckt aon33__header_single SLEEP VGND VNB VPB VPWR VVPWR
Xswitch VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=21
.ends
