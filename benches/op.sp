masthead-lna operating point
.include ../netlist/lna.spice
.include supply.spice

* enable held high, ports terminated
ven enable 0 {vdd}
ren enable en 1k
rsource rfin 0 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout en ibias vdd 0 lna

.control
op

* read M1 and M2 small-signal parameters
let m1_gm_ms = 1e3*@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[gm]
let m1_gm_over_gds = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[gm]/@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[gds]
let m1_cgs_ff = 1e15*(@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgs]+@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgsol])
let m1_cgd_ff = 1e15*(@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgd]+@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgdol])
let m1_id_ma = 1e3*@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[vds]
let m1_vgs = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[vgs]
let m1_vth = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[vth]
let m2_gm_ms = 1e3*@n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[gm]
let m2_gm_over_gds = @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[gm]/@n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[gds]
let m2_cgs_ff = 1e15*(@n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[cgs]+@n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[cgsol])
let m2_vds = @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vds]
let m2_vgs = @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vgs]
let supply_ma = -1e3*i(vsupply)
let drain2_v = v(xdut.drain2)
print m1_gm_ms m1_gm_over_gds m1_cgs_ff m1_cgd_ff m1_id_ma m1_vds m1_vgs m1_vth
print m2_gm_ms m2_gm_over_gds m2_cgs_ff m2_vds m2_vgs supply_ma drain2_v
.endc
.end
