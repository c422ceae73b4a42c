* High-band switches: drain branch and second feedback leg
.subckt band_switches d d_hi rf_mid band vdd vss

* DRIVERS
XMdn1 band_n band vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp1 band_n band vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdn2 band_on band_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp2 band_on band_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* DRAIN SWITCH
* d sits near the supply, so the switch works at 0 V behind the MIM. Off, the NMOS leaves about
* 0.14 pF and its wiring on the branch, which the low setting is tuned with.
XCsd d_hi sw cap_cmim w=44.7u l=44.7u  ; 3 pF, 5 ohm at 10 GHz
XMsd sw band_on vss vss sg13_lv_nmos w=200u l=0.13u ng=20  ; 4.1 ohm on at ss_hot; 400 um detuned the low band off (design notes)
XRhold sw vss vss rppd w=0.5u l=19.4u b=0  ; 10 kohm holds the node at vss while the switch is off

* SECOND FEEDBACK LEG
XMfb d band_n rf2 vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; on the drain side, where the source sits near vdd; 0.27 kohm on at ss_hot
XRf2 rf2 rf_mid vss rppd w=1u l=9.45u b=0  ; 2.5 kohm
.ends band_switches
