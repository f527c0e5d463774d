v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias2 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {ibias1} -75 14 0 0 0.2 0.2 {}
T {ibias2} -75 34 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vdd} -9 -76 0 0 0.2 0.2 {}
T {vss} -9 62 0 0 0.2 0.2 {}
