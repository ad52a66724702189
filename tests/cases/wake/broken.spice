* a header whose switch has no model
.subckt aon33__header_single SLEEP VGND VNB VPB VPWR VVPWR
Xswitch VVPWR SLEEP VPWR VPB nokit_pfet w=1.53 l=0.5 m=21
.ends
