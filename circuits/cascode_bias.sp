* Cascode gate bias, a threshold-tracking replica of M2 on a replica of M1
.subckt cascode_bias top ref bias vcas vss

* REPLICA CURRENT
XMra r1 bias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1  ; about 180 uA off the mirror's gate
XMrb r1 bias vss vss sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMrca pg ref r1 vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; on ref, so Mr keeps its drain voltage hot
XMrcb pg ref r1 vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XMpd pg pg top top sg13_lv_pmos w=320u l=0.4u ng=32  ; weak inversion; 0.4 um keeps the current within 15 % when vcas nears the rail
XMpo vcas pg top top sg13_lv_pmos w=320u l=0.4u ng=32

* REPLICAS OF M2 AND M1
* Me has M1's gate and sits in triode, so its drain follows M1's saturation voltage over process and
* temperature. Mc, narrow and dense, adds about 0.2 V over M2's gate-source voltage, and Rc the
* last 25 mV. Together they hold M1's drain 78 to 124 mV above its vdss at the corners and crossings.
XMc vcas vcas rep vss sg13_lv_nmos w=1.05u l=0.13u ng=1 rfmode=1
XRc rep edge vss rhigh w=5u l=0.5u b=0  ; 0.15 kohm
XMea edge bias vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XMeb edge bias vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1

XCbyp vcas vss cap_cmim w=36.5u l=36.5u  ; 2 pF
.ends cascode_bias
