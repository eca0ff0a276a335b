* Two-tone test of a memoryless cubic
*
* Each tone has -35 dBm (then -30 dBm) available from the 50 ohm source,
* an EMF of 0.0112468 V (0.02 V) peak, so the matched input sees
* A = 0.00562341 V (0.01 V) per tone. The output is y = a1*x + a3*x^3 with
* a1 = 10 and a3 = -400. A tone comes out at a1*A + (9/4)*a3*A^3 and each
* IM3 product at (3/4)*|a3|*A^3, so
* IIP3 = Pin + 10*log10(|a1 + (9/4)*a3*A^2| / ((3/4)*|a3|*A^2)),
* which is -35 + 10*log10(9.97154 / 0.00948683) = -4.784 dBm at -35 dBm.

v1 a 0 dc 0 sin(0 0.0112468 3.995e9)
v2 src a dc 0 sin(0 0.0112468 4.005e9)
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
wrdata twotone_-35.txt v(out)

alter @v1[sin] = [ 0 0.02 3.995e9 ]
alter @v2[sin] = [ 0 0.02 4.005e9 ]
run
linearize v(out)
wrdata twotone_-30.txt v(out)
.endc

.end
