v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate cascode} 40 -380 0 0 0.4 0.4 {}
T {two 82 x 82 um, 20 pF in all
local RF return for Lout and Rdamp
keeps the supply lead out of Lout} 100 -300 0 0 0.25 0.25 {}
T {2 x 18.5 um, about 2.4 kohm
damps the Lout tank, no DC
because Lout carries ID} 670 -175 0 0 0.25 0.25 {}
T {56 fingers of 2.5 um, L 0.2 um
shields the M1 drain from the
output swing, gm2/gds2 above 20} 540 40 0 0 0.25 0.25 {}
N 40 -200 120 -200 {lab=vdd}
N 120 -200 320 -200 {lab=vdd}
N 320 -200 520 -200 {lab=vdd}
N 120 -200 120 -150 {lab=vdd}
N 320 -200 320 -150 {lab=vdd}
N 520 -200 520 -150 {lab=vdd}
N 40 -40 120 -40 {lab=vss}
N 120 -40 320 -40 {lab=vss}
N 120 -90 120 -40 {lab=vss}
N 320 -90 320 -40 {lab=vss}
N 520 -90 520 -60 {lab=drain2}
N 520 -60 520 -30 {lab=drain2}
N 520 -60 760 -60 {lab=drain2}
N 400 0 480 0 {lab=vcas}
N 520 30 520 80 {lab=source2}
N 400 80 520 80 {lab=source2}
N 520 0 640 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.2u
w=140u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=Rdamp
w=2e-6
l=18.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=Cdec1
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -120 0 0 {name=Cdec2
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {iopin.sym} 400 80 0 1 {name=p1 lab=source2}
C {iopin.sym} 760 -60 0 0 {name=p2 lab=drain2}
C {ipin.sym} 400 0 0 0 {name=p3 lab=vcas}
C {iopin.sym} 40 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 -40 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 640 0 2 0 {name=p6 sig_type=std_logic lab=vss}
