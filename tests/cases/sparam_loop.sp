* S-parameters of a series LC loop ahead of a matched 3 dB pad
*
* 4 nH and 0.4 pF resonate at w0 = 1 / sqrt(LC) = 2.5e10 rad/s (3.97887 GHz).
* The pad's input is 50 ohm at every frequency, so the loop closed by the
* 50 ohm port holds 100 ohm and its loaded Q is w0 L / 100 ohm = 1.

v1 in 0 dc 0 ac 1 portnum 1 z0 50
l1 in loop 4n
c1 loop pad 0.4p
r1 pad mid 8.578644
r2 mid 0 141.42136
r3 mid out 8.578644
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 2976 0.1g 12g
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
