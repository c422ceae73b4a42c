* babuwb model block: admittance of the band switches, off in the low band
.include @HEADER@
.include @ROOT@/benches/model/elements.inc
.param vd=@DRAIN@

* The three terminals sit at the drain's operating point, as on the core through Ld and Ld2 and
* through Rf. Each copy is driven at one terminal with the other two held at AC ground.
Vsupply supply 0 {vdd}

Vband_d1 band1_d 0 dc {vd} ac 1
Vband_h1 band1_h 0 dc {vd} ac 0
Vband_m1 band1_m 0 dc {vd} ac 0
Xband1 band1_d band1_h band1_m supply 0 element_band

Vband_d2 band2_d 0 dc {vd} ac 0
Vband_h2 band2_h 0 dc {vd} ac 1
Vband_m2 band2_m 0 dc {vd} ac 0
Xband2 band2_d band2_h band2_m supply 0 element_band

Vband_d3 band3_d 0 dc {vd} ac 0
Vband_h3 band3_h 0 dc {vd} ac 0
Vband_m3 band3_m 0 dc {vd} ac 1
Xband3 band3_d band3_h band3_m supply 0 element_band

.control
set num_threads=1
ac lin @POINTS@ @START@ @STOP@
write band.raw frequency i(Vband_d1) i(Vband_h1) i(Vband_m1) i(Vband_d2) i(Vband_h2) i(Vband_m2) i(Vband_d3) i(Vband_h3) i(Vband_m3)
.endc
.end
