v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -600 5620 -600 {lab=vdd}
N -300 0 5620 0 {lab=vss}
N -300 -300 -40 -300 {lab=clk}
N -40 -500 -40 -100 {lab=clk}
N 0 -600 0 -530 {lab=vdd}
N 0 -500 20 -500 {lab=vdd}
N 20 -500 20 -600 {lab=vdd}
N 0 -470 0 -130 {lab=clkb}
N 0 -70 0 0 {lab=vss}
N 0 -100 20 -100 {lab=vss}
N 20 -100 20 0 {lab=vss}
N 1100 -600 1100 -530 {lab=vdd}
N 1100 -500 1120 -500 {lab=vdd}
N 1120 -500 1120 -600 {lab=vdd}
N 1100 -470 1100 -430 {lab=tail}
N 800 -430 1400 -430 {lab=tail}
N 800 -430 800 -410 {lab=tail}
N 1400 -430 1400 -410 {lab=tail}
N 800 -380 820 -380 {lab=tail}
N 820 -380 820 -430 {lab=tail}
N 1400 -380 1380 -380 {lab=tail}
N 1380 -380 1380 -430 {lab=tail}
N 800 -350 800 -280 {lab=dinp}
N 1400 -350 1400 -280 {lab=dinn}
N 800 -220 800 -130 {lab=outn}
N 1400 -220 1400 -130 {lab=outp}
N 800 -250 760 -250 {lab=vdd}
N 1400 -250 1440 -250 {lab=vdd}
N 840 -250 1040 -250 {lab=outp}
N 840 -100 1040 -100 {lab=outp}
N 1040 -250 1040 -100 {lab=outp}
N 1040 -185 1400 -185 {lab=outp}
N 1360 -250 1160 -250 {lab=outn}
N 1360 -100 1160 -100 {lab=outn}
N 1160 -250 1160 -100 {lab=outn}
N 1160 -160 800 -160 {lab=outn}
N 800 -70 800 0 {lab=vss}
N 800 -100 780 -100 {lab=vss}
N 780 -100 780 0 {lab=vss}
N 1400 -70 1400 0 {lab=vss}
N 1400 -100 1420 -100 {lab=vss}
N 1420 -100 1420 0 {lab=vss}
N 200 -280 200 -315 {lab=dinp}
N 200 -315 800 -315 {lab=dinp}
N 200 -220 200 0 {lab=vss}
N 200 -250 220 -250 {lab=vss}
N 220 -250 220 0 {lab=vss}
N 500 -130 500 -175 {lab=outn}
N 500 -175 800 -175 {lab=outn}
N 500 -70 500 0 {lab=vss}
N 500 -100 520 -100 {lab=vss}
N 520 -100 520 0 {lab=vss}
N 2000 -280 2000 -315 {lab=dinn}
N 2000 -315 1400 -315 {lab=dinn}
N 2000 -220 2000 0 {lab=vss}
N 2000 -250 1980 -250 {lab=vss}
N 1980 -250 1980 0 {lab=vss}
N 1700 -130 1700 -175 {lab=outp}
N 1700 -175 1400 -175 {lab=outp}
N 1700 -70 1700 0 {lab=vss}
N 1700 -100 1680 -100 {lab=vss}
N 1680 -100 1680 0 {lab=vss}
N 2400 -600 2400 -530 {lab=vdd}
N 2400 -500 2420 -500 {lab=vdd}
N 2420 -500 2420 -600 {lab=vdd}
N 2400 -70 2400 0 {lab=vss}
N 2400 -100 2420 -100 {lab=vss}
N 2420 -100 2420 0 {lab=vss}
N 2360 -500 2360 -100 {lab=outp}
N 2400 -470 2400 -130 {lab=setb}
N 2400 -300 2710 -300 {lab=setb}
N 2750 -600 2750 -530 {lab=vdd}
N 2750 -500 2770 -500 {lab=vdd}
N 2770 -500 2770 -600 {lab=vdd}
N 2750 -70 2750 0 {lab=vss}
N 2750 -100 2770 -100 {lab=vss}
N 2770 -100 2770 0 {lab=vss}
N 2710 -500 2710 -100 {lab=setb}
N 2750 -470 2750 -130 {lab=set}
N 3100 -600 3100 -530 {lab=vdd}
N 3100 -500 3120 -500 {lab=vdd}
N 3120 -500 3120 -600 {lab=vdd}
N 3100 -70 3100 0 {lab=vss}
N 3100 -100 3120 -100 {lab=vss}
N 3120 -100 3120 0 {lab=vss}
N 3060 -500 3060 -100 {lab=outn}
N 3100 -470 3100 -130 {lab=resetb}
N 3100 -300 3410 -300 {lab=resetb}
N 3450 -600 3450 -530 {lab=vdd}
N 3450 -500 3470 -500 {lab=vdd}
N 3470 -500 3470 -600 {lab=vdd}
N 3450 -70 3450 0 {lab=vss}
N 3450 -100 3470 -100 {lab=vss}
N 3470 -100 3470 0 {lab=vss}
N 3410 -500 3410 -100 {lab=resetb}
N 3450 -470 3450 -130 {lab=reset}
N 3450 -300 3700 -300 {lab=reset}
N 3700 -500 3700 -100 {lab=reset}
N 3700 -500 3860 -500 {lab=reset}
N 3700 -100 3760 -100 {lab=reset}
N 3900 -600 3900 -530 {lab=vdd}
N 3900 -500 3920 -500 {lab=vdd}
N 3920 -500 3920 -600 {lab=vdd}
N 3900 -470 3900 -410 {lab=qtop}
N 3900 -380 3840 -380 {lab=vdd}
N 3900 -350 3900 -160 {lab=q}
N 3800 -160 4000 -160 {lab=q}
N 3800 -130 3800 -160 {lab=q}
N 4000 -130 4000 -160 {lab=q}
N 3800 -70 3800 0 {lab=vss}
N 3800 -100 3820 -100 {lab=vss}
N 3820 -100 3820 0 {lab=vss}
N 4000 -70 4000 0 {lab=vss}
N 4000 -100 3980 -100 {lab=vss}
N 3980 -100 3980 0 {lab=vss}
N 3940 -380 4100 -380 {lab=qbar}
N 4040 -100 4100 -100 {lab=qbar}
N 4100 -380 4100 -100 {lab=qbar}
N 3900 -250 4500 -250 {lab=q}
N 4700 -600 4700 -530 {lab=vdd}
N 4700 -500 4680 -500 {lab=vdd}
N 4680 -500 4680 -600 {lab=vdd}
N 4700 -470 4700 -410 {lab=qbartop}
N 4700 -380 4760 -380 {lab=vdd}
N 4700 -350 4700 -160 {lab=qbar}
N 4600 -160 4800 -160 {lab=qbar}
N 4600 -130 4600 -160 {lab=qbar}
N 4800 -130 4800 -160 {lab=qbar}
N 4600 -70 4600 0 {lab=vss}
N 4600 -100 4620 -100 {lab=vss}
N 4620 -100 4620 0 {lab=vss}
N 4800 -70 4800 0 {lab=vss}
N 4800 -100 4780 -100 {lab=vss}
N 4780 -100 4780 0 {lab=vss}
N 4660 -380 4500 -380 {lab=q}
N 4560 -100 4500 -100 {lab=q}
N 4500 -380 4500 -100 {lab=q}
N 4700 -220 4100 -220 {lab=qbar}
N 4740 -500 4900 -500 {lab=set}
N 4840 -100 4900 -100 {lab=set}
N 4900 -500 4900 -100 {lab=set}
N 5250 -600 5250 -530 {lab=vdd}
N 5250 -500 5270 -500 {lab=vdd}
N 5270 -500 5270 -600 {lab=vdd}
N 5250 -70 5250 0 {lab=vss}
N 5250 -100 5270 -100 {lab=vss}
N 5270 -100 5270 0 {lab=vss}
N 5210 -500 5210 -100 {lab=q}
N 5250 -470 5250 -130 {lab=drive}
N 5250 -300 5560 -300 {lab=drive}
N 5600 -600 5600 -530 {lab=vdd}
N 5600 -500 5620 -500 {lab=vdd}
N 5620 -500 5620 -600 {lab=vdd}
N 5600 -70 5600 0 {lab=vss}
N 5600 -100 5620 -100 {lab=vss}
N 5620 -100 5620 0 {lab=vss}
N 5560 -500 5560 -100 {lab=drive}
N 5600 -470 5600 -130 {lab=out}
N 5600 -300 5950 -300 {lab=out}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=clk}
C {opin.sym} 5950 -300 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -600 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -300 0 1 {name=l3 lab=clkb}
T {drives tail and 4 reset gates} 100 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M1 width} 100 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -500 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 950 -430 0 1 {name=l11 lab=tail}
T {weak tail holds the pair in moderate inversion, decision in 3 to 7 ns} 1200 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -380 0 0 {name=M4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -380 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 500 -315 0 1 {name=l15 lab=dinp}
T {WL 16 um2 for 0.8 mV pair sigma, W/L 64 for high gm/Id so the latch offset divides down} 720 -410 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -380 0 1 {name=M5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -380 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 1700 -315 0 0 {name=l19 lab=dinn}
T {matched to M4} 1480 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -250 0 1 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -250 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 700 -175 0 1 {name=l23 lab=outn}
T {long L for latch matching} 720 -210 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -250 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -250 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1500 -175 0 1 {name=l27 lab=outp}
T {matched to M6} 1480 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 1 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {WL 2 um2, offset divided by pair gain} 750 -40 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -100 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M8} 1450 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -250 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -250 0 0 {name=l37 lab=clkb}
T {minimum, reset time not critical} 300 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -250 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -250 0 1 {name=l41 lab=clkb}
T {same as M10 for balance} 1900 -265 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l45 lab=clkb}
T {minimum, reset time not critical} 440 -75 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -100 0 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -100 0 1 {name=l49 lab=clkb}
T {same as M12 for balance} 1760 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -500 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -300 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 2550 -300 0 1 {name=l55 lab=setb}
T {small load, reset state on both sides} 2480 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small load, reset state on both sides} 2480 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 -500 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2750 -200 0 1 {name=l63 lab=set}
T {minimum pair} 2830 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 -100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum pair} 2830 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -300 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 3250 -300 0 1 {name=l71 lab=resetb}
T {same as M26} 3180 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M27} 3180 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 -500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3550 -300 0 1 {name=l79 lab=reset}
T {same as M28} 3530 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 -100 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M29} 3530 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 -440 0 1 {name=l87 lab=qtop}
T {series pair, twice NMOS width} 3980 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -380 0 1 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 -380 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 3900 -300 0 0 {name=l91 lab=q}
T {series pair, twice NMOS width} 3960 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum drive} 3750 -80 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -100 0 1 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum drive} 4110 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 -500 0 1 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 -440 0 0 {name=l103 lab=qbartop}
T {same as M14} 4620 -515 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -380 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 -380 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 4700 -300 0 1 {name=l107 lab=qbar}
T {same as M15} 4640 -405 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 -100 0 1 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 -300 0 1 {name=l109 lab=set}
T {same as M16} 4850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 -100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M17} 4490 -85 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5230 -500 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5210 -300 0 0 {name=l117 lab=q}
C {lab_pin.sym} 5400 -300 0 1 {name=l119 lab=drive}
T {light load on q} 5330 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 -100 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light load on q} 5330 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 -500 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the logic input and wire} 5680 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 -100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M24 width} 5680 -115 0 0 0.2 0.2 {}
