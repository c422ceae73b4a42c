* Drawn core: amplifier, mirror, cascode bias and switches
.include lna_core.sp
.include bias_mirror.sp
.include cascode_bias.sp
.include wake_switches.sp

.subckt babuwb_core in g d fb out vdd vss iref sleep_n precharge
Xamp in g d fb vcas out vss lna_core
Xmirror bias g vcas vss bias_mirror
Xdivider top vcas vss cascode_bias
Xswitches vdd vss sleep_n precharge iref bias top g vcas wake_switches

* WIRE LOADS
XWg g vss cparasitic c=10f  ; runs the length of M1
XWd d vss cparasitic c=10f  ; runs the length of M2
XWfb fb vss cparasitic c=2f
XWvcas vcas vss cparasitic c=10f
XWbias bias vss cparasitic c=2f
XWtop top vss cparasitic c=2f
XWin in vss cparasitic c=2f
XWout out vss cparasitic c=2f
XWiref iref vss cparasitic c=2f
.ends babuwb_core
