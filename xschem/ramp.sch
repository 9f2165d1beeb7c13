v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -400 -700 3220 -700 {lab=vdd}
N -400 100 3220 100 {lab=vss}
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
N 2000 -470 2000 -450 {lab=control}
N 2000 -530 2000 -700 {lab=vdd}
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
N 2900 -420 2900 -280 {lab=sense}
N 2900 -220 2900 100 {lab=vss}
N 3200 -700 3200 -630 {lab=vdd}
N 3200 -600 3220 -600 {lab=vdd}
N 3220 -600 3220 -700 {lab=vdd}
N 3200 -570 3200 -480 {lab=out_cascode}
N 3200 -450 3240 -450 {lab=vdd}
N 2940 -600 3160 -600 {lab=control}
N 2940 -450 3160 -450 {lab=cascode_bias}
N 3200 -420 3200 -30 {lab=ramp}
N 3200 -300 3500 -300 {lab=ramp}
N 3200 30 3200 100 {lab=vss}
N 3200 0 3220 0 {lab=vss}
N 3220 0 3220 100 {lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=rst}
C {opin.sym} 3500 -300 0 0 {name=p5 lab=ramp}
C {iopin.sym} -400 -700 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p7 lab=vss}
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
C {sg13g2_pr/cap_cmim.sym} 2000 -500 2 1 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
T {dominant pole, 57 deg at fast} 2100 -510 0 0 0.2 0.2 {}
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
T {low overdrive for ramp swing to 0.6 V} 2790 -475 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -600 0 0 {name=M19 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -525 0 1 {name=l77 sig_type=std_logic lab=out_cascode}
T {matches M17} 3300 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -450 0 0 {name=M20 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -450 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {matches M18} 3300 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -250 0 0 {name=R1 w=1e-6 l=213.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rref, gain trim of the loop, set with the replica offset for the nearest code at every corner} 2880 -265 0 1 0.2 0.2 {}
T {RESET} 3100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 0 0 0 {name=l85 sig_type=std_logic lab=rst}
T {92 ohm at slow_cold} 3300 -15 0 0 0.2 0.2 {}
