* masthead-lna bench supply and reference

* supply through its lead
vsupply supply 0 {vdd}
rlead supply lead 0.5
llead lead vdd 3n

* 100 uA reference, a 1:1 PMOS mirror on a source of its own at the supply voltage
vreference refsupply 0 {vdd}
ireference refgate 0 100u
xmref refgate refgate refsupply refsupply sg13_lv_pmos w=10u l=1u ng=2
xmout refout refgate refsupply refsupply sg13_lv_pmos w=10u l=1u ng=2
vibias refout ibias 0
