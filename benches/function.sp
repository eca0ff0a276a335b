masthead-lna enable, gain and power-down in transient
.include ../netlist/lna.spice
.include supply.spice

* enable from 20 ns to 820 ns through 1 kohm
ven enable 0 pulse(0 {vdd} 20n 100p 100p 800n 10u)
ren enable en 1k

* -30 dBm tone at 4 GHz from 50 ohm, mixer load
vsource src 0 dc 0 sin(0 20m 4g)
rsource src rfin 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* step 10 ps, 25 points a period at 4 GHz
tran 10p 1.2u 0 10p
linearize v(rfout) v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
wrdata function.txt v(rfout) v(xdut.xcore.g1) v(en) v(ibias) i(vsupply) i(vibias)
.endc
.end
