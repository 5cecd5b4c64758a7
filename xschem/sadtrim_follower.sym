v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 97.5 -12.5 102.5 -7.5 {name=iref dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gate dir=in}
B 5 97.5 7.5 102.5 12.5 {name=fb dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {gate} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vss} -75 4 0 0 0.2 0.2 {}
L 4 100 -10 80 -10 {}
T {iref} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
T {fb} 75 4 0 1 0.2 0.2 {}
T {@symname} -75 -55 0 0 0.2 0.2 {}
T {@name} -75 35 0 0 0.2 0.2 {}
