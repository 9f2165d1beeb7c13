v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vref}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, one 10 uA unit} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail, 20 units for 200 uA} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=228u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {output source, 57 units for 570 uA, drives the 1 pF output load} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=228u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {output source, 57 units for 570 uA, drives the 1 pF output load} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {CMFB tail, 4 units a side} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=tail}
T {wide at L 1u, low Vsg for tail headroom cold} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 220 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 280 0 1 {name=l27 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 420 250 0 1 {name=l28 sig_type=std_logic lab=tail}
T {wide at L 1u, low Vsg for tail headroom cold} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M8 l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 220 0 1 {name=l30 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 1220 280 0 1 {name=l31 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 250 0 1 {name=l32 sig_type=std_logic lab=cmtail}
T {input pair current density, same tail Vsd} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M9 l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 220 0 1 {name=l34 sig_type=std_logic lab=reftail}
C {lab_pin.sym} 1620 280 0 1 {name=l35 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1620 250 0 1 {name=l36 sig_type=std_logic lab=reftail}
T {matches M8} 1670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M10 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l37 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 970 0 1 {name=l38 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 20 1030 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {load, 11:4 to the CMFB diode} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M11 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l41 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 420 970 0 1 {name=l42 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 420 1030 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l44 sig_type=std_logic lab=vss}
T {load, 11:4 to the CMFB diode} 470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=M24 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 90 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 150 0 1 {name=l47 sig_type=std_logic lab=reftail}
C {lab_pin.sym} 1420 120 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {reference-side CMFB tail, matches M5} 1470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M12 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l53 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 970 0 1 {name=l54 sig_type=std_logic lab=diodep}
C {lab_pin.sym} 1220 1030 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l56 sig_type=std_logic lab=vss}
T {CMFB diode, fed by M8 alone so the loads can cut off} 1270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M13 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l57 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1620 970 0 1 {name=l58 sig_type=std_logic lab=dioden}
C {lab_pin.sym} 1620 1030 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l60 sig_type=std_logic lab=vss}
T {matches M12} 1670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M16 l=0.5u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 720 0 1 {name=l62 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 20 780 0 1 {name=l63 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 20 750 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode, lifts first-stage gain} 70 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M17 l=0.5u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l65 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 720 0 1 {name=l66 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 420 780 0 1 {name=l67 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 420 750 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode, lifts first-stage gain} 470 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M18 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l69 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 720 0 1 {name=l70 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 780 0 1 {name=l71 sig_type=std_logic lab=diodep}
C {lab_pin.sym} 1220 750 0 1 {name=l72 sig_type=std_logic lab=vss}
T {holds the diode at the load Vds} 1270 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M19 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l73 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 720 0 1 {name=l74 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1620 780 0 1 {name=l75 sig_type=std_logic lab=dioden}
C {lab_pin.sym} 1620 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matches M18} 1670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 -30 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l79 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cascode bias, one unit} 2070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M21 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l81 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 720 0 1 {name=l82 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 780 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 750 0 1 {name=l84 sig_type=std_logic lab=vss}
T {weak diode, puts load Vds near 0.15 V} 2070 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M14 l=0.4u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l85 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 820 470 0 1 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {short L, gm for a second pole past 2.4x crossover} 870 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M15 l=0.4u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l89 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 820 720 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 780 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l92 sig_type=std_logic lab=vss}
T {short L, gm for a second pole past 2.4x crossover} 870 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l93 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 0 530 0 1 {name=l94 sig_type=std_logic lab=zerop}
T {1k, moves the zero near the second pole} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l95 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 400 530 0 1 {name=l96 sig_type=std_logic lab=zeron}
T {1k, moves the zero near the second pole} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 500 0 0 {name=C1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 150 470 0 1 {name=l97 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 150 530 0 1 {name=l98 sig_type=std_logic lab=outp}
T {0.8 pF, sets the unity-gain frequency} 190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 500 0 0 {name=C2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 550 470 0 1 {name=l99 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 550 530 0 1 {name=l100 sig_type=std_logic lab=outn}
T {0.8 pF, sets the unity-gain frequency} 590 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R3 w=1u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 530 0 1 {name=l102 sig_type=std_logic lab=sense}
T {75k, light load on the output} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R4 w=1u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 1 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 530 0 1 {name=l104 sig_type=std_logic lab=sense}
T {75k, light load on the output} 1640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 1 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1350 530 0 1 {name=l106 sig_type=std_logic lab=sense}
T {0.2 pF, bypasses R3 above a few MHz} 1390 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 500 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 470 0 1 {name=l107 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1750 530 0 1 {name=l108 sig_type=std_logic lab=sense}
T {0.2 pF, bypasses R4 above a few MHz} 1790 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 90 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l51 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {bleed unit, lifts firstp if the pair is off} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 90 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 150 0 1 {name=l111 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 420 120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {bleed unit, lifts firstn if the pair is off} 470 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=R5 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 1 {name=l113 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2000 280 0 1 {name=l114 sig_type=std_logic lab=reftail}
T {3.2k between the CMFB sources, cuts CM loop gain} 2040 240 0 0 0.2 0.2 {}
