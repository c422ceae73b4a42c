* L-pad attenuator between 50 ohm ports, about 6.07 dB: series 24 ohm, shunt 51 ohm at port 2
.subckt attenuator p1 p2
rseries p1 p2 24
rshunt p2 0 51
.ends
