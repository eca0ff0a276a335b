* Matched 3 dB pad at 85 C with the source set by instance temp
*
* The source asks for 290 K through temp=16.85. ngspice 45 adds TNOM
* (27 C) to that in .noise, so the source makes the noise of 317 K.

.temp 85

vs src 0 dc 0 ac 1
rs src in 50 temp=16.85
r1 in mid 8.578644
r2 mid 0 141.42136
r3 mid out 8.578644
rl out 0 50 noisy=0

.control
set num_threads=1
noise v(out) vs lin 9 3e9 5e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
