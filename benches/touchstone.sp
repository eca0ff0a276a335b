masthead-lna S-parameters for the Touchstone file
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* 50 ohm ports, no mixer load
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* sweep 0.1 to 20 GHz in 10 MHz steps
sp lin 1991 0.1g 20g
wrdata touchstone.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
