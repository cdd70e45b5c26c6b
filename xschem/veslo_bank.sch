v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {veslo_bank   Fixed tank MIM and 5-bit switched MIM bank} -900 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -920 -440 0 0 {name=p1 lab=tank_p sim_pinnumber=1}
C {devices/iopin.sym} -920 -400 0 0 {name=p2 lab=tank_n sim_pinnumber=2}
C {devices/ipin.sym} -920 -360 0 0 {name=p3 lab=code0 sim_pinnumber=3}
C {devices/ipin.sym} -920 -320 0 0 {name=p4 lab=code1 sim_pinnumber=4}
C {devices/ipin.sym} -920 -280 0 0 {name=p5 lab=code2 sim_pinnumber=5}
C {devices/ipin.sym} -920 -240 0 0 {name=p6 lab=code3 sim_pinnumber=6}
C {devices/ipin.sym} -920 -200 0 0 {name=p7 lab=code4 sim_pinnumber=7}
C {devices/iopin.sym} -920 -160 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -920 -120 0 0 {name=p9 lab=vss sim_pinnumber=9}
T {Fixed tank MIM} -640 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -600 -380 0 0 {name=CFp
model=cap_cmim
w=12.3u
l=12.3u
m=1
spiceprefix=X}
N -600 -410 -600 -430 {lab=tank_n}
C {devices/lab_pin.sym} -600 -430 1 0 {name=l1 sig_type=std_logic lab=tank_n}
N -600 -350 -600 -330 {lab=tank_p}
C {devices/lab_pin.sym} -600 -330 3 0 {name=l2 sig_type=std_logic lab=tank_p}
C {sg13g2_pr/cap_cmim.sym} -480 -380 0 0 {name=CFn
model=cap_cmim
w=12.3u
l=12.3u
m=1
spiceprefix=X}
N -480 -410 -480 -430 {lab=tank_p}
C {devices/lab_pin.sym} -480 -430 1 0 {name=l3 sig_type=std_logic lab=tank_p}
N -480 -350 -480 -330 {lab=tank_n}
C {devices/lab_pin.sym} -480 -330 3 0 {name=l4 sig_type=std_logic lab=tank_n}
T {2 x 258 fF, centres code 16 with the drawn pair} -640 -300 0 0 0.25 0.25 {}
T {Bit 0, 1 unit} -260 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -200 -420 2 0 {name=CP0
model=cap_cmim
w=7.35u
l=7.35u
m=1
spiceprefix=X}
N -200 -450 -200 -470 {lab=tank_p}
C {devices/lab_pin.sym} -200 -470 1 0 {name=l5 sig_type=std_logic lab=tank_p}
N -200 -390 -200 -330 {lab=a0}
N -200 -360 -240 -360 {lab=a0}
C {devices/lab_pin.sym} -240 -360 0 0 {name=l6 sig_type=std_logic lab=a0}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -300 0 0 {name=MS0
l=0.45u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -240 -300 -300 -300 {lab=gate0}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l7 sig_type=std_logic lab=gate0}
N -200 -300 -160 -300 {lab=vss}
C {devices/lab_pin.sym} -160 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
N -200 -270 -200 -210 {lab=b0}
N -200 -240 -240 -240 {lab=b0}
C {devices/lab_pin.sym} -240 -240 0 0 {name=l9 sig_type=std_logic lab=b0}
C {sg13g2_pr/cap_cmim.sym} -200 -180 0 0 {name=CN0
model=cap_cmim
w=7.35u
l=7.35u
m=1
spiceprefix=X}
N -200 -150 -200 -130 {lab=tank_n}
C {devices/lab_pin.sym} -200 -130 3 0 {name=l10 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RP0
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 -330 0 -350 {lab=a0}
C {devices/lab_pin.sym} 0 -350 1 0 {name=l11 sig_type=std_logic lab=a0}
N 0 -270 0 -250 {lab=bias0}
C {devices/lab_pin.sym} 0 -250 3 0 {name=l12 sig_type=std_logic lab=bias0}
C {sg13g2_pr/rppd.sym} 120 -300 0 0 {name=RN0
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 120 -330 120 -350 {lab=b0}
C {devices/lab_pin.sym} 120 -350 1 0 {name=l13 sig_type=std_logic lab=b0}
N 120 -270 120 -250 {lab=bias0}
C {devices/lab_pin.sym} 120 -250 3 0 {name=l14 sig_type=std_logic lab=bias0}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -20 0 0 {name=MP10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 0 {name=MN10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -200 -50 -200 -70 {lab=vdd}
C {devices/lab_pin.sym} -200 -70 1 0 {name=l15 sig_type=std_logic lab=vdd}
N -200 -20 -180 -20 {lab=vdd}
C {devices/lab_pin.sym} -180 -20 2 0 {name=l16 sig_type=std_logic lab=vdd}
N -200 110 -200 130 {lab=vss}
C {devices/lab_pin.sym} -200 130 3 0 {name=l17 sig_type=std_logic lab=vss}
N -200 80 -180 80 {lab=vss}
C {devices/lab_pin.sym} -180 80 2 0 {name=l18 sig_type=std_logic lab=vss}
N -200 10 -200 50 {lab=bias0}
N -240 -20 -240 80 {lab=code0}
N -240 30 -260 30 {lab=code0}
C {devices/lab_pin.sym} -260 30 0 0 {name=l19 sig_type=std_logic lab=code0}
N -200 30 -160 30 {lab=bias0}
C {devices/lab_pin.sym} -160 30 2 0 {name=l20 sig_type=std_logic lab=bias0}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -20 0 0 {name=MP20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 80 0 0 {name=MN20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 40 -50 40 -70 {lab=gate_supply}
C {devices/lab_pin.sym} 40 -70 1 0 {name=l21 sig_type=std_logic lab=gate_supply}
N 40 -20 60 -20 {lab=vdd}
C {devices/lab_pin.sym} 60 -20 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 40 110 40 130 {lab=vss}
C {devices/lab_pin.sym} 40 130 3 0 {name=l23 sig_type=std_logic lab=vss}
N 40 80 60 80 {lab=vss}
C {devices/lab_pin.sym} 60 80 2 0 {name=l24 sig_type=std_logic lab=vss}
N 40 10 40 50 {lab=gate0}
N 0 -20 0 80 {lab=bias0}
N 0 30 -20 30 {lab=bias0}
C {devices/lab_pin.sym} -20 30 0 0 {name=l25 sig_type=std_logic lab=bias0}
N 40 30 80 30 {lab=gate0}
C {devices/lab_pin.sym} 80 30 2 0 {name=l26 sig_type=std_logic lab=gate0}
T {Bit 1, 2 units} 300 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 360 -420 2 0 {name=CP1
model=cap_cmim
w=7.35u
l=7.35u
m=2
spiceprefix=X}
N 360 -450 360 -470 {lab=tank_p}
C {devices/lab_pin.sym} 360 -470 1 0 {name=l27 sig_type=std_logic lab=tank_p}
N 360 -390 360 -330 {lab=a1}
N 360 -360 320 -360 {lab=a1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l28 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -300 0 0 {name=MS1[1:0]
l=0.45u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 320 -300 260 -300 {lab=gate1}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l29 sig_type=std_logic lab=gate1}
N 360 -300 400 -300 {lab=vss}
C {devices/lab_pin.sym} 400 -300 2 0 {name=l30 sig_type=std_logic lab=vss}
N 360 -270 360 -210 {lab=b1}
N 360 -240 320 -240 {lab=b1}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l31 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 360 -180 0 0 {name=CN1
model=cap_cmim
w=7.35u
l=7.35u
m=2
spiceprefix=X}
N 360 -150 360 -130 {lab=tank_n}
C {devices/lab_pin.sym} 360 -130 3 0 {name=l32 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=RP1
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 560 -330 560 -350 {lab=a1}
C {devices/lab_pin.sym} 560 -350 1 0 {name=l33 sig_type=std_logic lab=a1}
N 560 -270 560 -250 {lab=bias1}
C {devices/lab_pin.sym} 560 -250 3 0 {name=l34 sig_type=std_logic lab=bias1}
C {sg13g2_pr/rppd.sym} 680 -300 0 0 {name=RN1
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 680 -330 680 -350 {lab=b1}
C {devices/lab_pin.sym} 680 -350 1 0 {name=l35 sig_type=std_logic lab=b1}
N 680 -270 680 -250 {lab=bias1}
C {devices/lab_pin.sym} 680 -250 3 0 {name=l36 sig_type=std_logic lab=bias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -20 0 0 {name=MP11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 -50 360 -70 {lab=vdd}
C {devices/lab_pin.sym} 360 -70 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 360 -20 380 -20 {lab=vdd}
C {devices/lab_pin.sym} 380 -20 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 360 110 360 130 {lab=vss}
C {devices/lab_pin.sym} 360 130 3 0 {name=l39 sig_type=std_logic lab=vss}
N 360 80 380 80 {lab=vss}
C {devices/lab_pin.sym} 380 80 2 0 {name=l40 sig_type=std_logic lab=vss}
N 360 10 360 50 {lab=bias1}
N 320 -20 320 80 {lab=code1}
N 320 30 300 30 {lab=code1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l41 sig_type=std_logic lab=code1}
N 360 30 400 30 {lab=bias1}
C {devices/lab_pin.sym} 400 30 2 0 {name=l42 sig_type=std_logic lab=bias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -20 0 0 {name=MP21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 80 0 0 {name=MN21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 600 -50 600 -70 {lab=gate_supply}
C {devices/lab_pin.sym} 600 -70 1 0 {name=l43 sig_type=std_logic lab=gate_supply}
N 600 -20 620 -20 {lab=vdd}
C {devices/lab_pin.sym} 620 -20 2 0 {name=l44 sig_type=std_logic lab=vdd}
N 600 110 600 130 {lab=vss}
C {devices/lab_pin.sym} 600 130 3 0 {name=l45 sig_type=std_logic lab=vss}
N 600 80 620 80 {lab=vss}
C {devices/lab_pin.sym} 620 80 2 0 {name=l46 sig_type=std_logic lab=vss}
N 600 10 600 50 {lab=gate1}
N 560 -20 560 80 {lab=bias1}
N 560 30 540 30 {lab=bias1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l47 sig_type=std_logic lab=bias1}
N 600 30 640 30 {lab=gate1}
C {devices/lab_pin.sym} 640 30 2 0 {name=l48 sig_type=std_logic lab=gate1}
T {Bit 2, 4 units} 860 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 920 -420 2 0 {name=CP2
model=cap_cmim
w=7.35u
l=7.35u
m=4
spiceprefix=X}
N 920 -450 920 -470 {lab=tank_p}
C {devices/lab_pin.sym} 920 -470 1 0 {name=l49 sig_type=std_logic lab=tank_p}
N 920 -390 920 -330 {lab=a2}
N 920 -360 880 -360 {lab=a2}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l50 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MS2[3:0]
l=0.45u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 880 -300 820 -300 {lab=gate2}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l51 sig_type=std_logic lab=gate2}
N 920 -300 960 -300 {lab=vss}
C {devices/lab_pin.sym} 960 -300 2 0 {name=l52 sig_type=std_logic lab=vss}
N 920 -270 920 -210 {lab=b2}
N 920 -240 880 -240 {lab=b2}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l53 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 920 -180 0 0 {name=CN2
model=cap_cmim
w=7.35u
l=7.35u
m=4
spiceprefix=X}
N 920 -150 920 -130 {lab=tank_n}
C {devices/lab_pin.sym} 920 -130 3 0 {name=l54 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=RP2
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1120 -330 1120 -350 {lab=a2}
C {devices/lab_pin.sym} 1120 -350 1 0 {name=l55 sig_type=std_logic lab=a2}
N 1120 -270 1120 -250 {lab=bias2}
C {devices/lab_pin.sym} 1120 -250 3 0 {name=l56 sig_type=std_logic lab=bias2}
C {sg13g2_pr/rppd.sym} 1240 -300 0 0 {name=RN2
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1240 -330 1240 -350 {lab=b2}
C {devices/lab_pin.sym} 1240 -350 1 0 {name=l57 sig_type=std_logic lab=b2}
N 1240 -270 1240 -250 {lab=bias2}
C {devices/lab_pin.sym} 1240 -250 3 0 {name=l58 sig_type=std_logic lab=bias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -20 0 0 {name=MP12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 -50 920 -70 {lab=vdd}
C {devices/lab_pin.sym} 920 -70 1 0 {name=l59 sig_type=std_logic lab=vdd}
N 920 -20 940 -20 {lab=vdd}
C {devices/lab_pin.sym} 940 -20 2 0 {name=l60 sig_type=std_logic lab=vdd}
N 920 110 920 130 {lab=vss}
C {devices/lab_pin.sym} 920 130 3 0 {name=l61 sig_type=std_logic lab=vss}
N 920 80 940 80 {lab=vss}
C {devices/lab_pin.sym} 940 80 2 0 {name=l62 sig_type=std_logic lab=vss}
N 920 10 920 50 {lab=bias2}
N 880 -20 880 80 {lab=code2}
N 880 30 860 30 {lab=code2}
C {devices/lab_pin.sym} 860 30 0 0 {name=l63 sig_type=std_logic lab=code2}
N 920 30 960 30 {lab=bias2}
C {devices/lab_pin.sym} 960 30 2 0 {name=l64 sig_type=std_logic lab=bias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -20 0 0 {name=MP22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 80 0 0 {name=MN22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1160 -50 1160 -70 {lab=gate_supply}
C {devices/lab_pin.sym} 1160 -70 1 0 {name=l65 sig_type=std_logic lab=gate_supply}
N 1160 -20 1180 -20 {lab=vdd}
C {devices/lab_pin.sym} 1180 -20 2 0 {name=l66 sig_type=std_logic lab=vdd}
N 1160 110 1160 130 {lab=vss}
C {devices/lab_pin.sym} 1160 130 3 0 {name=l67 sig_type=std_logic lab=vss}
N 1160 80 1180 80 {lab=vss}
C {devices/lab_pin.sym} 1180 80 2 0 {name=l68 sig_type=std_logic lab=vss}
N 1160 10 1160 50 {lab=gate2}
N 1120 -20 1120 80 {lab=bias2}
N 1120 30 1100 30 {lab=bias2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l69 sig_type=std_logic lab=bias2}
N 1160 30 1200 30 {lab=gate2}
C {devices/lab_pin.sym} 1200 30 2 0 {name=l70 sig_type=std_logic lab=gate2}
T {Bit 3, 8 units} 1420 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -420 2 0 {name=CP3
model=cap_cmim
w=7.35u
l=7.35u
m=8
spiceprefix=X}
N 1480 -450 1480 -470 {lab=tank_p}
C {devices/lab_pin.sym} 1480 -470 1 0 {name=l71 sig_type=std_logic lab=tank_p}
N 1480 -390 1480 -330 {lab=a3}
N 1480 -360 1440 -360 {lab=a3}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=l72 sig_type=std_logic lab=a3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -300 0 0 {name=MS3[7:0]
l=0.45u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1440 -300 1380 -300 {lab=gate3}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l73 sig_type=std_logic lab=gate3}
N 1480 -300 1520 -300 {lab=vss}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l74 sig_type=std_logic lab=vss}
N 1480 -270 1480 -210 {lab=b3}
N 1480 -240 1440 -240 {lab=b3}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=l75 sig_type=std_logic lab=b3}
C {sg13g2_pr/cap_cmim.sym} 1480 -180 0 0 {name=CN3
model=cap_cmim
w=7.35u
l=7.35u
m=8
spiceprefix=X}
N 1480 -150 1480 -130 {lab=tank_n}
C {devices/lab_pin.sym} 1480 -130 3 0 {name=l76 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/rppd.sym} 1680 -300 0 0 {name=RP3
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1680 -330 1680 -350 {lab=a3}
C {devices/lab_pin.sym} 1680 -350 1 0 {name=l77 sig_type=std_logic lab=a3}
N 1680 -270 1680 -250 {lab=bias3}
C {devices/lab_pin.sym} 1680 -250 3 0 {name=l78 sig_type=std_logic lab=bias3}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RN3
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1800 -330 1800 -350 {lab=b3}
C {devices/lab_pin.sym} 1800 -350 1 0 {name=l79 sig_type=std_logic lab=b3}
N 1800 -270 1800 -250 {lab=bias3}
C {devices/lab_pin.sym} 1800 -250 3 0 {name=l80 sig_type=std_logic lab=bias3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -20 0 0 {name=MP13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 80 0 0 {name=MN13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1480 -50 1480 -70 {lab=vdd}
C {devices/lab_pin.sym} 1480 -70 1 0 {name=l81 sig_type=std_logic lab=vdd}
N 1480 -20 1500 -20 {lab=vdd}
C {devices/lab_pin.sym} 1500 -20 2 0 {name=l82 sig_type=std_logic lab=vdd}
N 1480 110 1480 130 {lab=vss}
C {devices/lab_pin.sym} 1480 130 3 0 {name=l83 sig_type=std_logic lab=vss}
N 1480 80 1500 80 {lab=vss}
C {devices/lab_pin.sym} 1500 80 2 0 {name=l84 sig_type=std_logic lab=vss}
N 1480 10 1480 50 {lab=bias3}
N 1440 -20 1440 80 {lab=code3}
N 1440 30 1420 30 {lab=code3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l85 sig_type=std_logic lab=code3}
N 1480 30 1520 30 {lab=bias3}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l86 sig_type=std_logic lab=bias3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -20 0 0 {name=MP23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=MN23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1720 -50 1720 -70 {lab=gate_supply}
C {devices/lab_pin.sym} 1720 -70 1 0 {name=l87 sig_type=std_logic lab=gate_supply}
N 1720 -20 1740 -20 {lab=vdd}
C {devices/lab_pin.sym} 1740 -20 2 0 {name=l88 sig_type=std_logic lab=vdd}
N 1720 110 1720 130 {lab=vss}
C {devices/lab_pin.sym} 1720 130 3 0 {name=l89 sig_type=std_logic lab=vss}
N 1720 80 1740 80 {lab=vss}
C {devices/lab_pin.sym} 1740 80 2 0 {name=l90 sig_type=std_logic lab=vss}
N 1720 10 1720 50 {lab=gate3}
N 1680 -20 1680 80 {lab=bias3}
N 1680 30 1660 30 {lab=bias3}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l91 sig_type=std_logic lab=bias3}
N 1720 30 1760 30 {lab=gate3}
C {devices/lab_pin.sym} 1760 30 2 0 {name=l92 sig_type=std_logic lab=gate3}
T {Bit 4, 16 units} 1980 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2040 -420 2 0 {name=CP4
model=cap_cmim
w=7.35u
l=7.35u
m=16
spiceprefix=X}
N 2040 -450 2040 -470 {lab=tank_p}
C {devices/lab_pin.sym} 2040 -470 1 0 {name=l93 sig_type=std_logic lab=tank_p}
N 2040 -390 2040 -330 {lab=a4}
N 2040 -360 2000 -360 {lab=a4}
C {devices/lab_pin.sym} 2000 -360 0 0 {name=l94 sig_type=std_logic lab=a4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -300 0 0 {name=MS4[15:0]
l=0.45u
w=78u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2000 -300 1940 -300 {lab=gate4}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l95 sig_type=std_logic lab=gate4}
N 2040 -300 2080 -300 {lab=vss}
C {devices/lab_pin.sym} 2080 -300 2 0 {name=l96 sig_type=std_logic lab=vss}
N 2040 -270 2040 -210 {lab=b4}
N 2040 -240 2000 -240 {lab=b4}
C {devices/lab_pin.sym} 2000 -240 0 0 {name=l97 sig_type=std_logic lab=b4}
C {sg13g2_pr/cap_cmim.sym} 2040 -180 0 0 {name=CN4
model=cap_cmim
w=7.35u
l=7.35u
m=16
spiceprefix=X}
N 2040 -150 2040 -130 {lab=tank_n}
C {devices/lab_pin.sym} 2040 -130 3 0 {name=l98 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/rppd.sym} 2240 -300 0 0 {name=RP4
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2240 -330 2240 -350 {lab=a4}
C {devices/lab_pin.sym} 2240 -350 1 0 {name=l99 sig_type=std_logic lab=a4}
N 2240 -270 2240 -250 {lab=bias4}
C {devices/lab_pin.sym} 2240 -250 3 0 {name=l100 sig_type=std_logic lab=bias4}
C {sg13g2_pr/rppd.sym} 2360 -300 0 0 {name=RN4
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2360 -330 2360 -350 {lab=b4}
C {devices/lab_pin.sym} 2360 -350 1 0 {name=l101 sig_type=std_logic lab=b4}
N 2360 -270 2360 -250 {lab=bias4}
C {devices/lab_pin.sym} 2360 -250 3 0 {name=l102 sig_type=std_logic lab=bias4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -20 0 0 {name=MP14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 80 0 0 {name=MN14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2040 -50 2040 -70 {lab=vdd}
C {devices/lab_pin.sym} 2040 -70 1 0 {name=l103 sig_type=std_logic lab=vdd}
N 2040 -20 2060 -20 {lab=vdd}
C {devices/lab_pin.sym} 2060 -20 2 0 {name=l104 sig_type=std_logic lab=vdd}
N 2040 110 2040 130 {lab=vss}
C {devices/lab_pin.sym} 2040 130 3 0 {name=l105 sig_type=std_logic lab=vss}
N 2040 80 2060 80 {lab=vss}
C {devices/lab_pin.sym} 2060 80 2 0 {name=l106 sig_type=std_logic lab=vss}
N 2040 10 2040 50 {lab=bias4}
N 2000 -20 2000 80 {lab=code4}
N 2000 30 1980 30 {lab=code4}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l107 sig_type=std_logic lab=code4}
N 2040 30 2080 30 {lab=bias4}
C {devices/lab_pin.sym} 2080 30 2 0 {name=l108 sig_type=std_logic lab=bias4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -20 0 0 {name=MP24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 80 0 0 {name=MN24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2280 -50 2280 -70 {lab=gate_supply}
C {devices/lab_pin.sym} 2280 -70 1 0 {name=l109 sig_type=std_logic lab=gate_supply}
N 2280 -20 2300 -20 {lab=vdd}
C {devices/lab_pin.sym} 2300 -20 2 0 {name=l110 sig_type=std_logic lab=vdd}
N 2280 110 2280 130 {lab=vss}
C {devices/lab_pin.sym} 2280 130 3 0 {name=l111 sig_type=std_logic lab=vss}
N 2280 80 2300 80 {lab=vss}
C {devices/lab_pin.sym} 2300 80 2 0 {name=l112 sig_type=std_logic lab=vss}
N 2280 10 2280 50 {lab=gate4}
N 2240 -20 2240 80 {lab=bias4}
N 2240 30 2220 30 {lab=bias4}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l113 sig_type=std_logic lab=bias4}
N 2280 30 2320 30 {lab=gate4}
C {devices/lab_pin.sym} 2320 30 2 0 {name=l114 sig_type=std_logic lab=gate4}
T {Sizing} -760 200 0 0 0.25 0.25 {}
T {Unit MIM 7.35 x 7.35 um, 82 fF per side, repeated 2^k times so the steps stay binary. It sets a 30 fF step.} -760 240 0 0 0.25 0.25 {}
T {Unit switch 78 um in six 13 um fingers at 0.45 um, one instance per unit. An even finger count keeps Coff low, and six fingers fit a unit row on their side.} -760 270 0 0 0.25 0.25 {}
T {The switch is as wide as the on/off ratio allows once the layout's wiring is added, 3.18 at ff_hot when drawn. The bits' Q at code 31 is then 17 at ss_cold.} -760 300 0 0 0.25 0.25 {}
T {Bias rppd 0.5 x 70 um, about 30 kOhm, so the code-0 loss is far below the tank's.} -760 330 0 0 0.25 0.25 {}
T {Fixed MIM is two antiparallel halves so each tank side carries one bottom plate. It takes what the pair and wiring leave of 2.11 pF at code 16.} -760 360 0 0 0.25 0.25 {}
T {MIM bottom plates face the tanks, keeping their parasitic off a and b.} -760 390 0 0 0.25 0.25 {}
T {Polarity} -760 440 0 0 0.25 0.25 {}
T {An off bit holds a and b at vdd with the gate at vss. An on bit holds them at vss with the gate at gate_supply.} -760 480 0 0 0.25 0.25 {}
T {MP1 and MN1 drive bias, the complement of the code. MP2 and MN2 drive the gate from bias, MP2 from gate_supply.} -760 510 0 0 0.25 0.25 {}
T {The drivers are minimum size because gate and bias are differential virtual grounds.} -760 540 0 0 0.25 0.25 {}
T {1 x 78 um, ratio 3.8 at ss_cold} -180 -320 0 0 0.2 0.2 {}
T {1 x 82 fF, binary step} -170 -440 0 0 0.2 0.2 {}
T {1 x 82 fF, binary step} -170 -200 0 0 0.2 0.2 {}
T {2 x 78 um, ratio 3.8 at ss_cold} 380 -320 0 0 0.2 0.2 {}
T {2 x 82 fF, binary step} 390 -440 0 0 0.2 0.2 {}
T {2 x 82 fF, binary step} 390 -200 0 0 0.2 0.2 {}
T {4 x 78 um, ratio 3.8 at ss_cold} 940 -320 0 0 0.2 0.2 {}
T {4 x 82 fF, binary step} 950 -440 0 0 0.2 0.2 {}
T {4 x 82 fF, binary step} 950 -200 0 0 0.2 0.2 {}
T {8 x 78 um, ratio 3.8 at ss_cold} 1500 -320 0 0 0.2 0.2 {}
T {8 x 82 fF, binary step} 1510 -440 0 0 0.2 0.2 {}
T {8 x 82 fF, binary step} 1510 -200 0 0 0.2 0.2 {}
T {16 x 78 um, ratio 3.8 at ss_cold} 2060 -320 0 0 0.2 0.2 {}
T {16 x 82 fF, binary step} 2070 -440 0 0 0.2 0.2 {}
T {16 x 82 fF, binary step} 2070 -200 0 0 0.2 0.2 {}
T {Gate supply} 2700 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -460 0 0 {name=MR1
l=0.3u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2780 -490 2780 -510 {lab=vdd}
C {devices/lab_pin.sym} 2780 -510 1 0 {name=l115 sig_type=std_logic lab=vdd}
N 2780 -460 2800 -460 {lab=vdd}
C {devices/lab_pin.sym} 2800 -460 2 0 {name=l116 sig_type=std_logic lab=vdd}
N 2740 -460 2720 -460 {lab=control}
C {devices/lab_pin.sym} 2720 -460 0 0 {name=l117 sig_type=std_logic lab=control}
N 2780 -430 2780 -410 {lab=gate_supply}
C {devices/lab_pin.sym} 2780 -410 3 0 {name=l118 sig_type=std_logic lab=gate_supply}
T {pass, 10 mV drop at 1.08 V} 2810 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -460 0 0 {name=MR3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2980 -490 2980 -510 {lab=vdd}
C {devices/lab_pin.sym} 2980 -510 1 0 {name=l119 sig_type=std_logic lab=vdd}
N 2980 -460 3000 -460 {lab=vdd}
C {devices/lab_pin.sym} 3000 -460 2 0 {name=l120 sig_type=std_logic lab=vdd}
N 2940 -460 2920 -460 {lab=sense}
C {devices/lab_pin.sym} 2920 -460 0 0 {name=l121 sig_type=std_logic lab=sense}
N 2980 -430 2980 -410 {lab=sense}
C {devices/lab_pin.sym} 2980 -410 3 0 {name=l122 sig_type=std_logic lab=sense}
T {long 1:1 mirror of the sense current} 3010 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -460 0 0 {name=MR4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3180 -490 3180 -510 {lab=vdd}
C {devices/lab_pin.sym} 3180 -510 1 0 {name=l123 sig_type=std_logic lab=vdd}
N 3180 -460 3200 -460 {lab=vdd}
C {devices/lab_pin.sym} 3200 -460 2 0 {name=l124 sig_type=std_logic lab=vdd}
N 3140 -460 3120 -460 {lab=sense}
C {devices/lab_pin.sym} 3120 -460 0 0 {name=l125 sig_type=std_logic lab=sense}
N 3180 -430 3180 -410 {lab=control}
C {devices/lab_pin.sym} 3180 -410 3 0 {name=l126 sig_type=std_logic lab=control}
T {long 1:1 mirror of the sense current} 3210 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -260 0 0 {name=MR2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2980 -290 2980 -310 {lab=sense}
C {devices/lab_pin.sym} 2980 -310 1 0 {name=l127 sig_type=std_logic lab=sense}
N 2940 -260 2920 -260 {lab=gate_supply}
C {devices/lab_pin.sym} 2920 -260 0 0 {name=l128 sig_type=std_logic lab=gate_supply}
N 2980 -230 2980 -210 {lab=vss}
C {devices/lab_pin.sym} 2980 -210 3 0 {name=l129 sig_type=std_logic lab=vss}
N 2980 -260 3000 -260 {lab=vss}
C {devices/lab_pin.sym} 3000 -260 2 0 {name=l130 sig_type=std_logic lab=vss}
T {hv sense near its zero-TC current, sets the level} 3010 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -260 0 0 {name=MR6
l=12u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3180 -290 3180 -310 {lab=control}
C {devices/lab_pin.sym} 3180 -310 1 0 {name=l131 sig_type=std_logic lab=control}
N 3140 -260 3120 -260 {lab=reference}
C {devices/lab_pin.sym} 3120 -260 0 0 {name=l132 sig_type=std_logic lab=reference}
N 3180 -230 3180 -210 {lab=vss}
C {devices/lab_pin.sym} 3180 -210 3 0 {name=l133 sig_type=std_logic lab=vss}
N 3180 -260 3200 -260 {lab=vss}
C {devices/lab_pin.sym} 3200 -260 2 0 {name=l134 sig_type=std_logic lab=vss}
T {1 unit, a third of the chain current} 3210 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -260 0 0 {name=MR5[2:0]
l=12u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3380 -290 3380 -310 {lab=reference}
C {devices/lab_pin.sym} 3380 -310 1 0 {name=l135 sig_type=std_logic lab=reference}
N 3340 -260 3320 -260 {lab=reference}
C {devices/lab_pin.sym} 3320 -260 0 0 {name=l136 sig_type=std_logic lab=reference}
N 3380 -230 3380 -210 {lab=vss}
C {devices/lab_pin.sym} 3380 -210 3 0 {name=l137 sig_type=std_logic lab=vss}
N 3380 -260 3400 -260 {lab=vss}
C {devices/lab_pin.sym} 3400 -260 2 0 {name=l138 sig_type=std_logic lab=vss}
T {3 units, long so the drain level hardly counts} 3410 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3560 -460 0 0 {name=RR0
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3560 -490 3560 -510 {lab=gate_supply}
C {devices/lab_pin.sym} 3560 -510 1 0 {name=l139 sig_type=std_logic lab=gate_supply}
N 3560 -430 3560 -410 {lab=chain1}
C {devices/lab_pin.sym} 3560 -410 3 0 {name=l140 sig_type=std_logic lab=chain1}
C {sg13g2_pr/rppd.sym} 3680 -460 0 0 {name=RR1
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3680 -490 3680 -510 {lab=chain1}
C {devices/lab_pin.sym} 3680 -510 1 0 {name=l141 sig_type=std_logic lab=chain1}
N 3680 -430 3680 -410 {lab=chain2}
C {devices/lab_pin.sym} 3680 -410 3 0 {name=l142 sig_type=std_logic lab=chain2}
C {sg13g2_pr/rppd.sym} 3800 -460 0 0 {name=RR2
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3800 -490 3800 -510 {lab=chain2}
C {devices/lab_pin.sym} 3800 -510 1 0 {name=l143 sig_type=std_logic lab=chain2}
N 3800 -430 3800 -410 {lab=chain3}
C {devices/lab_pin.sym} 3800 -410 3 0 {name=l144 sig_type=std_logic lab=chain3}
C {sg13g2_pr/rppd.sym} 3920 -460 0 0 {name=RR3
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3920 -490 3920 -510 {lab=chain3}
C {devices/lab_pin.sym} 3920 -510 1 0 {name=l145 sig_type=std_logic lab=chain3}
N 3920 -430 3920 -410 {lab=chain4}
C {devices/lab_pin.sym} 3920 -410 3 0 {name=l146 sig_type=std_logic lab=chain4}
C {sg13g2_pr/rppd.sym} 4040 -460 0 0 {name=RR4
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 4040 -490 4040 -510 {lab=chain4}
C {devices/lab_pin.sym} 4040 -510 1 0 {name=l163 sig_type=std_logic lab=chain4}
N 4040 -430 4040 -410 {lab=chain5}
C {devices/lab_pin.sym} 4040 -410 3 0 {name=l164 sig_type=std_logic lab=chain5}
C {sg13g2_pr/rppd.sym} 4160 -460 0 0 {name=RR5
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 4160 -490 4160 -510 {lab=chain5}
C {devices/lab_pin.sym} 4160 -510 1 0 {name=l165 sig_type=std_logic lab=chain5}
N 4160 -430 4160 -410 {lab=reference}
C {devices/lab_pin.sym} 4160 -410 3 0 {name=l166 sig_type=std_logic lab=reference}
T {6 x 50 um, 3.6 uA at 1.08 V, which places ss near 1.08 V} 3540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -60 0 0 {name=MR7
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2780 -90 2780 -110 {lab=vdd}
C {devices/lab_pin.sym} 2780 -110 1 0 {name=l147 sig_type=std_logic lab=vdd}
N 2780 -60 2800 -60 {lab=vdd}
C {devices/lab_pin.sym} 2800 -60 2 0 {name=l148 sig_type=std_logic lab=vdd}
N 2740 -60 2720 -60 {lab=gate_supply}
C {devices/lab_pin.sym} 2720 -60 0 0 {name=l149 sig_type=std_logic lab=gate_supply}
N 2780 -30 2780 -10 {lab=start}
C {devices/lab_pin.sym} 2780 -10 3 0 {name=l150 sig_type=std_logic lab=start}
T {weak, leaks little with 0.24 V on it} 2810 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 60 0 0 {name=MR8
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2780 30 2780 10 {lab=start}
C {devices/lab_pin.sym} 2780 10 1 0 {name=l151 sig_type=std_logic lab=start}
N 2740 60 2720 60 {lab=gate_supply}
C {devices/lab_pin.sym} 2720 60 0 0 {name=l152 sig_type=std_logic lab=gate_supply}
N 2780 90 2780 110 {lab=vss}
C {devices/lab_pin.sym} 2780 110 3 0 {name=l153 sig_type=std_logic lab=vss}
N 2780 60 2800 60 {lab=vss}
C {devices/lab_pin.sym} 2800 60 2 0 {name=l154 sig_type=std_logic lab=vss}
T {small, holds start low} 2810 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 60 0 0 {name=MR9
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2980 30 2980 10 {lab=control}
C {devices/lab_pin.sym} 2980 10 1 0 {name=l155 sig_type=std_logic lab=control}
N 2940 60 2920 60 {lab=start}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l156 sig_type=std_logic lab=start}
N 2980 90 2980 110 {lab=vss}
C {devices/lab_pin.sym} 2980 110 3 0 {name=l157 sig_type=std_logic lab=vss}
N 2980 60 3000 60 {lab=vss}
C {devices/lab_pin.sym} 3000 60 2 0 {name=l158 sig_type=std_logic lab=vss}
T {small, turns the pass on from a dead supply} 3010 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3160 -60 0 0 {name=CR1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 3160 -90 3160 -110 {lab=control}
C {devices/lab_pin.sym} 3160 -110 1 0 {name=l159 sig_type=std_logic lab=control}
N 3160 -30 3160 -10 {lab=gate_supply}
C {devices/lab_pin.sym} 3160 -10 3 0 {name=l160 sig_type=std_logic lab=gate_supply}
T {150 fF Miller cap, damps the loop at code 0} 3190 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -60 0 0 {name=CR2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 3400 -90 3400 -110 {lab=gate_supply}
C {devices/lab_pin.sym} 3400 -110 1 0 {name=l161 sig_type=std_logic lab=gate_supply}
N 3400 -30 3400 -10 {lab=vss}
C {devices/lab_pin.sym} 3400 -10 3 0 {name=l162 sig_type=std_logic lab=vss}
T {0.6 pF, holds the supply at RF} 3430 -100 0 0 0.2 0.2 {}
T {The on-switch gates take gate_supply instead of vdd. The loop holds it where the hv sense current equals a third of the chain current, near 1.08 V at ss and 1.02 V at ff, so that Ron does not fall as vdd rises. Below that level the pass is fully on and gate_supply follows vdd.} 2700 200 0 0 0.2 0.2 {}
