* Noise figure of a matched 3 dB pad
*
* The T pad of 50 ohm (series 50*(3-2*sqrt(2)), shunt 100*sqrt(2)) has
* S21 = 1/sqrt(2) exactly, a loss L = 2, so at pad temperature T
* F = 1 + (L - 1) * T / 290 K = 1 + T / 290 K, which is 3.49 dB at 85 C
* (358.15 K) and 2.56 dB at -40 C (233.15 K). The test sets the temperature
* with .temp, as signoff does, and the source is held at 290 K the way the
* noise bench holds it.

vs src 0 dc 0 ac 1
rs src in 50
r1 in mid 8.578644
r2 mid 0 141.42136
r3 mid out 8.578644
rl out 0 50 noisy=0

.control
set num_threads=1

* hold the source at 290 K
let sourcedelta = 16.85 - $temp
alter rs dtemp = $&sourcedelta

* write the noise1 plot with its device spectra
noise v(out) vs lin 9 3e9 5e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
