masthead-lna stability to 40 GHz
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* ports and mixer load
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* sweep 0.1 to 40 GHz in 20 MHz steps, so 1 GHz is a point
sp lin 1996 0.1g 40g
wrdata stability.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
