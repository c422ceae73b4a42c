* Drawn core: amplifier, mirror, cascode bias and switches
.include lna_core.sp
.include bias_mirror.sp
.include cascode_bias.sp
.include wake_switches.sp
.include band_switches.sp

.subckt babuwb_core in g d fb out vdd vss iref sleep_n precharge band d_hi
Xamp in g d fb vcas out vss rf_mid lna_core
Xmirror ref bias bias_mid g vcas vss bias_mirror
Xcascode top ref bias vcas vss cascode_bias
Xswitches vdd vss sleep_n precharge iref ref bias bias_mid top g vcas wake_switches
Xband d d_hi rf_mid band vdd vss band_switches
.ends babuwb_core
