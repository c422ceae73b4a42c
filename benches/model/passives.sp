* babuwb model block: admittance of each passive alone
.include @HEADER@
.include @ROOT@/circuits/inductor.sp
.include @ROOT@/benches/ports.inc
.include @ROOT@/benches/model/elements.inc

* Each element is built twice, driven at one end with the other end held at AC ground,
* because ngspice's sp analysis stalls with ten or more ports in one deck
Vrf_a1 rf1_a 0 dc 0 ac 1
Vrf_b1 rf1_b 0 dc 0 ac 0
Xrf1 rf1_a rf1_b element_rf
Vrf_a2 rf2_a 0 dc 0 ac 0
Vrf_b2 rf2_b 0 dc 0 ac 1
Xrf2 rf2_a rf2_b element_rf

Vcf_a1 cf1_a 0 dc 0 ac 1
Vcf_b1 cf1_b 0 dc 0 ac 0
Xcf1 cf1_a cf1_b element_cf
Vcf_a2 cf2_a 0 dc 0 ac 0
Vcf_b2 cf2_b 0 dc 0 ac 1
Xcf2 cf2_a cf2_b element_cf

Vrp_a1 rp1_a 0 dc 0 ac 1
Vrp_b1 rp1_b 0 dc 0 ac 0
Xrp1 rp1_a rp1_b element_rp
Vrp_a2 rp2_a 0 dc 0 ac 0
Vrp_b2 rp2_b 0 dc 0 ac 1
Xrp2 rp2_a rp2_b element_rp

Vrbias_a1 rbias1_a 0 dc 0 ac 1
Vrbias_b1 rbias1_b 0 dc 0 ac 0
Xrbias1 rbias1_a rbias1_b element_rbias
Vrbias_a2 rbias2_a 0 dc 0 ac 0
Vrbias_b2 rbias2_b 0 dc 0 ac 1
Xrbias2 rbias2_a rbias2_b element_rbias

Vrsh_a1 rsh1_a 0 dc 0 ac 1
Vrsh_b1 rsh1_b 0 dc 0 ac 0
Xrsh1 rsh1_a rsh1_b element_rsh
Vrsh_a2 rsh2_a 0 dc 0 ac 0
Vrsh_b2 rsh2_b 0 dc 0 ac 1
Xrsh2 rsh2_a rsh2_b element_rsh

Vcin_a1 cin1_a 0 dc 0 ac 1
Vcin_b1 cin1_b 0 dc 0 ac 0
Xcin1 cin1_a cin1_b element_cin
Vcin_a2 cin2_a 0 dc 0 ac 0
Vcin_b2 cin2_b 0 dc 0 ac 1
Xcin2 cin2_a cin2_b element_cin

Vcout_a1 cout1_a 0 dc 0 ac 1
Vcout_b1 cout1_b 0 dc 0 ac 0
Xcout1 cout1_a cout1_b element_cout
Vcout_a2 cout2_a 0 dc 0 ac 0
Vcout_b2 cout2_b 0 dc 0 ac 1
Xcout2 cout2_a cout2_b element_cout

Vlin_a1 lin1_a 0 dc 0 ac 1
Vlin_b1 lin1_b 0 dc 0 ac 0
Xlin1 lin1_a lin1_b element_lin
Vlin_a2 lin2_a 0 dc 0 ac 0
Vlin_b2 lin2_b 0 dc 0 ac 1
Xlin2 lin2_a lin2_b element_lin

Vld_a1 ld1_a 0 dc 0 ac 1
Vld_b1 ld1_b 0 dc 0 ac 0
Xld1 ld1_a ld1_b element_ld
Vld_a2 ld2_a 0 dc 0 ac 0
Vld_b2 ld2_b 0 dc 0 ac 1
Xld2 ld2_a ld2_b element_ld

Vlf_a1 lf1_a 0 dc 0 ac 1
Vlf_b1 lf1_b 0 dc 0 ac 0
Xlf1 lf1_a lf1_b element_lf
Vlf_a2 lf2_a 0 dc 0 ac 0
Vlf_b2 lf2_b 0 dc 0 ac 1
Xlf2 lf2_a lf2_b element_lf

Vcm_a1 cm1_a 0 dc 0 ac 1
Vcm_b1 cm1_b 0 dc 0 ac 0
Xcm1 cm1_a cm1_b element_cm
Vcm_a2 cm2_a 0 dc 0 ac 0
Vcm_b2 cm2_b 0 dc 0 ac 1
Xcm2 cm2_a cm2_b element_cm

Vls_a1 ls1_a 0 dc 0 ac 1
Vls_b1 ls1_b 0 dc 0 ac 0
Xls1 ls1_a ls1_b element_ls
Vls_a2 ls2_a 0 dc 0 ac 0
Vls_b2 ls2_b 0 dc 0 ac 1
Xls2 ls2_a ls2_b element_ls

Vlg_a1 lg1_a 0 dc 0 ac 1
Vlg_b1 lg1_b 0 dc 0 ac 0
Xlg1 lg1_a lg1_b element_lg
Vlg_a2 lg2_a 0 dc 0 ac 0
Vlg_b2 lg2_b 0 dc 0 ac 1
Xlg2 lg2_a lg2_b element_lg

Vld2_a1 ld21_a 0 dc 0 ac 1
Vld2_b1 ld21_b 0 dc 0 ac 0
Xld21 ld21_a ld21_b element_ld2
Vld2_a2 ld22_a 0 dc 0 ac 0
Vld2_b2 ld22_b 0 dc 0 ac 1
Xld22 ld22_a ld22_b element_ld2

Vlo_a1 lo1_a 0 dc 0 ac 1
Vlo_b1 lo1_b 0 dc 0 ac 0
Xlo1 lo1_a lo1_b element_lo
Vlo_a2 lo2_a 0 dc 0 ac 0
Vlo_b2 lo2_b 0 dc 0 ac 1
Xlo2 lo2_a lo2_b element_lo

Vpad pad 0 dc 0 ac 1
Xpad pad pad_port

.control
set num_threads=1
ac lin @POINTS@ @START@ @STOP@
write passives.raw frequency i(Vrf_a1) i(Vrf_b1) i(Vrf_a2) i(Vrf_b2) i(Vcf_a1) i(Vcf_b1) i(Vcf_a2) i(Vcf_b2) i(Vrp_a1) i(Vrp_b1) i(Vrp_a2) i(Vrp_b2) i(Vrbias_a1) i(Vrbias_b1) i(Vrbias_a2) i(Vrbias_b2) i(Vrsh_a1) i(Vrsh_b1) i(Vrsh_a2) i(Vrsh_b2) i(Vcin_a1) i(Vcin_b1) i(Vcin_a2) i(Vcin_b2) i(Vcout_a1) i(Vcout_b1) i(Vcout_a2) i(Vcout_b2) i(Vlin_a1) i(Vlin_b1) i(Vlin_a2) i(Vlin_b2) i(Vld_a1) i(Vld_b1) i(Vld_a2) i(Vld_b2) i(Vlf_a1) i(Vlf_b1) i(Vlf_a2) i(Vlf_b2) i(Vcm_a1) i(Vcm_b1) i(Vcm_a2) i(Vcm_b2) i(Vls_a1) i(Vls_b1) i(Vls_a2) i(Vls_b2) i(Vlg_a1) i(Vlg_b1) i(Vlg_a2) i(Vlg_b2) i(Vld2_a1) i(Vld2_b1) i(Vld2_a2) i(Vld2_b2) i(Vlo_a1) i(Vlo_b1) i(Vlo_a2) i(Vlo_b2) i(Vpad)
.endc
.end
