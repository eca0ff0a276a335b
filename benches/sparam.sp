masthead-lna S-parameters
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

* take the supply current, for its spread over mismatch
op
let supply_ma = -1e3*i(vsupply)
print supply_ma

* sweep 0.1 to 12 GHz in 4 MHz steps, so every band edge is a point
sp lin 2976 0.1g 12g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
