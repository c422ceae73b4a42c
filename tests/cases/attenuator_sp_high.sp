Resistive attenuator, S-parameters for the sparams figures over the high setting's band
.include attenuator.sp
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xpad rfin rfout attenuator

* wrs2p needs the reference resistance
.csparam Rbase=50

.control
set num_threads=1
sp dec 100 0.1g 20g
wrs2p wide.s2p
sp lin 96 6g 10.6g
wrs2p band.s2p
.endc
.end
