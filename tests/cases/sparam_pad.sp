* S-parameters of a matched 3 dB pad
*
* The T pad of 50 ohm (series 50*(3-2*sqrt(2)), shunt 100*sqrt(2)) gives
* S11 = S22 = 0 and S21 = S12 = 1/sqrt(2) (-3.0103 dB), so
* delta = -1/2, K = (1 + 1/4) / (2 * 1/2) = 1.25 and Re{Zin} = 50 ohm.

v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in mid 8.578644
r2 mid 0 141.42136
r3 mid out 8.578644
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 120 0.1e9 12e9
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
