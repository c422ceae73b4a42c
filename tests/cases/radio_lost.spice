* babuwb_core, extracted, one RF finger without rfmode
.subckt babuwb_core g d vcas bias vss
X0 xamp_x g vss vss sg13_lv_nmos ad=2.34p pd=12.39u as=2.34p ps=12.39u w=12u l=0.13u pre_layout=0 rfmode=1
X1 d vcas xamp_x vss sg13_lv_nmos ad=2.34p pd=12.39u as=2.34p ps=12.39u w=12u l=0.13u pre_layout=0
X2 xmirror_y bias vss vss sg13_lv_nmos w=12u l=0.13u pre_layout=0
+ rfmode=1
X3 bias vcas xmirror_y vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
X4 g xamp_sleep vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 bias g vss rppd l=3.6u w=0.5u b=0
X6 vss vss vss vss sg13_lv_nmos w=12u l=0.13u pre_layout=0
Cw0 g vss 7.7e-14
.ends babuwb_core
