* babuwb headroom of M1 and M4 on the schematic
.include ../circuits/babuwb_rf.sp
.include ports.inc

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 0
Xref iref ref_diode ref_out reference_mirror
Rsource rfin 0 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
op
* Device probes need the schematic's instance names, so this deck runs with --schematic only
let vds_m1_mv = 1e3*v(xdut.xcore.xamp.x)
let vdsat_m1_mv = 1e3*@n.xdut.xcore.xamp.xm1_01.nsg13_lv_nmos[vdss]
let m1_margin_mv = vds_m1_mv - vdsat_m1_mv
let vds_m4_mv = 1e3*(v(xdut.xcore.ref) - v(xdut.xcore.xmirror.y))
let vdsat_m4_mv = 1e3*@n.xdut.xcore.xmirror.xm4a.nsg13_lv_nmos[vdss]
let m4_margin_mv = vds_m4_mv - vdsat_m4_mv
let vcas_mv = 1e3*v(xdut.xcore.vcas)
let ld_series = 2*pi*4e9*3.6e-9/10
let i_core_error_pct = 100*(1e3*(v(vdd) - v(xdut.d))/ld_series/(-14e3*i(Vref_out)) - 1)
let pin_mv = 1e3*v(iref)
let pin_margin_mv = 1e3*(v(vdd) - 0.25) - pin_mv
let shift_mv = 1e3*(v(xdut.xcore.ref) - v(xdut.xcore.bias))
let trickle_ua = 1e6*@n.xdut.xcore.xmirror.xmt.nsg13_lv_nmos[ids]
let edge_mv = 1e3*v(xdut.xcore.xcascode.edge)
let replica_ua = 1e6*@n.xdut.xcore.xcascode.xmc.nsg13_lv_nmos[ids]
let replica_vgs_mv = 1e3*(v(xdut.xcore.vcas) - v(xdut.xcore.xcascode.rep))
print vds_m1_mv vdsat_m1_mv m1_margin_mv vds_m4_mv vdsat_m4_mv m4_margin_mv vcas_mv i_core_error_pct pin_mv pin_margin_mv shift_mv trickle_ua edge_mv replica_ua replica_vgs_mv
.endc
.end
