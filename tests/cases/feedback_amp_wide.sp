Ideal shunt-feedback amplifier, S-parameters on the stability grid to 40 GHz
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
rin rfin 0 100
rfb rfin rfout 300
rout rfout 0 75
gm rfout 0 rfin 0 0.1

* wrs2p needs the reference resistance
.csparam Rbase=50

.control
set num_threads=1
sp dec 100 0.1g 20g
wrs2p wide.s2p
sp lin 201 20g 40g
wrs2p high.s2p
.endc
.end
