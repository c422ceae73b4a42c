* Small core schematic with RF devices in an included leaf
.include radio_leaf.sp

.subckt babuwb_core g d vcas bias vss
Xamp g d vcas vss radio_leaf
XM3 y bias vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM4 bias vcas y vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XR1 bias g vss rppd w=0.5u l=3.6u b=0
.ends babuwb_core
