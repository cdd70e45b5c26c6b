v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {veslo_bias   Iref copy, replica fold, Cb integrator and start-up} -900 -700 0 0 0.3 0.3 {}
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
T {1 um long, so MB holds its ratio at 0.18 V of headroom} 0 -660 0 0 0.25 0.25 {}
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
T {Copy of n Iref} -500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -260 0 0 {name=MCF
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 -230 -440 -210 {lab=ncopy}
C {devices/lab_pin.sym} -440 -210 3 0 {name=l25 sig_type=std_logic lab=ncopy}
N -480 -260 -500 -260 {lab=nref}
C {devices/lab_pin.sym} -500 -260 0 0 {name=l26 sig_type=std_logic lab=nref}
N -440 -290 -440 -310 {lab=vdd}
C {devices/lab_pin.sym} -440 -310 1 0 {name=l27 sig_type=std_logic lab=vdd}
N -440 -260 -420 -260 {lab=vdd}
C {devices/lab_pin.sym} -420 -260 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {MR / 6.4, the flat three quarters of the feed} -400 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -260 0 0 {name=MCT
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -40 -230 -40 -210 {lab=ncopy}
C {devices/lab_pin.sym} -40 -210 3 0 {name=l29 sig_type=std_logic lab=ncopy}
N -80 -260 -100 -260 {lab=ntat}
C {devices/lab_pin.sym} -100 -260 0 0 {name=l30 sig_type=std_logic lab=ntat}
N -40 -290 -40 -310 {lab=vdd}
C {devices/lab_pin.sym} -40 -310 1 0 {name=l31 sig_type=std_logic lab=vdd}
N -40 -260 -20 -260 {lab=vdd}
C {devices/lab_pin.sym} -20 -260 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {equal to MQD, the quarter rising with temperature} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -120 0 0 {name=MND
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -440 -150 -440 -170 {lab=ncopy}
C {devices/lab_pin.sym} -440 -170 1 0 {name=l33 sig_type=std_logic lab=ncopy}
N -480 -120 -500 -120 {lab=ncopy}
C {devices/lab_pin.sym} -500 -120 0 0 {name=l34 sig_type=std_logic lab=ncopy}
N -440 -90 -440 -70 {lab=vss}
C {devices/lab_pin.sym} -440 -70 3 0 {name=l35 sig_type=std_logic lab=vss}
N -440 -120 -420 -120 {lab=vss}
C {devices/lab_pin.sym} -420 -120 2 0 {name=l36 sig_type=std_logic lab=vss}
T {copy diode, 4 um long for matching} -400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -120 0 0 {name=MCS
l=4u
w=44.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -40 -150 -40 -170 {lab=sum}
C {devices/lab_pin.sym} -40 -170 1 0 {name=l37 sig_type=std_logic lab=sum}
N -80 -120 -100 -120 {lab=ncopy}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l38 sig_type=std_logic lab=ncopy}
N -40 -90 -40 -70 {lab=vss}
C {devices/lab_pin.sym} -40 -70 3 0 {name=l39 sig_type=std_logic lab=vss}
N -40 -120 -20 -120 {lab=vss}
C {devices/lab_pin.sym} -20 -120 2 0 {name=l40 sig_type=std_logic lab=vss}
T {sets n: sinks n Iref / 3 from sum, n = 1.35 at 27 C, set for the amplitude window} 0 -140 0 0 0.25 0.25 {}
T {Proportional-to-temperature part} 300 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -260 0 0 {name=MQF
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 -230 360 -210 {lab=qa}
C {devices/lab_pin.sym} 360 -210 3 0 {name=l41 sig_type=std_logic lab=qa}
N 320 -260 300 -260 {lab=nref}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l42 sig_type=std_logic lab=nref}
N 360 -290 360 -310 {lab=vdd}
C {devices/lab_pin.sym} 360 -310 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 360 -260 380 -260 {lab=vdd}
C {devices/lab_pin.sym} 380 -260 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {Iref / 8 into MQ1} 400 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -260 0 0 {name=MQD
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 760 -230 760 -210 {lab=ntat}
C {devices/lab_pin.sym} 760 -210 3 0 {name=l45 sig_type=std_logic lab=ntat}
N 720 -260 700 -260 {lab=ntat}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l46 sig_type=std_logic lab=ntat}
N 760 -290 760 -310 {lab=vdd}
C {devices/lab_pin.sym} 760 -310 1 0 {name=l47 sig_type=std_logic lab=vdd}
N 760 -260 780 -260 {lab=vdd}
C {devices/lab_pin.sym} 780 -260 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {diode of the PTAT mirror} 800 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MQ1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 -150 360 -170 {lab=qa}
C {devices/lab_pin.sym} 360 -170 1 0 {name=l49 sig_type=std_logic lab=qa}
N 320 -120 300 -120 {lab=qa}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l50 sig_type=std_logic lab=qa}
N 360 -90 360 -70 {lab=vss}
C {devices/lab_pin.sym} 360 -70 3 0 {name=l51 sig_type=std_logic lab=vss}
N 360 -120 380 -120 {lab=vss}
C {devices/lab_pin.sym} 380 -120 2 0 {name=l52 sig_type=std_logic lab=vss}
T {weak inversion at Iref / 8} 400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MQ2
l=0.5u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 760 -150 760 -170 {lab=ntat}
C {devices/lab_pin.sym} 760 -170 1 0 {name=l53 sig_type=std_logic lab=ntat}
N 720 -120 700 -120 {lab=qa}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l54 sig_type=std_logic lab=qa}
N 760 -90 760 -70 {lab=qs}
C {devices/lab_pin.sym} 760 -70 3 0 {name=l55 sig_type=std_logic lab=qs}
N 760 -120 780 -120 {lab=vss}
C {devices/lab_pin.sym} 780 -120 2 0 {name=l56 sig_type=std_logic lab=vss}
T {16 x MQ1, 160 mV across RQ} 800 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1140 -120 0 0 {name=RQ
w=1u
l=30u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 1140 -150 1140 -170 {lab=qs}
C {devices/lab_pin.sym} 1140 -170 1 0 {name=l57 sig_type=std_logic lab=qs}
N 1140 -90 1140 -70 {lab=vss}
C {devices/lab_pin.sym} 1140 -70 3 0 {name=l58 sig_type=std_logic lab=vss}
T {8 kohm, rppd for its low tempco} 1170 -130 0 0 0.25 0.25 {}
T {Replica fold} 1500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -260 0 0 {name=MF1
l=0.3u
w=330u
ng=33
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1560 -230 1560 -210 {lab=rep}
C {devices/lab_pin.sym} 1560 -210 3 0 {name=l59 sig_type=std_logic lab=rep}
N 1520 -260 1500 -260 {lab=rep}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l60 sig_type=std_logic lab=rep}
N 1560 -290 1560 -310 {lab=vdd}
C {devices/lab_pin.sym} 1560 -310 1 0 {name=l61 sig_type=std_logic lab=vdd}
N 1560 -260 1580 -260 {lab=vdd}
C {devices/lab_pin.sym} 1580 -260 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {holds rep near vdd - 0.47 V; a larger fold squegs at ff, -40 C} 1600 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -260 0 0 {name=MF2
l=0.3u
w=110u
ng=11
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1960 -230 1960 -210 {lab=sum}
C {devices/lab_pin.sym} 1960 -210 3 0 {name=l63 sig_type=std_logic lab=sum}
N 1920 -260 1900 -260 {lab=rep}
C {devices/lab_pin.sym} 1900 -260 0 0 {name=l64 sig_type=std_logic lab=rep}
N 1960 -290 1960 -310 {lab=vdd}
C {devices/lab_pin.sym} 1960 -310 1 0 {name=l65 sig_type=std_logic lab=vdd}
N 1960 -260 1980 -260 {lab=vdd}
C {devices/lab_pin.sym} 1980 -260 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {MF1 / 3 into sum; 0.3 um, so its drift with supply offsets that of MCF} 2000 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -260 0 0 {name=CREP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 2340 -290 2340 -310 {lab=vdd}
C {devices/lab_pin.sym} 2340 -310 1 0 {name=l67 sig_type=std_logic lab=vdd}
N 2340 -230 2340 -210 {lab=rep}
C {devices/lab_pin.sym} 2340 -210 3 0 {name=l68 sig_type=std_logic lab=rep}
T {1 pF, filters the 2f0 replica pulses} 2370 -270 0 0 0.25 0.25 {}
T {Gain stage} -500 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 140 0 0 {name=MAL
l=1u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 170 -440 190 {lab=vctrl}
C {devices/lab_pin.sym} -440 190 3 0 {name=l69 sig_type=std_logic lab=vctrl}
N -480 140 -500 140 {lab=nref}
C {devices/lab_pin.sym} -500 140 0 0 {name=l70 sig_type=std_logic lab=nref}
N -440 110 -440 90 {lab=vdd}
C {devices/lab_pin.sym} -440 90 1 0 {name=l71 sig_type=std_logic lab=vdd}
N -440 140 -420 140 {lab=vdd}
C {devices/lab_pin.sym} -420 140 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {3 MR / 4, a 281 uA load, so MA holds Vctrl stiff against the gate node} -400 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 280 0 0 {name=MA
l=1u
w=18u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -440 250 -440 230 {lab=vctrl}
C {devices/lab_pin.sym} -440 230 1 0 {name=l73 sig_type=std_logic lab=vctrl}
N -480 280 -500 280 {lab=sum}
C {devices/lab_pin.sym} -500 280 0 0 {name=l74 sig_type=std_logic lab=sum}
N -440 310 -440 330 {lab=vss}
C {devices/lab_pin.sym} -440 330 3 0 {name=l75 sig_type=std_logic lab=vss}
N -440 280 -420 280 {lab=vss}
C {devices/lab_pin.sym} -420 280 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 um long to load sum lightly, 18 um wide to keep the level of sum} -400 260 0 0 0.25 0.25 {}
T {Cb with its zero} -100 20 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -60 140 0 0 {name=RZ
w=1u
l=28u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N -60 110 -60 90 {lab=sum}
C {devices/lab_pin.sym} -60 90 1 0 {name=l77 sig_type=std_logic lab=sum}
N -60 170 -60 190 {lab=cbt}
C {devices/lab_pin.sym} -60 190 3 0 {name=l78 sig_type=std_logic lab=cbt}
T {7.5 kohm, sets the proportional gain k RZ} -30 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 140 0 0 {name=CB
model=cap_cmim
w=100u
l=25u
m=1
spiceprefix=X}
N 240 110 240 90 {lab=cbt}
C {devices/lab_pin.sym} 240 90 1 0 {name=l79 sig_type=std_logic lab=cbt}
N 240 170 240 190 {lab=vctrl}
C {devices/lab_pin.sym} 240 190 3 0 {name=l80 sig_type=std_logic lab=vctrl}
T {3.75 pF, a 28 ns zero with RZ, bottom plate on vctrl} 270 130 0 0 0.25 0.25 {}
T {Clamps} 660 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 140 0 0 {name=MCP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 110 720 90 {lab=g_p}
C {devices/lab_pin.sym} 720 90 1 0 {name=l81 sig_type=std_logic lab=g_p}
N 680 140 660 140 {lab=enb}
C {devices/lab_pin.sym} 660 140 0 0 {name=l82 sig_type=std_logic lab=enb}
N 720 170 720 190 {lab=vss}
C {devices/lab_pin.sym} 720 190 3 0 {name=l83 sig_type=std_logic lab=vss}
N 720 140 740 140 {lab=vss}
C {devices/lab_pin.sym} 740 140 2 0 {name=l84 sig_type=std_logic lab=vss}
T {hv, the gates swing past 1.6 V} 760 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 140 0 0 {name=MCN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1080 110 1080 90 {lab=g_n}
C {devices/lab_pin.sym} 1080 90 1 0 {name=l85 sig_type=std_logic lab=g_n}
N 1040 140 1020 140 {lab=enb}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l86 sig_type=std_logic lab=enb}
N 1080 170 1080 190 {lab=vss}
C {devices/lab_pin.sym} 1080 190 3 0 {name=l87 sig_type=std_logic lab=vss}
N 1080 140 1100 140 {lab=vss}
C {devices/lab_pin.sym} 1100 140 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 140 0 0 {name=MCV
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1440 110 1440 90 {lab=vctrl}
C {devices/lab_pin.sym} 1440 90 1 0 {name=l89 sig_type=std_logic lab=vctrl}
N 1400 140 1380 140 {lab=enb}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l90 sig_type=std_logic lab=enb}
N 1440 170 1440 190 {lab=vss}
C {devices/lab_pin.sym} 1440 190 3 0 {name=l91 sig_type=std_logic lab=vss}
N 1440 140 1460 140 {lab=vss}
C {devices/lab_pin.sym} 1460 140 2 0 {name=l92 sig_type=std_logic lab=vss}
T {empties Cb} 1480 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 140 0 0 {name=MCM
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1800 110 1800 90 {lab=sum}
C {devices/lab_pin.sym} 1800 90 1 0 {name=l93 sig_type=std_logic lab=sum}
N 1760 140 1740 140 {lab=enb}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l94 sig_type=std_logic lab=enb}
N 1800 170 1800 190 {lab=vss}
C {devices/lab_pin.sym} 1800 190 3 0 {name=l95 sig_type=std_logic lab=vss}
N 1800 140 1820 140 {lab=vss}
C {devices/lab_pin.sym} 1820 140 2 0 {name=l96 sig_type=std_logic lab=vss}
T {holds sum, and Cb's top plate through RZ, at vss} 1840 120 0 0 0.25 0.25 {}
T {Start-up charge} -500 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 500 0 0 {name=MD1
l=0.3u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 530 -440 550 {lab=det}
C {devices/lab_pin.sym} -440 550 3 0 {name=l97 sig_type=std_logic lab=det}
N -480 500 -500 500 {lab=rep}
C {devices/lab_pin.sym} -500 500 0 0 {name=l98 sig_type=std_logic lab=rep}
N -440 470 -440 450 {lab=vdd}
C {devices/lab_pin.sym} -440 450 1 0 {name=l99 sig_type=std_logic lab=vdd}
N -440 500 -420 500 {lab=vdd}
C {devices/lab_pin.sym} -420 500 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {MF1 / 66, replica current over 66} -400 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 500 0 0 {name=MI1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -40 530 -40 550 {lab=db}
C {devices/lab_pin.sym} -40 550 3 0 {name=l101 sig_type=std_logic lab=db}
N -80 500 -100 500 {lab=det}
C {devices/lab_pin.sym} -100 500 0 0 {name=l102 sig_type=std_logic lab=det}
N -40 470 -40 450 {lab=vdd}
C {devices/lab_pin.sym} -40 450 1 0 {name=l103 sig_type=std_logic lab=vdd}
N -40 500 -20 500 {lab=vdd}
C {devices/lab_pin.sym} -20 500 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {db, the inverse of det} 0 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 500 0 0 {name=MS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1560 530 1560 550 {lab=stg}
C {devices/lab_pin.sym} 1560 550 3 0 {name=l117 sig_type=std_logic lab=stg}
N 1520 500 1500 500 {lab=en}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l118 sig_type=std_logic lab=en}
N 1560 470 1560 450 {lab=vdd}
C {devices/lab_pin.sym} 1560 450 1 0 {name=l119 sig_type=std_logic lab=vdd}
N 1560 500 1580 500 {lab=vdd}
C {devices/lab_pin.sym} 1580 500 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {stg = NAND of en and db} 1600 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 500 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1960 530 1960 550 {lab=stg}
C {devices/lab_pin.sym} 1960 550 3 0 {name=l121 sig_type=std_logic lab=stg}
N 1920 500 1900 500 {lab=db}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l122 sig_type=std_logic lab=db}
N 1960 470 1960 450 {lab=vdd}
C {devices/lab_pin.sym} 1960 450 1 0 {name=l123 sig_type=std_logic lab=vdd}
N 1960 500 1980 500 {lab=vdd}
C {devices/lab_pin.sym} 1980 500 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 500 0 0 {name=MS5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2360 530 2360 550 {lab=start}
C {devices/lab_pin.sym} 2360 550 3 0 {name=l125 sig_type=std_logic lab=start}
N 2320 500 2300 500 {lab=stg}
C {devices/lab_pin.sym} 2300 500 0 0 {name=l126 sig_type=std_logic lab=stg}
N 2360 470 2360 450 {lab=vdd}
C {devices/lab_pin.sym} 2360 450 1 0 {name=l127 sig_type=std_logic lab=vdd}
N 2360 500 2380 500 {lab=vdd}
C {devices/lab_pin.sym} 2380 500 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {start, the inverse of stg} 2400 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 640 0 0 {name=MD2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -440 610 -440 590 {lab=det}
C {devices/lab_pin.sym} -440 590 1 0 {name=l129 sig_type=std_logic lab=det}
N -480 640 -500 640 {lab=ncopy}
C {devices/lab_pin.sym} -500 640 0 0 {name=l130 sig_type=std_logic lab=ncopy}
N -440 670 -440 690 {lab=vss}
C {devices/lab_pin.sym} -440 690 3 0 {name=l131 sig_type=std_logic lab=vss}
N -440 640 -420 640 {lab=vss}
C {devices/lab_pin.sym} -420 640 2 0 {name=l132 sig_type=std_logic lab=vss}
T {releases at 0.44 of the held replica current} -400 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 640 0 0 {name=MDR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -40 610 -40 590 {lab=det}
C {devices/lab_pin.sym} -40 590 1 0 {name=l133 sig_type=std_logic lab=det}
N -80 640 -100 640 {lab=enb}
C {devices/lab_pin.sym} -100 640 0 0 {name=l134 sig_type=std_logic lab=enb}
N -40 670 -40 690 {lab=vss}
C {devices/lab_pin.sym} -40 690 3 0 {name=l135 sig_type=std_logic lab=vss}
N -40 640 -20 640 {lab=vss}
C {devices/lab_pin.sym} -20 640 2 0 {name=l136 sig_type=std_logic lab=vss}
T {det low while disabled, so db sees no floating input} 0 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 640 0 0 {name=MI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 610 360 590 {lab=db}
C {devices/lab_pin.sym} 360 590 1 0 {name=l137 sig_type=std_logic lab=db}
N 320 640 300 640 {lab=det}
C {devices/lab_pin.sym} 300 640 0 0 {name=l138 sig_type=std_logic lab=det}
N 360 670 360 690 {lab=vss}
C {devices/lab_pin.sym} 360 690 3 0 {name=l139 sig_type=std_logic lab=vss}
N 360 640 380 640 {lab=vss}
C {devices/lab_pin.sym} 380 640 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 640 0 0 {name=MS3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1960 610 1960 590 {lab=stg}
C {devices/lab_pin.sym} 1960 590 1 0 {name=l153 sig_type=std_logic lab=stg}
N 1920 640 1900 640 {lab=db}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l154 sig_type=std_logic lab=db}
N 1960 670 1960 690 {lab=mid}
C {devices/lab_pin.sym} 1960 690 3 0 {name=l155 sig_type=std_logic lab=mid}
N 1960 640 1980 640 {lab=vss}
C {devices/lab_pin.sym} 1980 640 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 640 0 0 {name=MS4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2360 610 2360 590 {lab=mid}
C {devices/lab_pin.sym} 2360 590 1 0 {name=l157 sig_type=std_logic lab=mid}
N 2320 640 2300 640 {lab=en}
C {devices/lab_pin.sym} 2300 640 0 0 {name=l158 sig_type=std_logic lab=en}
N 2360 670 2360 690 {lab=vss}
C {devices/lab_pin.sym} 2360 690 3 0 {name=l159 sig_type=std_logic lab=vss}
N 2360 640 2380 640 {lab=vss}
C {devices/lab_pin.sym} 2380 640 2 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 640 0 0 {name=MS6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2760 610 2760 590 {lab=start}
C {devices/lab_pin.sym} 2760 590 1 0 {name=l161 sig_type=std_logic lab=start}
N 2720 640 2700 640 {lab=stg}
C {devices/lab_pin.sym} 2700 640 0 0 {name=l162 sig_type=std_logic lab=stg}
N 2760 670 2760 690 {lab=vss}
C {devices/lab_pin.sym} 2760 690 3 0 {name=l163 sig_type=std_logic lab=vss}
N 2760 640 2780 640 {lab=vss}
C {devices/lab_pin.sym} 2780 640 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 780 0 0 {name=MST
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 810 -440 830 {lab=vctrl}
C {devices/lab_pin.sym} -440 830 3 0 {name=l165 sig_type=std_logic lab=vctrl}
N -480 780 -500 780 {lab=stg}
C {devices/lab_pin.sym} -500 780 0 0 {name=l166 sig_type=std_logic lab=stg}
N -440 750 -440 730 {lab=vdd}
C {devices/lab_pin.sym} -440 730 1 0 {name=l167 sig_type=std_logic lab=vdd}
N -440 780 -420 780 {lab=vdd}
C {devices/lab_pin.sym} -420 780 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {lifts Vctrl to the replica's diode level within 20 ns} -400 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 780 0 0 {name=MHN
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -40 750 -40 730 {lab=sum}
C {devices/lab_pin.sym} -40 730 1 0 {name=l169 sig_type=std_logic lab=sum}
N -80 780 -100 780 {lab=start}
C {devices/lab_pin.sym} -100 780 0 0 {name=l170 sig_type=std_logic lab=start}
N -40 810 -40 830 {lab=ncopy}
C {devices/lab_pin.sym} -40 830 3 0 {name=l171 sig_type=std_logic lab=ncopy}
N -40 780 -20 780 {lab=vss}
C {devices/lab_pin.sym} -20 780 2 0 {name=l172 sig_type=std_logic lab=vss}
T {holds sum at ncopy while MST charges Cb} 0 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 780 0 0 {name=MHP
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 810 360 830 {lab=sum}
C {devices/lab_pin.sym} 360 830 3 0 {name=l173 sig_type=std_logic lab=sum}
N 320 780 300 780 {lab=stg}
C {devices/lab_pin.sym} 300 780 0 0 {name=l174 sig_type=std_logic lab=stg}
N 360 750 360 730 {lab=ncopy}
C {devices/lab_pin.sym} 360 730 1 0 {name=l175 sig_type=std_logic lab=ncopy}
N 360 780 380 780 {lab=vdd}
C {devices/lab_pin.sym} 380 780 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {with MHN a transmission gate, for the high ncopy of ss_cold} 400 760 0 0 0.25 0.25 {}
T {Buffer bias} -500 940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 1060 0 0 {name=MB
l=1u
w=170.6u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -440 1090 -440 1110 {lab=ibias}
C {devices/lab_pin.sym} -440 1110 3 0 {name=l177 sig_type=std_logic lab=ibias}
N -480 1060 -500 1060 {lab=nref}
C {devices/lab_pin.sym} -500 1060 0 0 {name=l178 sig_type=std_logic lab=nref}
N -440 1030 -440 1010 {lab=vdd}
C {devices/lab_pin.sym} -440 1010 1 0 {name=l179 sig_type=std_logic lab=vdd}
N -440 1060 -420 1060 {lab=vdd}
C {devices/lab_pin.sym} -420 1060 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {MR x 0.267, 100 uA for the buffer} -400 1040 0 0 0.25 0.25 {}
