v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in pinnumber=2}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=phi dir=in pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=phid dir=in pinnumber=6}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in pinnumber=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=9}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {inp} -75 -64 0 0 0.2 0.2 {}
T {inn} -75 -44 0 0 0.2 0.2 {}
T {outp} 75 -64 0 1 0.2 0.2 {}
T {outn} 75 -44 0 1 0.2 0.2 {}
T {phi} -75 -4 0 0 0.2 0.2 {}
T {phid} -75 16 0 0 0.2 0.2 {}
T {ibias} -75 56 0 0 0.2 0.2 {}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -10 63 0 0 0.2 0.2 {}
