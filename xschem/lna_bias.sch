v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -500 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -380 -410 0 0 {name=p4 lab=ibias2}
C {devices/iopin.sym} -380 -380 0 0 {name=p5 lab=imix}
C {devices/iopin.sym} -380 -350 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -380 -470 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=vss}
T {beta multiplier} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M4 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l8 lab=vdd}
T {32 um unit pmos, l of 1 um keeps pbias light; wide units keep the extracted finger count low} -40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:2] l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {two 12 um fingers, halo raises threshold} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2a[1:4] l=2u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 lab=degen}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2b[1:4] l=2u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=degen}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M2c[1:4] l=2u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 730 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 770 30 0 1 {name=l23 lab=degen}
C {devices/lab_pin.sym} 770 0 0 1 {name=l24 lab=vss}
T {three 2 um units of four 24 um fingers, lower threshold} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=R1 w=2e-6 l=15.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 270 0 1 {name=l29 lab=degen}
C {devices/lab_pin.sym} 250 330 0 1 {name=l30 lab=vss}
T {2 kohm sets 60 uA per branch with 24 um units} 190 360 0 0 0.2 0.2 {}
T {output mirror} 460 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5[1:13] l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1001 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l1002 lab=pbias}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1003 lab=ibias}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l1004 lab=vdd}
T {13 units of m4, 0.76 mA into the replica} 460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M9[1:13] l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 1 {name=l1005 lab=vdd}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l1006 lab=pbias}
C {devices/lab_pin.sym} 770 -270 0 1 {name=l1007 lab=ibias2}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l1008 lab=vdd}
T {second core half, open here} 710 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10[1:2] l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l1009 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l1010 lab=pbias}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l1011 lab=imix}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l1012 lab=vdd}
T {two units, mixer tail reference} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C1[1:2] model=cap_cmim w=25.46e-6 l=25.46e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l55 lab=pbias}
C {devices/lab_pin.sym} 500 330 0 1 {name=l56 lab=vdd}
T {2 pF in two units holds pbias to vdd} 450 360 0 0 0.2 0.2 {}
T {start-up} 2060 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M6 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l57 lab=m6s}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l59 lab=start}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l60 lab=vdd}
T {sourced from pbias, 0.6 um restarts the cell in 0.3 us} 2040 -400 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2370 30 0 1 {name=l69 lab=m8s}
C {devices/lab_pin.sym} 2370 0 0 1 {name=l70 lab=vss}
T {injector, pbias into nbias} 2300 100 0 0 0.2 0.2 {}
T {power-down} 2660 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l1013 lab=vdd}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l1014 lab=en}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l1015 lab=enb}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l1016 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1017 lab=enb}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1018 lab=en}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1019 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1020 lab=vss}
T {enable inverter} 2640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 -330 0 1 {name=l1021 lab=vdd}
C {devices/lab_pin.sym} 2930 -300 0 0 {name=l1022 lab=en}
C {devices/lab_pin.sym} 2970 -270 0 1 {name=l1023 lab=pbias}
C {devices/lab_pin.sym} 2970 -300 0 1 {name=l1024 lab=vdd}
T {mirror gates to vdd} 2900 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 -30 0 1 {name=l1025 lab=nbias}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l1026 lab=enb}
C {devices/lab_pin.sym} 2970 30 0 1 {name=l1027 lab=vss}
C {devices/lab_pin.sym} 2970 0 0 1 {name=l1028 lab=vss}
T {gate line to vss} 2900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l1029 lab=pbias}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l1030 lab=enb}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l1031 lab=m6s}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l1032 lab=vdd}
T {opens the injector source} 3150 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l1033 lab=m8s}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l1034 lab=en}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l1035 lab=nbias}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l1036 lab=vss}
T {opens the injector leg} 3150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 0 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -30 0 1 {name=l1037 lab=start}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l1038 lab=enb}
C {devices/lab_pin.sym} 3470 30 0 1 {name=l1039 lab=vss}
C {devices/lab_pin.sym} 3470 0 0 1 {name=l1040 lab=vss}
T {holds start low} 3400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l1041 lab=ibias}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l1042 lab=enb}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l1043 lab=vss}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l1044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3970 -30 0 1 {name=l1045 lab=ibias2}
C {devices/lab_pin.sym} 3930 0 0 0 {name=l1046 lab=enb}
C {devices/lab_pin.sym} 3970 30 0 1 {name=l1047 lab=vss}
C {devices/lab_pin.sym} 3970 0 0 1 {name=l1048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l1049 lab=imix}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l1050 lab=enb}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l1051 lab=vss}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l1052 lab=vss}
T {outputs held at vss} 3900 60 0 0 0.2 0.2 {}
