v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=avdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=outp dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=outn dir=inout}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
