v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=top}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=b3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=b4}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {16 fixed units, half a unit under the filter bank} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 330 0 1 {name=l4 sig_type=std_logic lab=plate0}
T {1 unit of 250 fF} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l5 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 570 0 1 {name=l6 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 20 630 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=2 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 330 0 1 {name=l10 sig_type=std_logic lab=plate1}
T {2 units of 250 fF} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 570 0 1 {name=l12 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 520 630 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=4 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 330 0 1 {name=l16 sig_type=std_logic lab=plate2}
T {4 units of 250 fF} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l17 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 570 0 1 {name=l18 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1020 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 1070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C5 model=cap_cmim w=12.86u l=12.86u m=8 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 330 0 1 {name=l22 sig_type=std_logic lab=plate3}
T {8 units of 250 fF} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l23 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 570 0 1 {name=l24 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1520 630 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l26 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 1570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C6 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 330 0 1 {name=l28 sig_type=std_logic lab=plate4}
T {16 units of 250 fF} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l29 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2020 570 0 1 {name=l30 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 2020 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 2070 590 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 850 0 0 0.2 0.2 {}
T {0.1 fF/um of estimated route. A plate load adds to the ramp node while its switch is off. They go when the cell is drawn.} 0 880 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 970 0 1 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1030 0 1 {name=l34 sig_type=std_logic lab=vss}
T {200 um over the array} 40 990 0 0 0.2 0.2 {}
C {capa.sym} 500 1000 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 970 0 1 {name=l35 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 500 1030 0 1 {name=l36 sig_type=std_logic lab=vss}
T {30 um to one unit} 540 990 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 970 0 1 {name=l37 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1000 1030 0 1 {name=l38 sig_type=std_logic lab=vss}
T {40 um to two units} 1040 990 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 970 0 1 {name=l39 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1500 1030 0 1 {name=l40 sig_type=std_logic lab=vss}
T {60 um to four units} 1540 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1170 0 1 {name=l41 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 0 1230 0 1 {name=l42 sig_type=std_logic lab=vss}
T {100 um to eight units} 40 1190 0 0 0.2 0.2 {}
C {capa.sym} 500 1200 0 0 {name=Cw6 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 1170 0 1 {name=l43 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 500 1230 0 1 {name=l44 sig_type=std_logic lab=vss}
T {150 um to sixteen units} 540 1190 0 0 0.2 0.2 {}
