v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=drain2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=rfout dir=inout}
T {drain2} -75 -6 0 0 0.2 0.2 {}
T {rfout} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {}
