* babuwb model block: two-port of each passive alone
.include @HEADER@
.include @ROOT@/circuits/inductor.sp
.include @ROOT@/benches/ports.inc
.include @ROOT@/benches/model/elements.inc

* Each element sits between its own pair of ports, so the S matrix is block diagonal
V1 rf_a 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_b 0 dc 0 ac 1 portnum 2 z0 50
Xrf rf_a rf_b element_rf
V3 cf_a 0 dc 0 ac 1 portnum 3 z0 50
V4 cf_b 0 dc 0 ac 1 portnum 4 z0 50
Xcf cf_a cf_b element_cf
V5 rp_a 0 dc 0 ac 1 portnum 5 z0 50
V6 rp_b 0 dc 0 ac 1 portnum 6 z0 50
Xrp rp_a rp_b element_rp
V7 rbias_a 0 dc 0 ac 1 portnum 7 z0 50
V8 rbias_b 0 dc 0 ac 1 portnum 8 z0 50
Xrbias rbias_a rbias_b element_rbias
V9 rsh_a 0 dc 0 ac 1 portnum 9 z0 50
V10 rsh_b 0 dc 0 ac 1 portnum 10 z0 50
Xrsh rsh_a rsh_b element_rsh
V11 cin_a 0 dc 0 ac 1 portnum 11 z0 50
V12 cin_b 0 dc 0 ac 1 portnum 12 z0 50
Xcin cin_a cin_b element_cin
V13 cout_a 0 dc 0 ac 1 portnum 13 z0 50
V14 cout_b 0 dc 0 ac 1 portnum 14 z0 50
Xcout cout_a cout_b element_cout
V15 lin_a 0 dc 0 ac 1 portnum 15 z0 50
V16 lin_b 0 dc 0 ac 1 portnum 16 z0 50
Xlin lin_a lin_b element_lin
V17 ld_a 0 dc 0 ac 1 portnum 17 z0 50
V18 ld_b 0 dc 0 ac 1 portnum 18 z0 50
Xld ld_a ld_b element_ld
V19 lf_a 0 dc 0 ac 1 portnum 19 z0 50
V20 lf_b 0 dc 0 ac 1 portnum 20 z0 50
Xlf lf_a lf_b element_lf
V21 pad 0 dc 0 ac 1 portnum 21 z0 50
Xpad pad pad_port

.control
set num_threads=1
sp lin @POINTS@ @START@ @STOP@
write passives.raw frequency
+ S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4 S_5_5 S_5_6 S_6_5 S_6_6
+ S_7_7 S_7_8 S_8_7 S_8_8 S_9_9 S_9_10 S_10_9 S_10_10 S_11_11 S_11_12 S_12_11 S_12_12
+ S_13_13 S_13_14 S_14_13 S_14_14 S_15_15 S_15_16 S_16_15 S_16_16
+ S_17_17 S_17_18 S_18_17 S_18_18 S_19_19 S_19_20 S_20_19 S_20_20 S_21_21
.endc
.end
