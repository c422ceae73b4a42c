* Power-down and fast-wake switches
.subckt wake_switches vdd vss sleep_n precharge iref ref bias bias_mid top g vcas

* LOCAL INVERTERS
XMsn sleep sleep_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsp sleep sleep_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpn precharge_n precharge vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpp precharge_n precharge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SLEEP CLAMPS
XMcg g sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; discharges 8 pF in a few ns
XMcv vcas sleep vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* REFERENCE SWITCH
* Stacked NMOS and a 0.26 um PMOS cut the leakage into iref in sleep from 1.3 uA to 0.55 uA at ff_hot
* (make sleep-legs, with the PMOS at 200 um).
* A longer NMOS leaks more here, and a stacked PMOS at 0.13 um more than one at 0.26 um.
XMrn1 iref sleep_n ref_mid vss sg13_lv_nmos w=60u l=0.13u ng=12  ; 1 mA at under 100 mV with Mrp
XMrn2 ref_mid sleep_n ref vss sg13_lv_nmos w=60u l=0.13u ng=12
XMrp iref sleep ref vdd sg13_lv_pmos w=200u l=0.26u ng=25  ; 60 mV at 1 mA, room for the drain shift under the pin ceiling

* REPLICA SUPPLY SWITCH
XMdp top sleep vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  ; 150 uA at under 10 mV; stacked with the replica's PMOS in sleep

* RBIAS SHORT
XMbn bias precharge bias_mid vss sg13_lv_nmos w=10u l=0.13u ng=2  ; precharge path for the 1 mA reference
XMbp bias precharge_n bias_mid vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends wake_switches
