masthead-lna two-tone intermodulation
.include ../netlist/lna.spice
.include supply.spice

* enable held high
ven enable 0 {vdd}
ren enable en 1k

* two tones 10 MHz apart from 50 ohm, EMF amplitude per tone from the available power
.param pin=-35
vtone1 src tone 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin/10))} 3.995g)
vtone2 tone 0 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pin/10))} 4.005g)
rsource src rfin 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* Levels are -35 and -30 dBm per tone. From -30 dBm up IM3 grows faster
* than the cube (3.8 dB/dB at ff_cold), and at -40 dBm it moves by 1 dB with
* the time step. Hold the internal step to a quarter of the 10 ps output
* step, so that linearize does not flatten the tones. The tones start with
* the run, so it settles 150 ns (2.5 bias time constants) ahead of the
* 200 ns window, two periods of the spacing.

* run the lower level
tran 10p 350n 0 2.5p
linearize v(rfout)
wrdata twotone_-35.txt v(rfout)

* run the upper level
alterparam pin=-30
reset
tran 10p 350n 0 2.5p
linearize v(rfout)
wrdata twotone_-30.txt v(rfout)
.endc
.end
