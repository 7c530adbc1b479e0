v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica bias} 500 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=M3C l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l14 lab=vcg}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l15 lab=x3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l16 lab=vss}
T {m2 / 8} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 -150 0 0 {name=M3[1:4] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l17 lab=x3}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l19 lab=s3}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l20 lab=vss}
T {m1 / 8, same fingers} 620 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -20 0 0 {name=R1 w=24e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l21 lab=s3}
C {devices/lab_pin.sym} 580 10 0 0 {name=l22 lab=vss}
T {11 ohm, 8 x the dc loss of ls} 600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=R2 w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l24 lab=g1}
T {rb 12 kohm, wakes m1 within 1 us} 820 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C3[1:2] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l26 lab=vss}
T {2 pF in two units, filters mirror noise} 820 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R3 w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l27 lab=vcgfeed}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l28 lab=vcg}
T {25 kohm with 5 pF, 0.13 us, wake-up within 1 us} 1020 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C4[1:5] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l29 lab=vcg}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l30 lab=vss}
T {cascode gate ac ground, five units} 1020 -150 0 0 0.2 0.2 {}
T {signal path} -40 20 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 130 2 0 {name=C1[1:4] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 100 0 0 {name=w1 lab=rf}
T {dc block, bottom plates on rf} 20 110 0 0 0.2 0.2 {}
N 0 160 0 260 {lab=g1}
N 0 260 100 260 {lab=g1}
N 100 260 180 260 {lab=g1}
C {devices/lab_pin.sym} 0 260 0 0 {name=w2 lab=g1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 260 0 0 {name=M1[1:32] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 220 260 0 1 {name=w3 lab=vss}
T {32 single fingers, rg near 2.5 ohm} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=C2 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
T {cex 0.72 pF, ctot near 1 pF with g1 wiring} -100 330 0 0 0.2 0.2 {}
N 100 260 100 290 {lab=g1}
N 220 290 220 350 {lab=src}
N 100 350 220 350 {lab=src}
N 220 350 220 400 {lab=src}
C {devices/lab_pin.sym} 220 400 0 1 {name=w4 lab=src}
N 220 230 220 200 {lab=x}
N 220 200 220 170 {lab=x}
C {devices/lab_pin.sym} 220 200 0 1 {name=w5 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M2 l=0.13u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=w6 lab=vcg}
C {devices/lab_pin.sym} 220 140 0 1 {name=w7 lab=vss}
T {cascode, twice m1, keeps m1 saturated at ss_hot} 100 90 0 0 0.2 0.2 {}
N 220 110 220 60 {lab=drn}
C {devices/lab_pin.sym} 220 60 0 0 {name=w8 lab=drn}
N 220 60 320 60 {lab=drn}
N 320 60 420 60 {lab=drn}
N 420 60 520 60 {lab=drn}
N 520 60 620 60 {lab=drn}
C {sg13g2_pr/rppd.sym} 320 30 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 0 0 0 {name=w9 lab=vdd}
T {1 kohm across ld} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 30 0 0 {name=C5[1:2] model=cap_cmim w=20.56e-6 l=20.56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=w10 lab=vdd}
T {centres the tank across the mim corners, with the input match at ss_hot} 380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 90 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF into the mixer gate} 400 100 0 0 0.2 0.2 {}
N 520 120 520 135 {lab=outc}
N 520 135 520 150 {lab=outc}
C {devices/lab_pin.sym} 520 135 0 0 {name=w11 lab=outc}
C {sg13g2_pr/rppd.sym} 520 180 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 210 0 0 {name=w12 lab=out}
T {50 ohm, damps the output port} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 90 0 0 {name=C8[1:8] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {8 pF in 1 pF units} 640 100 0 0 0.2 0.2 {}
N 620 120 620 135 {lab=ls1}
N 620 135 620 150 {lab=ls1}
C {devices/lab_pin.sym} 620 135 0 1 {name=w13 lab=ls1}
C {sg13g2_pr/rppd.sym} 620 180 0 0 {name=R5 w=5e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {96 ohm, with the stack's 12 to 18 ohm and the input attenuator sets the 14 dB step} 640 190 0 0 0.2 0.2 {}
N 620 210 620 230 {lab=ls2}
N 620 230 720 230 {lab=ls2}
C {devices/lab_pin.sym} 620 210 0 1 {name=w14 lab=ls2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M11 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 260 0 0 {name=w15 lab=tg}
C {devices/lab_pin.sym} 620 260 0 1 {name=w16 lab=vss}
C {devices/lab_pin.sym} 620 290 0 1 {name=w17 lab=mid}
T {top of the stack, as m4: ls2 stays near 70 fF, and its gate's overlaps put half of ls2's swing on tg} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=w25 lab=lgf}
C {devices/lab_pin.sym} 620 360 0 1 {name=w26 lab=vss}
C {devices/lab_pin.sym} 620 330 0 1 {name=w27 lab=mid}
C {devices/lab_pin.sym} 620 390 0 1 {name=w28 lab=vss}
T {the stack is 18 ohm on at ss_hot} 540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 300 0 0 {name=R12 w=0.5e-6 l=7.35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 270 0 1 {name=w29 lab=tg}
C {devices/lab_pin.sym} 480 330 0 1 {name=w30 lab=lgf}
T {20 kohm: tg at 0 V in high gain, at vdd in low gain, 3 ns with its 0.15 pF; 45 times its reactance at 2.44 GHz} 300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 260 0 0 {name=R6 w=0.5e-6 l=8.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 290 0 1 {name=w18 lab=vcgfeed}
T {23 kohm from vcgfeed, which powers down: ls2 held at 2/3 of vdd with r10, 0.12 us with cs} 740 260 0 0 0.2 0.2 {}
T {supply decoupling} 880 20 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 920 130 0 0 {name=C7[1:20] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 0 {name=w19 lab=vdd}
C {devices/lab_pin.sym} 920 160 0 0 {name=w20 lab=vss}
T {20 pF against the supply wire} 940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 260 0 0 {name=C14[1:20] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=w21 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=w22 lab=vdamp}
T {20 pF more, damped} 940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 380 0 0 {name=R8 w=23e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 350 0 0 {name=w23 lab=vdamp}
C {devices/lab_pin.sym} 920 410 0 0 {name=w24 lab=vss}
T {9 ohm damps the 1.1 GHz supply loop, 0.5 um is the rppd floor} 940 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -300 -420 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=drn}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -360 0 0 {name=p5 lab=lg}
C {devices/iopin.sym} -300 -340 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -300 -300 0 0 {name=p8 lab=ibias}
T {gate filter} 360 420 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 500 0 0 {name=R9 w=0.5e-6 l=1.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l1001 lab=lg}
C {devices/lab_pin.sym} 400 530 0 1 {name=l1002 lab=lgf}
T {5 kohm} 420 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 500 0 0 {name=C9 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 470 0 1 {name=l1003 lab=lgf}
C {devices/lab_pin.sym} 560 530 0 1 {name=l1004 lab=vss}
T {0.5 pF keeps rf off the lg pin} 580 500 0 0 0.2 0.2 {}
T {power-down} 1200 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l1005 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l1006 lab=en}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l1007 lab=enb}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l1009 lab=enb}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l1010 lab=en}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l1011 lab=vss}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l1012 lab=vss}
T {enable inverter} 1280 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l1013 lab=vdd}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l1014 lab=enb}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l1015 lab=vcgfeed}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l1016 lab=vdd}
T {opens the feed of r3 and of the ls2 hold, 4 mV at 17 uA} 1480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -150 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l1017 lab=vcg}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l1018 lab=enb}
C {devices/lab_pin.sym} 1460 -120 0 1 {name=l1019 lab=vss}
C {devices/lab_pin.sym} 1460 -150 0 1 {name=l1020 lab=vss}
T {vcg to vss} 1480 -150 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -280 0 0 {name=p9 lab=en}
C {sg13g2_pr/rhigh.sym} 820 260 0 0 {name=R10a w=0.5e-6 l=8.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l1001 lab=ls2}
C {devices/lab_pin.sym} 820 290 0 1 {name=l1002 lab=hold}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=R10b w=0.5e-6 l=8.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l1003 lab=hold}
C {devices/lab_pin.sym} 900 290 0 1 {name=l1004 lab=vss}
T {two units of r6 to vss: ls2 0.88 V and hold 0.44 V at 1.32 V} 820 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 260 0 0 {name=R13 w=0.5e-6 l=18.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l1005 lab=hold}
C {devices/lab_pin.sym} 980 290 0 1 {name=l1006 lab=mid}
T {50 kohm holds mid at 1/3 of vdd, so m11 keeps within 1.5 V; 7 ns with mid's 0.15 pF} 1000 300 0 0 0.2 0.2 {}
T {input attenuator} 1260 420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R11 w=2e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l1001 lab=rf}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l1002 lab=att}
T {120 ohm across the input in low gain and power-down} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l1003 lab=att}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l1004 lab=lgf}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l1005 lab=vss}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l1006 lab=vss}
T {low gain} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l1007 lab=att}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l1008 lab=enb}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l1009 lab=vss}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l1010 lab=vss}
T {power-down} 1540 640 0 0 0.2 0.2 {}
