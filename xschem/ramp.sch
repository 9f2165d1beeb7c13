v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -400 -300 -160 -300 {lab=en}
N -160 -600 -160 0 {lab=en}
N -160 -600 -140 -600 {lab=en}
N -160 0 -140 0 {lab=en}
N -100 -700 -100 -630 {lab=vdd}
N -100 -600 -80 -600 {lab=vdd}
N -80 -600 -80 -700 {lab=vdd}
N -100 -570 -100 -30 {lab=disable}
N -100 30 -100 100 {lab=vss}
N -100 0 -80 0 {lab=vss}
N -80 0 -80 100 {lab=vss}
N 1000 -700 1000 -630 {lab=vdd}
N 1000 -600 1020 -600 {lab=vdd}
N 1020 -600 1020 -700 {lab=vdd}
N 1000 -570 1000 -480 {lab=diode_supply}
N 700 -510 1000 -510 {lab=diode_supply}
N 700 -510 700 -480 {lab=diode_supply}
N 1700 -700 1700 -630 {lab=vdd}
N 1700 -600 1720 -600 {lab=vdd}
N 1720 -600 1720 -700 {lab=vdd}
N 1700 -570 1700 -450 {lab=control}
N 740 -450 960 -450 {lab=ibias}
N 700 -420 700 -390 {lab=ibias}
N 700 -390 760 -390 {lab=ibias}
N 760 -390 760 -450 {lab=ibias}
N 700 -450 660 -450 {lab=vdd}
N 1000 -450 1040 -450 {lab=vdd}
N 1000 -420 1000 -360 {lab=tail}
N 800 -360 1200 -360 {lab=tail}
N 800 -360 800 -330 {lab=tail}
N 1200 -360 1200 -330 {lab=tail}
N 800 -300 840 -300 {lab=vdd}
N 1200 -300 1160 -300 {lab=vdd}
N 800 -270 800 -30 {lab=ref_branch}
N 1200 -270 1200 -30 {lab=sense_branch}
N 440 0 760 0 {lab=ref_branch}
N 700 0 700 -60 {lab=ref_branch}
N 700 -60 800 -60 {lab=ref_branch}
N 1240 0 1360 0 {lab=sense_branch}
N 1300 0 1300 -60 {lab=sense_branch}
N 1300 -60 1200 -60 {lab=sense_branch}
N 400 30 400 100 {lab=vss}
N 380 0 400 0 {lab=vss}
N 380 0 380 100 {lab=vss}
N 800 30 800 100 {lab=vss}
N 800 0 820 0 {lab=vss}
N 820 0 820 100 {lab=vss}
N 1200 30 1200 100 {lab=vss}
N 1180 0 1200 0 {lab=vss}
N 1180 0 1180 100 {lab=vss}
N 1400 30 1400 100 {lab=vss}
N 1400 0 1420 0 {lab=vss}
N 1420 0 1420 100 {lab=vss}
N 400 -700 400 -630 {lab=vdd}
N 380 -600 400 -600 {lab=vdd}
N 380 -600 380 -700 {lab=vdd}
N 1400 -700 1400 -630 {lab=vdd}
N 1400 -600 1420 -600 {lab=vdd}
N 1420 -600 1420 -700 {lab=vdd}
N 400 -570 400 -30 {lab=mirror}
N 400 -540 1360 -540 {lab=mirror}
N 440 -600 440 -540 {lab=mirror}
N 1360 -600 1360 -540 {lab=mirror}
N 1400 -570 1400 -30 {lab=control}
N 1400 -450 2000 -450 {lab=control}
N 2000 -480 2000 -450 {lab=control}
N 2000 -560 2000 -540 {lab=lead}
N 2000 -620 2000 -700 {lab=vdd}
N 2300 -700 2300 -630 {lab=vdd}
N 2300 -600 2320 -600 {lab=vdd}
N 2320 -600 2320 -700 {lab=vdd}
N 2300 -570 2300 -30 {lab=cascode_bias}
N 2260 -600 2240 -600 {lab=cascode_bias}
N 2240 -600 2240 -540 {lab=cascode_bias}
N 2240 -540 2300 -540 {lab=cascode_bias}
N 2300 30 2300 100 {lab=vss}
N 2300 0 2320 0 {lab=vss}
N 2320 0 2320 100 {lab=vss}
N 2900 -700 2900 -630 {lab=vdd}
N 2880 -600 2900 -600 {lab=vdd}
N 2880 -600 2880 -700 {lab=vdd}
N 2900 -570 2900 -480 {lab=ref_cascode}
N 2900 -450 2860 -450 {lab=vdd}
N 3200 -700 3200 -630 {lab=vdd}
N 3200 -600 3220 -600 {lab=vdd}
N 3220 -600 3220 -700 {lab=vdd}
N 3200 -570 3200 -480 {lab=out_cascode}
N 3200 -450 3240 -450 {lab=vdd}
N 2940 -600 3160 -600 {lab=control}
N 2940 -450 3160 -450 {lab=cascode_bias}
N -400 -700 3820 -700 {lab=vdd}
N -400 100 3820 100 {lab=vss}
N 2900 -420 2900 -300 {lab=sense}
N 3200 -420 3200 -330 {lab=steer}
N 3200 -380 3500 -380 {lab=steer}
N 3200 -270 3200 -250 {lab=vss}
N 3200 -300 3220 -300 {lab=vss}
N 3220 -300 3220 -250 {lab=vss}
N 3200 -250 3220 -250 {lab=vss}
N 3500 -380 3500 -330 {lab=steer}
N 3500 -300 3520 -300 {lab=vss}
N 3520 -300 3520 100 {lab=vss}
N 3500 -270 3500 -240 {lab=ramp}
N 3500 -240 3500 -150 {lab=ramp}
N 3500 -150 3500 -30 {lab=ramp}
N 3500 30 3500 100 {lab=vss}
N 3500 0 3520 0 {lab=vss}
N 3500 -150 3660 -150 {lab=ramp}
N 3660 -150 3800 -150 {lab=ramp}
N 2500 -360 2500 -390 {lab=vdd}
N 2500 -330 2520 -330 {lab=vdd}
N 2520 -330 2520 -390 {lab=vdd}
N 2500 -390 2520 -390 {lab=vdd}
N 2500 -300 2500 -220 {lab=integrate}
N 2500 -160 2500 -130 {lab=vss}
N 2500 -190 2520 -190 {lab=vss}
N 2520 -190 2520 -130 {lab=vss}
N 2500 -130 2520 -130 {lab=vss}
N 2460 -330 2440 -330 {lab=hold}
N 2440 -330 2440 -190 {lab=hold}
N 2440 -190 2460 -190 {lab=hold}
N 2400 -260 2440 -260 {lab=hold}
N 2500 -260 2640 -260 {lab=integrate}
N 2720 -360 2720 -390 {lab=vdd}
N 2720 -330 2740 -330 {lab=vdd}
N 2740 -330 2740 -390 {lab=vdd}
N 2720 -390 2740 -390 {lab=vdd}
N 2720 -300 2720 -220 {lab=dump}
N 2720 -160 2720 -130 {lab=vss}
N 2720 -190 2740 -190 {lab=vss}
N 2740 -190 2740 -130 {lab=vss}
N 2720 -130 2740 -130 {lab=vss}
N 2680 -330 2660 -330 {lab=integrate}
N 2660 -330 2660 -190 {lab=integrate}
N 2660 -190 2680 -190 {lab=integrate}
N 2640 -260 2660 -260 {lab=integrate}
N 2720 -260 2820 -260 {lab=dump}
N 100 -470 100 -450 {lab=vref}
N 100 -390 100 -370 {lab=#net1}
N 100 -310 100 -290 {lab=#net2}
N 100 -230 100 -210 {lab=#net3}
N 100 -150 240 -150 {lab=cref}
N 3500 -240 3660 -240 {lab=ramp}
N 3660 -180 3660 -150 {lab=ramp}
N 3660 -210 3680 -210 {lab=vss}
N 3580 -210 3620 -210 {lab=absorb}
N 2900 -200 2900 -220 {lab=vdd}
N 2900 -170 2920 -170 {lab=vdd}
N 2920 -170 2920 -220 {lab=vdd}
N 2900 -220 2920 -220 {lab=vdd}
N 2900 -20 2900 0 {lab=vss}
N 2900 -50 2920 -50 {lab=vss}
N 2920 -50 2920 0 {lab=vss}
N 2900 0 2920 0 {lab=vss}
N 2860 -170 2860 -110 {lab=hold}
N 2860 -110 2860 -50 {lab=hold}
N 2820 -110 2860 -110 {lab=hold}
N 2900 -140 2900 -110 {lab=integrate_copy}
N 2900 -110 2900 -80 {lab=integrate_copy}
N 2900 -110 2960 -110 {lab=integrate_copy}
N 2960 -110 3060 -110 {lab=integrate_copy}
N 3060 -170 3060 -110 {lab=integrate_copy}
N 3060 -110 3060 0 {lab=integrate_copy}
N 3060 -170 3100 -170 {lab=integrate_copy}
N 3140 -200 3140 -220 {lab=vdd}
N 3140 -170 3160 -170 {lab=vdd}
N 3160 -170 3160 -220 {lab=vdd}
N 3140 -220 3160 -220 {lab=vdd}
N 3140 -140 3140 -130 {lab=absorb_pullup}
N 3140 -130 3140 -120 {lab=absorb_pullup}
N 3120 -90 3140 -90 {lab=vdd}
N 3180 -90 3220 -90 {lab=rst}
N 3140 -60 3140 -30 {lab=absorb}
N 3100 -30 3140 -30 {lab=absorb}
N 3140 -30 3180 -30 {lab=absorb}
N 3180 -30 3260 -30 {lab=absorb}
N 3100 30 3100 50 {lab=vss}
N 3100 0 3120 0 {lab=vss}
N 3120 0 3120 50 {lab=vss}
N 3100 50 3120 50 {lab=vss}
N 3180 30 3180 50 {lab=vss}
N 3160 0 3180 0 {lab=vss}
N 3160 0 3160 50 {lab=vss}
N 3160 50 3180 50 {lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=hold}
C {opin.sym} 3800 -150 0 0 {name=p6 lab=ramp}
C {iopin.sym} 2900 -300 1 0 {name=p7 lab=sense}
C {opin.sym} 240 -150 0 0 {name=p8 lab=cref}
C {iopin.sym} -400 -700 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p10 lab=vss}
T {ENABLE} -200 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -600 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -300 0 1 {name=l3 sig_type=std_logic lab=disable}
T {logic inverter} 0 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic inverter} 0 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -600 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -600 0 0 {name=l9 sig_type=std_logic lab=disable}
C {lab_pin.sym} 850 -510 0 1 {name=l11 sig_type=std_logic lab=diode_supply}
T {under 10 mV drop at 15 uA} 1100 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -600 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -600 0 0 {name=l13 sig_type=std_logic lab=en}
T {holds the mirror off when disabled} 1780 -615 0 0 0.2 0.2 {}
T {AMPLIFIER} 400 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -450 0 1 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -450 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 -450 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {ibias diode, same L and source as the tail} 690 -380 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -450 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -450 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -360 0 1 {name=l23 sig_type=std_logic lab=tail}
T {half of M5, 5 uA tail} 1090 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 840 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -150 0 1 {name=l27 sig_type=std_logic lab=ref_branch}
T {L = 2 um at 0.35 V, wide for 1.1 mV offset sigma} 880 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 1 {name=M8 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -300 0 1 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1160 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -150 0 1 {name=l31 sig_type=std_logic lab=sense_branch}
T {matches M7} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high overdrive, small share of the offset} 870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 1 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M9} 1130 -15 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 1 {name=M11 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -300 0 1 {name=l42 sig_type=std_logic lab=mirror}
T {matches M9} 340 -15 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M9} 1480 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 1 {name=M13 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M17 current density, so mirror sits near control} 315 -578 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -600 0 0 {name=M14 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1850 -450 0 1 {name=l55 sig_type=std_logic lab=control}
T {matches M13} 1480 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -590 2 1 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 -510 0 0 {name=R5 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -550 0 0 {name=l101 sig_type=std_logic lab=lead}
T {dominant pole} 2040 -605 0 0 0.2 0.2 {}
T {one unit segment (3.15 kOhm) puts a zero near 6 MHz, for 62 deg and 11.6 dB at fast, extracted} 2040 -525 0 0 0.2 0.2 {}
T {Gate on sense_branch, which conducts while sense is low, so the cascodes are on from enable.} 2400 45 0 0 0.2 0.2 {}
T {CASCODED MIRROR} 2300 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=M15 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 0 0 0 {name=l59 sig_type=std_logic lab=sense_branch}
T {copy of M10, 2.5 uA} 2400 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -600 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -300 0 1 {name=l65 sig_type=std_logic lab=cascode_bias}
T {leaves about 0.2 V across M17 at slow_cold} 2400 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -600 0 1 {name=M17 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -600 0 1 {name=l67 sig_type=std_logic lab=control}
C {lab_pin.sym} 2900 -525 0 1 {name=l69 sig_type=std_logic lab=ref_cascode}
T {144 um2 for 0.25% ratio sigma} 2815 -578 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -450 0 1 {name=M18 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -450 0 1 {name=l71 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 2860 -450 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -350 0 1 {name=l73 sig_type=std_logic lab=sense}
T {low overdrive, so the ramp swings past 0.5 V} 2790 -475 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -600 0 0 {name=M19 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -525 0 1 {name=l77 sig_type=std_logic lab=out_cascode}
T {matches M17} 3300 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -450 0 0 {name=M20 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -450 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {matches M18} 3300 -430 0 0 0.2 0.2 {}
T {Rref lies outside, from sense to vss} 2920 -290 0 0 0.2 0.2 {}
T {HOLD} 2400 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -260 0 0 {name=l90 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -330 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -190 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -390 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 -130 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 -260 0 1 {name=l93 sig_type=std_logic lab=integrate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -330 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -190 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -260 0 1 {name=l96 sig_type=std_logic lab=dump}
T {integrate falls one inverter before dump rises, so the ramp side opens first} 2400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -170 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -50 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -220 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -110 0 0 {name=l104 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2960 -110 0 1 {name=l116 sig_type=std_logic lab=integrate_copy}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -170 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -220 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 -130 0 1 {name=l106 sig_type=std_logic lab=absorb_pullup}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -90 0 1 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -90 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -90 0 1 {name=l108 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 0 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 50 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 1 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 50 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l111 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3260 -30 0 1 {name=l112 sig_type=std_logic lab=absorb}
C {lab_pin.sym} 3200 -250 0 0 {name=l113 sig_type=std_logic lab=vss}
T {M33 and M34 copy integrate, so the NOR does not load the gate lines of M27 and M26.} 2950 57 0 0 0.2 0.2 {}
T {absorb falls while rst holds the ramp, so M28 returns the held charge through M21.} 2950 70 0 0 0.2 0.2 {}
T {It rises again when rst falls and drops as integration starts, two steps that cancel.} 2950 83 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -300 0 0 {name=l97 sig_type=std_logic lab=dump}
T {dumps to vss while held. The ramp starts at 0 V, so steer does not jump.} 3240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 3350 -380 0 1 {name=l98 sig_type=std_logic lab=steer}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -300 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -300 0 0 {name=l99 sig_type=std_logic lab=integrate}
T {a quarter of the channel charge of 2/1 um, and passes the ramp current up to 0.52 V at slow_cold} 3560 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 -210 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -210 0 0 {name=l114 sig_type=std_logic lab=absorb}
C {lab_pin.sym} 3680 -210 0 1 {name=l115 sig_type=std_logic lab=vss}
T {half of M27: turns on once M27 is open and takes back the charge M27 left on the ramp} 3720 -230 0 0 0.2 0.2 {}
T {RESET} 3400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 0 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 0 0 0 {name=l85 sig_type=std_logic lab=rst}
T {92 ohm at slow_cold} 3560 -15 0 0 0.2 0.2 {}
T {no dummy: a half-size one on the complement of rst overcorrects the start at every corner} 3560 5 0 0 0.2 0.2 {}
T {REFERENCE RC} 0 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -470 0 0 {name=l100 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 100 -420 0 0 {name=R1 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -340 0 0 {name=R2 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -260 0 0 {name=R3 w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -180 0 0 {name=R4 w=1e-6 l=9.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ladder unit segments and one shorter, 12.0 kOhm at typical} 130 -330 0 0 0.2 0.2 {}
T {the twin replica bank on cref lies outside (4 to 12 pF), 48 to 144 ns with R1 to R4,} 130 -120 0 0 0.2 0.2 {}
T {so that the comparator's kick moves cref as it moves the ramp} 130 -100 0 0 0.2 0.2 {}
