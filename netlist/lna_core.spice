* masthead-lna core

.subckt lna_core gate source drain1 source2 drain2 rfout en ibias vdd vss

* leaf cells
xcs gate g1 source drain1 vss lna_cs
xcg source2 drain2 vcas vdd vss lna_cg
xbias ibias en vcas g1 vdd vss lna_bias
xcascode vcas vdd vss lna_cascode_bias
xdcblock drain2 rfout lna_dc_block

* estimated wire loads
xwire_gate gate vss cparasitic c=20f
xwire_g1 g1 vss cparasitic c=10f
xwire_source source vss cparasitic c=20f
xwire_drain1 drain1 vss cparasitic c=15f
xwire_source2 source2 vss cparasitic c=15f
xwire_drain2 drain2 vss cparasitic c=25f
xwire_vcas vcas vss cparasitic c=10f
xwire_rfout rfout vss cparasitic c=15f

.ends lna_core
