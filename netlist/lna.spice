* masthead-lna

.include lna_coil.spice

* coil values
.param lna_lg=3.47n lna_ls=0.46n lna_li=0.45n lna_lout=5.18n

.subckt lna rfin rfout en ibias vdd vss

* drawn core
xcore gate source drain1 source2 drain2 rfout en ibias vdd vss lna_core

* coils outside the core
xlg rfin gate lna_coil l={lna_lg}
xls source vss lna_coil l={lna_ls}
xli drain1 source2 lna_coil l={lna_li}
xlout vdd drain2 lna_coil l={lna_lout}

.ends lna
