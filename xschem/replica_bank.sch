v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -400 2900 -400 {lab=top}
N -300 200 2900 200 {lab=vss}
N 0 -400 0 -30 {lab=top}
N 0 30 0 200 {lab=vss}
N 400 -400 400 -30 {lab=top}
N 400 30 400 200 {lab=vss}
N 900 -400 900 -280 {lab=top}
N 1100 -400 1100 -280 {lab=top}
N 900 -220 900 -150 {lab=group0}
N 1100 -220 1100 -150 {lab=group0}
N 900 -150 1100 -150 {lab=group0}
N 900 -150 900 -30 {lab=group0}
N 900 30 900 200 {lab=vss}
N 900 -250 950 -250 {lab=vss}
N 1100 -250 1150 -250 {lab=vss}
N 1350 -400 1350 -280 {lab=top}
N 1550 -400 1550 -280 {lab=top}
N 1350 -220 1350 -150 {lab=group1}
N 1550 -220 1550 -150 {lab=group1}
N 1350 -150 1550 -150 {lab=group1}
N 1350 -150 1350 -30 {lab=group1}
N 1350 30 1350 200 {lab=vss}
N 1350 -250 1400 -250 {lab=vss}
N 1550 -250 1600 -250 {lab=vss}
N 1800 -400 1800 -280 {lab=top}
N 2000 -400 2000 -280 {lab=top}
N 1800 -220 1800 -150 {lab=group2}
N 2000 -220 2000 -150 {lab=group2}
N 1800 -150 2000 -150 {lab=group2}
N 1800 -150 1800 -30 {lab=group2}
N 1800 30 1800 200 {lab=vss}
N 1800 -250 1850 -250 {lab=vss}
N 2000 -250 2050 -250 {lab=vss}
N 2250 -400 2250 -280 {lab=top}
N 2450 -400 2450 -280 {lab=top}
N 2250 -220 2250 -150 {lab=group3}
N 2450 -220 2450 -150 {lab=group3}
N 2250 -150 2450 -150 {lab=group3}
N 2250 -150 2250 -30 {lab=group3}
N 2250 30 2250 200 {lab=vss}
N 2250 -250 2300 -250 {lab=vss}
N 2450 -250 2500 -250 {lab=vss}
N 2700 -400 2700 -280 {lab=top}
N 2900 -400 2900 -280 {lab=top}
N 2700 -220 2700 -150 {lab=group4}
N 2900 -220 2900 -150 {lab=group4}
N 2700 -150 2900 -150 {lab=group4}
N 2700 -150 2700 -30 {lab=group4}
N 2700 30 2700 200 {lab=vss}
N 2700 -250 2750 -250 {lab=vss}
N 2900 -250 2950 -250 {lab=vss}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=top}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=b0}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=b2}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=b3}
C {ipin.sym} -300 -140 0 0 {name=p6 lab=b4}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=prst}
C {iopin.sym} -300 200 0 1 {name=p8 lab=vss}
T {FIXED PART} -20 -520 0 0 0.3 0.3 {}
T {Top-side switches: every bottom plate sits at vss, so an off group adds only its switches' junctions to the ramp node.} -20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.86u l=12.86u m=14 spiceprefix=X}
T {14 whole units of the half-LSB offset} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=11.35u l=11.35u m=1 spiceprefix=X}
T {trim unit of 0.78 units, its side equal to trim_side in layout/replica_bank.tcl} 420 40 0 0 0.2 0.2 {}
T {SWITCHED GROUPS} 880 -520 0 0 0.3 0.3 {}
T {bit switch left, L = 0.3 um for the lowest Ron per channel area at 0.45 V and slow_cold, plate reset switch right, off while the ramp runs} 880 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -250 0 0 {name=M1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -250 0 0 {name=l1 sig_type=std_logic lab=b0}
C {lab_pin.sym} 950 -250 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -250 0 0 {name=l3 sig_type=std_logic lab=prst}
C {lab_pin.sym} 1150 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 1 {name=l5 sig_type=std_logic lab=group0}
T {1 unit} 920 40 0 0 0.2 0.2 {}
T {14 kOhm, 3.7 ns at slow_cold, 0.5 um being the narrowest width the generator draws cleanly} 920 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 -250 0 0 {name=M3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 -250 0 0 {name=l6 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1400 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -250 0 0 {name=M4 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 -250 0 0 {name=l8 sig_type=std_logic lab=prst}
C {lab_pin.sym} 1600 -250 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=C4 model=cap_cmim w=12.86u l=12.86u m=2 spiceprefix=X}
C {lab_pin.sym} 1550 -150 0 1 {name=l10 sig_type=std_logic lab=group1}
T {2 units} 1370 40 0 0 0.2 0.2 {}
T {14 kOhm, 7.5 ns at slow_cold} 1370 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -250 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -250 0 0 {name=l11 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1850 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -250 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -250 0 0 {name=l13 sig_type=std_logic lab=prst}
C {lab_pin.sym} 2050 -250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5 model=cap_cmim w=12.86u l=12.86u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 -150 0 1 {name=l15 sig_type=std_logic lab=group2}
T {4 units} 1820 40 0 0 0.2 0.2 {}
T {6.1 kOhm, 6.7 ns at slow_cold} 1820 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 -250 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2210 -250 0 0 {name=l16 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2300 -250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 -250 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2410 -250 0 0 {name=l18 sig_type=std_logic lab=prst}
C {lab_pin.sym} 2500 -250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 0 0 0 {name=C6 model=cap_cmim w=12.86u l=12.86u m=8 spiceprefix=X}
C {lab_pin.sym} 2450 -150 0 1 {name=l20 sig_type=std_logic lab=group3}
T {8 units} 2270 40 0 0 0.2 0.2 {}
T {2.7 kOhm, 6.0 ns at slow_cold} 2270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -250 0 0 {name=M9 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -250 0 0 {name=l21 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2750 -250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -250 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -250 0 0 {name=l23 sig_type=std_logic lab=prst}
C {lab_pin.sym} 2950 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C7 model=cap_cmim w=12.86u l=12.86u m=16 spiceprefix=X}
C {lab_pin.sym} 2900 -150 0 1 {name=l25 sig_type=std_logic lab=group4}
T {16 units} 2720 40 0 0 0.2 0.2 {}
T {1.2 kOhm, 5.2 ns at slow_cold, plate reset 3.6 kOhm from 0 V, 16 ns, 8 time constants in the two reset clocks} 2720 -120 0 0 0.2 0.2 {}
