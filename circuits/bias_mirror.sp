* Cascoded replica of the core
.subckt bias_mirror bias g vcas vss
XM3a y bias vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; two of M1's 12 um fingers at the same 41.7 uA/um, N = 14
XM3b y bias vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM4a bias vcas y vss sg13_lv_nmos w=15u l=0.13u ng=1 rfmode=1  ; holds M3 at M1's drain voltage; 15 um offsets the DIBL of its low VDS
XM4b bias vcas y vss sg13_lv_nmos w=15u l=0.13u ng=1 rfmode=1
XRbias bias g vss rppd w=0.5u l=3.6u b=0  ; 2 kohm, keeps the mirror off the RF gate
.ends bias_mirror
