masthead-lna two-tone intermodulation
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* two tones 10 MHz apart from 50 ohm, EMF amplitude per tone from the available power
.param pin=-30
vtone1 src tone 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin/10))} 3.995g)
vtone2 tone 0 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin/10))} 4.005g)
rsource src rfin 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* settle 40 ns, then 200 ns, two periods of the spacing
tran 10p 240n 0 10p
linearize v(rfout)
wrdata twotone_-30.txt v(rfout)

alterparam pin=-25
reset
tran 10p 240n 0 10p
linearize v(rfout)
wrdata twotone_-25.txt v(rfout)
.endc
.end
