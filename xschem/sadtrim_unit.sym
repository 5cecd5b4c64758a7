v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 0 -40 0 -20 {}
L 4 -40 0 -20 0 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=d dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=vbn dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -18 -5 0 0 0.15 0.15 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
