* Written by python3 -m lpf.ladder spice/ladder.spice from lpf/ladder.py; do not edit.
.subckt ladder inp inn g1p g1n g2p g2n g3p g3n g4p g4n v1p v1n i2p i2n v3p v3n outp outn rref vss

* LADDER RESISTORS
xrin1p_0 inp rin1p_1 vss rppd w=1u l=12u b=0 m=1
xrin1p_1 rin1p_1 rin1p_2 vss rppd w=1u l=12u b=0 m=1
xrin1p_2 rin1p_2 rin1p_3 vss rppd w=1u l=12u b=0 m=1
xrin1p_3 rin1p_3 rin1p_4 vss rppd w=1u l=12u b=0 m=1
xrin1p_4 rin1p_4 rin1p_5 vss rppd w=1u l=12u b=0 m=1
xrin1p_5 rin1p_5 rin1p_6 vss rppd w=1u l=12u b=0 m=1
xrin1p_6 rin1p_6 rin1p_7 vss rppd w=1u l=12u b=0 m=1
xrin1p_7 rin1p_7 g1p vss rppd w=1u l=11.255u b=0 m=1
xrin1n_0 inn rin1n_1 vss rppd w=1u l=12u b=0 m=1
xrin1n_1 rin1n_1 rin1n_2 vss rppd w=1u l=12u b=0 m=1
xrin1n_2 rin1n_2 rin1n_3 vss rppd w=1u l=12u b=0 m=1
xrin1n_3 rin1n_3 rin1n_4 vss rppd w=1u l=12u b=0 m=1
xrin1n_4 rin1n_4 rin1n_5 vss rppd w=1u l=12u b=0 m=1
xrin1n_5 rin1n_5 rin1n_6 vss rppd w=1u l=12u b=0 m=1
xrin1n_6 rin1n_6 rin1n_7 vss rppd w=1u l=12u b=0 m=1
xrin1n_7 rin1n_7 g1n vss rppd w=1u l=11.255u b=0 m=1

xr11p_0 v1p r11p_1 vss rppd w=1u l=12u b=0 m=1
xr11p_1 r11p_1 r11p_2 vss rppd w=1u l=12u b=0 m=1
xr11p_2 r11p_2 r11p_3 vss rppd w=1u l=12u b=0 m=1
xr11p_3 r11p_3 r11p_4 vss rppd w=1u l=12u b=0 m=1
xr11p_4 r11p_4 r11p_5 vss rppd w=1u l=12u b=0 m=1
xr11p_5 r11p_5 r11p_6 vss rppd w=1u l=12u b=0 m=1
xr11p_6 r11p_6 r11p_7 vss rppd w=1u l=12u b=0 m=1
xr11p_7 r11p_7 r11p_8 vss rppd w=1u l=12u b=0 m=1
xr11p_8 r11p_8 r11p_9 vss rppd w=1u l=12u b=0 m=1
xr11p_9 r11p_9 r11p_10 vss rppd w=1u l=12u b=0 m=1
xr11p_10 r11p_10 r11p_11 vss rppd w=1u l=12u b=0 m=1
xr11p_11 r11p_11 g1n vss rppd w=1u l=4.4u b=0 m=1
xr11n_0 v1n r11n_1 vss rppd w=1u l=12u b=0 m=1
xr11n_1 r11n_1 r11n_2 vss rppd w=1u l=12u b=0 m=1
xr11n_2 r11n_2 r11n_3 vss rppd w=1u l=12u b=0 m=1
xr11n_3 r11n_3 r11n_4 vss rppd w=1u l=12u b=0 m=1
xr11n_4 r11n_4 r11n_5 vss rppd w=1u l=12u b=0 m=1
xr11n_5 r11n_5 r11n_6 vss rppd w=1u l=12u b=0 m=1
xr11n_6 r11n_6 r11n_7 vss rppd w=1u l=12u b=0 m=1
xr11n_7 r11n_7 r11n_8 vss rppd w=1u l=12u b=0 m=1
xr11n_8 r11n_8 r11n_9 vss rppd w=1u l=12u b=0 m=1
xr11n_9 r11n_9 r11n_10 vss rppd w=1u l=12u b=0 m=1
xr11n_10 r11n_10 r11n_11 vss rppd w=1u l=12u b=0 m=1
xr11n_11 r11n_11 g1p vss rppd w=1u l=4.4u b=0 m=1

xr12p_0 i2p r12p_1 vss rppd w=1u l=12u b=0 m=1
xr12p_1 r12p_1 r12p_2 vss rppd w=1u l=12u b=0 m=1
xr12p_2 r12p_2 r12p_3 vss rppd w=1u l=12u b=0 m=1
xr12p_3 r12p_3 r12p_4 vss rppd w=1u l=12u b=0 m=1
xr12p_4 r12p_4 r12p_5 vss rppd w=1u l=12u b=0 m=1
xr12p_5 r12p_5 r12p_6 vss rppd w=1u l=12u b=0 m=1
xr12p_6 r12p_6 r12p_7 vss rppd w=1u l=12u b=0 m=1
xr12p_7 r12p_7 r12p_8 vss rppd w=1u l=12u b=0 m=1
xr12p_8 r12p_8 g1n vss rppd w=1u l=1.23u b=0 m=1
xr12n_0 i2n r12n_1 vss rppd w=1u l=12u b=0 m=1
xr12n_1 r12n_1 r12n_2 vss rppd w=1u l=12u b=0 m=1
xr12n_2 r12n_2 r12n_3 vss rppd w=1u l=12u b=0 m=1
xr12n_3 r12n_3 r12n_4 vss rppd w=1u l=12u b=0 m=1
xr12n_4 r12n_4 r12n_5 vss rppd w=1u l=12u b=0 m=1
xr12n_5 r12n_5 r12n_6 vss rppd w=1u l=12u b=0 m=1
xr12n_6 r12n_6 r12n_7 vss rppd w=1u l=12u b=0 m=1
xr12n_7 r12n_7 r12n_8 vss rppd w=1u l=12u b=0 m=1
xr12n_8 r12n_8 g1p vss rppd w=1u l=1.23u b=0 m=1

xr21p_0 v1p r21p_1 vss rppd w=1u l=12u b=0 m=1
xr21p_1 r21p_1 r21p_2 vss rppd w=1u l=12u b=0 m=1
xr21p_2 r21p_2 r21p_3 vss rppd w=1u l=12u b=0 m=1
xr21p_3 r21p_3 r21p_4 vss rppd w=1u l=12u b=0 m=1
xr21p_4 r21p_4 r21p_5 vss rppd w=1u l=12u b=0 m=1
xr21p_5 r21p_5 r21p_6 vss rppd w=1u l=12u b=0 m=1
xr21p_6 r21p_6 r21p_7 vss rppd w=1u l=12u b=0 m=1
xr21p_7 r21p_7 r21p_8 vss rppd w=1u l=12u b=0 m=1
xr21p_8 r21p_8 r21p_9 vss rppd w=1u l=12u b=0 m=1
xr21p_9 r21p_9 r21p_10 vss rppd w=1u l=12u b=0 m=1
xr21p_10 r21p_10 r21p_11 vss rppd w=1u l=12u b=0 m=1
xr21p_11 r21p_11 g2p vss rppd w=1u l=3.57u b=0 m=1
xr21n_0 v1n r21n_1 vss rppd w=1u l=12u b=0 m=1
xr21n_1 r21n_1 r21n_2 vss rppd w=1u l=12u b=0 m=1
xr21n_2 r21n_2 r21n_3 vss rppd w=1u l=12u b=0 m=1
xr21n_3 r21n_3 r21n_4 vss rppd w=1u l=12u b=0 m=1
xr21n_4 r21n_4 r21n_5 vss rppd w=1u l=12u b=0 m=1
xr21n_5 r21n_5 r21n_6 vss rppd w=1u l=12u b=0 m=1
xr21n_6 r21n_6 r21n_7 vss rppd w=1u l=12u b=0 m=1
xr21n_7 r21n_7 r21n_8 vss rppd w=1u l=12u b=0 m=1
xr21n_8 r21n_8 r21n_9 vss rppd w=1u l=12u b=0 m=1
xr21n_9 r21n_9 r21n_10 vss rppd w=1u l=12u b=0 m=1
xr21n_10 r21n_10 r21n_11 vss rppd w=1u l=12u b=0 m=1
xr21n_11 r21n_11 g2n vss rppd w=1u l=3.57u b=0 m=1

xr23p_0 v3p r23p_1 vss rppd w=1u l=12u b=0 m=1
xr23p_1 r23p_1 r23p_2 vss rppd w=1u l=12u b=0 m=1
xr23p_2 r23p_2 r23p_3 vss rppd w=1u l=12u b=0 m=1
xr23p_3 r23p_3 r23p_4 vss rppd w=1u l=12u b=0 m=1
xr23p_4 r23p_4 r23p_5 vss rppd w=1u l=12u b=0 m=1
xr23p_5 r23p_5 r23p_6 vss rppd w=1u l=12u b=0 m=1
xr23p_6 r23p_6 r23p_7 vss rppd w=1u l=12u b=0 m=1
xr23p_7 r23p_7 r23p_8 vss rppd w=1u l=12u b=0 m=1
xr23p_8 r23p_8 r23p_9 vss rppd w=1u l=12u b=0 m=1
xr23p_9 r23p_9 r23p_10 vss rppd w=1u l=12u b=0 m=1
xr23p_10 r23p_10 r23p_11 vss rppd w=1u l=12u b=0 m=1
xr23p_11 r23p_11 r23p_12 vss rppd w=1u l=12u b=0 m=1
xr23p_12 r23p_12 g2n vss rppd w=1u l=7.005u b=0 m=1
xr23n_0 v3n r23n_1 vss rppd w=1u l=12u b=0 m=1
xr23n_1 r23n_1 r23n_2 vss rppd w=1u l=12u b=0 m=1
xr23n_2 r23n_2 r23n_3 vss rppd w=1u l=12u b=0 m=1
xr23n_3 r23n_3 r23n_4 vss rppd w=1u l=12u b=0 m=1
xr23n_4 r23n_4 r23n_5 vss rppd w=1u l=12u b=0 m=1
xr23n_5 r23n_5 r23n_6 vss rppd w=1u l=12u b=0 m=1
xr23n_6 r23n_6 r23n_7 vss rppd w=1u l=12u b=0 m=1
xr23n_7 r23n_7 r23n_8 vss rppd w=1u l=12u b=0 m=1
xr23n_8 r23n_8 r23n_9 vss rppd w=1u l=12u b=0 m=1
xr23n_9 r23n_9 r23n_10 vss rppd w=1u l=12u b=0 m=1
xr23n_10 r23n_10 r23n_11 vss rppd w=1u l=12u b=0 m=1
xr23n_11 r23n_11 r23n_12 vss rppd w=1u l=12u b=0 m=1
xr23n_12 r23n_12 g2p vss rppd w=1u l=7.005u b=0 m=1

xr32p_0 i2p r32p_1 vss rppd w=1u l=12u b=0 m=1
xr32p_1 r32p_1 r32p_2 vss rppd w=1u l=12u b=0 m=1
xr32p_2 r32p_2 r32p_3 vss rppd w=1u l=12u b=0 m=1
xr32p_3 r32p_3 r32p_4 vss rppd w=1u l=12u b=0 m=1
xr32p_4 r32p_4 r32p_5 vss rppd w=1u l=12u b=0 m=1
xr32p_5 r32p_5 r32p_6 vss rppd w=1u l=12u b=0 m=1
xr32p_6 r32p_6 r32p_7 vss rppd w=1u l=12u b=0 m=1
xr32p_7 r32p_7 r32p_8 vss rppd w=1u l=12u b=0 m=1
xr32p_8 r32p_8 r32p_9 vss rppd w=1u l=12u b=0 m=1
xr32p_9 r32p_9 r32p_10 vss rppd w=1u l=12u b=0 m=1
xr32p_10 r32p_10 g3p vss rppd w=1u l=3.05u b=0 m=1
xr32n_0 i2n r32n_1 vss rppd w=1u l=12u b=0 m=1
xr32n_1 r32n_1 r32n_2 vss rppd w=1u l=12u b=0 m=1
xr32n_2 r32n_2 r32n_3 vss rppd w=1u l=12u b=0 m=1
xr32n_3 r32n_3 r32n_4 vss rppd w=1u l=12u b=0 m=1
xr32n_4 r32n_4 r32n_5 vss rppd w=1u l=12u b=0 m=1
xr32n_5 r32n_5 r32n_6 vss rppd w=1u l=12u b=0 m=1
xr32n_6 r32n_6 r32n_7 vss rppd w=1u l=12u b=0 m=1
xr32n_7 r32n_7 r32n_8 vss rppd w=1u l=12u b=0 m=1
xr32n_8 r32n_8 r32n_9 vss rppd w=1u l=12u b=0 m=1
xr32n_9 r32n_9 r32n_10 vss rppd w=1u l=12u b=0 m=1
xr32n_10 r32n_10 g3n vss rppd w=1u l=3.05u b=0 m=1

xr34p_0 outp r34p_1 vss rppd w=1u l=12u b=0 m=1
xr34p_1 r34p_1 r34p_2 vss rppd w=1u l=12u b=0 m=1
xr34p_2 r34p_2 r34p_3 vss rppd w=1u l=12u b=0 m=1
xr34p_3 r34p_3 r34p_4 vss rppd w=1u l=12u b=0 m=1
xr34p_4 r34p_4 r34p_5 vss rppd w=1u l=12u b=0 m=1
xr34p_5 r34p_5 r34p_6 vss rppd w=1u l=12u b=0 m=1
xr34p_6 r34p_6 r34p_7 vss rppd w=1u l=12u b=0 m=1
xr34p_7 r34p_7 r34p_8 vss rppd w=1u l=12u b=0 m=1
xr34p_8 r34p_8 r34p_9 vss rppd w=1u l=12u b=0 m=1
xr34p_9 r34p_9 r34p_10 vss rppd w=1u l=12u b=0 m=1
xr34p_10 r34p_10 r34p_11 vss rppd w=1u l=12u b=0 m=1
xr34p_11 r34p_11 r34p_12 vss rppd w=1u l=12u b=0 m=1
xr34p_12 r34p_12 r34p_13 vss rppd w=1u l=12u b=0 m=1
xr34p_13 r34p_13 r34p_14 vss rppd w=1u l=12u b=0 m=1
xr34p_14 r34p_14 r34p_15 vss rppd w=1u l=12u b=0 m=1
xr34p_15 r34p_15 g3n vss rppd w=1u l=0.925u b=0 m=1
xr34n_0 outn r34n_1 vss rppd w=1u l=12u b=0 m=1
xr34n_1 r34n_1 r34n_2 vss rppd w=1u l=12u b=0 m=1
xr34n_2 r34n_2 r34n_3 vss rppd w=1u l=12u b=0 m=1
xr34n_3 r34n_3 r34n_4 vss rppd w=1u l=12u b=0 m=1
xr34n_4 r34n_4 r34n_5 vss rppd w=1u l=12u b=0 m=1
xr34n_5 r34n_5 r34n_6 vss rppd w=1u l=12u b=0 m=1
xr34n_6 r34n_6 r34n_7 vss rppd w=1u l=12u b=0 m=1
xr34n_7 r34n_7 r34n_8 vss rppd w=1u l=12u b=0 m=1
xr34n_8 r34n_8 r34n_9 vss rppd w=1u l=12u b=0 m=1
xr34n_9 r34n_9 r34n_10 vss rppd w=1u l=12u b=0 m=1
xr34n_10 r34n_10 r34n_11 vss rppd w=1u l=12u b=0 m=1
xr34n_11 r34n_11 r34n_12 vss rppd w=1u l=12u b=0 m=1
xr34n_12 r34n_12 r34n_13 vss rppd w=1u l=12u b=0 m=1
xr34n_13 r34n_13 r34n_14 vss rppd w=1u l=12u b=0 m=1
xr34n_14 r34n_14 r34n_15 vss rppd w=1u l=12u b=0 m=1
xr34n_15 r34n_15 g3p vss rppd w=1u l=0.925u b=0 m=1

xr43p_0 v3p r43p_1 vss rppd w=1u l=12u b=0 m=1
xr43p_1 r43p_1 r43p_2 vss rppd w=1u l=12u b=0 m=1
xr43p_2 r43p_2 r43p_3 vss rppd w=1u l=12u b=0 m=1
xr43p_3 r43p_3 r43p_4 vss rppd w=1u l=12u b=0 m=1
xr43p_4 r43p_4 r43p_5 vss rppd w=1u l=12u b=0 m=1
xr43p_5 r43p_5 r43p_6 vss rppd w=1u l=12u b=0 m=1
xr43p_6 r43p_6 g4p vss rppd w=1u l=0.79u b=0 m=1
xr43n_0 v3n r43n_1 vss rppd w=1u l=12u b=0 m=1
xr43n_1 r43n_1 r43n_2 vss rppd w=1u l=12u b=0 m=1
xr43n_2 r43n_2 r43n_3 vss rppd w=1u l=12u b=0 m=1
xr43n_3 r43n_3 r43n_4 vss rppd w=1u l=12u b=0 m=1
xr43n_4 r43n_4 r43n_5 vss rppd w=1u l=12u b=0 m=1
xr43n_5 r43n_5 r43n_6 vss rppd w=1u l=12u b=0 m=1
xr43n_6 r43n_6 g4n vss rppd w=1u l=0.79u b=0 m=1

xr44p_0 outp r44p_1 vss rppd w=1u l=12u b=0 m=1
xr44p_1 r44p_1 r44p_2 vss rppd w=1u l=12u b=0 m=1
xr44p_2 r44p_2 r44p_3 vss rppd w=1u l=12u b=0 m=1
xr44p_3 r44p_3 r44p_4 vss rppd w=1u l=12u b=0 m=1
xr44p_4 r44p_4 r44p_5 vss rppd w=1u l=12u b=0 m=1
xr44p_5 r44p_5 r44p_6 vss rppd w=1u l=12u b=0 m=1
xr44p_6 r44p_6 r44p_7 vss rppd w=1u l=12u b=0 m=1
xr44p_7 r44p_7 r44p_8 vss rppd w=1u l=12u b=0 m=1
xr44p_8 r44p_8 r44p_9 vss rppd w=1u l=12u b=0 m=1
xr44p_9 r44p_9 r44p_10 vss rppd w=1u l=12u b=0 m=1
xr44p_10 r44p_10 r44p_11 vss rppd w=1u l=12u b=0 m=1
xr44p_11 r44p_11 g4n vss rppd w=1u l=4.41u b=0 m=1
xr44n_0 outn r44n_1 vss rppd w=1u l=12u b=0 m=1
xr44n_1 r44n_1 r44n_2 vss rppd w=1u l=12u b=0 m=1
xr44n_2 r44n_2 r44n_3 vss rppd w=1u l=12u b=0 m=1
xr44n_3 r44n_3 r44n_4 vss rppd w=1u l=12u b=0 m=1
xr44n_4 r44n_4 r44n_5 vss rppd w=1u l=12u b=0 m=1
xr44n_5 r44n_5 r44n_6 vss rppd w=1u l=12u b=0 m=1
xr44n_6 r44n_6 r44n_7 vss rppd w=1u l=12u b=0 m=1
xr44n_7 r44n_7 r44n_8 vss rppd w=1u l=12u b=0 m=1
xr44n_8 r44n_8 r44n_9 vss rppd w=1u l=12u b=0 m=1
xr44n_9 r44n_9 r44n_10 vss rppd w=1u l=12u b=0 m=1
xr44n_10 r44n_10 r44n_11 vss rppd w=1u l=12u b=0 m=1
xr44n_11 r44n_11 g4p vss rppd w=1u l=4.41u b=0 m=1

* RREF
xrref_0 rref rref_1 vss rppd w=1u l=12u b=0 m=1
xrref_1 rref_1 rref_2 vss rppd w=1u l=12u b=0 m=1
xrref_2 rref_2 rref_3 vss rppd w=1u l=12u b=0 m=1
xrref_3 rref_3 rref_4 vss rppd w=1u l=12u b=0 m=1
xrref_4 rref_4 rref_5 vss rppd w=1u l=12u b=0 m=1
xrref_5 rref_5 rref_6 vss rppd w=1u l=12u b=0 m=1
xrref_6 rref_6 rref_7 vss rppd w=1u l=12u b=0 m=1
xrref_7 rref_7 rref_8 vss rppd w=1u l=12u b=0 m=1
xrref_8 rref_8 rref_9 vss rppd w=1u l=12u b=0 m=1
xrref_9 rref_9 rref_10 vss rppd w=1u l=12u b=0 m=1
xrref_10 rref_10 rref_11 vss rppd w=1u l=12u b=0 m=1
xrref_11 rref_11 rref_12 vss rppd w=1u l=12u b=0 m=1
xrref_12 rref_12 rref_13 vss rppd w=1u l=12u b=0 m=1
xrref_13 rref_13 rref_14 vss rppd w=1u l=12u b=0 m=1
xrref_14 rref_14 rref_15 vss rppd w=1u l=12u b=0 m=1
xrref_15 rref_15 rref_16 vss rppd w=1u l=12u b=0 m=1
xrref_16 rref_16 rref_17 vss rppd w=1u l=12u b=0 m=1
xrref_17 rref_17 rref_18 vss rppd w=1u l=12u b=0 m=1
xrref_18 rref_18 rref_19 vss rppd w=1u l=12u b=0 m=1
xrref_19 rref_19 vss vss rppd w=1u l=6.895u b=0 m=1
.ends ladder
