* Power-down and fast-wake switches
.subckt wake_switches vdd vss sleep_n precharge iref bias top g vcas

* LOCAL INVERTERS
XMsn sleep sleep_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsp sleep sleep_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpn precharge_n precharge vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpp precharge_n precharge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SLEEP CLAMPS
XMcg g sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; discharges 8 pF in a few ns
XMcv vcas sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* REFERENCE SWITCH
XMrn iref sleep_n bias vss sg13_lv_nmos w=40u l=0.13u ng=8  ; 1 mA at a few tens of mV
XMrp iref sleep bias vdd sg13_lv_pmos w=80u l=0.13u ng=16

* DIVIDER SWITCH
XMdp top sleep vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; 100 uA at under 10 mV

* RBIAS SHORT
XMbn bias precharge g vss sg13_lv_nmos w=10u l=0.13u ng=2  ; precharge path for the 1 mA reference
XMbp bias precharge_n g vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends wake_switches
