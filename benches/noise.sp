masthead-lna noise figure
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* source resistor at 290 K, noiseless load
vsource src 0 dc 0 ac 1
rsource src rfin 50 temp=16.85
rload rfout 0 50 noisy=0
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* sweep the band in 16 MHz steps, so 4 GHz is a point
noise v(rfout) vsource lin 100 3.168g 4.752g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
