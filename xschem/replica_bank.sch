v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -300 2700 -300 {lab=top}
N 0 -300 0 -230 {lab=top}
N 900 -300 900 -230 {lab=top}
N 1350 -300 1350 -230 {lab=top}
N 1800 -300 1800 -230 {lab=top}
N 2250 -300 2250 -230 {lab=top}
N 2700 -300 2700 -230 {lab=top}
N 0 -170 0 100 {lab=vss}
N 900 -170 900 -30 {lab=plate0}
N 1350 -170 1350 -30 {lab=plate1}
N 1800 -170 1800 -30 {lab=plate2}
N 2250 -170 2250 -30 {lab=plate3}
N 2700 -170 2700 -30 {lab=plate4}
N 900 30 900 100 {lab=vss}
N 1350 30 1350 100 {lab=vss}
N 1800 30 1800 100 {lab=vss}
N 2250 30 2250 100 {lab=vss}
N 2700 30 2700 100 {lab=vss}
N -300 100 2700 100 {lab=vss}
N 900 0 950 0 {lab=vss}
N 1350 0 1400 0 {lab=vss}
N 1800 0 1850 0 {lab=vss}
N 2250 0 2300 0 {lab=vss}
N 2700 0 2750 0 {lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=top}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=b0}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=b2}
C {ipin.sym} -300 0 0 0 {name=p5 lab=b3}
C {ipin.sym} -300 40 0 0 {name=p6 lab=b4}
C {iopin.sym} -300 100 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=12.86u l=12.86u m=18 spiceprefix=X}
T {18 fixed units, offset trim of the loop against the ramp node} 100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -90 0 1 {name=l4 sig_type=std_logic lab=plate0}
T {1 unit of 250 fF} 1000 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l5 sig_type=std_logic lab=b0}
C {lab_pin.sym} 950 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 1000 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -200 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=2 spiceprefix=X}
C {lab_pin.sym} 1350 -90 0 1 {name=l10 sig_type=std_logic lab=plate1}
T {2 units of 250 fF} 1450 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 0 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 0 0 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1400 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 1450 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=4 spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 1 {name=l16 sig_type=std_logic lab=plate2}
T {4 units of 250 fF} 1900 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 0 0 0 {name=l17 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1850 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 1900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 -200 0 0 {name=C5 model=cap_cmim w=12.86u l=12.86u m=8 spiceprefix=X}
C {lab_pin.sym} 2250 -90 0 1 {name=l22 sig_type=std_logic lab=plate3}
T {8 units of 250 fF} 2350 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2210 0 0 0 {name=l23 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2300 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 2350 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -200 0 0 {name=C6 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
C {lab_pin.sym} 2700 -90 0 1 {name=l28 sig_type=std_logic lab=plate4}
T {16 units of 250 fF} 2800 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 0 0 0 {name=l29 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2750 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1/8 of the filter switch, cuts leakage to vss} 2800 20 0 0 0.2 0.2 {}
