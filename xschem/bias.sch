v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -500 -300 520 -300 {lab=vdd}
N -350 -300 -350 -230 {lab=vdd}
N -330 -200 -330 -300 {lab=vdd}
N -350 -200 -330 -200 {lab=vdd}
N 200 -300 200 -230 {lab=vdd}
N 180 -200 180 -300 {lab=vdd}
N 180 -200 200 -200 {lab=vdd}
N 500 -300 500 -230 {lab=vdd}
N 520 -200 520 -300 {lab=vdd}
N 500 -200 520 -200 {lab=vdd}
N -350 -170 -350 -30 {lab=startup}
N -350 -100 -190 -100 {lab=startup}
N -150 -130 -150 -170 {lab=pbias}
N -150 -100 -110 -100 {lab=vss}
N -280 -70 200 -70 {lab=nbias}
N -310 0 -280 0 {lab=nbias}
N -280 0 -280 -70 {lab=nbias}
N 200 -170 200 -30 {lab=nbias}
N 240 0 460 0 {lab=nbias}
N 240 0 240 -50 {lab=nbias}
N 240 -50 200 -50 {lab=nbias}
N 240 -200 460 -200 {lab=pbias}
N 440 -200 440 -140 {lab=pbias}
N 440 -140 500 -140 {lab=pbias}
N 500 -170 500 -30 {lab=pbias}
N 500 30 500 70 {lab=degeneration}
N 500 130 500 200 {lab=vss}
N 200 30 200 200 {lab=vss}
N 180 0 180 200 {lab=vss}
N 180 0 200 0 {lab=vss}
N 500 0 540 0 {lab=vss}
N -350 30 -350 200 {lab=vss}
N -370 0 -370 200 {lab=vss}
N -370 0 -350 0 {lab=vss}
N -500 200 2700 200 {lab=vss}
N 1000 -30 1000 -250 {lab=ib_ota1}
N 1000 -250 3050 -250 {lab=ib_ota1}
N 1420 -30 1420 -200 {lab=ib_ota2}
N 1420 -200 3050 -200 {lab=ib_ota2}
N 1840 -30 1840 -150 {lab=ib_ota3}
N 1840 -150 3050 -150 {lab=ib_ota3}
N 2260 -30 2260 -100 {lab=ib_ota4}
N 2260 -100 3050 -100 {lab=ib_ota4}
N 2680 -30 2680 -50 {lab=ib_ramp}
N 2680 -50 3050 -50 {lab=ib_ramp}
N 1000 30 1000 200 {lab=vss}
N 1020 0 1020 200 {lab=vss}
N 1000 0 1020 0 {lab=vss}
N 1420 30 1420 200 {lab=vss}
N 1440 0 1440 200 {lab=vss}
N 1420 0 1440 0 {lab=vss}
N 1840 30 1840 200 {lab=vss}
N 1860 0 1860 200 {lab=vss}
N 1840 0 1860 0 {lab=vss}
N 2260 30 2260 200 {lab=vss}
N 2280 0 2280 200 {lab=vss}
N 2260 0 2280 0 {lab=vss}
N 2680 30 2680 200 {lab=vss}
N 2700 0 2700 200 {lab=vss}
N 2680 0 2700 0 {lab=vss}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 200 0 1 {name=p2 lab=vss}
C {opin.sym} 3050 -250 0 0 {name=p3 lab=ib_ota1}
C {opin.sym} 3050 -200 0 0 {name=p4 lab=ib_ota2}
C {opin.sym} 3050 -150 0 0 {name=p5 lab=ib_ota3}
C {opin.sym} 3050 -100 0 0 {name=p6 lab=ib_ota4}
C {opin.sym} 3050 -50 0 0 {name=p7 lab=ib_ramp}
T {BETA MULTIPLIER} 200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 1 {name=M3 l=4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -200 0 1 {name=l1 sig_type=std_logic lab=pbias}
T {long L keeps the 1:1 loop ratio off the supply} 130 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M4 l=4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3, 0.2 V overdrive at 10 uA} 600 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 1 {name=M1 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 1 {name=l9 sig_type=std_logic lab=nbias}
T {unit device, long L for the output copies} 130 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=8u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 50 0 1 {name=l15 sig_type=std_logic lab=degeneration}
T {K = 4, four fingers of the M1 unit} 600 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R1 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 10 kOhm sets 10 uA at typical, gm = 1/R} 620 95 0 0 0.2 0.2 {}
T {START-UP} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 -200 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -390 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -350 -130 0 1 {name=l21 sig_type=std_logic lab=startup}
T {weak pull-up, well under 1 uA} -440 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -330 0 0 1 {name=M6 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 copy, sinks 10 uA and beats the pull-up} -420 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -100 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -150 -170 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -110 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {injects until nbias is up, then its gate is low} -130 -60 0 0 0.2 0.2 {}
T {OUTPUT SINKS} 1000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M8 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 0 0 0 {name=l31 sig_type=std_logic lab=nbias}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 1100 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M9 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=nbias}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 1520 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M10 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l39 sig_type=std_logic lab=nbias}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 1940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M11 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l43 sig_type=std_logic lab=nbias}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 2360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 0 {name=M12 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 0 0 0 {name=l47 sig_type=std_logic lab=nbias}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 2780 10 0 0 0.2 0.2 {}
