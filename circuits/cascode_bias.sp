* Cascode gate bias, a threshold-tracking replica of M2 on a resistor
.subckt cascode_bias top bias vcas vss

* REPLICA CURRENT
XMr r1 bias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1  ; about 80 uA off the mirror's gate
XMrca pg bias r1 vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; wide cascode holds Mr near M3's drain voltage
XMrcb pg bias r1 vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XMpd pg pg top top sg13_lv_pmos w=320u l=0.26u ng=32  ; weak inversion; with 0.1 V left at ss_cold Mpo still gives four fifths
XMpo vcas pg top top sg13_lv_pmos w=320u l=0.26u ng=32

* REPLICA OF M2
* Mc sits near M2's current density with its source raised as M2's is, so vcas follows M2's
* threshold and body effect. Rc sets M1's drain voltage. rhigh falls 2300 ppm/K, which
* lowers that voltage hot, where M4 runs short of room, and raises it cold, where M1 does.
XMc vcas vcas rep vss sg13_lv_nmos w=4.8u l=0.13u ng=1 rfmode=1
XRc rep vss vss rhigh w=1u l=3.4u b=0  ; 4.9 kohm

XCbyp vcas vss cap_cmim w=36.5u l=36.5u  ; 2 pF
.ends cascode_bias
