* Cascoded replica of the core
.subckt bias_mirror ref bias bias_mid g vcas vss
XM3a y bias vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; two of M1's 12 um fingers at the same 41.7 uA/um, N = 14
XM3b y bias vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM4a ref vcas y vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1  ; 33 uA/um with Mt offsets the DIBL of M4's low VDS
XM4b ref vcas y vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1

* DRAIN SHIFT
* Mt, a third finger of M4's device, takes 0.3 mA of the reference through Rs and returns it to M3,
* so N stays 14. M4's drain then sits 80 to 160 mV above M3's gate, growing hot with rsil, which
* M4 needs at ff_hot once M1's drain is lifted. A follower here would lift the reference pin over
* its ceiling.
XMt bias vcas y vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XRs ref bias vss rsil w=0.5u l=26u b=0  ; 0.38 kohm, +3100 ppm/K

* RBIAS
* Two pieces in series, 2 kohm in all as before. The precharge shorts only Rbias1, on the mirror's
* side, so the mirror never sits on the RF gate alone, and the release moves no DC since no DC
* current flows into the gate.
XRbias1 bias bias_mid vss rppd w=0.5u l=2.8u b=0  ; 1.54 kohm, shorted during precharge
XRbias2 bias_mid g vss rppd w=0.5u l=0.6u b=0  ; 0.45 kohm, 5 ns with the 8 pF at the gate
.ends bias_mirror
