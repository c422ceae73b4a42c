Cubic nonlinearity with an IIP3 of -10 dBm, two tones of -40 dBm available each
* Each tone is 3.1623 mV at the matched input, sqrt(2 * 50 ohm * 1e-7 W).
* An IIP3 of 0.1 V at the input, sqrt(2 * 50 ohm * 1e-4 W), needs a3/a1 = 4 / (3 * 0.01).
v1 tone1 0 dc 0 sin(0 3.16228m 3.95g)
v2 rfin tone1 dc 0 sin(0 3.16228m 4.05g)
bcubic rfout 0 v = 3 * (v(rfin) - 133.333 * v(rfin) * v(rfin) * v(rfin))
rload rfout 0 50

* Newton stops within vntol, and 1 uV is a tenth of the IM3 product here.
.options reltol=1e-7 vntol=1e-12

.tran 5p 80n 0 5p

.control
set num_threads=1
run
write iip3.raw v(rfout)
.endc
.end
