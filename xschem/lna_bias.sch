v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias with power-down} 40 -500 0 0 0.4 0.4 {}
T {transmission gate, passes ibias
while en is high, PMOS twice
the NMOS width} 440 -450 0 0 0.25 0.25 {}
T {inverter for enb
PMOS 2 um, NMOS 1 um} 40 70 0 0 0.25 0.25 {}
T {one finger of M1
mirror ratio 1:82} 470 -50 0 0 0.25 0.25 {}
T {1 um, holds M1
off when disabled} 710 -50 0 0 0.25 0.25 {}
T {25.8 x 25.8 um, 1.0 pF
shunts M3 and switch
noise ahead of the feed} 935 -55 0 0 0.25 0.25 {}
T {1 x 6.66 um, about 10 kohm
isolates the bias at RF
from the input loop} 1180 -310 0 0 0.25 0.25 {}
N 40 -120 140 -120 {lab=en}
N 140 -200 160 -200 {lab=en}
N 140 -40 160 -40 {lab=en}
N 140 -200 140 -120 {lab=en}
N 140 -120 140 -40 {lab=en}
N 200 -170 200 -120 {lab=enb}
N 200 -120 200 -70 {lab=enb}
N 200 -120 260 -120 {lab=enb}
N 40 -280 200 -280 {lab=vdd}
N 200 -280 200 -230 {lab=vdd}
N 200 -200 280 -200 {lab=vdd}
N 200 -40 280 -40 {lab=vss}
N 200 -10 200 40 {lab=vss}
N 40 40 200 40 {lab=vss}
N 200 40 460 40 {lab=vss}
N 460 40 700 40 {lab=vss}
N 700 40 920 40 {lab=vss}
N 340 -360 460 -360 {lab=ibias}
N 460 -360 740 -360 {lab=ibias}
N 460 -360 460 -310 {lab=ibias}
N 740 -360 740 -310 {lab=ibias}
N 380 -280 420 -280 {lab=en}
N 460 -280 540 -280 {lab=vss}
N 780 -280 820 -280 {lab=enb}
N 640 -280 740 -280 {lab=vdd}
N 460 -250 460 -200 {lab=vb}
N 740 -250 740 -200 {lab=vb}
N 460 -200 700 -200 {lab=vb}
N 700 -200 740 -200 {lab=vb}
N 740 -200 920 -200 {lab=vb}
N 920 -200 1160 -200 {lab=vb}
N 460 -200 460 -160 {lab=vb}
N 460 -160 460 -130 {lab=vb}
N 400 -160 460 -160 {lab=vb}
N 400 -160 400 -100 {lab=vb}
N 400 -100 420 -100 {lab=vb}
N 460 -70 460 40 {lab=vss}
N 460 -100 540 -100 {lab=vss}
N 700 -200 700 -130 {lab=vb}
N 620 -100 660 -100 {lab=enb}
N 700 -70 700 40 {lab=vss}
N 700 -100 780 -100 {lab=vss}
N 920 -200 920 -130 {lab=vb}
N 920 -70 920 40 {lab=vss}
N 1160 -200 1160 -170 {lab=vb}
N 1160 -110 1160 -60 {lab=g1}
N 1160 -60 1280 -60 {lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=Minvp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -40 0 0 {name=Minvn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -280 0 0 {name=Mswn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -280 0 1 {name=Mswp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=M3
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=Mpd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=Cvb
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1160 -140 0 0 {name=Rfeed
w=1e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {ipin.sym} 340 -360 0 0 {name=p1 lab=ibias}
C {ipin.sym} 40 -120 0 0 {name=p2 lab=en}
C {opin.sym} 1280 -60 0 0 {name=p3 lab=g1}
C {iopin.sym} 40 -280 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 40 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 260 -120 2 0 {name=p6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 -200 2 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -40 2 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -280 0 0 {name=p9 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 -280 2 0 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -280 2 0 {name=p11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 -280 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 2 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=p14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 780 -100 2 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -200 0 0 {name=p16 sig_type=std_logic lab=vb}
