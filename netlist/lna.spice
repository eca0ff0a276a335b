* masthead-lna

.include lna_coil.spice
.include lna_core.spice

.subckt lna rfin rfout en ibias vdd vss

* drawn core
xcore gate source drain1 source2 drain2 rfout en ibias vdd vss lna_core

* coils outside the core
xlg rfin gate lna_coil l=3.64n
xls source vss lna_coil l=0.67n
xli drain1 source2 lna_coil l=0.9n
xlout vdd drain2 lna_coil l=4.73n

.ends lna
