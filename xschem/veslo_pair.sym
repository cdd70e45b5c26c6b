v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 -80 60 -100 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tank_p dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=tank_n dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g_p dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=g_n dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vctrl dir=in}
B 5 97.5 17.5 102.5 22.5 {name=rep dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {tank_p} -75 -64 0 0 0.2 0.2 {}
T {tank_n} 75 -64 0 1 0.2 0.2 {}
T {g_p} -75 -24 0 0 0.2 0.2 {}
T {g_n} 75 -24 0 1 0.2 0.2 {}
T {vctrl} -75 16 0 0 0.2 0.2 {}
T {rep} 75 16 0 1 0.2 0.2 {}
T {vss} -75 56 0 0 0.2 0.2 {}
T {@symname} -40 -124 0 0 0.25 0.25 {}
T {@name} -40 104 0 0 0.2 0.2 {}
