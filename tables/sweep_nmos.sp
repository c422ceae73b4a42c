* sg13_lv_nmos rfmode=1 gm/ID and fT sweep

.lib cornerMOSlv.lib mos_tt
.temp 27

* GATE DRIVE
vg g 0 dc 0.6 ac 1

* TABLE DEVICES
* Fingers are 8.5 um wide as in the core. With rfmode=1 the kit widens the charge
* width of every finger by 0.48 um, so narrow fingers would overstate Cgg per um.
vig_l13_v40 g g_l13_v40 0
vd_l13_v40 d_l13_v40 0 dc 0.4
xl13_v40 d_l13_v40 g_l13_v40 0 0 sg13_lv_nmos w=85u l=0.13u ng=10 rfmode=1

vig_l13_v60 g g_l13_v60 0
vd_l13_v60 d_l13_v60 0 dc 0.6
xl13_v60 d_l13_v60 g_l13_v60 0 0 sg13_lv_nmos w=85u l=0.13u ng=10 rfmode=1

vig_l13_v33 g g_l13_v33 0
vd_l13_v33 d_l13_v33 0 dc 0.33
xl13_v33 d_l13_v33 g_l13_v33 0 0 sg13_lv_nmos w=85u l=0.13u ng=10 rfmode=1

vig_l26_v40 g g_l26_v40 0
vd_l26_v40 d_l26_v40 0 dc 0.4
xl26_v40 d_l26_v40 g_l26_v40 0 0 sg13_lv_nmos w=85u l=0.26u ng=10 rfmode=1

vig_l26_v60 g g_l26_v60 0
vd_l26_v60 d_l26_v60 0 dc 0.6
xl26_v60 d_l26_v60 g_l26_v60 0 0 sg13_lv_nmos w=85u l=0.26u ng=10 rfmode=1

* CORE DEVICES AS DRAWN
* M3 has two fingers, and the kit shifts the charge length for ng below 3.
vig_m1 g g_m1 0
vd_m1 d_m1 0 dc 0.4
xm1 d_m1 g_m1 0 0 sg13_lv_nmos w=255u l=0.13u ng=30 rfmode=1

vig_m3 g g_m3 0
vd_m3 d_m3 0 dc 0.4
xm3 d_m3 g_m3 0 0 sg13_lv_nmos w=17u l=0.13u ng=2 rfmode=1

.control
set num_threads=1

save g
+ vd_l13_v40#branch vd_l13_v60#branch vd_l13_v33#branch vd_l26_v40#branch vd_l26_v60#branch vd_m1#branch vd_m3#branch
+ vig_l13_v40#branch vig_l13_v60#branch vig_l13_v33#branch vig_l26_v40#branch vig_l26_v60#branch vig_m1#branch vig_m3#branch
+ @n.xl13_v40.nsg13_lv_nmos[gds] @n.xl13_v60.nsg13_lv_nmos[gds] @n.xl13_v33.nsg13_lv_nmos[gds]
+ @n.xl26_v40.nsg13_lv_nmos[gds] @n.xl26_v60.nsg13_lv_nmos[gds]
+ @n.xm1.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[gds]
+ @n.xl13_v40.nsg13_lv_nmos[rg] @n.xm3.nsg13_lv_nmos[rg]

* DC SWEEP
dc vg 0.2 1.0 0.01

let n = length(g)
let cgg_l13_v40 = g*0
let cgg_l13_v60 = g*0
let cgg_l13_v33 = g*0
let cgg_l26_v40 = g*0
let cgg_l26_v60 = g*0
let cgg_m1 = g*0
let cgg_m3 = g*0
let gm_l13_v40 = g*0
let gm_l13_v60 = g*0
let gm_l13_v33 = g*0
let gm_l26_v40 = g*0
let gm_l26_v60 = g*0
let gm_m1 = g*0
let gm_m3 = g*0

* SMALL SIGNAL AT EVERY GATE VOLTAGE
* Cgg is the imaginary gate current at 100 MHz, so overlap and fringe capacitance
* are included. The PSP operating point cgg holds only part of it.
let w = 2*pi*100e6
let i = 0
while i < n
  alter vg dc = dc1.g[dc1.i]
  ac lin 1 100meg 100meg
  set acplot = $curplot
  let dc1.gm_l13_v40[dc1.i] = -real(vd_l13_v40#branch)
  let dc1.gm_l13_v60[dc1.i] = -real(vd_l13_v60#branch)
  let dc1.gm_l13_v33[dc1.i] = -real(vd_l13_v33#branch)
  let dc1.gm_l26_v40[dc1.i] = -real(vd_l26_v40#branch)
  let dc1.gm_l26_v60[dc1.i] = -real(vd_l26_v60#branch)
  let dc1.gm_m1[dc1.i] = -real(vd_m1#branch)
  let dc1.gm_m3[dc1.i] = -real(vd_m3#branch)
  let dc1.cgg_l13_v40[dc1.i] = imag(vig_l13_v40#branch)/dc1.w
  let dc1.cgg_l13_v60[dc1.i] = imag(vig_l13_v60#branch)/dc1.w
  let dc1.cgg_l13_v33[dc1.i] = imag(vig_l13_v33#branch)/dc1.w
  let dc1.cgg_l26_v40[dc1.i] = imag(vig_l26_v40#branch)/dc1.w
  let dc1.cgg_l26_v60[dc1.i] = imag(vig_l26_v60#branch)/dc1.w
  let dc1.cgg_m1[dc1.i] = imag(vig_m1#branch)/dc1.w
  let dc1.cgg_m3[dc1.i] = imag(vig_m3#branch)/dc1.w
  setplot dc1
  destroy $acplot
  let i = i + 1
end

* OUTPUT
let id_l13_v40 = -vd_l13_v40#branch
let id_l13_v60 = -vd_l13_v60#branch
let id_l13_v33 = -vd_l13_v33#branch
let id_l26_v40 = -vd_l26_v40#branch
let id_l26_v60 = -vd_l26_v60#branch
let id_m1 = -vd_m1#branch
let id_m3 = -vd_m3#branch
let gds_l13_v40 = @n.xl13_v40.nsg13_lv_nmos[gds]
let gds_l13_v60 = @n.xl13_v60.nsg13_lv_nmos[gds]
let gds_l13_v33 = @n.xl13_v33.nsg13_lv_nmos[gds]
let gds_l26_v40 = @n.xl26_v40.nsg13_lv_nmos[gds]
let gds_l26_v60 = @n.xl26_v60.nsg13_lv_nmos[gds]
let gds_m1 = @n.xm1.nsg13_lv_nmos[gds]
let gds_m3 = @n.xm3.nsg13_lv_nmos[gds]
let rg_l13 = @n.xl13_v40.nsg13_lv_nmos[rg]
let rg_m3 = @n.xm3.nsg13_lv_nmos[rg]

set wr_singlescale
set wr_vecnames
wrdata sweep.dat g
+ id_l13_v40 gm_l13_v40 cgg_l13_v40 gds_l13_v40
+ id_l13_v60 gm_l13_v60 cgg_l13_v60 gds_l13_v60
+ id_l13_v33 gm_l13_v33 cgg_l13_v33 gds_l13_v33
+ id_l26_v40 gm_l26_v40 cgg_l26_v40 gds_l26_v40
+ id_l26_v60 gm_l26_v60 cgg_l26_v60 gds_l26_v60
+ id_m1 gm_m1 cgg_m1 gds_m1
+ id_m3 gm_m3 cgg_m3 gds_m3
+ rg_l13 rg_m3
quit
.endc

.end
