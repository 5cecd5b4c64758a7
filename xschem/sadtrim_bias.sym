v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=avdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vbc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vl dir=out}
T {@symname} -55 -55 0 0 0.15 0.15 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
