* babuwb wake-up with the sequencer, -30 dBm tone at 4 GHz from the enable edge
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include sequencer.inc
.include wake.inc
.param tone_delay = 0  ; moves the tone's phase against the release

* TONE
* 20 mV of EMF is -30 dBm available from the 50 ohm source.
Vtone source 0 dc 0 sin(0 0.02 4g {tenable + 100p + tone_delay})
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
save v(rfout) v(enable) v(ready) v(vdd) i(Vdd) i(Vref_out)
* ngspice drops trtol to 1 for XSPICE devices, which more than doubled this run; the 10 ps limit already bounds the error
set xtrtol=7
* Ready rises near 100 ns, so the run stops at 250 ns and both windows are its last 100 ns
tran 10p 250n
meas tran idd_avg avg i(Vdd) from=150n to=250n
meas tran iref_avg avg i(Vref_out) from=150n to=250n
let p_active_mw = -1e3*(idd_avg + iref_avg)*v(vdd)[0]
print p_active_mw
write wake.raw v(rfout) v(enable) v(ready)
.endc
.end
