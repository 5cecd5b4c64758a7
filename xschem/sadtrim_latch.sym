v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100.0 -60.0 100.0 -60.0 100.0 100.0 -100.0 100.0 -100.0 -60.0 {}
L 4 -60.0 -80.0 -60.0 -60.0 {}
T {avdd} -70.0 -58.0 0 0 0.2 0.2 {}
L 4 0 100.0 0 120.0 {}
T {vss} -10 84.0 0 0 0.2 0.2 {}
L 4 20.0 -80.0 20.0 -60.0 {}
T {vl} 10.0 -58.0 0 0 0.2 0.2 {}
L 4 -120.0 -40.0 -100.0 -40.0 {}
T {ck} -95.0 -46.0 0 0 0.2 0.2 {}
L 4 -120.0 0.0 -100.0 0.0 {}
T {ckb} -95.0 -6.0 0 0 0.2 0.2 {}
L 4 -120.0 40.0 -100.0 40.0 {}
T {d} -95.0 34.0 0 0 0.2 0.2 {}
L 4 -120.0 80.0 -100.0 80.0 {}
T {clr} -95.0 74.0 0 0 0.2 0.2 {}
L 4 100.0 -40.0 120.0 -40.0 {}
T {on} 95.0 -46.0 0 1 0.2 0.2 {}
L 4 100.0 0.0 120.0 0.0 {}
T {onb} 95.0 -6.0 0 1 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=avdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vl dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ck dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=ckb dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=d dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=clr dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=on dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=onb dir=out}
T {@symname} -95.0 105.0 0 0 0.25 0.25 {}
T {@name} -95.0 -105.0 0 0 0.25 0.25 {}
