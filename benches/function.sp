masthead-lna enable, gain and power-down in transient
.include ../netlist/lna.spice
.include supply.spice

* enable through 1 kohm
* enable_held=1 holds en high from time zero for the ac point and the gain
* run. With 0 it starts low, rises at 20 ns and falls at 1.32 us, so that a
* settling time past the 1000 ns limit still shows.
.param enable_held=1
ven enable 0 dc {enable_held*vdd} pulse({enable_held*vdd} {vdd} 20n 100p 100p 1.3u 10u)
ren enable en 1k

* -30 dBm tone at 4 GHz from 50 ohm, mixer load
.param tone_amplitude=20m
vsource src 0 dc 0 ac 1 sin(0 {tone_amplitude} 4g)
rsource src rfin 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(src) v(en) v(xdut.xcore.g1)

* small-signal gain at the tone, enabled
ac lin 1 4g 4g
wrdata function_ac.txt v(rfout) v(src)

* gain, enabled from time zero
* Hold the internal step at 2.5 ps, because gear at 10 ps reads the gain at
* 4 GHz about 0.4 dB low. Samples are 100 a period.
tran 2.5p 25n 0 2.5p
linearize v(rfout) v(en) v(xdut.xcore.g1)
wrdata function_gain.txt v(rfout) v(en) v(xdut.xcore.g1)

* enable pulse, start-up, power and power-down
* Leave the tone out of this run, because it holds gear near 8 ps, which
* would take about 15 minutes on the extracted core. The bias and the
* currents read the same at 200 ps as at 20 ps.
alterparam enable_held=0
alterparam tone_amplitude=0
reset
save v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
tran 0.5n 1.7u 0 200p
linearize v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
wrdata function.txt v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
.endc
.end
