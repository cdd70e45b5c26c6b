v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -80 -80 -100 -80 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 0 -100 0 {}
L 4 -80 40 -100 40 {}
L 4 -80 80 -100 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=vctrl dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=rep dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=g_p dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=g_n dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=ibias dir=out}
T {vdd} -75 -84 0 0 0.2 0.2 {}
T {vss} -75 -44 0 0 0.2 0.2 {}
T {en} -75 -4 0 0 0.2 0.2 {}
T {iref} -75 36 0 0 0.2 0.2 {}
T {vctrl} 75 -84 0 1 0.2 0.2 {}
T {rep} 75 -44 0 1 0.2 0.2 {}
T {g_p} 75 -4 0 1 0.2 0.2 {}
T {g_n} 75 36 0 1 0.2 0.2 {}
T {ibias} -75 76 0 0 0.2 0.2 {}
T {@symname} -40 -144 0 0 0.25 0.25 {}
T {@name} -40 124 0 0 0.2 0.2 {}
