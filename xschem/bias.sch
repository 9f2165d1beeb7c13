v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -120 0 0 {name=p3 lab=ib_ota1}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ib_ota2}
C {opin.sym} -400 -40 0 0 {name=p5 lab=ib_ota3}
C {opin.sym} -400 0 0 0 {name=p6 lab=ib_ota4}
C {opin.sym} -400 40 0 0 {name=p7 lab=ib_ramp}
T {BETA MULTIPLIER} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long L keeps the 1:1 loop ratio off the supply} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M4 l=4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -230 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches M3, 0.2 V overdrive at 10 uA} 570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit device, long L for the output copies} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 l=8u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 70 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 130 0 1 {name=l15 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 520 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4, four fingers of the M1 unit} 570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R1 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 1 {name=l17 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 520 330 0 1 {name=l18 sig_type=std_logic lab=vss}
T {about 10 kOhm sets 10 uA at typical, gm = 1/R} 570 290 0 0 0.2 0.2 {}
T {START-UP} 1000 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -230 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l21 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1020 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 1070 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 70 0 1 {name=l24 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1020 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {M1 copy, sinks 10 uA and beats the pull-up} 1070 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -50 0 0 {name=l27 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1420 -80 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -20 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1420 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
T {injects until nbias is up, then its gate is low} 1470 -60 0 0 0.2 0.2 {}
T {OUTPUT SINKS} 0 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M8 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 550 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 520 0 1 {name=l32 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 20 580 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l34 sig_type=std_logic lab=vss}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M9 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 520 0 1 {name=l36 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 420 580 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 550 0 1 {name=l38 sig_type=std_logic lab=vss}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 470 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=M10 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 550 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 520 0 1 {name=l40 sig_type=std_logic lab=ib_ota3}
C {lab_pin.sym} 820 580 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l42 sig_type=std_logic lab=vss}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 870 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=M11 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 520 0 1 {name=l44 sig_type=std_logic lab=ib_ota4}
C {lab_pin.sym} 1220 580 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l46 sig_type=std_logic lab=vss}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 1270 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 550 0 0 {name=M12 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 520 0 1 {name=l48 sig_type=std_logic lab=ib_ramp}
C {lab_pin.sym} 1620 580 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 550 0 1 {name=l50 sig_type=std_logic lab=vss}
T {M1 copy, long L for drain 0.5 V to vdd - 0.3 V} 1670 540 0 0 0.2 0.2 {}
