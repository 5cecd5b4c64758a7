v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=avdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 -100 -30 -80 -30 {}
T {avdd} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {inp} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {inn} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
T {@symname} -75 -75 0 0 0.2 0.2 {}
T {@name} -75 55 0 0 0.2 0.2 {}
