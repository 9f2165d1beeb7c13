v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vref}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=ibias}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=rst}
C {opin.sym} -500 -140 0 0 {name=p5 lab=ramp}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vss}
T {ENABLE} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=disable}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {logic inverter} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=disable}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {logic inverter} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 sig_type=std_logic lab=disable}
C {lab_pin.sym} 420 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=diode_supply}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {under 10 mV drop at 15 uA} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l15 sig_type=std_logic lab=control}
C {lab_pin.sym} 820 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {holds the mirror off when disabled} 870 -310 0 0 0.2 0.2 {}
T {AMPLIFIER} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=diode_supply}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {ibias diode, same L and source as the tail} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 170 0 1 {name=l22 sig_type=std_logic lab=diode_supply}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {half of M5, 5 uA tail} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 420 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 480 0 1 {name=l27 sig_type=std_logic lab=ref_branch}
C {lab_pin.sym} 220 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L = 2 um at 0.35 V, wide for 1.1 mV offset sigma} 270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=M8 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 420 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 480 0 1 {name=l31 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 620 450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches M7} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l33 sig_type=std_logic lab=ref_branch}
C {lab_pin.sym} 220 670 0 1 {name=l34 sig_type=std_logic lab=ref_branch}
C {lab_pin.sym} 220 730 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {high overdrive, small share of the offset} 270 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l37 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 620 670 0 1 {name=l38 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 620 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches M9} 670 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M11 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l41 sig_type=std_logic lab=ref_branch}
C {lab_pin.sym} 1020 670 0 1 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 730 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches M9} 1070 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l45 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 1420 670 0 1 {name=l46 sig_type=std_logic lab=control}
C {lab_pin.sym} 1420 730 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches M9} 1470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M13 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 420 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 480 0 1 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 450 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {M17 current density, so mirror sits near control} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=M14 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l53 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 1 {name=l55 sig_type=std_logic lab=control}
C {lab_pin.sym} 1420 450 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches M13} 1470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 450 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 1 {name=l57 sig_type=std_logic lab=control}
C {lab_pin.sym} 1800 480 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {dominant pole, 57 deg at fast} 1850 440 0 0 0.2 0.2 {}
T {Gate on sense_branch, which conducts while sense is low, so the cascodes are on from enable.} 1000 820 0 0 0.2 0.2 {}
T {CASCODED MIRROR} 0 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M15 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1350 0 0 {name=l59 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 20 1320 0 1 {name=l60 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1380 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l62 sig_type=std_logic lab=vss}
T {copy of M10, 2.5 uA} 70 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l63 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1070 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l65 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 20 1100 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {leaves about 0.2 V across M17 at slow_cold} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M17 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l67 sig_type=std_logic lab=control}
C {lab_pin.sym} 420 1070 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1130 0 1 {name=l69 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} 420 1100 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {144 um2 for 0.25% ratio sigma} 470 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1350 0 0 {name=M18 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 0 {name=l71 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 420 1320 0 1 {name=l72 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} 420 1380 0 1 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 1350 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {low overdrive for ramp swing to 0.6 V} 470 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M19 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l75 sig_type=std_logic lab=control}
C {lab_pin.sym} 820 1070 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1130 0 1 {name=l77 sig_type=std_logic lab=out_cascode}
C {lab_pin.sym} 820 1100 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {matches M17} 870 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1350 0 0 {name=M20 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1350 0 0 {name=l79 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 820 1320 0 1 {name=l80 sig_type=std_logic lab=out_cascode}
C {lab_pin.sym} 820 1380 0 1 {name=l81 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 1350 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {matches M18} 870 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=R1 w=1e-6 l=238.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1570 0 1 {name=l83 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 1630 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Rref, l trimmed at typical for zero code error with the ramp node loads and the comparator delay} 470 1590 0 0 0.2 0.2 {}
T {RESET} 1200 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 0 {name=l85 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 1320 0 1 {name=l86 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1220 1380 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1350 0 1 {name=l88 sig_type=std_logic lab=vss}
T {92 ohm at slow_cold} 1270 1340 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 1850 0 0 0.2 0.2 {}
T {0.1 fF/um of estimated route. They go when the cell is drawn.} 0 1880 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1970 0 1 {name=l89 sig_type=std_logic lab=control}
C {lab_pin.sym} 0 2030 0 1 {name=l90 sig_type=std_logic lab=vss}
T {80 um, amplifier to both mirror gates} 40 1990 0 0 0.2 0.2 {}
C {capa.sym} 500 2000 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 1970 0 1 {name=l91 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 500 2030 0 1 {name=l92 sig_type=std_logic lab=vss}
T {60 um to both cascode gates} 540 1990 0 0 0.2 0.2 {}
C {capa.sym} 1000 2000 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1970 0 1 {name=l93 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} 1000 2030 0 1 {name=l94 sig_type=std_logic lab=vss}
T {10 um} 1040 1990 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1970 0 1 {name=l95 sig_type=std_logic lab=out_cascode}
C {lab_pin.sym} 1500 2030 0 1 {name=l96 sig_type=std_logic lab=vss}
T {10 um} 1540 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l97 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 2230 0 1 {name=l98 sig_type=std_logic lab=vss}
T {50 um, Rref to the amplifier} 40 2190 0 0 0.2 0.2 {}
C {capa.sym} 500 2200 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 2170 0 1 {name=l99 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 500 2230 0 1 {name=l100 sig_type=std_logic lab=vss}
T {20 um, cascode to reset switch} 540 2190 0 0 0.2 0.2 {}
C {capa.sym} 1000 2200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2170 0 1 {name=l101 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1000 2230 0 1 {name=l102 sig_type=std_logic lab=vss}
T {20 um} 1040 2190 0 0 0.2 0.2 {}
C {capa.sym} 1500 2200 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 2170 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 2230 0 1 {name=l104 sig_type=std_logic lab=vss}
T {20 um} 1540 2190 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2370 0 1 {name=l105 sig_type=std_logic lab=ref_branch}
C {lab_pin.sym} 0 2430 0 1 {name=l106 sig_type=std_logic lab=vss}
T {30 um, diode to mirror gate} 40 2390 0 0 0.2 0.2 {}
C {capa.sym} 500 2400 0 0 {name=Cw10 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 2370 0 1 {name=l107 sig_type=std_logic lab=sense_branch}
C {lab_pin.sym} 500 2430 0 1 {name=l108 sig_type=std_logic lab=vss}
T {40 um, diode to three gates} 540 2390 0 0 0.2 0.2 {}
