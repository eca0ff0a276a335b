v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate bias} -160 -250 0 0 0.4 0.4 {}
T {1 x 7.7 um, about 2 kohm
carries no DC, isolates
vcas from the supply} -40 -145 0 1 0.25 0.25 {}
T {52 x 52 um, 4.1 pF
holds the M2 gate at RF
ground up to 12 GHz
top plate on vcas over M2's gate,
bottom plate on vss} 130 40 0 0 0.25 0.25 {}
N 0 -180 0 -150 {lab=vdd}
N 0 -90 0 0 {lab=vcas}
N 0 0 0 30 {lab=vcas}
N 0 0 160 0 {lab=vcas}
N 0 90 0 120 {lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=Rcas
w=1e-6
l=7.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=Ccas
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {iopin.sym} 0 -180 0 1 {name=p1 lab=vdd}
C {opin.sym} 160 0 0 0 {name=p2 lab=vcas}
C {iopin.sym} 0 120 0 1 {name=p3 lab=vss}
