v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vss}

T {tail reference} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
T {0.15 mA at tt} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
T {one tail finger} 60 240 0 0 0.2 0.2 {}

T {gate bias replica} 160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=vg}
T {90 mV headroom at 1.08 V} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=vg}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=vg}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=vrep}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
T {pair current density} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R3 w=1e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l13 lab=vrep}
C {devices/lab_pin.sym} 200 430 0 0 {name=l14 lab=vss}
T {sets tail drain near 0.39 V} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 200 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 0 {name=l15 lab=vg}
C {devices/lab_pin.sym} 440 230 0 0 {name=l16 lab=vss}

T {pair and tail} 560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R4 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=outp}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R5 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=outn}
T {keeps the pair saturated at 250 mV peak} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
T {input near 37 fF at 2.44 GHz} 640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M3 l=0.5u w=140u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 lab=vss}
T {1.5 mA, wide for vdsat at 85 C} 760 470 0 0 0.2 0.2 {}

T {gate bias and ac ground} 960 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R6 w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 lab=vg}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 lab=inp}
C {sg13g2_pr/rhigh.sym} 1160 0 0 0 {name=R7 w=0.5e-6 l=7.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l35 lab=vg}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l36 lab=inn}
T {22 kohm} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l38 lab=vss}
T {70 ohm at 2.44 GHz} 1180 190 0 0 0.2 0.2 {}

T {wire loads} 960 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l39 lab=inp}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l41 lab=inn}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 400 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l46 lab=vss}
