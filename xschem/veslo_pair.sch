v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/make_veslo_pair.py: edit that script, then run make schematics} -900 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=tank_p sim_pinnumber=1}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=tank_n sim_pinnumber=2}
C {devices/iopin.sym} -900 -520 0 0 {name=p3 lab=g_p sim_pinnumber=3}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=g_n sim_pinnumber=4}
C {devices/ipin.sym} -900 -440 0 0 {name=p5 lab=vctrl sim_pinnumber=5}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=rep sim_pinnumber=6}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Switching pair} -500 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -620 0 0 {name=M1
l=0.45u
w=192u
ng=24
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
T {8 um fingers, alpha 0.64 at 3 mA, wider loses more to gate power} -400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -620 0 0 {name=M2
l=0.45u
w=192u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -40 -650 -40 -670 {lab=tank_n}
C {devices/lab_pin.sym} -40 -670 1 0 {name=l5 sig_type=std_logic lab=tank_n}
N -80 -620 -100 -620 {lab=g_n}
C {devices/lab_pin.sym} -100 -620 0 0 {name=l6 sig_type=std_logic lab=g_n}
N -40 -590 -40 -570 {lab=src}
C {devices/lab_pin.sym} -40 -570 3 0 {name=l7 sig_type=std_logic lab=src}
N -40 -620 -20 -620 {lab=vss}
C {devices/lab_pin.sym} -20 -620 2 0 {name=l8 sig_type=std_logic lab=vss}
T {8 um fingers, alpha 0.64 at 3 mA, wider loses more to gate power} 0 -640 0 0 0.25 0.25 {}
T {Rs, eight 160 ohm units in parallel} -500 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} -460 -380 0 0 {name=RS1
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -460 -410 -460 -430 {lab=src}
C {devices/lab_pin.sym} -460 -430 1 0 {name=l9 sig_type=std_logic lab=src}
N -460 -350 -460 -330 {lab=vss}
C {devices/lab_pin.sym} -460 -330 3 0 {name=l10 sig_type=std_logic lab=vss}
T {20 ohm, m near 1} -430 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -390 -380 0 0 {name=RS2
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -390 -410 -390 -430 {lab=src}
C {devices/lab_pin.sym} -390 -430 1 0 {name=l11 sig_type=std_logic lab=src}
N -390 -350 -390 -330 {lab=vss}
C {devices/lab_pin.sym} -390 -330 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -320 -380 0 0 {name=RS3
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -320 -410 -320 -430 {lab=src}
C {devices/lab_pin.sym} -320 -430 1 0 {name=l13 sig_type=std_logic lab=src}
N -320 -350 -320 -330 {lab=vss}
C {devices/lab_pin.sym} -320 -330 3 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -250 -380 0 0 {name=RS4
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -250 -410 -250 -430 {lab=src}
C {devices/lab_pin.sym} -250 -430 1 0 {name=l15 sig_type=std_logic lab=src}
N -250 -350 -250 -330 {lab=vss}
C {devices/lab_pin.sym} -250 -330 3 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -180 -380 0 0 {name=RS5
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -180 -410 -180 -430 {lab=src}
C {devices/lab_pin.sym} -180 -430 1 0 {name=l17 sig_type=std_logic lab=src}
N -180 -350 -180 -330 {lab=vss}
C {devices/lab_pin.sym} -180 -330 3 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -110 -380 0 0 {name=RS6
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -110 -410 -110 -430 {lab=src}
C {devices/lab_pin.sym} -110 -430 1 0 {name=l19 sig_type=std_logic lab=src}
N -110 -350 -110 -330 {lab=vss}
C {devices/lab_pin.sym} -110 -330 3 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -40 -380 0 0 {name=RS7
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N -40 -410 -40 -430 {lab=src}
C {devices/lab_pin.sym} -40 -430 1 0 {name=l21 sig_type=std_logic lab=src}
N -40 -350 -40 -330 {lab=vss}
C {devices/lab_pin.sym} -40 -330 3 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 30 -380 0 0 {name=RS8
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N 30 -410 30 -430 {lab=src}
C {devices/lab_pin.sym} 30 -430 1 0 {name=l23 sig_type=std_logic lab=src}
N 30 -350 30 -330 {lab=vss}
C {devices/lab_pin.sym} 30 -330 3 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -380 0 0 {name=CS
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
N 160 -410 160 -430 {lab=src}
C {devices/lab_pin.sym} 160 -430 1 0 {name=l25 sig_type=std_logic lab=src}
N 160 -350 160 -330 {lab=vss}
C {devices/lab_pin.sym} 160 -330 3 0 {name=l26 sig_type=std_logic lab=vss}
T {8 pF, keeps Rs out of the RF path} 190 -390 0 0 0.25 0.25 {}
T {Replica 1:8} -500 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -100 0 0 {name=M3
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -440 -130 -440 -150 {lab=rep}
C {devices/lab_pin.sym} -440 -150 1 0 {name=l27 sig_type=std_logic lab=rep}
N -480 -100 -500 -100 {lab=g_p}
C {devices/lab_pin.sym} -500 -100 0 0 {name=l28 sig_type=std_logic lab=g_p}
N -440 -70 -440 -50 {lab=srcr}
C {devices/lab_pin.sym} -440 -50 3 0 {name=l29 sig_type=std_logic lab=srcr}
N -440 -100 -420 -100 {lab=vss}
C {devices/lab_pin.sym} -420 -100 2 0 {name=l30 sig_type=std_logic lab=vss}
T {one eighth of M1, same 8 um fingers} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -100 0 0 {name=M4
l=0.45u
w=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -40 -130 -40 -150 {lab=rep}
C {devices/lab_pin.sym} -40 -150 1 0 {name=l31 sig_type=std_logic lab=rep}
N -80 -100 -100 -100 {lab=g_n}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l32 sig_type=std_logic lab=g_n}
N -40 -70 -40 -50 {lab=srcr}
C {devices/lab_pin.sym} -40 -50 3 0 {name=l33 sig_type=std_logic lab=srcr}
N -40 -100 -20 -100 {lab=vss}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l34 sig_type=std_logic lab=vss}
T {one eighth of M1, same 8 um fingers} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 260 -100 0 0 {name=RSR
w=2u
l=45u
model=rsil
body=vss
b=0
m=1
spiceprefix=X}
N 260 -130 260 -150 {lab=srcr}
C {devices/lab_pin.sym} 260 -150 1 0 {name=l35 sig_type=std_logic lab=srcr}
N 260 -70 260 -50 {lab=vss}
C {devices/lab_pin.sym} 260 -50 3 0 {name=l36 sig_type=std_logic lab=vss}
T {8 x Rs, one unit} 290 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 -100 0 0 {name=CSR
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 420 -130 420 -150 {lab=srcr}
C {devices/lab_pin.sym} 420 -150 1 0 {name=l37 sig_type=std_logic lab=srcr}
N 420 -70 420 -50 {lab=vss}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l38 sig_type=std_logic lab=vss}
T {1 pF, CS over 8} 450 -110 0 0 0.25 0.25 {}
T {Cc and Rb} -500 60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -460 200 0 0 {name=CC1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -460 170 -460 150 {lab=g_p}
C {devices/lab_pin.sym} -460 150 1 0 {name=l39 sig_type=std_logic lab=g_p}
N -460 230 -460 250 {lab=tank_n}
C {devices/lab_pin.sym} -460 250 3 0 {name=l40 sig_type=std_logic lab=tank_n}
T {2 pF, coupling ratio 0.8} -430 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -160 200 0 0 {name=CC2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -160 170 -160 150 {lab=g_n}
C {devices/lab_pin.sym} -160 150 1 0 {name=l41 sig_type=std_logic lab=g_n}
N -160 230 -160 250 {lab=tank_p}
C {devices/lab_pin.sym} -160 250 3 0 {name=l42 sig_type=std_logic lab=tank_p}
T {bottom plate on the tank} -130 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 140 200 0 0 {name=RB1
w=1u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 140 170 140 150 {lab=vctrl}
C {devices/lab_pin.sym} 140 150 1 0 {name=l43 sig_type=std_logic lab=vctrl}
N 140 230 140 250 {lab=g_p}
C {devices/lab_pin.sym} 140 250 3 0 {name=l44 sig_type=std_logic lab=g_p}
T {5 kohm, gate node 12 ns} 170 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RB2
w=1u
l=19u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 440 170 440 150 {lab=vctrl}
C {devices/lab_pin.sym} 440 150 1 0 {name=l45 sig_type=std_logic lab=vctrl}
N 440 230 440 250 {lab=g_n}
C {devices/lab_pin.sym} 440 250 3 0 {name=l46 sig_type=std_logic lab=g_n}
T {2 % of the tank loss} 470 190 0 0 0.25 0.25 {}
