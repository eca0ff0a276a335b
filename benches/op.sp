masthead-lna operating point
.include ../netlist/lna.spice
.include supply.spice

* enable held high, ports terminated
ven enable 0 {vdd}
ren enable en 1k
vsource src 0 dc 0 ac 1
rsource src rfin 50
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

* compare the mirror with its drawn ratio of 82
let mirror_ratio = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[ids]/@n.xdut.xcore.xbias.xm3.nsg13_lv_nmos[ids]
let mirror_error_pct = 100*abs(mirror_ratio/82-1)
let ibias_ua = 1e6*i(vibias)
let ibias_v = v(ibias)
print mirror_ratio mirror_error_pct ibias_ua ibias_v

* take Vds less the PSP saturation voltage vdss
let m1_vds_margin = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let m2_vds_margin = @n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xcg.xm2.nsg13_lv_nmos[vdss]
let m3_vds_margin = @n.xdut.xcore.xbias.xm3.nsg13_lv_nmos[vds]-@n.xdut.xcore.xbias.xm3.nsg13_lv_nmos[vdss]
let m4_vds_margin = @n.xdut.xcore.xbias.xm4.nsg13_lv_nmos[vds]-@n.xdut.xcore.xbias.xm4.nsg13_lv_nmos[vdss]
print m1_vds_margin m2_vds_margin m3_vds_margin m4_vds_margin

* take gm1 Zd1 and the Miller capacitance at the band edges and centre
let cgd1 = @n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgd]+@n.xdut.xcore.xcs.xm1.nsg13_lv_nmos[cgdol]
ac lin 3 3.168g 4.752g
let loop = (v(xdut.source)-v(xdut.drain1))/(v(xdut.xcore.g1)-v(xdut.source))
let gm1_zd1_3g168 = mag(loop[0])
let gm1_zd1_3g96 = mag(loop[1])
let gm1_zd1_4g752 = mag(loop[2])
let miller_ff = 1e15*real(op1.cgd1*(1+loop[1]))
let miller_conductance_ms = -1e3*2*pi*frequency[1]*imag(op1.cgd1*(1+loop[1]))
print gm1_zd1_3g168 gm1_zd1_3g96 gm1_zd1_4g752 miller_ff miller_conductance_ms
.endc
.end
