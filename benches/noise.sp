masthead-lna noise figure
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* source resistor, held at 290 K below, and noiseless load
vsource src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50 noisy=0
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
* Offset the source from the circuit temperature with dtemp, because
* ngspice 45 adds TNOM to an instance temp in .noise, so temp=16.85 would
* give 317 K.
let sourcedelta = 16.85 - $temp
alter rsource dtemp = $&sourcedelta

* sweep the band in 16 MHz steps, so 4 GHz is a point
noise v(rfout) vsource lin 100 3.168g 4.752g 1

* Write the whole noise1 plot as an ASCII raw file, because its names are
* tab-separated and the part names of the OSDI resistors hold spaces.
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
