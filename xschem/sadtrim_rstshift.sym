v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60.0 -40.0 60.0 -40.0 60.0 40.0 -60.0 40.0 -60.0 -40.0 {}
L 4 -20.0 -60.0 -20.0 -40.0 {}
T {avdd} -30.0 -38.0 0 0 0.2 0.2 {}
L 4 0 40.0 0 60.0 {}
T {vss} -10 24.0 0 0 0.2 0.2 {}
L 4 -80.0 -20.0 -60.0 -20.0 {}
T {rst_n} -55.0 -26.0 0 0 0.2 0.2 {}
L 4 60.0 -20.0 80.0 -20.0 {}
T {clr} 55.0 -26.0 0 1 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=avdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rst_n dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=clr dir=out}
T {@symname} -55.0 45.0 0 0 0.25 0.25 {}
T {@name} -55.0 -85.0 0 0 0.25 0.25 {}
