* Leaf of the small core schematic
.subckt radio_leaf g d vcas vss
XM1 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XMc g sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends radio_leaf
