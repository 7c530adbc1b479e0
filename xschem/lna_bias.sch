v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -500 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -380 -470 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=vss}
T {beta multiplier} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M4 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l8 lab=vdd}
T {unit pmos, l of 1 um keeps pbias light} -40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {short diode, halo raises its threshold} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2a l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 lab=degen}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2b l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=degen}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2c l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 730 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 770 30 0 1 {name=l23 lab=degen}
C {devices/lab_pin.sym} 770 0 0 1 {name=l24 lab=vss}
T {three 2 um units, lower threshold than m1} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=R1 w=2e-6 l=17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 270 0 1 {name=l29 lab=degen}
C {devices/lab_pin.sym} 250 330 0 1 {name=l30 lab=vss}
T {2.2 kohm sets 60 uA per branch} 190 360 0 0 0.2 0.2 {}
T {output mirror} 460 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5a l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M5b l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 770 -270 0 1 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M5c l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=M5d l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l45 lab=ibias}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M5e l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 0 {name=M5f l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l54 lab=vdd}
T {six units of m4 source 0.35 mA} 460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 500 330 0 1 {name=l56 lab=vdd}
T {2 pF holds pbias to vdd} 450 360 0 0 0.2 0.2 {}
T {start-up} 2060 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l59 lab=start}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l60 lab=vdd}
T {sourced from pbias, idle once running} 2040 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2350 -300 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 -330 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2350 -270 0 1 {name=l62 lab=start}
T {kick lifts start with the supply} 2300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l63 lab=start}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l64 lab=nbias}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l66 lab=vss}
T {sense clears start once nbias rises} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 -30 0 1 {name=l67 lab=pbias}
C {devices/lab_pin.sym} 2330 0 0 0 {name=l68 lab=start}
C {devices/lab_pin.sym} 2370 30 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 2370 0 0 1 {name=l70 lab=vss}
T {injector, pbias into nbias} 2300 100 0 0 0.2 0.2 {}
T {wire loads} 710 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 750 270 0 1 {name=l71 lab=pbias}
C {devices/lab_pin.sym} 750 330 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1250 270 0 1 {name=l75 lab=degen}
C {devices/lab_pin.sym} 1250 330 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l77 lab=start}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1750 270 0 1 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 1750 330 0 1 {name=l80 lab=vss}
