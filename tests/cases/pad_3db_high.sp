Matched 3 dB pad between noiseless 50 ohm port resistors, simulated at 290 K over 6.0 to 10.6 GHz
.options sparse
.temp 16.85
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rshunt1 rfin 0 292.4
rseries rfin rfout 17.61
rshunt2 rfout 0 292.4
rload rfout 0 50 noisy=0

.noise v(rfout) vsrc lin 96 6g 10.6g

.control
set num_threads=1
run
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
