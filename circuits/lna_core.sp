* Cascode shunt-series feedback core
.subckt lna_core in g d fb vcas out vss rf_mid

* INPUT AND CASCODE
* M1 and M2 are written finger by finger, as extraction gives them, because the kit's
* RF model puts its whole gate offset resistance (rgo, 40 ohm) on every instance.
XM1_01 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; 28 x 12 um at 14 mA is 41.7 uA/um, gm/ID 8.1 at tt and 6.9 at ss_hot (table, L 0.13, VDS 0.33, where the drain now sits)
XM1_02 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_03 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_04 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_05 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_06 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_07 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_08 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_09 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_10 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_11 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_12 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_13 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_14 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_15 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_16 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_17 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_18 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_19 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_20 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_21 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_22 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_23 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_24 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_25 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_26 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_27 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_28 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1

XM2_01 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1  ; same fingers as M1
XM2_02 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_03 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_04 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_05 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_06 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_07 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_08 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_09 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_10 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_11 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_12 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_13 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_14 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_15 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_16 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_17 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_18 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_19 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_20 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_21 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_22 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_23 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_24 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_25 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_26 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_27 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_28 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1

* SHUNT FEEDBACK
XRf d rf_mid vss rppd w=4u l=5.5u b=0  ; 370 ohm, S21 at ss_hot against S11
XCf rf_mid fb cap_cmim w=36.5u l=36.5u  ; 2 pF, resonates with Lf below 3.1 GHz
XRp fb g vss rppd w=4u l=0.5u b=0  ; 50 ohm across Lf, holds k above 1 on the extraction up to 20 GHz

* OUTPUT SHUNT
XRsh out vss vss rppd w=0.5u l=3.6u b=0  ; 2 kohm at the output port, holds k above 1 up to 20 GHz at the cold corners

* OUTPUT DAMPER
* Above 20 GHz the output port is nearly lossless, and the 117 fF from d to x that the layout puts
* around M2 then takes k to 0.84 near 29 GHz at ss_cold. This series RC loads the output there and
* hardly at all in band.
XRdamp out damp vss rppd w=4u l=0.5u b=0  ; 50 ohm
XCdamp damp vss cap_cmim w=5.8u l=5.8u  ; 51 fF

* DC BLOCKS
XCin in g cap_cmim w=57.7u l=57.7u  ; 5 pF
XCout d out cap_cmim w=57.7u l=57.7u  ; 5 pF
.ends lna_core
