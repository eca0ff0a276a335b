* Two-tone test of a memoryless cubic
*
* Each tone has -30 dBm (then -25 dBm) available from the 50 ohm source,
* an EMF of 0.02 V (0.035566 V) peak, so the matched input sees A = 0.01 V
* (0.017783 V) per tone. The output is y = a1*x + a3*x^3 with a1 = 10 and
* a3 = -400. A tone comes out at a1*A + (9/4)*a3*A^3 and each IM3 product at
* (3/4)*|a3|*A^3, so IIP3 = Pin + 10*log10(|a1 + (9/4)*a3*A^2| / ((3/4)*|a3|*A^2)),
* which is -30 + 10*log10(9.91 / 0.03) = -4.810 dBm at -30 dBm.

v1 a 0 dc 0 sin(0 0.02 3.995e9)
v2 src a dc 0 sin(0 0.02 4.005e9)
rs src in 50
rin in 0 50
bcubic out 0 v = 10 * v(in) - 400 * v(in) * v(in) * v(in)
rl out 0 50

* Hold the internal step to a tenth of the output step, because linearize
* interpolates linearly between timepoints and steps of 12.5 ps flatten the
* 4 GHz tones by about 1 %.
.tran 12.5p 300n 0 1.25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(out)
wrdata twotone_-30.txt v(out)

alter @v1[sin] = [ 0 0.035566 3.995e9 ]
alter @v2[sin] = [ 0 0.035566 4.005e9 ]
run
linearize v(out)
wrdata twotone_-25.txt v(out)
.endc

.end
