* aon33__tap_1: n-tap to VPWR and p-tap to VGND, no devices
.subckt aon33__tap_1 VGND VNB VPB VPWR
.ends
