v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -80 -100 -100 -100 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 -80 60 -100 60 {}
L 4 -80 100 -100 100 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=tank_p dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=tank_n dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=code4 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {tank_p} -75 -104 0 0 0.2 0.2 {}
T {tank_n} 75 -104 0 1 0.2 0.2 {}
T {code0} -75 -64 0 0 0.2 0.2 {}
T {code1} -75 -24 0 0 0.2 0.2 {}
T {code2} -75 16 0 0 0.2 0.2 {}
T {code3} -75 56 0 0 0.2 0.2 {}
T {code4} -75 96 0 0 0.2 0.2 {}
T {vdd} 75 -64 0 1 0.2 0.2 {}
T {vss} 75 -24 0 1 0.2 0.2 {}
T {@symname} -40 -164 0 0 0.25 0.25 {}
T {@name} -40 144 0 0 0.2 0.2 {}
