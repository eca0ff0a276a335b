* Noise figure of a matched 3 dB pad at 85 C and -40 C
*
* The T pad of 50 ohm (series 50*(3-2*sqrt(2)), shunt 100*sqrt(2)) has
* S21 = 1/sqrt(2) exactly, a loss L = 2, so at pad temperature T
* F = 1 + (L - 1) * T / 290 K = 1 + T / 290 K, which is 3.49 dB at 85 C
* (358.15 K) and 2.56 dB at -40 C (233.15 K).

vs src 0 dc 0 ac 1
rs src in 50
r1 in mid 8.578644
r2 mid 0 141.42136
r3 mid out 8.578644
rl out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the source at 290 K with dtemp, set for each circuit temperature.
* ngspice 45 adds TNOM to an instance temp in .noise, so temp=16.85 would
* give the source 317 K.
option temp=85
alter rs dtemp=-68.15
noise v(out) vs lin 9 3e9 5e9 1
setplot previous
wrdata nf_pad_85.txt inoise_spectrum onoise_spectrum onoise_rs onoise_r1 onoise_r2 onoise_r3

option temp=-40
alter rs dtemp=56.85
noise v(out) vs lin 9 3e9 5e9 1
setplot previous
wrdata nf_pad_m40.txt inoise_spectrum onoise_spectrum onoise_rs onoise_r1 onoise_r2 onoise_r3
.endc

.end
