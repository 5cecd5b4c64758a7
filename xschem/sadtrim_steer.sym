v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=outp dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=outn dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=on dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=onb dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbc dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=src dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {weight=@weight} -35 10 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
