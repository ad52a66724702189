* aon33__conb_1: HI = 1 and LO = 0, each from a thick-oxide device whose gate a diode-connected device holds
.subckt aon33__conb_1 HI LO VGND VNB VPB VPWR
Mhigh HI bias_high VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Mbias_high bias_high bias_high VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Mlow LO bias_low VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Mbias_low bias_low bias_low VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
