Resistive attenuator, wake measurement with a 20 mV EMF tone at 4 GHz from the enable edge
.include attenuator.sp
venable enable 0 pwl(0 0 30n 0 30.1n 1.2)
vsrc src 0 dc 0 sin(0 0.02 4g 30.05n)
rsrc src rfin 50
xpad rfin rfout attenuator
rload rfout 0 50
vready ready 0 pwl(0 0 100n 0 100.1n 1.2)

.tran 5p 400n 0 5p

.control
set num_threads=1
run
write wake.raw v(rfout) v(enable) v(ready)
.endc
.end
