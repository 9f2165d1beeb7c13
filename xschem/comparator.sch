v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {drives tail and 4 reset gates} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 120 90 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 120 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l8 lab=vss}
T {half of M1 width} 160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {weak tail holds the pair in moderate inversion, decision in 3 to 7 ns} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=dinp}
C {lab_pin.sym} 420 160 0 1 {name=l16 lab=tail}
T {WL 16 um2 for 0.8 mV pair sigma, W/L 64 for high gm/Id so the latch offset divides down} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 160 0 0 {name=M5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 660 130 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 660 190 0 1 {name=l19 lab=dinn}
C {lab_pin.sym} 660 160 0 1 {name=l20 lab=tail}
T {matched to M4} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 420 290 0 1 {name=l22 lab=dinp}
C {lab_pin.sym} 420 350 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 420 320 0 1 {name=l24 lab=vdd}
T {long L for latch matching} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 660 290 0 1 {name=l26 lab=dinn}
C {lab_pin.sym} 660 350 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 660 320 0 1 {name=l28 lab=vdd}
T {matched to M6} 700 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 420 450 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 420 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l32 lab=vss}
T {WL 2 um2, offset divided by pair gain} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 480 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 660 450 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 660 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 480 0 1 {name=l36 lab=vss}
T {matched to M8} 700 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 160 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 920 130 0 1 {name=l38 lab=dinp}
C {lab_pin.sym} 920 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l40 lab=vss}
T {minimum, reset time not critical} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 160 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 1140 130 0 1 {name=l42 lab=dinn}
C {lab_pin.sym} 1140 190 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1140 160 0 1 {name=l44 lab=vss}
T {same as M10 for balance} 1180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 320 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 920 290 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 920 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l48 lab=vss}
T {minimum, reset time not critical} 960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 1140 290 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 1140 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l52 lab=vss}
T {same as M12 for balance} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 920 490 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 550 0 1 {name=l55 lab=setb}
C {lab_pin.sym} 920 520 0 1 {name=l56 lab=vdd}
T {small load, reset state on both sides} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 640 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 920 610 0 1 {name=l58 lab=setb}
C {lab_pin.sym} 920 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=l60 lab=vss}
T {small load, reset state on both sides} 960 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 520 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 520 0 0 {name=l61 lab=setb}
C {lab_pin.sym} 1140 490 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 550 0 1 {name=l63 lab=set}
C {lab_pin.sym} 1140 520 0 1 {name=l64 lab=vdd}
T {minimum pair} 1180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 640 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 640 0 0 {name=l65 lab=setb}
C {lab_pin.sym} 1140 610 0 1 {name=l66 lab=set}
C {lab_pin.sym} 1140 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l68 lab=vss}
T {minimum pair} 1180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 920 750 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 920 810 0 1 {name=l71 lab=resetb}
C {lab_pin.sym} 920 780 0 1 {name=l72 lab=vdd}
T {same as M26} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 920 870 0 1 {name=l74 lab=resetb}
C {lab_pin.sym} 920 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l76 lab=vss}
T {same as M27} 960 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 780 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 780 0 0 {name=l77 lab=resetb}
C {lab_pin.sym} 1140 750 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1140 810 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 1140 780 0 1 {name=l80 lab=vdd}
T {same as M28} 1180 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 900 0 0 {name=l81 lab=resetb}
C {lab_pin.sym} 1140 870 0 1 {name=l82 lab=reset}
C {lab_pin.sym} 1140 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l84 lab=vss}
T {same as M29} 1180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l85 lab=reset}
C {lab_pin.sym} 1420 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l87 lab=qtop}
C {lab_pin.sym} 1420 0 0 1 {name=l88 lab=vdd}
T {series pair, twice NMOS width} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=l89 lab=qbar}
C {lab_pin.sym} 1420 90 0 1 {name=l90 lab=qtop}
C {lab_pin.sym} 1420 150 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1420 120 0 1 {name=l92 lab=vdd}
T {series pair, twice NMOS width} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 240 0 0 {name=l93 lab=reset}
C {lab_pin.sym} 1420 210 0 1 {name=l94 lab=q}
C {lab_pin.sym} 1420 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 240 0 1 {name=l96 lab=vss}
T {minimum drive} 1460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 360 0 0 {name=l97 lab=qbar}
C {lab_pin.sym} 1420 330 0 1 {name=l98 lab=q}
C {lab_pin.sym} 1420 390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 360 0 1 {name=l100 lab=vss}
T {minimum drive} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l101 lab=set}
C {lab_pin.sym} 1720 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l103 lab=qbartop}
C {lab_pin.sym} 1720 0 0 1 {name=l104 lab=vdd}
T {same as M14} 1760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1720 90 0 1 {name=l106 lab=qbartop}
C {lab_pin.sym} 1720 150 0 1 {name=l107 lab=qbar}
C {lab_pin.sym} 1720 120 0 1 {name=l108 lab=vdd}
T {same as M15} 1760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l109 lab=set}
C {lab_pin.sym} 1720 210 0 1 {name=l110 lab=qbar}
C {lab_pin.sym} 1720 270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 240 0 1 {name=l112 lab=vss}
T {same as M16} 1760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 360 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1720 330 0 1 {name=l114 lab=qbar}
C {lab_pin.sym} 1720 390 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1720 360 0 1 {name=l116 lab=vss}
T {same as M17} 1760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2020 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l119 lab=drive}
C {lab_pin.sym} 2020 0 0 1 {name=l120 lab=vdd}
T {light load on q} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 120 0 0 {name=l121 lab=q}
C {lab_pin.sym} 2020 90 0 1 {name=l122 lab=drive}
C {lab_pin.sym} 2020 150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 120 0 1 {name=l124 lab=vss}
T {light load on q} 2060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l125 lab=drive}
C {lab_pin.sym} 2320 -30 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l127 lab=out}
C {lab_pin.sym} 2320 0 0 1 {name=l128 lab=vdd}
T {drives the logic input and wire} 2360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 120 0 0 {name=l129 lab=drive}
C {lab_pin.sym} 2320 90 0 1 {name=l130 lab=out}
C {lab_pin.sym} 2320 150 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2320 120 0 1 {name=l132 lab=vss}
T {half of M24 width} 2360 110 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 1100 0 0 0.2 0.2 {}
T {0.1 fF/um of estimated route, equal on both sides of the latch. They go when the cell is drawn.} 0 1130 0 0 0.2 0.2 {}
C {capa.sym} 0 1250 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1220 0 1 {name=l200 lab=tail}
C {lab_pin.sym} 0 1280 0 1 {name=l201 lab=vss}
T {20 um across the pair} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 450 1250 0 0 {name=Cw2 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 1220 0 1 {name=l202 lab=dinp}
C {lab_pin.sym} 450 1280 0 1 {name=l203 lab=vss}
T {15 um} 490 1240 0 0 0.2 0.2 {}
C {capa.sym} 900 1250 0 0 {name=Cw3 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1220 0 1 {name=l204 lab=dinn}
C {lab_pin.sym} 900 1280 0 1 {name=l205 lab=vss}
T {same as dinp} 940 1240 0 0 0.2 0.2 {}
C {capa.sym} 1350 1250 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 1220 0 1 {name=l206 lab=outp}
C {lab_pin.sym} 1350 1280 0 1 {name=l207 lab=vss}
T {20 um, latch and buffer} 1390 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1450 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1420 0 1 {name=l208 lab=outn}
C {lab_pin.sym} 0 1480 0 1 {name=l209 lab=vss}
T {same as outp} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 450 1450 0 0 {name=Cw6 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 1420 0 1 {name=l210 lab=clkb}
C {lab_pin.sym} 450 1480 0 1 {name=l211 lab=vss}
T {40 um to tail and reset gates} 490 1440 0 0 0.2 0.2 {}
C {capa.sym} 900 1450 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1420 0 1 {name=l212 lab=setb}
C {lab_pin.sym} 900 1480 0 1 {name=l213 lab=vss}
T {10 um} 940 1440 0 0 0.2 0.2 {}
C {capa.sym} 1350 1450 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 1420 0 1 {name=l214 lab=resetb}
C {lab_pin.sym} 1350 1480 0 1 {name=l215 lab=vss}
T {same as setb} 1390 1440 0 0 0.2 0.2 {}
C {capa.sym} 0 1650 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1620 0 1 {name=l216 lab=set}
C {lab_pin.sym} 0 1680 0 1 {name=l217 lab=vss}
T {10 um to the NOR latch} 40 1640 0 0 0.2 0.2 {}
C {capa.sym} 450 1650 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 1620 0 1 {name=l218 lab=reset}
C {lab_pin.sym} 450 1680 0 1 {name=l219 lab=vss}
T {same as set} 490 1640 0 0 0.2 0.2 {}
C {capa.sym} 900 1650 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1620 0 1 {name=l220 lab=q}
C {lab_pin.sym} 900 1680 0 1 {name=l221 lab=vss}
T {10 um} 940 1640 0 0 0.2 0.2 {}
C {capa.sym} 1350 1650 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 1620 0 1 {name=l222 lab=qbar}
C {lab_pin.sym} 1350 1680 0 1 {name=l223 lab=vss}
T {same as q} 1390 1640 0 0 0.2 0.2 {}
C {capa.sym} 0 1850 0 0 {name=Cw13 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1820 0 1 {name=l224 lab=drive}
C {lab_pin.sym} 0 1880 0 1 {name=l225 lab=vss}
T {5 um} 40 1840 0 0 0.2 0.2 {}
