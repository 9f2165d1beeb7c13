v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -300 2400 -300 {lab=top}
N 0 -300 0 -230 {lab=top}
N 350 -300 350 -230 {lab=top}
N 800 -300 800 -230 {lab=top}
N 1200 -300 1200 -230 {lab=top}
N 1600 -300 1600 -230 {lab=top}
N 2000 -300 2000 -230 {lab=top}
N 2400 -300 2400 -230 {lab=top}
N 0 -170 0 100 {lab=sw}
N 350 -170 350 100 {lab=sw}
N 800 -170 800 -30 {lab=plate0}
N 1200 -170 1200 -30 {lab=plate1}
N 1600 -170 1600 -30 {lab=plate2}
N 2000 -170 2000 -30 {lab=plate3}
N 2400 -170 2400 -30 {lab=plate4}
N 800 30 800 100 {lab=sw}
N 1200 30 1200 100 {lab=sw}
N 1600 30 1600 100 {lab=sw}
N 2000 30 2000 100 {lab=sw}
N 2400 30 2400 100 {lab=sw}
N -200 100 2400 100 {lab=sw}
N 800 0 850 0 {lab=vss}
N 1200 0 1250 0 {lab=vss}
N 1600 0 1650 0 {lab=vss}
N 2000 0 2050 0 {lab=vss}
N 2400 0 2450 0 {lab=vss}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=top}
C {iopin.sym} -200 100 0 1 {name=p2 lab=sw}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=b0}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=b1}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=b2}
C {ipin.sym} -200 0 0 0 {name=p6 lab=b3}
C {ipin.sym} -200 40 0 0 {name=p7 lab=b4}
C {iopin.sym} -200 200 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
T {16 of the 16.5 fixed units} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -200 0 0 {name=C2 model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
T {half unit, 125 fF} 450 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -100 0 1 {name=l6 sig_type=std_logic lab=plate0}
T {1 unit of 250 fF} 900 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l7 sig_type=std_logic lab=b0}
C {lab_pin.sym} 850 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {binary scale of the MSB switch} 900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 -100 0 1 {name=l12 sig_type=std_logic lab=plate1}
T {2 units of 250 fF} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1250 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {binary scale of the MSB switch} 1300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C5 model=cap_cmim w=12.86u l=12.86u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 -100 0 1 {name=l18 sig_type=std_logic lab=plate2}
T {4 units of 250 fF} 1700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=M3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l19 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1650 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {binary scale of the MSB switch} 1700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=C6 model=cap_cmim w=12.86u l=12.86u m=8 spiceprefix=X}
C {lab_pin.sym} 2000 -100 0 1 {name=l24 sig_type=std_logic lab=plate3}
T {8 units of 250 fF} 2100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M4 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 0 {name=l25 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2050 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {binary scale of the MSB switch} 2100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=C7 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
C {lab_pin.sym} 2400 -100 0 1 {name=l30 sig_type=std_logic lab=plate4}
T {16 units of 250 fF} 2500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=M5 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 0 0 0 {name=l31 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2450 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {81 ohm at slow_cold, overdrive about 0.36 V} 2500 20 0 0 0.2 0.2 {}
