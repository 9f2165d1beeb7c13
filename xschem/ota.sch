v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -2000 -800 4120 -800 {lab=vdd}
N -2000 0 4120 0 {lab=vss}
N -1800 -800 -1800 -730 {lab=vdd}
N -1800 -700 -1780 -700 {lab=vdd}
N -1780 -700 -1780 -800 {lab=vdd}
N -1800 -670 -1800 -600 {lab=ibias}
N -2000 -600 -1800 -600 {lab=ibias}
N -1840 -700 -1840 -640 {lab=ibias}
N -1840 -640 -1800 -640 {lab=ibias}
N -1100 -800 -1100 -730 {lab=vdd}
N -1100 -700 -1120 -700 {lab=vdd}
N -1120 -700 -1120 -800 {lab=vdd}
N -1100 -670 -1100 -120 {lab=outp}
N -600 -800 -600 -730 {lab=vdd}
N -600 -700 -620 -700 {lab=vdd}
N -620 -700 -620 -800 {lab=vdd}
N -600 -670 -600 -440 {lab=firstp}
N 0 -800 0 -730 {lab=vdd}
N 0 -700 20 -700 {lab=vdd}
N 20 -700 20 -800 {lab=vdd}
N 0 -670 0 -600 {lab=tail}
N 600 -800 600 -730 {lab=vdd}
N 600 -700 620 -700 {lab=vdd}
N 620 -700 620 -800 {lab=vdd}
N 600 -670 600 -440 {lab=firstn}
N 1100 -800 1100 -730 {lab=vdd}
N 1100 -700 1120 -700 {lab=vdd}
N 1120 -700 1120 -800 {lab=vdd}
N 1100 -670 1100 -120 {lab=outn}
N -350 -600 350 -600 {lab=tail}
N -350 -600 -350 -530 {lab=tail}
N 350 -600 350 -530 {lab=tail}
N -350 -500 -330 -500 {lab=tail}
N -330 -500 -330 -600 {lab=tail}
N 350 -500 330 -500 {lab=tail}
N 330 -500 330 -600 {lab=tail}
N -350 -470 -350 -250 {lab=firstp}
N 350 -470 350 -250 {lab=firstn}
N -350 -440 -750 -440 {lab=firstp}
N -750 -380 -750 -360 {lab=zerop}
N -750 -300 -1100 -300 {lab=outp}
N 350 -440 750 -440 {lab=firstn}
N 750 -380 750 -360 {lab=zeron}
N 750 -300 1100 -300 {lab=outn}
N -350 -270 -1060 -270 {lab=firstp}
N -1060 -270 -1060 -90 {lab=firstp}
N 350 -270 1060 -270 {lab=firstn}
N 1060 -270 1060 -90 {lab=firstn}
N -310 -220 310 -220 {lab=vcas}
N -350 -190 -350 -120 {lab=loadp}
N 350 -190 350 -120 {lab=loadn}
N -310 -90 310 -90 {lab=cmfb}
N -350 -220 -370 -220 {lab=vss}
N -370 -220 -370 0 {lab=vss}
N -350 -90 -370 -90 {lab=vss}
N 350 -220 370 -220 {lab=vss}
N 370 -220 370 0 {lab=vss}
N 350 -90 370 -90 {lab=vss}
N -350 -60 -350 0 {lab=vss}
N 350 -60 350 0 {lab=vss}
N -1100 -60 -1100 0 {lab=vss}
N -1100 -90 -1120 -90 {lab=vss}
N -1120 -90 -1120 0 {lab=vss}
N 1100 -60 1100 0 {lab=vss}
N 1100 -90 1120 -90 {lab=vss}
N 1120 -90 1120 0 {lab=vss}
N 1100 -620 1970 -620 {lab=outn}
N 1650 -620 1650 -590 {lab=outn}
N 1970 -620 1970 -590 {lab=outn}
N 2290 -620 2610 -620 {lab=outp}
N 2290 -620 2290 -590 {lab=outp}
N 2610 -620 2610 -590 {lab=outp}
N 1650 -530 1650 -500 {lab=sense}
N 1970 -530 1970 -500 {lab=sense}
N 2290 -530 2290 -500 {lab=sense}
N 2610 -530 2610 -500 {lab=sense}
N 1650 -500 2700 -500 {lab=sense}
N 2800 -500 2960 -500 {lab=cmgate}
N 3000 -800 3000 -730 {lab=vdd}
N 3000 -700 3020 -700 {lab=vdd}
N 3020 -700 3020 -800 {lab=vdd}
N 3000 -670 3000 -530 {lab=cmtail}
N 3600 -800 3600 -730 {lab=vdd}
N 3600 -700 3580 -700 {lab=vdd}
N 3580 -700 3580 -800 {lab=vdd}
N 3600 -670 3600 -530 {lab=reftail}
N 3000 -600 3300 -600 {lab=cmtail}
N 3300 -540 3600 -540 {lab=reftail}
N 3000 -500 3020 -500 {lab=cmtail}
N 3020 -500 3020 -600 {lab=cmtail}
N 3600 -500 3580 -500 {lab=reftail}
N 3580 -500 3580 -540 {lab=reftail}
N 3000 -470 3000 -280 {lab=cmfb}
N 3600 -470 3600 -280 {lab=cmref}
N 3040 -250 3560 -250 {lab=vcas}
N 3000 -250 2940 -250 {lab=vss}
N 3600 -250 3660 -250 {lab=vss}
N 3000 -220 3000 -130 {lab=diodep}
N 3600 -220 3600 -130 {lab=dioden}
N 2960 -100 2880 -100 {lab=cmfb}
N 2880 -100 2880 -400 {lab=cmfb}
N 2880 -400 3000 -400 {lab=cmfb}
N 3640 -100 3720 -100 {lab=cmref}
N 3720 -100 3720 -400 {lab=cmref}
N 3720 -400 3600 -400 {lab=cmref}
N 3000 -70 3000 0 {lab=vss}
N 3000 -100 3020 -100 {lab=vss}
N 3020 -100 3020 0 {lab=vss}
N 3600 -70 3600 0 {lab=vss}
N 3600 -100 3580 -100 {lab=vss}
N 3580 -100 3580 0 {lab=vss}
N 4100 -800 4100 -730 {lab=vdd}
N 4100 -700 4120 -700 {lab=vdd}
N 4120 -700 4120 -800 {lab=vdd}
N 4100 -670 4100 -130 {lab=vcas}
N 4060 -100 4060 -160 {lab=vcas}
N 4060 -160 4100 -160 {lab=vcas}
N 4100 -70 4100 0 {lab=vss}
N 4100 -100 4120 -100 {lab=vss}
N 4120 -100 4120 0 {lab=vss}
C {ipin.sym} -2000 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} -2000 -480 0 0 {name=p2 lab=inn}
C {opin.sym} 4500 -450 0 0 {name=p3 lab=outp}
C {opin.sym} 4500 -400 0 0 {name=p4 lab=outn}
C {opin.sym} 4500 -350 0 0 {name=p9 lab=sense}
C {ipin.sym} -2000 -400 0 0 {name=p10 lab=cmgate}
C {ipin.sym} -2000 -440 0 0 {name=p5 lab=vref}
C {ipin.sym} -2000 -600 0 0 {name=p6 lab=ibias}
C {iopin.sym} -2000 -800 0 1 {name=p7 lab=vdd}
C {iopin.sym} -2000 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1820 -700 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, one 10 uA unit} -1700 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -700 0 0 {name=M2 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -700 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 150 -600 0 1 {name=l7 sig_type=std_logic lab=tail}
T {tail, 20 units for 200 uA} 100 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -700 0 1 {name=M3 l=1u w=228u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1060 -700 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1100 -500 0 0 {name=l11 sig_type=std_logic lab=outp}
T {output source, 57 units for 570 uA, drives the 1 pF output load} -1180 -655 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=M4 l=1u w=228u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -700 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 -500 0 1 {name=l15 sig_type=std_logic lab=outn}
T {output source, 57 units for 570 uA, drives the 1 pF output load} 1180 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -700 0 0 {name=M5 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -700 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3000 -640 0 0 {name=l19 sig_type=std_logic lab=cmtail}
T {CMFB tail, 6 units a side, stiff diode for CM margin at low R and C} 3100 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 -500 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -390 -500 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -350 -360 0 1 {name=l23 sig_type=std_logic lab=firstp}
T {wide at L 1u, low Vsg for tail headroom cold} -280 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 -500 0 1 {name=M7 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 -500 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 350 -360 0 0 {name=l27 sig_type=std_logic lab=firstn}
T {wide at L 1u, low Vsg for tail headroom cold} 280 -515 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -500 0 0 {name=M8 l=1u w=45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -500 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2800 -500 0 1 {name=l30 sig_type=std_logic lab=cmgate}
T {common-mode loop break, joined above the cell} 2640 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -440 0 1 {name=l31 sig_type=std_logic lab=cmfb}
T {input pair current density, same tail Vsd} 3100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -500 0 1 {name=M9 l=1u w=45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -500 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3600 -440 0 0 {name=l35 sig_type=std_logic lab=cmref}
T {matches M8} 3720 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -330 -90 0 1 {name=M10 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l37 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -350 -155 0 1 {name=l38 sig_type=std_logic lab=loadp}
T {load, 11:6 to the CMFB diode} -420 -105 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -90 0 0 {name=M11 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -155 0 0 {name=l42 sig_type=std_logic lab=loadn}
T {load, 11:6 to the CMFB diode} 420 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -700 0 1 {name=M24 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -700 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3600 -640 0 1 {name=l47 sig_type=std_logic lab=reftail}
T {reference-side CMFB tail, matches M5} 3720 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -100 0 0 {name=M12 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -175 0 1 {name=l54 sig_type=std_logic lab=diodep}
T {CMFB diode, fed by M8 alone so the loads can cut off} 3100 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -100 0 1 {name=M13 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -175 0 0 {name=l58 sig_type=std_logic lab=dioden}
T {matches M12} 3740 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -330 -220 0 1 {name=M16 l=0.5u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -220 0 1 {name=l61 sig_type=std_logic lab=vcas}
T {cascode, lifts first-stage gain} -420 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -220 0 0 {name=M17 l=0.5u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, lifts first-stage gain} 420 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -250 0 1 {name=M18 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -250 0 1 {name=l69 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2940 -250 0 0 {name=l72 sig_type=std_logic lab=vss}
T {holds the diode at the load Vds} 3060 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -250 0 0 {name=M19 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -250 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matches M18} 3540 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -700 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 -700 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4100 -400 0 1 {name=l79 sig_type=std_logic lab=vcas}
T {cascode bias, one unit} 4200 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -100 0 0 {name=M21 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak diode, puts load Vds near 0.15 V} 4200 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -90 0 1 {name=M14 l=0.4u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L, gm for a second pole past 2.4x crossover} -1180 -105 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -90 0 0 {name=M15 l=0.4u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L, gm for a second pole past 2.4x crossover} 1180 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -750 -410 0 1 {name=R1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -750 -370 0 1 {name=l94 sig_type=std_logic lab=zerop}
T {1k, moves the zero near the second pole} -860 -425 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -410 0 0 {name=R2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -370 0 0 {name=l96 sig_type=std_logic lab=zeron}
T {1k, moves the zero near the second pole} 860 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -750 -330 0 1 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {0.87 pF, sets the unity-gain frequency, 24u for 60 deg at ff, 85 C, 1.08 V} -860 -345 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -330 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {0.87 pF, sets the unity-gain frequency, 24u for 60 deg at ff, 85 C, 1.08 V} 860 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2290 -560 0 0 {name=R3 w=1u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 -620 0 1 {name=l101 sig_type=std_logic lab=outp}
T {75k, light load on the output} 2390 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -560 0 0 {name=R4 w=1u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
T {75k, light load on the output} 1750 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2610 -560 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF, bypasses R3, zero under the CM crossover} 2710 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1970 -560 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF, bypasses R4, zero under the CM crossover} 2070 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -700 0 1 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -700 0 1 {name=l49 sig_type=std_logic lab=ibias}
T {bleed unit, lifts firstp if the pair is off} -680 -715 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -700 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -700 0 0 {name=l109 sig_type=std_logic lab=ibias}
T {bleed unit, lifts firstn if the pair is off} 680 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -570 0 0 {name=R5 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.2k between the CMFB sources, cuts CM loop gain} 3100 -525 0 0 0.2 0.2 {}
