* rppd thermal noise against 4kTR

.lib cornerRES.lib res_typ
.temp 27
.options sparse

i1 0 a dc 1u ac 1
xr a 0 0 rppd w=2u l=10u b=0

.control
set num_threads=1

op
let r = v(a)/1u

noise v(a) i1 lin 1 10meg 10meg
setplot noise1
let vn = onoise_spectrum

set wr_singlescale
set wr_vecnames
wrdata rppd.dat vn op1.r
quit
.endc

.end
