masthead-lna enable, gain and power-down in transient
.include ../netlist/lna.spice
.include supply.spice

* enable from 20 ns to 820 ns through 1 kohm
* The dc value holds the enable high for the ac point only, because the
* transient starts from the pulse's own value at time zero.
ven enable 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 800n 10u)
ren enable en 1k

* -30 dBm tone at 4 GHz from 50 ohm, mixer load
vsource src 0 dc 0 ac 1 sin(0 20m 4g)
rsource src rfin 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(src) v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)

* small-signal gain at the tone, enabled
ac lin 1 4g 4g
wrdata function_ac.txt v(rfout) v(src)

* Limit the internal step to 3.33 ps, because gear at 10 ps reads the gain
* at 4 GHz about 0.4 dB low. 2.5 ps is closer still but takes over two
* minutes. Samples stay at 10 ps, 25 a period.
tran 10p 1.2u 0 3.33p
linearize v(rfout) v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
wrdata function.txt v(rfout) v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
.endc
.end
