v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {veslo_bias   Iref copy, replica fold, Cb and start-up} -900 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -900 -520 0 0 {name=p3 lab=en sim_pinnumber=3}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=vctrl sim_pinnumber=5}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=rep sim_pinnumber=6}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=g_p sim_pinnumber=7}
C {devices/iopin.sym} -900 -320 0 0 {name=p8 lab=g_n sim_pinnumber=8}
C {devices/opin.sym} -900 -280 0 0 {name=p9 lab=ibias sim_pinnumber=9}
T {Enable} -500 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -640 0 0 {name=MEP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 -610 -440 -590 {lab=enb}
C {devices/lab_pin.sym} -440 -590 3 0 {name=l1 sig_type=std_logic lab=enb}
N -480 -640 -500 -640 {lab=en}
C {devices/lab_pin.sym} -500 -640 0 0 {name=l2 sig_type=std_logic lab=en}
N -440 -670 -440 -690 {lab=vdd}
C {devices/lab_pin.sym} -440 -690 1 0 {name=l3 sig_type=std_logic lab=vdd}
N -440 -640 -420 -640 {lab=vdd}
C {devices/lab_pin.sym} -420 -640 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives gate loads only} -400 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -520 0 0 {name=MEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -440 -550 -440 -570 {lab=enb}
C {devices/lab_pin.sym} -440 -570 1 0 {name=l5 sig_type=std_logic lab=enb}
N -480 -520 -500 -520 {lab=en}
C {devices/lab_pin.sym} -500 -520 0 0 {name=l6 sig_type=std_logic lab=en}
N -440 -490 -440 -470 {lab=vss}
C {devices/lab_pin.sym} -440 -470 3 0 {name=l7 sig_type=std_logic lab=vss}
N -440 -520 -420 -520 {lab=vss}
C {devices/lab_pin.sym} -420 -520 2 0 {name=l8 sig_type=std_logic lab=vss}
T {Iref diode} -100 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -640 0 0 {name=MR
l=1u
w=640u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -40 -610 -40 -590 {lab=iref}
C {devices/lab_pin.sym} -40 -590 3 0 {name=l9 sig_type=std_logic lab=iref}
N -80 -640 -100 -640 {lab=nref}
C {devices/lab_pin.sym} -100 -640 0 0 {name=l10 sig_type=std_logic lab=nref}
N -40 -670 -40 -690 {lab=vdd}
C {devices/lab_pin.sym} -40 -690 1 0 {name=l11 sig_type=std_logic lab=vdd}
N -40 -640 -20 -640 {lab=vdd}
C {devices/lab_pin.sym} -20 -640 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 um long, so the copy holds at 0.17 V of headroom} 0 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -640 0 0 {name=MTP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 -610 360 -590 {lab=nref}
C {devices/lab_pin.sym} 360 -590 3 0 {name=l13 sig_type=std_logic lab=nref}
N 320 -640 300 -640 {lab=enb}
C {devices/lab_pin.sym} 300 -640 0 0 {name=l14 sig_type=std_logic lab=enb}
N 360 -670 360 -690 {lab=iref}
C {devices/lab_pin.sym} 360 -690 1 0 {name=l15 sig_type=std_logic lab=iref}
N 360 -640 380 -640 {lab=vdd}
C {devices/lab_pin.sym} 380 -640 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {transmission gate, so nref leaves the pin} 400 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -520 0 0 {name=MTN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 -550 360 -570 {lab=nref}
C {devices/lab_pin.sym} 360 -570 1 0 {name=l17 sig_type=std_logic lab=nref}
N 320 -520 300 -520 {lab=en}
C {devices/lab_pin.sym} 300 -520 0 0 {name=l18 sig_type=std_logic lab=en}
N 360 -490 360 -470 {lab=iref}
C {devices/lab_pin.sym} 360 -470 3 0 {name=l19 sig_type=std_logic lab=iref}
N 360 -520 380 -520 {lab=vss}
C {devices/lab_pin.sym} 380 -520 2 0 {name=l20 sig_type=std_logic lab=vss}
T {passes the low nref of ss_cold} 400 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -640 0 0 {name=MPU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 760 -610 760 -590 {lab=nref}
C {devices/lab_pin.sym} 760 -590 3 0 {name=l21 sig_type=std_logic lab=nref}
N 720 -640 700 -640 {lab=en}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l22 sig_type=std_logic lab=en}
N 760 -670 760 -690 {lab=vdd}
C {devices/lab_pin.sym} 760 -690 1 0 {name=l23 sig_type=std_logic lab=vdd}
N 760 -640 780 -640 {lab=vdd}
C {devices/lab_pin.sym} 780 -640 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {holds every mirror off while disabled} 800 -660 0 0 0.25 0.25 {}
T {Iref copy into Vctrl} -500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -260 0 0 {name=MC
l=1u
w=715.5u
ng=72
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 -230 -440 -210 {lab=vctrl}
C {devices/lab_pin.sym} -440 -210 3 0 {name=l100 sig_type=std_logic lab=vctrl}
N -480 -260 -500 -260 {lab=nref}
C {devices/lab_pin.sym} -500 -260 0 0 {name=l101 sig_type=std_logic lab=nref}
N -440 -290 -440 -310 {lab=vdd}
C {devices/lab_pin.sym} -440 -310 1 0 {name=l102 sig_type=std_logic lab=vdd}
N -440 -260 -420 -260 {lab=vdd}
C {devices/lab_pin.sym} -420 -260 2 0 {name=l103 sig_type=std_logic lab=vdd}
T {flat three quarters of the 1.49 copy} -400 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -260 0 0 {name=MCT
l=1u
w=140u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -40 -230 -40 -210 {lab=vctrl}
C {devices/lab_pin.sym} -40 -210 3 0 {name=l104 sig_type=std_logic lab=vctrl}
N -80 -260 -100 -260 {lab=ntat}
C {devices/lab_pin.sym} -100 -260 0 0 {name=l105 sig_type=std_logic lab=ntat}
N -40 -290 -40 -310 {lab=vdd}
C {devices/lab_pin.sym} -40 -310 1 0 {name=l106 sig_type=std_logic lab=vdd}
N -40 -260 -20 -260 {lab=vdd}
C {devices/lab_pin.sym} -20 -260 2 0 {name=l107 sig_type=std_logic lab=vdd}
T {a quarter of the copy, rising 0.25 % per kelvin} 0 -280 0 0 0.25 0.25 {}
T {Proportional-to-temperature part} 300 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -260 0 0 {name=MQF
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 -230 360 -210 {lab=qa}
C {devices/lab_pin.sym} 360 -210 3 0 {name=l108 sig_type=std_logic lab=qa}
N 320 -260 300 -260 {lab=nref}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l109 sig_type=std_logic lab=nref}
N 360 -290 360 -310 {lab=vdd}
C {devices/lab_pin.sym} 360 -310 1 0 {name=l110 sig_type=std_logic lab=vdd}
N 360 -260 380 -260 {lab=vdd}
C {devices/lab_pin.sym} 380 -260 2 0 {name=l111 sig_type=std_logic lab=vdd}
T {Iref / 4 into MQ1} 400 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -260 0 0 {name=MQD
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 760 -230 760 -210 {lab=ntat}
C {devices/lab_pin.sym} 760 -210 3 0 {name=l112 sig_type=std_logic lab=ntat}
N 720 -260 700 -260 {lab=ntat}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l113 sig_type=std_logic lab=ntat}
N 760 -290 760 -310 {lab=vdd}
C {devices/lab_pin.sym} 760 -310 1 0 {name=l114 sig_type=std_logic lab=vdd}
N 760 -260 780 -260 {lab=vdd}
C {devices/lab_pin.sym} 780 -260 2 0 {name=l115 sig_type=std_logic lab=vdd}
T {diode of the PTAT mirror} 800 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MQ1
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 -150 360 -170 {lab=qa}
C {devices/lab_pin.sym} 360 -170 1 0 {name=l116 sig_type=std_logic lab=qa}
N 320 -120 300 -120 {lab=qa}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l117 sig_type=std_logic lab=qa}
N 360 -90 360 -70 {lab=vss}
C {devices/lab_pin.sym} 360 -70 3 0 {name=l118 sig_type=std_logic lab=vss}
N 360 -120 380 -120 {lab=vss}
C {devices/lab_pin.sym} 380 -120 2 0 {name=l119 sig_type=std_logic lab=vss}
T {weak inversion at Iref / 4} 400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MQ2
l=0.5u
w=320u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 760 -150 760 -170 {lab=ntat}
C {devices/lab_pin.sym} 760 -170 1 0 {name=l120 sig_type=std_logic lab=ntat}
N 720 -120 700 -120 {lab=qa}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l121 sig_type=std_logic lab=qa}
N 760 -90 760 -70 {lab=qs}
C {devices/lab_pin.sym} 760 -70 3 0 {name=l122 sig_type=std_logic lab=qs}
N 760 -120 780 -120 {lab=vss}
C {devices/lab_pin.sym} 780 -120 2 0 {name=l123 sig_type=std_logic lab=vss}
T {16 x MQ1, 160 mV across RQ} 800 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1140 -120 0 0 {name=RQ
w=2u
l=30u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 1140 -150 1140 -170 {lab=qs}
C {devices/lab_pin.sym} 1140 -170 1 0 {name=l124 sig_type=std_logic lab=qs}
N 1140 -90 1140 -70 {lab=vss}
C {devices/lab_pin.sym} 1140 -70 3 0 {name=l125 sig_type=std_logic lab=vss}
T {4 kohm, rppd for its low tempco} 1170 -130 0 0 0.25 0.25 {}
T {Replica fold} 1500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -260 0 0 {name=MF1
l=0.3u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1560 -230 1560 -210 {lab=rep}
C {devices/lab_pin.sym} 1560 -210 3 0 {name=l126 sig_type=std_logic lab=rep}
N 1520 -260 1500 -260 {lab=rep}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l127 sig_type=std_logic lab=rep}
N 1560 -290 1560 -310 {lab=vdd}
C {devices/lab_pin.sym} 1560 -310 1 0 {name=l128 sig_type=std_logic lab=vdd}
N 1560 -260 1580 -260 {lab=vdd}
C {devices/lab_pin.sym} 1580 -260 2 0 {name=l129 sig_type=std_logic lab=vdd}
T {holds rep near vdd - 0.45 V; a larger fold squegs at ff, -40 C} 1600 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -260 0 0 {name=MF2
l=0.3u
w=320u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1960 -230 1960 -210 {lab=fold}
C {devices/lab_pin.sym} 1960 -210 3 0 {name=l130 sig_type=std_logic lab=fold}
N 1920 -260 1900 -260 {lab=rep}
C {devices/lab_pin.sym} 1900 -260 0 0 {name=l131 sig_type=std_logic lab=rep}
N 1960 -290 1960 -310 {lab=vdd}
C {devices/lab_pin.sym} 1960 -310 1 0 {name=l132 sig_type=std_logic lab=vdd}
N 1960 -260 1980 -260 {lab=vdd}
C {devices/lab_pin.sym} 1980 -260 2 0 {name=l133 sig_type=std_logic lab=vdd}
T {1:1 with MF1} 2000 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -260 0 0 {name=CREP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 2340 -290 2340 -310 {lab=vdd}
C {devices/lab_pin.sym} 2340 -310 1 0 {name=l134 sig_type=std_logic lab=vdd}
N 2340 -230 2340 -210 {lab=rep}
C {devices/lab_pin.sym} 2340 -210 3 0 {name=l135 sig_type=std_logic lab=rep}
T {1 pF, filters the 2f0 replica pulses} 2370 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -120 0 0 {name=MF3
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1560 -150 1560 -170 {lab=fold}
C {devices/lab_pin.sym} 1560 -170 1 0 {name=l136 sig_type=std_logic lab=fold}
N 1520 -120 1500 -120 {lab=fold}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l137 sig_type=std_logic lab=fold}
N 1560 -90 1560 -70 {lab=vss}
C {devices/lab_pin.sym} 1560 -70 3 0 {name=l138 sig_type=std_logic lab=vss}
N 1560 -120 1580 -120 {lab=vss}
C {devices/lab_pin.sym} 1580 -120 2 0 {name=l139 sig_type=std_logic lab=vss}
T {small, its poles stay outside the loop} 1600 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -120 0 0 {name=MF4
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1960 -150 1960 -170 {lab=vctrl}
C {devices/lab_pin.sym} 1960 -170 1 0 {name=l140 sig_type=std_logic lab=vctrl}
N 1920 -120 1900 -120 {lab=fold}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l141 sig_type=std_logic lab=fold}
N 1960 -90 1960 -70 {lab=vss}
C {devices/lab_pin.sym} 1960 -70 3 0 {name=l142 sig_type=std_logic lab=vss}
N 1960 -120 1980 -120 {lab=vss}
C {devices/lab_pin.sym} 1980 -120 2 0 {name=l143 sig_type=std_logic lab=vss}
T {1:1 with MF3} 2000 -140 0 0 0.25 0.25 {}
T {Cb with its zero} -500 20 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -460 140 0 0 {name=RZ
w=1u
l=30u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N -460 110 -460 90 {lab=vctrl}
C {devices/lab_pin.sym} -460 90 1 0 {name=l47 sig_type=std_logic lab=vctrl}
N -460 170 -460 190 {lab=cbt}
C {devices/lab_pin.sym} -460 190 3 0 {name=l48 sig_type=std_logic lab=cbt}
T {8 kohm, the loop's zero} -430 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -160 140 0 0 {name=CB[1:0]
model=cap_cmim
w=100u
l=50u
m=1
spiceprefix=X}
N -160 110 -160 90 {lab=cbt}
C {devices/lab_pin.sym} -160 90 1 0 {name=l49 sig_type=std_logic lab=cbt}
N -160 170 -160 190 {lab=vss}
C {devices/lab_pin.sym} -160 190 3 0 {name=l50 sig_type=std_logic lab=vss}
T {two halves of 7.5 pF, the MIM area limit; step overshoot under 20 %} -130 130 0 0 0.25 0.25 {}
T {Clamps} 160 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=MCP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 220 110 220 90 {lab=g_p}
C {devices/lab_pin.sym} 220 90 1 0 {name=l51 sig_type=std_logic lab=g_p}
N 180 140 160 140 {lab=enb}
C {devices/lab_pin.sym} 160 140 0 0 {name=l52 sig_type=std_logic lab=enb}
N 220 170 220 190 {lab=vss}
C {devices/lab_pin.sym} 220 190 3 0 {name=l53 sig_type=std_logic lab=vss}
N 220 140 240 140 {lab=vss}
C {devices/lab_pin.sym} 240 140 2 0 {name=l54 sig_type=std_logic lab=vss}
T {hv, the gates swing past 1.6 V} 260 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=MCN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 580 110 580 90 {lab=g_n}
C {devices/lab_pin.sym} 580 90 1 0 {name=l55 sig_type=std_logic lab=g_n}
N 540 140 520 140 {lab=enb}
C {devices/lab_pin.sym} 520 140 0 0 {name=l56 sig_type=std_logic lab=enb}
N 580 170 580 190 {lab=vss}
C {devices/lab_pin.sym} 580 190 3 0 {name=l57 sig_type=std_logic lab=vss}
N 580 140 600 140 {lab=vss}
C {devices/lab_pin.sym} 600 140 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MCV
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 110 920 90 {lab=vctrl}
C {devices/lab_pin.sym} 920 90 1 0 {name=l59 sig_type=std_logic lab=vctrl}
N 880 140 860 140 {lab=enb}
C {devices/lab_pin.sym} 860 140 0 0 {name=l60 sig_type=std_logic lab=enb}
N 920 170 920 190 {lab=vss}
C {devices/lab_pin.sym} 920 190 3 0 {name=l61 sig_type=std_logic lab=vss}
N 920 140 940 140 {lab=vss}
C {devices/lab_pin.sym} 940 140 2 0 {name=l62 sig_type=std_logic lab=vss}
T {empties Cb through RZ} 960 120 0 0 0.25 0.25 {}
T {Start-up charge} -500 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 420 0 0 {name=MD1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -440 390 -440 370 {lab=det}
C {devices/lab_pin.sym} -440 370 1 0 {name=ls63 sig_type=std_logic lab=det}
N -480 420 -500 420 {lab=fold}
C {devices/lab_pin.sym} -500 420 0 0 {name=ls64 sig_type=std_logic lab=fold}
N -440 450 -440 470 {lab=vss}
C {devices/lab_pin.sym} -440 470 3 0 {name=ls65 sig_type=std_logic lab=vss}
N -440 420 -420 420 {lab=vss}
C {devices/lab_pin.sym} -420 420 2 0 {name=ls66 sig_type=std_logic lab=vss}
T {MF3 / 4, replica current over 4} -400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 420 0 0 {name=MD2
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -40 450 -40 470 {lab=det}
C {devices/lab_pin.sym} -40 470 3 0 {name=ls67 sig_type=std_logic lab=det}
N -80 420 -100 420 {lab=nref}
C {devices/lab_pin.sym} -100 420 0 0 {name=ls68 sig_type=std_logic lab=nref}
N -40 390 -40 370 {lab=vdd}
C {devices/lab_pin.sym} -40 370 1 0 {name=ls69 sig_type=std_logic lab=vdd}
N -40 420 -20 420 {lab=vdd}
C {devices/lab_pin.sym} -20 420 2 0 {name=ls70 sig_type=std_logic lab=vdd}
T {MR / 16, Iref over 16} 0 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 420 0 0 {name=MS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 450 360 470 {lab=stg}
C {devices/lab_pin.sym} 360 470 3 0 {name=ls71 sig_type=std_logic lab=stg}
N 320 420 300 420 {lab=det}
C {devices/lab_pin.sym} 300 420 0 0 {name=ls72 sig_type=std_logic lab=det}
N 360 390 360 370 {lab=vdd}
C {devices/lab_pin.sym} 360 370 1 0 {name=ls73 sig_type=std_logic lab=vdd}
N 360 420 380 420 {lab=vdd}
C {devices/lab_pin.sym} 380 420 2 0 {name=ls74 sig_type=std_logic lab=vdd}
T {NAND of det and en} 400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 420 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 760 450 760 470 {lab=stg}
C {devices/lab_pin.sym} 760 470 3 0 {name=ls75 sig_type=std_logic lab=stg}
N 720 420 700 420 {lab=en}
C {devices/lab_pin.sym} 700 420 0 0 {name=ls76 sig_type=std_logic lab=en}
N 760 390 760 370 {lab=vdd}
C {devices/lab_pin.sym} 760 370 1 0 {name=ls77 sig_type=std_logic lab=vdd}
N 760 420 780 420 {lab=vdd}
C {devices/lab_pin.sym} 780 420 2 0 {name=ls78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 560 0 0 {name=MS3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 530 360 510 {lab=stg}
C {devices/lab_pin.sym} 360 510 1 0 {name=ls79 sig_type=std_logic lab=stg}
N 320 560 300 560 {lab=det}
C {devices/lab_pin.sym} 300 560 0 0 {name=ls80 sig_type=std_logic lab=det}
N 360 590 360 610 {lab=mid}
C {devices/lab_pin.sym} 360 610 3 0 {name=ls81 sig_type=std_logic lab=mid}
N 360 560 380 560 {lab=vss}
C {devices/lab_pin.sym} 380 560 2 0 {name=ls82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 560 0 0 {name=MS4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 760 530 760 510 {lab=mid}
C {devices/lab_pin.sym} 760 510 1 0 {name=ls83 sig_type=std_logic lab=mid}
N 720 560 700 560 {lab=en}
C {devices/lab_pin.sym} 700 560 0 0 {name=ls84 sig_type=std_logic lab=en}
N 760 590 760 610 {lab=vss}
C {devices/lab_pin.sym} 760 610 3 0 {name=ls85 sig_type=std_logic lab=vss}
N 760 560 780 560 {lab=vss}
C {devices/lab_pin.sym} 780 560 2 0 {name=ls86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 0 0 {name=MST
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1160 450 1160 470 {lab=vctrl}
C {devices/lab_pin.sym} 1160 470 3 0 {name=ls87 sig_type=std_logic lab=vctrl}
N 1120 420 1100 420 {lab=stg}
C {devices/lab_pin.sym} 1100 420 0 0 {name=ls88 sig_type=std_logic lab=stg}
N 1160 390 1160 370 {lab=vdd}
C {devices/lab_pin.sym} 1160 370 1 0 {name=ls89 sig_type=std_logic lab=vdd}
N 1160 420 1180 420 {lab=vdd}
C {devices/lab_pin.sym} 1180 420 2 0 {name=ls90 sig_type=std_logic lab=vdd}
T {lifts Vctrl to the diode level within 20 ns at tt} 1200 400 0 0 0.25 0.25 {}
T {Buffer bias} -500 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 820 0 0 {name=MB
l=1u
w=170.6u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 850 -440 870 {lab=ibias}
C {devices/lab_pin.sym} -440 870 3 0 {name=ls91 sig_type=std_logic lab=ibias}
N -480 820 -500 820 {lab=nref}
C {devices/lab_pin.sym} -500 820 0 0 {name=ls92 sig_type=std_logic lab=nref}
N -440 790 -440 770 {lab=vdd}
C {devices/lab_pin.sym} -440 770 1 0 {name=ls93 sig_type=std_logic lab=vdd}
N -440 820 -420 820 {lab=vdd}
C {devices/lab_pin.sym} -420 820 2 0 {name=ls94 sig_type=std_logic lab=vdd}
T {MR x 0.267, 100 uA for the buffer} -400 800 0 0 0.25 0.25 {}
