v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* veslo_buf.sym   AC-coupled lv follower buffer symbol
* ---------------------------------------------------------------------------
}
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
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tank_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tank_n dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {tank_p} -75 -66 0 0 0.2 0.2 {}
T {tank_n} -75 -26 0 0 0.2 0.2 {}
T {out_p} 75 -66 0 1 0.2 0.2 {}
T {out_n} 75 -26 0 1 0.2 0.2 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {@symname} 10 -118 0 0 0.25 0.25 {}
T {@name} -40 84 0 0 0.2 0.2 {}
