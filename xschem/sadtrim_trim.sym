v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=iin dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim4 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=trim2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=trim0 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=out}
T {@symname} -55 -75 0 0 0.15 0.15 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
