v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {veslo_pair   Switching pair and 1:8 replica with Cc and Rb} -900 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=tank_p sim_pinnumber=1}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=tank_n sim_pinnumber=2}
C {devices/iopin.sym} -900 -520 0 0 {name=p3 lab=g_p sim_pinnumber=3}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=g_n sim_pinnumber=4}
C {devices/ipin.sym} -900 -440 0 0 {name=p5 lab=vctrl sim_pinnumber=5}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=rep sim_pinnumber=6}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Switching pair, unit devices} -500 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -620 0 0 {name=MP[23:0]
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -440 -650 -440 -670 {lab=tank_p}
C {devices/lab_pin.sym} -440 -670 1 0 {name=l1 sig_type=std_logic lab=tank_p}
N -480 -620 -500 -620 {lab=g_p}
C {devices/lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=g_p}
N -440 -590 -440 -570 {lab=src}
C {devices/lab_pin.sym} -440 -570 3 0 {name=l3 sig_type=std_logic lab=src}
N -440 -620 -420 -620 {lab=vss}
C {devices/lab_pin.sym} -420 -620 2 0 {name=l4 sig_type=std_logic lab=vss}
T {24 units of 24 um per side, deep class-C for a flat alpha; one instance each splits the 35 ohm gate resistance} -400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -460 0 0 {name=MN[23:0]
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -440 -490 -440 -510 {lab=tank_n}
C {devices/lab_pin.sym} -440 -510 1 0 {name=l5 sig_type=std_logic lab=tank_n}
N -480 -460 -500 -460 {lab=g_n}
C {devices/lab_pin.sym} -500 -460 0 0 {name=l6 sig_type=std_logic lab=g_n}
N -440 -430 -440 -410 {lab=src}
C {devices/lab_pin.sym} -440 -410 3 0 {name=l7 sig_type=std_logic lab=src}
N -440 -460 -420 -460 {lab=vss}
C {devices/lab_pin.sym} -420 -460 2 0 {name=l8 sig_type=std_logic lab=vss}
T {mirror of MP, 8 um fingers} -400 -480 0 0 0.25 0.25 {}
T {Rs, unbypassed in the pulse path} 100 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 140 -620 0 0 {name=RS[7:0]
w=1.66u
l=56u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N 140 -650 140 -670 {lab=src}
C {devices/lab_pin.sym} 140 -670 1 0 {name=l9 sig_type=std_logic lab=src}
N 140 -590 140 -570 {lab=vss}
C {devices/lab_pin.sym} 140 -570 3 0 {name=l10 sig_type=std_logic lab=vss}
T {eight 240 ohm units give 30 ohm, m below 1 at ff and -40 C} 170 -630 0 0 0.25 0.25 {}
T {Replica, one eighth of the pair} -500 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -160 0 0 {name=MRP[2:0]
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -440 -190 -440 -210 {lab=rep}
C {devices/lab_pin.sym} -440 -210 1 0 {name=l11 sig_type=std_logic lab=rep}
N -480 -160 -500 -160 {lab=g_p}
C {devices/lab_pin.sym} -500 -160 0 0 {name=l12 sig_type=std_logic lab=g_p}
N -440 -130 -440 -110 {lab=srcr}
C {devices/lab_pin.sym} -440 -110 3 0 {name=l13 sig_type=std_logic lab=srcr}
N -440 -160 -420 -160 {lab=vss}
C {devices/lab_pin.sym} -420 -160 2 0 {name=l14 sig_type=std_logic lab=vss}
T {3 units per side, 1:8 exact by count} -400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -20 0 0 {name=MRN[2:0]
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -440 -50 -440 -70 {lab=rep}
C {devices/lab_pin.sym} -440 -70 1 0 {name=l15 sig_type=std_logic lab=rep}
N -480 -20 -500 -20 {lab=g_n}
C {devices/lab_pin.sym} -500 -20 0 0 {name=l16 sig_type=std_logic lab=g_n}
N -440 10 -440 30 {lab=srcr}
C {devices/lab_pin.sym} -440 30 3 0 {name=l17 sig_type=std_logic lab=srcr}
N -440 -20 -420 -20 {lab=vss}
C {devices/lab_pin.sym} -420 -20 2 0 {name=l18 sig_type=std_logic lab=vss}
T {3 units per side} -400 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 140 -160 0 0 {name=RSR
w=1.66u
l=56u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N 140 -190 140 -210 {lab=srcr}
C {devices/lab_pin.sym} 140 -210 1 0 {name=l19 sig_type=std_logic lab=srcr}
N 140 -130 140 -110 {lab=vss}
C {devices/lab_pin.sym} 140 -110 3 0 {name=l20 sig_type=std_logic lab=vss}
T {8 x Rs, one Rs unit} 170 -170 0 0 0.25 0.25 {}
T {Cc and Rb} -500 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -460 240 0 0 {name=CC1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -460 210 -460 190 {lab=g_p}
C {devices/lab_pin.sym} -460 190 1 0 {name=l21 sig_type=std_logic lab=g_p}
N -460 270 -460 290 {lab=tank_n}
C {devices/lab_pin.sym} -460 290 3 0 {name=l22 sig_type=std_logic lab=tank_n}
T {2 pF, gate swing 0.8 of the tank} -430 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -160 240 0 0 {name=CC2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -160 210 -160 190 {lab=g_n}
C {devices/lab_pin.sym} -160 190 1 0 {name=l23 sig_type=std_logic lab=g_n}
N -160 270 -160 290 {lab=tank_p}
C {devices/lab_pin.sym} -160 290 3 0 {name=l24 sig_type=std_logic lab=tank_p}
T {bottom plate on the tank} -130 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 140 240 0 0 {name=RB1
w=1u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 140 210 140 190 {lab=vctrl}
C {devices/lab_pin.sym} 140 190 1 0 {name=l25 sig_type=std_logic lab=vctrl}
N 140 270 140 290 {lab=g_p}
C {devices/lab_pin.sym} 140 290 3 0 {name=l26 sig_type=std_logic lab=g_p}
T {5 kohm, 2 % of the tank loss} 170 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 440 240 0 0 {name=RB2
w=1u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 440 210 440 190 {lab=vctrl}
C {devices/lab_pin.sym} 440 190 1 0 {name=l27 sig_type=std_logic lab=vctrl}
N 440 270 440 290 {lab=g_n}
C {devices/lab_pin.sym} 440 290 3 0 {name=l28 sig_type=std_logic lab=g_n}
T {5 kohm} 470 230 0 0 0.25 0.25 {}
