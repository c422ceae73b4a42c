* babuwb wake-up in the high setting with the sequencer, -30 dBm tone at 8 GHz from the enable edge
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include sequencer.inc
.include wake.inc

* TONE
* 20 mV of EMF is -30 dBm available from the 50 ohm source.
Vtone source 0 dc 0 sin(0 0.02 8g {tenable + 100p})
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge vdd babuwb_rf

.control
set num_threads=1
save v(rfout) v(enable) v(ready) v(vdd) i(Vdd) i(Vref_out)
* ngspice drops trtol to 1 for XSPICE devices, so it is set back to 7. Left to the error control, the
* steps stay near 3 ps and the tone reads 0.085 dB under S21 at 8 GHz (schematic, tt). A 2 ps limit
* brings that to 0.024 dB, but it put the run past CI's 30 minutes, so the limit stays at 5 ps.
set xtrtol=7

* The tone is settled to 0.01 dB by 150 ns, so the run stops at 250 ns and both windows are its last 100 ns
tran 5p 250n
meas tran idd_avg avg i(Vdd) from=150n to=250n
meas tran iref_avg avg i(Vref_out) from=150n to=250n
let p_active_mw = -1e3*(idd_avg + iref_avg)*v(vdd)[0]
print p_active_mw
write wake.raw v(rfout) v(enable) v(ready)
.endc
.end
