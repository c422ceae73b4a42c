Resistive attenuator, rewake measurement with the tone cut to a tenth during a 5 ns drop of enable
.include attenuator.sp
venable enable 0 pwl(0 0 30n 0 30.1n 1.2 150n 1.2 150.1n 0 155n 0 155.1n 1.2)
vready ready 0 pwl(0 0 100n 0 100.1n 1.2 150.3n 1.2 150.4n 0 230n 0 230.1n 1.2)
vprecharge precharge 0 pwl(0 0 30.2n 0 30.3n 1.2 100n 1.2 100.1n 0 155.3n 0 155.4n 1.2 230n 1.2 230.1n 0)

* The tone's scale ramps back from 0.1 to 1 over the 40 ns after the release at 155.05 ns.
vtone tone 0 dc 0 sin(0 0.02 4g 30.05n)
vscale scale 0 pwl(0 1 150n 1 150.1n 0.1 155.05n 0.1 195.05n 1)
bsrc src 0 v = v(tone) * v(scale)
rsrc src rfin 50
xpad rfin rfout attenuator
rload rfout 0 50

.tran 5p 340n 0 5p

.control
set num_threads=1
run
write rewake.raw v(rfout) v(enable) v(ready) v(precharge)
.endc
.end
