v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input} -40 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1[1:4] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=rf}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=g1}
T {dc block, four 1 pF units} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C2 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l3 lab=g1}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 lab=src}
T {cex 0.8 pF, ctot near 1 pF} 20 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -150 0 0 {name=M1[1:32] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l6 lab=g1}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l7 lab=src}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l8 lab=vss}
T {32 single fingers, rg near 2.5 ohm} 260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l9 lab=drn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=vcg}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 lab=vss}
T {cascode, same width as m1} 260 -290 0 0 0.2 0.2 {}
T {replica bias} 500 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=M3C l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l14 lab=vcg}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l15 lab=x3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l16 lab=vss}
T {m2 / 16} 620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 560 -150 0 0 {name=M3[1:2] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l17 lab=x3}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l19 lab=s3}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l20 lab=vss}
T {m1 / 16, same fingers} 620 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -20 0 0 {name=R1 w=12e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l21 lab=s3}
C {devices/lab_pin.sym} 580 10 0 0 {name=l22 lab=vss}
T {22 ohm, 16 x the dc loss of ls} 600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=R2 w=0.5e-6 l=6.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l24 lab=g1}
T {rb 20 kohm, noise factor under 0.01} 820 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C3[1:2] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l26 lab=vss}
T {2 pF in two units, filters mirror noise} 820 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R3 w=0.5e-6 l=16.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l28 lab=vcg}
T {50 kohm with 5 pF, 0.25 us} 1020 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C4[1:5] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l29 lab=vcg}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l30 lab=vss}
T {cascode gate ac ground, five units} 1020 -150 0 0 0.2 0.2 {}
T {load and output} -40 40 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l32 lab=drn}
T {1 kohm across ld, tank q near 5} 20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C5[1:2] model=cap_cmim w=21.24e-6 l=21.24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l34 lab=drn}
T {tunes 2.5 nH to 2.44 GHz, two units} 220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l35 lab=drn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l36 lab=outc}
T {1 pF, 0.4 dB into the mixer gate} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C7[1:20] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 600 230 0 0 {name=l38 lab=vss}
T {20 pF against the supply wire} 620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l59 lab=outc}
C {devices/lab_pin.sym} 400 350 0 0 {name=l60 lab=out}
T {50 ohm, damps the reactive output port} 420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C14[1:20] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=vdamp}
T {20 pF more, damped} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R8 w=23e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l63 lab=vdamp}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l64 lab=vss}
T {9 ohm damps the 1.1 GHz supply resonance, 0.5 um rppd.e floor} 1020 400 0 0 0.2 0.2 {}
T {gain step} -40 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C8[1:8] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l39 lab=drn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l40 lab=ls1}
T {8 pF in 1 pF units} 20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R5 w=5e-6 l=0.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l41 lab=ls1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l42 lab=ls2}
T {63 ohm, sets the 13 dB step} 220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l43 lab=ls2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l44 lab=lg}
C {devices/lab_pin.sym} 420 430 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l46 lab=vss}
T {9 ohm on at ss_hot} 460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R6 w=0.5e-6 l=6.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l47 lab=ls2}
C {devices/lab_pin.sym} 600 430 0 0 {name=l48 lab=vss}
T {holds the switch drain at ground} 620 400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -300 -420 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=drn}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -360 0 0 {name=p5 lab=lg}
C {devices/iopin.sym} -300 -340 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -300 -300 0 0 {name=p8 lab=ibias}
