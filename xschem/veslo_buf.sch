v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* veslo_buf.sch   AC-coupled lv follower buffer for the divider
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -900 -520 0 0 0.3 0.3 {}
T {Coupling and gate feed} -600 -520 0 0 0.3 0.3 {}
T {Followers} -300 -340 0 0 0.3 0.3 {}
T {Sinks} -300 -120 0 0 0.3 0.3 {}
T {Gate bias and mirror} 0 80 0 0 0.3 0.3 {}
T {The bottom plates of C1 and C2 face the driven tank, so that their substrate load stays off the gates.} -900 420 0 0 0.2 0.2 {}
T {Feed 100 uA into ibias, held within 10 %. The pin sits at the gate bias VB, which moves about 5 mV per uA and sets the gate peak.
At ss_cold VB is near 0.9 V, so the source feeding the pin keeps under 0.2 V at 1.08 V.} -900 450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -860 -460 0 0 {name=p1 lab=tank_p}
C {devices/ipin.sym} -860 -420 0 0 {name=p2 lab=tank_n}
C {devices/opin.sym} -820 -380 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -820 -340 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -860 -300 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -860 -260 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -860 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 -420 0 0 {name=C1 model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -450 0 0 {name=l1 lab=gate_p}
C {devices/lab_pin.sym} -500 -390 0 0 {name=l2 lab=tank_p}
T {170 fF, coupling 0.848 at cap wcs} -560 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -220 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l3 lab=gate_p}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l4 lab=ibias}
T {21 kohm, corner 37 MHz with C1} -560 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -220 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l6 lab=gate_p}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l7 lab=out_p}
N -180 -220 -90 -220 {lab=out_p}
C {devices/lab_pin.sym} -90 -220 0 1 {name=l8 lab=out_p}
T {gm 7 mS at 0.58 mA, body on its source} -260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} -40 -120 0 0 {name=I1 model=isolbox l=9u w=11u spiceprefix=X}
C {devices/lab_pin.sym} -40 -180 0 0 {name=l31 lab=out_p}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l33 lab=vss}
T {isolated p-well around M1, 11 x 9 um} -20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} -180 30 0 1 {name=l11 lab=vss}
N -180 0 -90 0 {lab=vss}
C {devices/lab_pin.sym} -90 0 0 1 {name=l12 lab=vss}
T {6 x M5 for 0.58 mA, long for ratio} -260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=C2 model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l13 lab=gate_n}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l14 lab=tank_n}
T {170 fF, coupling 0.848 at cap wcs} 240 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l15 lab=gate_n}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l16 lab=ibias}
T {21 kohm, corner 37 MHz with C2} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l18 lab=gate_n}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l19 lab=out_n}
N 620 -220 710 -220 {lab=out_n}
C {devices/lab_pin.sym} 710 -220 0 1 {name=l20 lab=out_n}
T {gm 7 mS at 0.58 mA, body on its source} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 760 -120 0 0 {name=I2 model=isolbox l=9u w=11u spiceprefix=X}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l34 lab=out_n}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l36 lab=vss}
T {isolated p-well around M2, 11 x 9 um} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=out_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
N 620 0 710 0 {lab=vss}
C {devices/lab_pin.sym} 710 0 0 1 {name=l24 lab=vss}
T {6 x M5 for 0.58 mA, long for ratio} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 180 0 0 {name=R3 w=1u l=14.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 150 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 60 210 0 0 {name=l26 lab=mirror}
T {3.8 kohm, lifts VB to 0.81 V at 100 uA} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 340 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 310 0 1 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 20 340 0 0 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 60 370 0 1 {name=l29 lab=vss}
N 60 340 150 340 {lab=vss}
C {devices/lab_pin.sym} 150 340 0 1 {name=l30 lab=vss}
T {100 uA diode near threshold, sets the sinks} -20 260 0 0 0.2 0.2 {}
